* ----------------------------------------------------------------------
* one.cdl  Single NMOS for the stress limit cases
* ----------------------------------------------------------------------
.SUBCKT one d g
MA  d  g  0  0  sg13_lv_nmos w=1u l=0.13u ng=1
.ENDS one
