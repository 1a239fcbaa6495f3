dais_inv_1 stress sweep ${run}
* ----------------------------------------------------------------------
* inv_sweep.cir  Stress deck of the dais_inv_1 schematic
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib ${process}
.include ${netlist}
.temp ${temperature}

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
.param vdd        = ${vdd}
.param edge       = ${edge}
.param low_rise   = ${low_rise}
.param low_fall   = ${low_fall}
.param high_rise  = ${high_rise}
.param high_fall  = ${high_fall}

VVSS   vss   0  0
VVDD   vdd   0  {vdd}
VVDDH  vddh  0  {2 * vdd}

* ----------------------------------------------------------------------
* Input rails
* ----------------------------------------------------------------------
VAL  al  0  pwl(0 0      {low_rise} 0            {low_rise + edge} {vdd}        {low_fall} {vdd}        {low_fall + edge} 0)
VAH  ah  0  pwl(0 {vdd}  {high_rise} {vdd}       {high_rise + edge} {2 * vdd}   {high_fall} {2 * vdd}   {high_fall + edge} {vdd})

* ----------------------------------------------------------------------
* Cells and loads
* ----------------------------------------------------------------------
${cells}

CY   y   0  ${load_y}
CYL  yl  0  ${load_low}
CYH  yh  0  ${load_high}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The raw file keeps every accepted time point, because interpolation
* stays off and the maximum step is the step below.
${saves}
.options reltol=1e-4
.tran ${step} ${stop} 0 ${step}

.end
