* ----------------------------------------------------------------------
* four.cdl  Single NMOS with four separate terminal nets
* ----------------------------------------------------------------------
.SUBCKT four d g s b
MA  d  g  s  b  sg13_lv_nmos w=1u l=0.13u ng=1
.ENDS four
