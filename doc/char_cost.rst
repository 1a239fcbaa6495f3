.. ----------------------------------------------------------------------
.. char_cost.rst  CPU time of the characterisation harness
.. ----------------------------------------------------------------------

Characterisation cost
=====================

1 Harness
---------

The harness (dais/char.py) runs one ngspice session for each cell and corner on build/extracted/CELL.spice. Every grid point of 5 slews by 5 loads is one transient with a rising and a falling input edge, and each edge is followed by a settle window. The largest step is 5 ps, and the step stays at that value for all but about 30 points of a run, so the CPU time of a session grows with the simulated time and little else. The energy of each edge is integrated over its whole window, less the leakage of the state it leaves behind times the window length.

The window after each edge used to be 9 ns plus 110 ns per pF of load for every cell. It is now shaped per cell as a length at a step input and no load, plus a share of the input ramp, plus a length per pF of load, and it is rounded up to a whole number of 5 ps steps. The shapes are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - At no load (ns)
     - Per ns of ramp (ns)
     - Per pF of load (ns)
     - Window range (ns)
   * - dais_inv_1
     - 5.0
     - 0.35
     - 20
     - 5.11 to 8.80
   * - dais_lci_1
     - 2.0
     - 0.80
     - 15
     - 2.09 to 7.00
   * - dais_nand2_1
     - 7.2
     - 0.50
     - 45
     - 7.435 to 14.60
   * - dais_nor2_1
     - 7.5
     - 0.40
     - 100
     - 8.01 to 21.10

The check of the harness that delay plus transition lies within half the window is kept at every grid point. On the tt and ss data of the study runs, the least ratio of half the window to delay plus transition is 1.16 (dais_inv_1), 1.30 (dais_lci_1), 1.11 (dais_nand2_1) and 1.11 (dais_nor2_1). The former window gave 1.13 at its tightest point (dais_nand2_1 at ss, 2.4 ns and 0.005 pF). A cell that is redrawn slower fails this check and needs a longer shape.

2 Measurement
-------------

Every run below was made on 2026-12-23 in build/charstudy/ with PDK_ROOT set to the machine's kit and PDK=ihp-sg13g2, on the extracted netlists of the tree, with at most 3 ngspice sessions of the study at once. Other jobs shared the machine, so the CPU time of one session varies by about 5 % from run to run (the four cells took 378.4 and 393.1 CPU-s at tt in two runs with the former windows). The simulated time, which is summed from the ``tran`` lines of each deck, does not vary and is given beside it.

The base run was made with

``python3 -m dais.char dais_inv_1 dais_lci_1 dais_nand2_1 dais_nor2_1 --corner tt --out build/charstudy/base``

and likewise with ``--corner ss``, before any change. The run of the kept change used the same command with ``--out build/charstudy/cell``. The other variants were run through a one-off wrapper (build/charstudy/run.py) that sets the harness constants before calling its main function. The CPU time of each cell and corner before and after the change is given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Runs
     - Base (CPU-s)
     - Shaped windows (CPU-s)
     - Base simulated (ns)
     - Shaped simulated (ns)
   * - dais_inv_1
     - tt
     - 27
     - 44.5
     - 25.1
     - 798
     - 396
   * - dais_lci_1
     - tt
     - 27
     - 39.8
     - 16.2
     - 798
     - 258
   * - dais_nand2_1
     - tt
     - 54
     - 147.7
     - 119.1
     - 1596
     - 1151
   * - dais_nor2_1
     - tt
     - 54
     - 146.4
     - 140.8
     - 1596
     - 1439
   * - dais_inv_1
     - ss
     - 27
     - 45.3
     - 27.1
     - 798
     - 396
   * - dais_lci_1
     - ss
     - 27
     - 39.9
     - 16.8
     - 798
     - 258
   * - dais_nand2_1
     - ss
     - 54
     - 151.8
     - 123.5
     - 1596
     - 1151
   * - dais_nor2_1
     - ss
     - 54
     - 151.7
     - 147.5
     - 1596
     - 1439

The four cells took 378.4 CPU-s at tt and 388.7 CPU-s at ss before, and 301.2 and 314.9 CPU-s after, which is 20 % and 19 % less. The simulated time fell by 32 %. A second pair of runs at tt, made side by side under the same load (build/charstudy/base2 and build/charstudy/cell2), took 393.1 CPU-s with the former windows and 294.5 CPU-s with the shaped ones, which is 25 % less. The CPU time falls by less, because every session also reads the models, solves the operating points and takes short steps at each edge, and these costs do not shrink with the window. dais_nor2_1 gains least, because its Y output rises slowly at large loads (9.53 ns delay plus transition at ss, 2.4 ns and 0.12 pF) and sets a window close to the former one there.

3 Ideas tried
-------------

Each idea was run on the four cells and compared with the base run in every delay, transition and energy table, every input capacitance and every leakage state. A one-off script (build/charstudy/compare.py) read the JSON files of both runs. The following table gives the simulated time saved, the CPU time of the four cells and the largest change of each kind.

.. list-table::
   :header-rows: 1

   * - Idea
     - Corners
     - Simulated time saved
     - CPU-s tt / ss
     - Largest delay or transition change
     - Largest energy change
     - Figures past 1 % or 0.5 ps
   * - Base
     - tt, ss
     - none
     - 378.4 / 388.7
     - none
     - none
     - none
   * - One window for every cell, 7.5 ns plus 0.4 of the ramp plus 100 ns per pF
     - tt, ss
     - 9.8 %
     - 340.0 / 351.0
     - 0.24 ps, at most 0.11 %
     - 3.2 % (0.35 fJ)
     - 15
   * - The same window rounded to whole steps
     - tt
     - 9.8 %
     - 380.5 / not run
     - 0.000 ps
     - 0.05 % (0.03 fJ)
     - none
   * - First edge at 0.1 ns instead of 1 ns
     - tt
     - 2.8 %
     - 385.4 / not run
     - 0.000 ps
     - 9.1 % (0.26 fJ), 0.80 fJ largest
     - 20
   * - Only the probed vectors saved (dais_inv_1 and dais_lci_1)
     - tt
     - none
     - 83.0 / not run, against 84.3
     - none, the results are identical
     - none
     - none
   * - Window shaped per cell, rounded to whole steps (kept)
     - tt, ss
     - 32 %
     - 301.2 / 314.9
     - 0.010 ps (0.001 %)
     - 0.29 % (0.003 fJ), 0.10 fJ largest
     - none

The CPU times of the rounded single window and of the earlier first edge lie within the run-to-run spread, so their savings were not resolved by the measurement. Only the per-cell shape saves more than that spread.

The energy of a fast edge depends on where the edge falls on the 5 ps step grid, by up to 3 % at 0.01 ns and 0.12 pF (dais_inv_1 at ss, 10.87 against 11.22 fJ). A window that is not a whole number of steps moves the second edge on that grid, and a later first edge moves both edges, so both ideas changed energies by more than 1 % without any change of the circuit's settling. The former windows were all whole numbers of steps, so rounding the new ones keeps every edge at its former point of the grid. The first edge stays at 1 ns for the same reason.

The largest changes of the kept idea are listed by kind in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest relative change
     - Largest absolute change
   * - Delay
     - 0.000 % (dais_inv_1 AL to Y cell_rise, ss)
     - 0.003 ps
   * - Transition
     - 0.001 % (dais_nor2_1 BL to Y rise_transition, ss)
     - 0.010 ps
   * - Energy
     - 0.29 % (dais_inv_1 AL to Y fall_power at 2.4 ns and 0.07 pF, tt, 1.112 against 1.115 fJ)
     - 0.10 fJ (dais_lci_1 A to YL fall_power, tt, 0.10 %)
   * - Input capacitance
     - 0.054 % (dais_inv_1 AL, tt)
     - 0.007 fF
   * - Leakage
     - 0.000 %
     - 0 pW

Liberty files written from the shaped run (``python3 -m dais.liberty --corner tt --corner ss --char build/charstudy/cell --out build/charstudy/lib``, with dais_tap added to the run) differ from the committed ones by at most 0.29 % at tt and 0.11 % at ss in any number. Every figure stays within the 1 % or 0.5 ps of the rebuilt check, so lib/dais_tt_1p20V_25C.lib, lib/dais_ss_1p08V_125C.lib and verilog/ were not regenerated.

4 Energy settling
-----------------

The window must also cover the energy of each whole transition. Each cell was run at ss with a 30 ns window at 0.01 and 2.4 ns and at 0.005 and 0.12 pF (build/charstudy/probe.py), and the energy of each edge was integrated against the window length. The supply power 25 ns after an edge lies within 0.5 nW of the leakage of the operating point, so the leakage term stays correct at every window length. The following table gives the shortest window after which the energy of each cell stays within 0.02 fJ of its 30 ns value, with the new window at the same point.

.. list-table::
   :header-rows: 1

   * - Cell
     - Slowest point
     - Energy settled (ns)
     - New window (ns)
   * - dais_inv_1
     - falling input, 0.01 ns, 0.12 pF
     - 5.44
     - 7.41
   * - dais_lci_1
     - rising input, 0.01 ns, 0.12 pF
     - 2.91
     - 3.815
   * - dais_nand2_1
     - falling input, 0.01 ns, 0.12 pF
     - 8.53
     - 12.61
   * - dais_nor2_1
     - falling input, 0.01 ns, 0.12 pF
     - 16.75
     - 19.51

5 Not tried or not measured
---------------------------

The following were not tried or not measured:

- A tran split into a short-step part at the edge and a long-step part for the settled rest. ngspice cannot carry a transient's state into a second one with another largest step, and the settled rest can be left out instead, which the shorter windows do.
- A looser ``reltol`` than 1e-4, because it changes the accuracy of every figure and not only the cost.
- The ff corner, which is not part of the Liberty build. It was neither run nor checked against the windows.
- ``signoff run``. The arcs and rebuilt checks were not run on the result. Their limits were applied by one-off scripts to the JSON data and to the written Liberty.
- A repeat of every variant at both corners. The rounded single window, the earlier first edge and the saved-vector idea were run at tt only.

The kit-cell bench (dais/kit_bench.py) keeps the former window of 9 ns plus 110 ns per pF, so its figures do not change.
