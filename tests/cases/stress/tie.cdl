* ----------------------------------------------------------------------
* tie.cdl  Rail-pair tie without inputs for the stress bench cases
* ----------------------------------------------------------------------
.SUBCKT dais_nokit_tie YL YH VDD VDDH VSS
*.PININFO YL:O YH:O VDD:B VDDH:B VSS:B
MNLOW   YL  VDD  VSS  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
MPHIGH  YH  VDD  VDDH VDDH  sg13_lv_pmos w=0.5u l=0.13u ng=1
.ENDS dais_nokit_tie
