* ----------------------------------------------------------------------
* unknown_model.cdl  MOSFET of a model outside the kit
* ----------------------------------------------------------------------
.SUBCKT unknown_model d g
MA  d  g  0  0  nch w=1u l=0.13u ng=1
.ENDS unknown_model
