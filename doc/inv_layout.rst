.. ----------------------------------------------------------------------
.. inv_layout.rst  Layout of dais_inv_1, band plan and signoff results
.. ----------------------------------------------------------------------

dais_inv_1 layout
=================

1 Design
--------

The layout of dais_inv_1 is drawn by the KLayout macro cells/dais_inv_1/dais_inv_1.rb from the kit's layers. Every device is a chain of Activ with its gates in GatPoly, and the sizes are taken from a table in the macro that follows cells/dais_inv_1/dais_inv_1.cdl. A device wider than its band is folded into fingers of equal width, and the number of fingers is the ``ng`` of the schematic.

The cell is 18 sites wide and one row high, which gives 8.64 um by 12.60 um (108.86 um²). The VSS and VDDH rails are Metal1 on the bottom and top edges, and the VDD track is Metal2 at half height with Via1 down to the VDD sources of the isolated NMOS and to the isolated PWell tie.

2 Band plan
-----------

The cell is divided into the four bands of the row template. The heights used are listed below, as y coordinates in um from the cell's bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Band
     - y (um)
     - Contents
   * - 1, substrate
     - 0.48 to 2.48
     - low-half NMOS, stack NMOS, low delay NMOS
   * - 2, tub PMOS row
     - 3.30 to 4.30
     - source-bias PMOS, low delay and low rail PMOS in the tub's NWell
   * - 2, isolated PWell
     - 5.54 to 6.54
     - high-half NMOS and the PWell tie over nBuLay
   * - 3, spacing
     - 7.78 to 9.98
     - PWell between the tub's nBuLay and the VDDH NWell (NBL.d, 2.20 um)
   * - 4, VDDH NWell
     - 10.29 to 11.79
     - high-half PMOS, stack PMOS, high delay and high rail PMOS

The substrate ties run under the VSS rail and the VDDH NWell ties under the VDDH rail, both across the full width with their contacts on the site edges (x = k * 0.48 um). Rows flipped about a rail therefore place their contacts on the same squares.

3 Device placement
------------------

Where a tub PMOS and a band 1 NMOS share their input, the PMOS gate sits straight above the NMOS gate, and where an isolated NMOS and a band 4 PMOS share theirs, the NMOS gate sits straight below. Each such pair is joined by one poly line. MPBIASDELAYED, MNBIASDELAYED and MNKEEPHIGH are the exceptions and reach their gate line through a poly bridge. The devices are placed as listed below, with x in um from the cell's left edge.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Row
     - x (um)
     - Chains, left to right
   * - band 1
     - 0.35 to 4.94
     - MNSTACK, MNFUNCTION and MNDELAYED (2.0 um each), MNLOWSECOND (0.15/0.40 um)
   * - band 1
     - 5.15 to 6.66
     - MNLOWFIRST (0.15 um), MNOUTLOW (1.0 um)
   * - tub PMOS
     - 1.18 to 3.58
     - MPBIAS in two fingers of 1.0 um, MPBIASDELAYED and MPKEEPLOW (1.0 um each)
   * - tub PMOS
     - 3.80 to 4.94
     - MPLOWSECOND (0.15/0.40 um)
   * - tub PMOS
     - 5.15 to 7.17
     - MPLOWFIRST (0.15 um), MPOUTLOW in two fingers of 0.75 um
   * - isolated PWell
     - 1.55 to 3.89
     - PWell tie, MNBIAS, MNBIASDELAYED and MNKEEPHIGH (1.0 um each)
   * - isolated PWell
     - 4.64 to 5.81
     - MNHIGHSECOND (0.15/0.40 um)
   * - isolated PWell
     - 6.02 to 7.40
     - MNHIGHFIRST (0.15 um), MNOUTHIGH (1.0 um)
   * - band 4
     - 0.35 to 1.67
     - MPSTACK in two fingers of 1.5 um
   * - band 4
     - 2.06 to 4.43
     - MPFUNCTION and MPDELAYED in two fingers of 1.5 um each
   * - band 4
     - 4.64 to 5.81
     - MPHIGHSECOND (0.15/0.40 um)
   * - band 4
     - 6.02 to 7.40
     - MPHIGHFIRST (0.15 um), MPOUTHIGH (1.5 um)

Widths are per finger, and every channel length is 0.13 um unless a second figure gives it.

In band 1, MNSTACK, MNFUNCTION and MNDELAYED form one chain, so node_b and low_series are shared diffusions. The low_series diffusion is 1.40 um wide because it lies under three items of the tub chain. It reaches the MPKEEPLOW drain through a Metal1 strap on the second level between band 1 and the tub. The node_b drain of band 1 is joined by a straight Metal1 column to the first node_b drain of the tub, and the second tub node_b drain comes down to it on the first level. MPKEEPLOW shares its poly line with MNDELAYED, and MPBIASDELAYED joins that line through a poly bridge under the tub. The MNSTACK gate runs up in poly beside the tub to a contact on the Metal1 VDD line above the tub PMOS.

The pull-up chain of band 4 is ordered high_series, MPFUNCTION, node_a, MPFUNCTION, high_series, MPDELAYED, VDDH, MPDELAYED, high_series. The outer high_series node is joined to the inner one over the band, and the inner pair is joined under it. A Metal1 column runs from the inner pair down to the MNKEEPHIGH drain with one jog above the isolated row. No other Metal1 wire crosses this column. AH passes under it in poly, from the second MPFUNCTION finger to the pin contact, and high_delayed passes under it in poly below the isolated row. The first MPFUNCTION finger shares its poly line with MNBIAS. The second MPDELAYED finger runs down past the keeper to that lower poly line, which reaches the MNBIASDELAYED and MNKEEPHIGH gates. The node_a drain of the pull-up chain lies straight above the MNBIAS drain and is joined to it by one column, and the stack node joins it on a level under band 4.

4 Bias tub
----------

The tub is built from three layers, all on the VDD net. The nBuLay spans the full cell width from y = 4.30 um to 7.78 um, so the tubs of abutted dais_inv_1 cells merge. It encloses the isolated Activ by 1.24 um (nmosi.b), which sets the cell width because the isolated PWell row must end at least 1.24 um inside the right edge. The row ends at x = 7.40 um, exactly 1.24 um inside the edge.

The NWell ring covers the full width from y = 2.79 um to 7.78 um, except for a hole from x = 0.85 um to 7.79 um and from y = 4.92 um to 6.93 um that forms the isolated PWell. The hole keeps 0.39 um from the isolated Activ (nmosi.c), and the NWell over nBuLay below it is 0.62 um tall (nmosi.d). The ring is closed at the left and right edges of the cell, and a cell alone between two dais_tap cells is therefore a closed ring.

The ring is tied to VDD by an ntap (0.30 um by 1.00 um) at the right end of the tub PMOS row. The isolated PWell is tied to VDD by its own ptap (0.30 um by 1.00 um) beside the MNBIAS source, and both ties reach the VDD line in Metal1. MPKEEPLOW sits in the tub PMOS row with the other body-VDD PMOS, and MNKEEPHIGH sits in the isolated PWell with the other body-VDD NMOS.

The tub PMOS are limited to 1.0 um in height. Magic reads a PMOS diffusion over a thin strip of NWell and nBuLay as a vertical pnp, so the nBuLay starts at the top edge of the tub PMOS row and the PMOS sit over plain NWell. A taller tub PMOS would push the nBuLay and everything above it up by the same amount. The wider MPBIAS is therefore folded into two fingers of 1.0 um, and MPKEEPLOW is 1.0 um tall.

5 Size against the kit
----------------------

The cell is compared below with the kit's sg13g2_inv_1, which serves one 1.2 V rail.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Size (um)
     - Area (um²)
   * - sg13g2_inv_1 (kit)
     - 1.44 by 3.78
     - 5.44
   * - dais_inv_1
     - 8.64 by 12.60
     - 108.86

dais_inv_1 holds 24 devices where the kit's inverter holds 2, and its area is 20 times that of sg13g2_inv_1. Most of the height goes to the bias tub and to the 2.20 um of PWell between the tub's nBuLay and the VDDH NWell.

6 Verification
--------------

The layout was built and checked on 2026-12-22 with the following commands, run from the repository root with PDK_ROOT and PDK set.

.. code-block:: sh

   python3 -m dais.layout dais_inv_1
   python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/gds/dais_inv_1.gds --run_dir=build/inv3/drc \
       --no_density --mp=1
   python3 -m dais.lef --out build/lef dais_inv_1
   signoff run signoff/dais.toml -v

The results of these runs are listed below. The kit deck time is its own report, and the other times are the wall times that signoff reported for each check on a 2-core machine.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Check
     - Result
     - Time (s)
   * - Kit KLayout DRC deck
     - 0 errors (density rules off)
     - 13.1
   * - signoff lock
     - pass, 2 of 2 items
     - 0.0
   * - signoff drc
     - pass, no violation in dais_inv_1 and dais_tap
     - 6.4
   * - signoff lvs
     - pass, 24 devices and 8 ports match
     - 0.5
   * - signoff pex
     - pass, 15.44 fF of wiring
     - 0.5
   * - signoff lef
     - pass, 8.64 by 12.6 um, 8 pins
     - 0.1
   * - signoff abutment
     - pass, no violation on 10 side-by-side junctions in 6 rows
     - 6.7
   * - signoff original
     - pass, differs from all 168 kit cells
     - 0.1
   * - signoff rebuilt
     - pass, lef/dais_inv_1.lef equals the rebuilt LEF
     - 0.1
   * - signoff logic
     - pass, 7 of 7 items
     - 8.7
   * - signoff spec
     - pass, power_up_forward 251.16 mV, chain_stress_headroom 231.78 mV
     - 24.3

The whole signoff run took 24.8 s of wall time and ended SIGNOFF OPEN. The checks routed, liberty and arcs are open on the pending list because no routed block and no Liberty exist yet.
