* ----------------------------------------------------------------------
* two_swapped.cdl  Two NMOS, MB listed first
* ----------------------------------------------------------------------
.SUBCKT two da db g
MB  db  g  0  0  sg13_lv_nmos w=1u l=0.13u ng=1
MA  da  g  0  0  sg13_lv_nmos w=1u l=0.13u ng=1
.ENDS two
