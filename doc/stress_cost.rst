.. ----------------------------------------------------------------------
.. stress_cost.rst  Cost and figures of the stress bench, old and new
.. ----------------------------------------------------------------------

Stress bench cost study
=======================

1 Benches compared
------------------

The stress bench (dais/stress_bench.py with benches/stress/stress.cir) walks a cell through its input transitions at 20 and 300 ps edges (0.3, 2.28 and 3.6 ns for the full-swing input of dais_lci_1), against both load extremes, and through the supply ramp. Two versions of it were run on the same extracted netlists (build/extracted/CELL.spice) on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Item
     - Old bench (commit 8fd1544)
     - New bench (commit cbdb481)
   * - dwell after each edge
     - 20 ns for every cell
     - the cell's own, set at ss (Section 2)
   * - maximum step of a switch run
     - 1 ps for every run
     - a twentieth of the run's edge, at most 3 ps (Section 4)
   * - settled pairs judged
     - at the end of every dwell
     - at the end of every dwell and at the DC operating point of every state
   * - runs per corner
     - 4 switch runs and the ramp (6 switch runs for dais_lci_1)
     - the same, and one operating-point run
   * - raw files
     - kept
     - deleted once analysed, with the CSV summary kept

The old bench was run from a worktree of commit 8fd1544 as ``python3 -m dais.stress_bench CELL --netlist build/extracted/CELL.spice --corner CORNER --out DIR --jobs 3``. The new bench was run at commit cbdb481 with the same command and ``--jobs 2``. The CPU-s are the sum of the ngspice processes' user and system time that each bench prints as cpu_s, measured on the 8-processor development machine while other simulations ran beside them.

2 Dwell of each cell
--------------------

Each cell's dwell is the shortest time after an edge after which every saved node (ports and internal nets) stays within 10 mV of its value 20 ns after that edge, rounded up to a tenth of a nanosecond and never below 3 ns. It is set once at ss. At ss it was measured by ``python3 -m dais.stress_bench CELL --corner ss --dwell 20 --settling``, and at tt and ff by the same settling function (dais.stress_bench.settling) applied to the raw files of the old bench's 20 ns runs. The table below gives the settling time of the slowest node at each corner and the dwell that the bench uses.

.. list-table::
   :header-rows: 1

   * - Cell
     - Slowest node
     - Transition
     - tt (ns)
     - ss (ns)
     - ff (ns)
     - Dwell (ns)
   * - dais_inv_1
     - high_delayed
     - 0 to 1
     - 1.658
     - 2.755
     - 1.167
     - 3.0
   * - dais_lci_1
     - low_buffer
     - 1 to 0
     - 0.235
     - 0.423
     - 0.147
     - 3.0
   * - dais_nand2_1
     - low_delayed
     - 00 to 11
     - 2.095
     - 3.504
     - 1.459
     - 3.6
   * - dais_nor2_1
     - low_delayed
     - 00 to 11 (ff: 00 to 01)
     - 2.560
     - 4.315
     - 1.769
     - 4.4

The slowest node of dais_lci_1 is taken from its 300 ps runs, and that of the other cells from the 20 ps runs into 20 fF. The 4.4 ns dwell of dais_nor2_1 covers its low_delayed node, which is charged through a 0.15/0.8 um PMOS and which a 3 ns dwell would leave unsettled at ss.

3 Figures, old and new
----------------------

The table below gives the three figures of every cell at every corner from both benches. The new bench may report a transient or settled headroom at most 2 mV above the old one, and a forward bias at most 2 mV below it. No figure moves further than 0.6 mV in that direction, so there is no miss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Headroom old / new (mV)
     - Settled old / new (mV)
     - Forward old / new (mV)
     - CPU-s old / new
   * - dais_inv_1
     - tt
     - 149.3 / 149.3
     - 120.0 / 120.0
     - 194.5 / 194.5
     - 42.8 / 7.9
   * - dais_inv_1
     - ss
     - 142.5 / 142.5
     - 120.0 / 120.0
     - 165.7 / 165.7
     - 43.4 / 8.1
   * - dais_inv_1
     - ff
     - 20.1 / 20.1
     - 120.0 / 120.0
     - 200.5 / 200.5
     - 42.7 / 7.7
   * - dais_lci_1
     - tt
     - 171.9 / 172.2
     - 120.0 / 120.0
     - 244.1 / 244.1
     - 65.5 / 8.8
   * - dais_lci_1
     - ss
     - 123.2 / 123.6
     - 120.0 / 120.0
     - 176.8 / 176.4
     - 65.5 / 9.1
   * - dais_lci_1
     - ff
     - 109.8 / 110.4
     - 120.0 / 120.0
     - 286.7 / 286.7
     - 65.3 / 9.0
   * - dais_nand2_1
     - tt
     - 100.2 / 100.2
     - 120.0 / 120.0
     - 231.5 / 231.5
     - 425.7 / 65.1
   * - dais_nand2_1
     - ss
     - 45.2 / 45.2
     - 120.0 / 120.0
     - 254.8 / 254.8
     - 429.6 / 68.1
   * - dais_nand2_1
     - ff
     - 25.1 / 25.1
     - 120.0 / 120.0
     - 273.7 / 273.7
     - 406.9 / 64.3
   * - dais_nor2_1
     - tt
     - 123.3 / 123.3
     - 120.0 / 120.0
     - 245.1 / 245.1
     - 394.4 / 77.3
   * - dais_nor2_1
     - ss
     - 118.6 / 118.6
     - 120.0 / 120.0
     - 195.4 / 195.4
     - 401.9 / 82.3
   * - dais_nor2_1
     - ff
     - 35.9 / 35.9
     - 120.0 / 120.0
     - 285.8 / 285.8
     - 395.9 / 78.5

The whole set of four cells at one corner costs about 160 CPU-s with the new bench against about 930 CPU-s with the old one. The saved time points of one tt corner fall from 166,187 to 20,076 (dais_inv_1), 271,667 to 23,212 (dais_lci_1), 972,828 to 121,917 (dais_nand2_1) and 972,827 to 147,524 (dais_nor2_1). The ss rows compare the 3 ns, 3.6 ns and 4.4 ns dwells with the 20 ns dwell directly, and they agree to 0.4 mV.

4 Step of the slow edges
------------------------

A twentieth of the input edge alone gives a 15 ps step at a 300 ps edge and 114 and 180 ps steps at the 2.28 and 3.6 ns edges of dais_lci_1. The internal inverters of every cell turn a slow input edge into a fast internal edge, so such steps miss the peaks of the internal nodes. Each switch run whose step exceeds 1 ps was therefore repeated with ``--step 1`` at tt, ss and ff, and the peak of every run and every check (transient, settled, forward) was compared. The table below gives the largest move of a peak against the 1 ps run over all such runs and corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - A twentieth of the edge (mV)
     - Capped at 5 ps (mV)
     - Capped at 3 ps (mV)
     - Capped at 2 ps (mV)
   * - dais_inv_1
     - 3.9
     - 0.5
     - 0.1
     - 0.1
   * - dais_lci_1
     - 17.9
     - 3.8
     - 0.6
     - 0.4
   * - dais_nand2_1
     - 6.7
     - not run
     - 0.4
     - not run
   * - dais_nor2_1
     - 8.0
     - not run
     - 0.4
     - not run

Uncapped, the new bench reported dais_lci_1 16.3 mV above the old bench at tt and its forward bias 5.5 mV below it at ss, which would have been misses. The bench now caps the step at 3 ps, the largest value at which no peak moves by more than 2 mV. The 5 ps and 2 ps caps were run on dais_inv_1 and dais_lci_1 only.

5 Faults
--------

Both planted faults were built in worktrees with the patch applied (``make build/gds/CELL.gds`` and ``signoff extract signoff/dais.toml CELL``) and run through both benches. The table below gives the figure of the row that catches each fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - tt old / new (mV)
     - ss old / new (mV)
     - ff old / new (mV)
   * - stack gate tied to VSS (tests/faults/stack_gate_vss.patch)
     - stress_inv_1_headroom
     - -997.4 / -997.4
     - -873.4 / -873.4
     - -1113.0 / -1113.0
   * - stack gate tied to VSS
     - stress_inv_1_settled
     - -1080.0 / -1080.0
     - -960.0 / -960.0
     - -1200.0 / -1200.0
   * - NAND source-bias pair in series (tests/faults/nand_series_bias.patch)
     - stress_nand2_1_settled
     - -159.6 / -218.0
     - -116.3 / -192.3
     - -176.3 / -224.2

The new bench catches both faults at every corner. The series source-bias fault reads lower with the short dwell, because the floating node_b has had less time to be lifted by the stack NMOS. Its worst settled pair is the stack NMOS drain to source at the end of a dwell in a state where one input is high, so one PMOS of the series pair is off and node_b floats. At the operating point alone the same fault reads -31.3 mV at ff and 83.9 mV at tt, which is why both ends are judged.

6 Disk
------

The old bench kept every raw file, 179 to 187 MB for dais_nand2_1 or dais_nor2_1 at one corner and 1.9 GB for the whole study. The new bench deletes each raw file once it is analysed and keeps stress.csv with the worst pair of every run, instance and check, and the transition in which it lies. Its folders for the same study hold 4.0 MB. ``--keep-raw`` keeps the raw files for a study.

7 Wide cells and ties
---------------------

No cell of four or more inputs is built yet. For such a cell the bench takes in CI every single-input transition from every state and every multi-input transition that switches an output, 86 of the 240 transitions of a NOR4 (tests/test_stress_bench.py counts them and checks that the walk takes each once). ``python3 -m dais.stress_bench CELL --corner CORNER --netlist build/extracted/CELL.spice --record`` runs the full set beside the reduced set and writes benches/stress/full/CELL_CORNER.toml, which names the netlist by its SHA-256. A transition at which the full set reads more than 2 mV lower joins the reduced set in both senses. A test fails when a wide cell has no record at tt, ss and ff or when a record names another netlist than the current build. A cell without inputs takes only the operating-point run and the supply ramp.
