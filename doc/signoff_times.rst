.. ----------------------------------------------------------------------
.. signoff_times.rst  CI time, cost per cell and the library's budget
.. ----------------------------------------------------------------------

Sign-off run times and budget
=============================

1 Run
-----

`.ci/run` builds the views with ``make -j$(nproc)`` (one harness run per cell and corner), runs the tests, and then runs ``signoff run signoff/dais.toml`` and ``signoff run signoff/dais_ff.toml`` side by side, each in its own build/signoff folder. Every ngspice run keeps one thread.

It was run on 2026-12-23 on a clean clone of main at commit 46e3192, with an empty environment (``env -i PATH=$PATH HOME= CI=true``) and limited to 2 of the machine's 8 processors by ``taskset -c 0,1``, as on the smallest CI machine. No other simulation of the session ran meanwhile. The library held dais_inv_1, dais_lci_1, dais_nand2_1, dais_nor2_1 and dais_tap, both configurations ended in SIGNOFF PASS, and the lock check passed. The whole run took 743 s of wall time (12.4 min) and 1,421 CPU-s, a packing of 0.96 on 2 cores. The clone held 27 MB after the run, 23 MB of it in build/.

The phases below are taken from the modification times of the files that each phase writes last.

.. list-table::
   :header-rows: 1

   * - Phase
     - Last file written
     - Wall time (s)
   * - set-up and ``make -j"$(nproc)" views`` (nproc gives 2)
     - build/block/timing_ss.rpt
     - 314
   * - ``make test`` (526 tests)
     - .pytest_cache
     - 57
   * - both sign-off configurations, side by side
     - build/signoff/dais/report.json
     - 372

The same 2-processor run at commit e00f217, which adds the drive and load benches, took 1,114 s of wall time (18.6 min). Its CPU-s and phases were not measured. Both configurations ended in SIGNOFF OPEN, with only the six lci_to headroom rows of signoff/pending open, and 591 tests passed.

The same run on all 8 processors is given in Section 5.

2 Checks
--------

The table gives the wall time of each check from the ``seconds`` field of each report.json of the 2-processor run. Signoff runs its checks side by side, and both configurations ran at once, so the times overlap and do not add up to the phase.

.. list-table::
   :header-rows: 1

   * - Check
     - signoff/dais.toml (s)
     - signoff/dais_ff.toml (s)
   * - drc
     - 57.1
     - 16.1
   * - abutment
     - 88.4
     - not run
   * - lvs
     - 3.3
     - 2.5
   * - pex
     - 3.3
     - 2.5
   * - routed
     - 69.2
     - not run
   * - logic
     - 164.3
     - not run
   * - arcs
     - 223.6
     - not run
   * - spec
     - 353.3
     - 125.4
   * - faults
     - 18.0
     - 78.1
   * - lock, lef, original, liberty, rebuilt
     - under 1.5 each
     - under 0.1 each

3 Cost per cell and corner
--------------------------

The table below gives the CPU-s of each bench per cell and corner. The stress figures are the cpu_s that the bench prints, from the runs of doc/stress_cost.rst at commit cbdb481. The Liberty figures are those that the harness printed in the 2-processor CI run. Leakage was run once with ``python3 -m dais.leakage_bench CELL --corner tt`` and timed with ``/usr/bin/time`` (user and system time of the whole command).

.. list-table::
   :header-rows: 1

   * - Cell
     - Stress tt / ss / ff
     - Leakage tt
     - Liberty tt / ss
     - Total
   * - dais_inv_1
     - 7.9 / 8.1 / 7.7
     - 0.4
     - 23.2 / 24.3
     - 71.6
   * - dais_lci_1
     - 8.8 / 9.1 / 9.0
     - 0.4
     - 15.1 / 15.2
     - 57.6
   * - dais_nand2_1
     - 65.1 / 68.1 / 64.3
     - 0.7
     - 110.0 / 115.2
     - 423.4
   * - dais_nor2_1
     - 77.3 / 82.3 / 78.5
     - 0.7
     - 131.5 / 137.1
     - 507.4
   * - dais_tap
     - not run (no input or output)
     - not run
     - 0 / 0
     - 0

Each cell's share is its part's allocation of architecture Section 9.1 divided evenly among the cells that the part serves. Eleven row cells take stress and leakage (dais_inv_1, dais_inv_2, dais_buf_1, dais_nand2_1, dais_nor2_1, dais_nor4_1, dais_dff_1, dais_lci_1, level converter II, dais_tiehi and dais_tielo), so each has 1,700 / 11 = 155 CPU-s over three corners. The same eleven cells take Liberty, so each has 1,800 / 11 = 164 CPU-s over two corners. dais_inv_1 and dais_lci_1 lie within both shares. dais_nand2_1 (198 CPU-s of stress, 225 of Liberty) and dais_nor2_1 (238 and 269) exceed both, which is listed in signoff/pending as plan:budget:cell_shares.

The drive bench (``python3 -m dais.drive_bench CELL``) drives the first input of a rail cell from an extracted dais_lci_1 at three A edges, three ngspice runs per corner. Its cpu_s printed on 2026-12-23 on the netlists that ``make extract`` wrote from the cells of commit 95dd1b0 is given below. It joins the stress and leakage part with 96 CPU-s over the three cells and three corners.

.. list-table::
   :header-rows: 1

   * - Cell driven by dais_lci_1
     - Drive tt / ss / ff
   * - dais_inv_1
     - 8.0 / 7.8 / 7.4
   * - dais_nand2_1
     - 11.7 / 12.0 / 11.4
   * - dais_nor2_1
     - 12.1 / 12.4 / 12.2

The load bench (``python3 -m dais.load_bench CELL``) switches each input of a rail cell at the Liberty limits, three ngspice runs per input and corner. Its cpu_s printed by signoff/dais.toml and signoff/dais_ff.toml on 2026-12-23, on the cells and Liberty of the commit that set the limits, is given below. It joins the stress and leakage part with 370 CPU-s over the three cells and three corners. With the stress, drive and load benches dais_inv_1 takes about 108 CPU-s, within its share, and dais_nand2_1 and dais_nor2_1 take about 391 and 426 CPU-s.

.. list-table::
   :header-rows: 1

   * - Cell at its Liberty limits
     - Load tt / ss / ff
   * - dais_inv_1
     - 23.8 / 21.2 / 15.7
   * - dais_nand2_1
     - 50.3 / 57.8 / 49.9
   * - dais_nor2_1
     - 49.1 / 52.0 / 50.3

4 Projection of the whole library
---------------------------------

The projection uses the measured costs. A stress run costs at most 1.4e-5 CPU-s per extracted device and saved time point (dais_lci_1, against 1.1e-5 for dais_nand2_1 and dais_nor2_1). A stress bench at one corner saves about 2 T (d / 1 ps + d / 3 ps) points for T transitions and a dwell d, and 850 more for the ramp and the operating point. The harness costs about 2.2e-3 CPU-s per extracted device and simulated nanosecond (2.13e-3 to 2.3e-3 for the four cells). The device counts, dwells, transition counts and simulated times of the cells not yet drawn are assumptions, given in the table. The figures of the driver, chain and code benches are rough, because none of those circuits exists yet.

.. list-table::
   :header-rows: 1

   * - Item
     - Assumption
     - Stress and leakage, 3 corners (CPU-s)
     - Liberty, 2 corners (CPU-s)
   * - dais_inv_2
     - 40 devices, 2 transitions, 3.0 ns dwell, 400 ns simulated
     - 29
     - 72
   * - dais_buf_1
     - 58 devices, 2 transitions, 4.0 ns dwell, 500 ns simulated
     - 55
     - 130
   * - dais_nor4_1
     - 90 devices, 86 transitions (the reduced set), 4.4 ns dwell, 100 harness runs of 35 ns
     - 3,896
     - 1,388
   * - dais_dff_1
     - 75 devices, 24 transitions of D, CK and the stored bit, 4.4 ns dwell, 230 harness runs of 20 ns
     - 908
     - 1,520
   * - level converter II
     - 20 devices, 2 transitions, 3.0 ns dwell, 375 ns simulated
     - 15
     - 35
   * - dais_tiehi, dais_tielo
     - 6 devices each, operating point and ramp only
     - 1
     - 4
   * - fill cells
     - no bench
     - 0
     - 0
   * - driver (dais_gatectl, segments, base pair)
     - 150 devices, 11 stress cases and 12 table runs of 100 ns at a 3 ps step, at three corners
     - 2,310 (stress), 2,520 (tables), 10 (leakage)
     - not applicable
   * - detector chain and code
     - 1,000 devices, 20 ns per point, 2 chain points and 45 code points
     - 4,420
     - not applicable

The table below sets the projection of every part against its allocation. The measured part of each figure is the present library in the 2-processor run. The first row is derived from the phase times (the views phase less the harness, and the tests), and the checks and faults are their wall times from Section 2. The checks of signoff are scaled from that run: drc, lvs and pex with the cell count, logic and arcs four times for the wider and sequential cells, abutment with the junction count N (2N + 1), 465 for 15 row cells against 55 today, and the routed check five times for the detector and driver block.

.. list-table::
   :header-rows: 1

   * - Part
     - Allocation (CPU-s)
     - Measured today (CPU-s)
     - Projected library (CPU-s)
   * - set-up, views, extraction, routed block and tests
     - 700
     - 120
     - 360
   * - characterisation at tt and ss
     - 1,800
     - 572
     - 3,721
   * - signoff's own checks
     - 1,500
     - 632
     - 2,884
   * - stress and leakage of the row cells at tt, ss and ff
     - 1,700
     - 954
     - 5,861
   * - driver, chain and code benches
     - 600
     - 0
     - 9,260
   * - faults
     - 200
     - 100
     - 180
   * - total
     - 6,500
     - 2,378
     - 22,266

The stress and leakage row adds the 466 CPU-s of the drive and load benches of Section 3 to the 488 CPU-s of the 2-processor run, both to the measured and to the projected figure. The measured total of this table (2,378 CPU-s) is larger than the 1,421 CPU-s of the whole 2-processor run at 46e3192, because the check times of Section 2 are wall times that include waiting for a core. At the measured packing of 0.96 the projected 22,266 CPU-s take about 193 minutes on 2 cores, above the 60 minutes of CI and above the 120-minute cut-off. signoff/pending holds this as plan:budget:ci_two_cores. The stress bench of dais_nor4_1 and the code bench make up more than a third of the projection, and the characterisation of dais_nor4_1 and dais_dff_1 another eighth, so these are where the design must be made leaner before those parts are drawn.

5 All processors
----------------

`.ci/run` was also run on 2026-12-23 on a clean clone of main at commit 53fb45a with the same empty environment on all 8 processors, with no other simulation of the session beside it. Both configurations ended in SIGNOFF PASS and 527 tests passed. The run took 362 s of wall time and 1,585 CPU-s, and the clone held 27 MB afterwards. The commits between 46e3192 and 53fb45a change the documents, the pending list and the order of two argument checks of the stress bench.
