stress cross-check inverter
* ----------------------------------------------------------------------
* cross.cir  Kit inverter for the stress cross-check raw file
* ----------------------------------------------------------------------
* make_raw.py runs it twice at test time, once for cross.raw and once for
* the printed table, because ngspice drops the .print table when it writes
* a raw file.

.lib cornerMOSlv.lib mos_tt
.temp 25

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
VDD   vdd  0  1.2
VIN   in   0  pwl(0 0  50p 0  70p 1.2  150p 1.2  170p 0)
XMN   out  in  0    0    sg13_lv_nmos w=1u   l=0.13u ng=1
XMP   out  in  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1
COUT  out  0  2f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
.save v(in) v(out) v(vdd)
.print tran v(in) v(out) v(vdd)
.options reltol=1e-4 numdgt=7
.tran 2p 250p 0 2p

.end
