* ----------------------------------------------------------------------
* garbled.cdl  Netlist with a line the reader cannot parse
* ----------------------------------------------------------------------
.SUBCKT garbled d g
MA  d  g  0  0  sg13_lv_nmos w=1u l=0.13u ng=1
QB  d  g  0  npn13g2
.ENDS garbled
