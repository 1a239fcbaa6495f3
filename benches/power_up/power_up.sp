dais_inv_1 power-up and power-down junction bias
* ----------------------------------------------------------------------
* power_up.sp  Junction forward bias of dais_inv_1 over supply ramps
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Ramp plan
* ----------------------------------------------------------------------
* VDD ramps up while VDDH follows it at the offset, and VDDH alone then
* rises to twice VDD. Power-down mirrors it: VDDH falls back to VDD plus
* the offset, then both fall to 0 V together.
.param offset = {offset}
.param ramp   = 2u
.param hold   = 1u
.param t1     = {ramp}
.param t2     = {t1 + hold}
.param t3     = {t2 + ramp}
.param t4     = {t3 + hold}
.param t5     = {t4 + ramp}
.param t6     = {t5 + hold}
.param t7     = {t6 + ramp}
.param follow = {max(vdd + offset, 0)}

VVSS   vss   0  0
VVDD   vdd   0  pwl(0 0  {t1} {vdd}     {t6} {vdd}     {t7} 0)
VVDDH  vddh  0  pwl(0 0  {t1} {follow}  {t2} {follow}  {t3} {2 * vdd}  {t4} {2 * vdd}  {t5} {follow}  {t6} {follow}  {t7} 0)

* ----------------------------------------------------------------------
* Cells, input low and input high
* ----------------------------------------------------------------------
XLOW   vss  vdd   yl0 yh0 y0  vdd vddh vss  dais_inv_1
XHIGH  vdd  vddh  yl1 yh1 y1  vdd vddh vss  dais_inv_1

CYL0  yl0  0  1f
CYH0  yh0  0  1f
CY0   y0   0  20f
CYL1  yl1  0  1f
CYH1  yh1  0  1f
CY1   y1   0  20f

* ----------------------------------------------------------------------
* Forward bias of the well junctions at every diffusion net
* ----------------------------------------------------------------------
* A net with an N+ diffusion in the isolated PWell (at VDD) and a P+
* diffusion in the VDDH NWell is forward-biased by VDD - v(net) and by
* v(net) - VDDH. A net in the substrate and the VDD NWell by -v(net) and
* v(net) - VDD. Y has N+ in the substrate and P+ in the VDDH NWell.
.tran 5n 9u

* The window ends where both supplies start to fall to 0 V. From there
* every cell, as any CMOS gate, strands charge on nodes whose devices
* are off, and that charge leaves through a drain junction at nA.

.meas tran high_0   max par('max(v(vdd) - v(yh0), v(yh0) - v(vddh))') from=0 to={t6}
.meas tran high_1   max par('max(v(vdd) - v(yh1), v(yh1) - v(vddh))') from=0 to={t6}
.meas tran low_0    max par('max(-v(yl0), v(yl0) - v(vdd))') from=0 to={t6}
.meas tran low_1    max par('max(-v(yl1), v(yl1) - v(vdd))') from=0 to={t6}
.meas tran out_0    max par('max(-v(y0), v(y0) - v(vddh))') from=0 to={t6}
.meas tran out_1    max par('max(-v(y1), v(y1) - v(vddh))') from=0 to={t6}
.meas tran node_a_0 max par('max(v(vdd) - v(xlow.node_a), v(xlow.node_a) - v(vddh))') from=0 to={t6}
.meas tran node_a_1 max par('max(v(vdd) - v(xhigh.node_a), v(xhigh.node_a) - v(vddh))') from=0 to={t6}
.meas tran node_b_0 max par('max(-v(xlow.node_b), v(xlow.node_b) - v(vdd))') from=0 to={t6}
.meas tran node_b_1 max par('max(-v(xhigh.node_b), v(xhigh.node_b) - v(vdd))') from=0 to={t6}
.meas tran forward_mv param='1000 * max(max(max(max(high_0, high_1), max(low_0, low_1)), max(out_0, out_1)), max(max(node_a_0, node_a_1), max(node_b_0, node_b_1)))'

.end
