${cell} stress bench ${run}
* ----------------------------------------------------------------------
* stress.cir  Terminal stress deck of one row cell
* ----------------------------------------------------------------------

.include ${header}
.include ${netlist}

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
VVSS   vss   0  0
VVDD   vdd   0  ${vdd_source}
VVDDH  vddh  0  ${vddh_source}

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------
${inputs}

* ----------------------------------------------------------------------
* Cells and loads
* ----------------------------------------------------------------------
${cells}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* Interpolation stays off and the maximum step is the step below, so the
* raw file holds every accepted time point and nothing between them.
${saves}
.options reltol=1e-4
.tran ${step} ${stop} 0 ${step}

.end
