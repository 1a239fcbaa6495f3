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
.param vdd    = ${vdd}
.param edge   = ${edge}
.param rise   = ${rise_time}
.param fall   = ${fall_time}

VVSS   vss   0  0
VVDD   vdd   0  {vdd}
VVDDH  vddh  0  {2 * vdd}

* ----------------------------------------------------------------------
* Input rails, switching together
* ----------------------------------------------------------------------
VAL  al  0  pwl(0 0           {rise} 0           {rise + edge} {vdd}       {fall} {vdd}       {fall + edge} 0)
VAH  ah  0  pwl(0 {vdd}       {rise} {vdd}       {rise + edge} {2 * vdd}   {fall} {2 * vdd}   {fall + edge} {vdd})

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
${saves}
.options reltol=1e-4
.tran ${step} ${stop} 0 ${step}

.end
