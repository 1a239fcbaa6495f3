* ----------------------------------------------------------------------
* missing_terminal.cdl  MOSFET line without its body net
* ----------------------------------------------------------------------
.SUBCKT missing_terminal d g
MA  d  g  0  sg13_lv_nmos w=1u l=0.13u
.ENDS missing_terminal
