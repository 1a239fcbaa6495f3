* ----------------------------------------------------------------------
* cross.cdl  Kit inverter of the stress cross-check
* ----------------------------------------------------------------------
.SUBCKT cross in out vdd
MN  out  in  0    0    sg13_lv_nmos w=1u   l=0.13u ng=1
MP  out  in  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1
.ENDS cross
