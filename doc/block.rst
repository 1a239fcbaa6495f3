.. ----------------------------------------------------------------------
.. block.rst  Routed block of the row cells and its figures
.. ----------------------------------------------------------------------

Routed block of the row cells
=============================

1 Design
--------

dais_block is a small block placed and routed by OpenROAD from the library's own row cells. It proves that the row template carries a routed design through the kit's DRC deck and through LVS, and it is the block that signoff's routed check judges.

The netlist is written by ``python3 -m block.netlist`` from the cell list of signoff/dais.toml. Every listed row cell except dais_tap is instantiated, and the cells are chained through their rails, so the YL and YH of each stage drive the AL and AH of the next. The chain starts at dais_lci_1 when that cell is listed, and otherwise at the rail-pair ports AL and AH. The gates are passed twice in list order. The second input pair of a NAND or NOR is taken from the ports BL and BH. The cascode output Y of the last gate is a block port, and every other Y is left open.

With the cells drawn today, the block holds dais_lci_1 (convert) followed by dais_inv_1, dais_nand2_1 and dais_nor2_1 twice over (stage_1 to stage_6), and nine dais_tap.

2 Ports
-------

The ports of the block are listed below. A and the B pair appear only when dais_lci_1 and the two-input gates are listed.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 45

   * - Port
     - Direction
     - Layer
     - Level
   * - AL, AH
     - input
     - Metal3
     - low rail and high rail of the chain's input
   * - A
     - input
     - Metal3
     - full swing, into dais_lci_1
   * - BL, BH
     - input
     - Metal3
     - second input pair of every NAND and NOR
   * - YL, YH
     - output
     - Metal3
     - rails of the last stage
   * - Y
     - output
     - Metal3
     - cascode output of the last gate
   * - VSS, VDDH, VDD
     - supply
     - Metal4
     - straps of the power grid

3 Floorplan and power grid
--------------------------

The core is sized for 35% utilisation by the row cells alone, with at least two rows. Rows of dais_site are flipped alternately, so neighbouring rows share their VSS and VDDH rails. The core sits 3.36 um inside the die on every side, which is a whole number of Metal1 and Metal2 pitches, so the tracks from the die origin fall on the cells' pin grid.

OpenROAD's floorplanner moves the lower core edge to a whole row height above the die edge. The flow therefore sets the die, the rows and the core itself. dais_tap is placed by tapcell with a distance of 20 um. A distance of 10 um put taps 9.6 um apart in the edge rows, and an 18-site cell no longer fitted between them. The kit's LU.a and LU.b rules run in the DRC of the routed check, which passes.

The power grid is listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Net
     - Layer
     - Shape
   * - VSS, VDDH
     - Metal1
     - followpins 0.48 um wide on the row edges, over the cells' own rails
   * - VDD
     - Metal2
     - one track per row, 0.48 um wide at half row height, across the full core width
   * - VSS, VDDH, VDD
     - Metal4
     - straps 1.20 um wide, one of each net every 12 um, with centres 4 um apart

pdngen lays stripes only in a layer's preferred direction, and Metal2 is vertical in the kit. The flow therefore draws the horizontal VDD track of each row itself before pdngen runs. The track also bridges the gaps between cells, which stay open until fill cells exist. pdngen then places Via2, Metal3 and Via3 stacks from every track to every VDD strap that crosses it, and Via1 to Via3 stacks from the Metal1 rails to the VSS and VDDH straps. The flow stops if the VDD track of any row reaches no strap.

Signal routing uses Metal2 to Metal5. The run stops if the global route fails or if the detailed route leaves any violation.

4 Figures
---------

The figures below come from ``make block`` run on 2026-12-23, with dais_inv_1, dais_lci_1, dais_nand2_1, dais_nor2_1 and dais_tap listed in signoff/dais.toml. They are written by block/flow.tcl to build/block/figures.txt.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - die size
     - 66.24 um by 57.12 um
   * - die area
     - 3783.63 um²
   * - core area
     - 2999.81 um² in 4 rows
   * - row cell area (dais_lci_1 and 2 each of dais_inv_1, dais_nand2_1 and dais_nor2_1)
     - 1046.30 um²
   * - tap area (9 dais_tap)
     - 217.73 um²
   * - utilisation, cells and taps over the core
     - 42.1%
   * - signal wire length
     - 552.26 um
   * - detailed route violations
     - 0

5 Timing
--------

The block has no clock. block/dais_block.sdc bounds every path from an input port to an output port to 4.0 ns by set_max_delay. Inputs have a transition of 0.15 ns, the rail outputs a load of 15 fF and Y a load of 35 fF. OpenSTA reads the Liberty of one corner, the netlist that OpenROAD writes and the SDC, with no warning. The worst path at both corners runs from A through convert and stage_1 to stage_5 to stage_6/Y, the cascode output of dais_nor2_1.

.. list-table::
   :header-rows: 1
   :widths: 15 40 20 25

   * - Corner
     - Liberty
     - Arrival (ns)
     - Worst slack (ns)
   * - tt
     - lib/dais_tt_1p20V_25C.lib
     - 2.237
     - 1.763
   * - ss
     - lib/dais_ss_1p08V_125C.lib
     - 3.779
     - 0.221

The arrival times hold no wire parasitics, because no SPEF is read.

6 Sign-off
----------

``signoff run signoff/dais.toml`` gave the routed results below in the run of .ci/run on a clean clone at commit 6dcabbb on 2026-12-23 (doc/signoff_times.rst).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Result
   * - uses/dais_inv_1
     - pass, as now drawn
   * - uses/dais_lci_1
     - pass, as now drawn
   * - uses/dais_nand2_1
     - pass, as now drawn
   * - uses/dais_nor2_1
     - pass, as now drawn
   * - uses/dais_tap
     - pass, as now drawn
   * - lvs
     - pass, 222 devices match
   * - drc/KLayout
     - pass, no violation in the kit's deck

The whole run ended in SIGNOFF PASS. Signoff does not judge the block's timing, antennas or density.

7 Building
----------

The block is built from the repository root by ``make block``, which runs the steps below in order. It took 15.0 s of wall time and 22.0 CPU-s on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Writes
   * - ``python3 -m block.netlist``
     - build/block/dais_block.v
   * - ``openroad -exit -no_init block/flow.tcl``
     - build/block/dais_block.def, .odb, _routed.v and figures.txt
   * - ``python3 -m block.merge``
     - build/block/dais_block.gds
   * - ``CORNER=tt sta -no_splash -exit block/timing.tcl``
     - build/block/timing_tt.rpt, and likewise at ss

block.merge reads the DEF with KLayout's LEF/DEF reader and takes every cell from its GDS under build/gds. Routing metal and vias land on the kit's GDS layers (Metal1 8/0 to Metal5 67/0, Via1 19/0 to Via4 66/0), and each port is labelled on its metal's text layer (30/25 and 50/25).
