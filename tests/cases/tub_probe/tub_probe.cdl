* tub_probe
* ----------------------------------------------------------------------
* tub_probe.cdl  One isolated NMOS in a bias tub
* ----------------------------------------------------------------------
.SUBCKT tub_probe S D G VDD VSS
*.PININFO S:B D:B G:I VDD:B VSS:B
MN1 D G S VDD sg13_lv_nmos W=1u L=0.13u
.ENDS
