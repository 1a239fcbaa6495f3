* ----------------------------------------------------------------------
* two.cdl  Two NMOS, MA listed first
* ----------------------------------------------------------------------
.SUBCKT two da db g
MA  da  g  0  0  sg13_lv_nmos w=1u l=0.13u ng=1
MB  db  g  0  0  sg13_lv_nmos w=1u l=0.13u ng=1
.ENDS two
