dais_inv_1 driven by dais_inv_1, cascode stress
* ----------------------------------------------------------------------
* chain_stress.sp  Cascode stress of a dais_inv_1 driven by its kind
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies and loads
* ----------------------------------------------------------------------
.param yload  = {yload}
.param rload  = {rload}
.param edge   = 20p

VVSS   vss   0  0
VVDD   vdd   0  {vdd}
VVDDH  vddh  0  {2 * vdd}

* ----------------------------------------------------------------------
* Driver and cell under test
* ----------------------------------------------------------------------
* The driving cell takes both rails together from ideal sources, so the
* cell under test sees the rail skew that a library cell really makes.
VAL  al  0  pwl(0 0      5n 0      {5n + edge} {vdd}      15n {vdd}      {15n + edge} 0)
VAH  ah  0  pwl(0 {vdd}  5n {vdd}  {5n + edge} {2 * vdd}  15n {2 * vdd}  {15n + edge} {vdd})

XDRIVER  al ah  bl bh  ydriver  vdd vddh vss  dais_inv_1
XDUT     bl bh  yl yh  y        vdd vddh vss  dais_inv_1

CYDRIVER  ydriver  0  1f
CYL       yl       0  {rload}
CYH       yh       0  {rload}
CY        y        0  {yload}

* ----------------------------------------------------------------------
* Drain-source and stack gate pairs of the cell under test
* ----------------------------------------------------------------------
.options interp=0
.tran 1p 25n 0 1p

.meas tran stack_n     max par('abs(v(y) - v(xdut.node_b))')
.meas tran stack_p     max par('abs(v(xdut.node_a) - v(y))')
.meas tran function_n  max par('abs(v(xdut.node_b) - v(xdut.low_series))')
.meas tran delayed_n   max par('abs(v(xdut.low_series))')
.meas tran function_p  max par('abs(v(xdut.high_series) - v(xdut.node_a))')
.meas tran delayed_p   max par('abs(v(vddh) - v(xdut.high_series))')
.meas tran gate_n      max par('abs(v(y) - v(vdd))')
.meas tran gate_p      max par('abs(v(vdd) - v(y))')
.meas tran supply      find v(vdd) at=1n
.meas tran bound       param='min(supply + 0.3, 1.5)'
.meas tran worst       param='max(max(max(stack_n, stack_p), max(function_n, delayed_n)), max(max(function_p, delayed_p), max(gate_n, gate_p)))'
.meas tran headroom_mv param='1000 * (bound - worst)'

.end
