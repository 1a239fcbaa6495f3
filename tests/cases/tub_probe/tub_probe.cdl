* tub_probe
* ----------------------------------------------------------------------
* tub_probe.cdl  One isolated NMOS in a bias tub
* ----------------------------------------------------------------------
.SUBCKT tub_probe S D G B VDD VSS
*.PININFO S:B D:B G:I B:B VDD:B VSS:B
MN1 D G S B sg13_lv_nmos W=1u L=0.13u
.ENDS
