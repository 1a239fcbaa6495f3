.. ----------------------------------------------------------------------
.. signoff_times.rst  Wall time of CI and of each signoff check
.. ----------------------------------------------------------------------

Sign-off run times
==================

1 Run
-----

`.ci/run` was run once on 2026-12-23 on a clean clone of main at commit 6dcabbb, with an empty environment (``env -i PATH=$PATH HOME= CI=true``) and limited to 2 of the machine's 8 processors by ``taskset -c 0,1``, as on the CI machine. Other jobs of the same session ran on the remaining processors. The library held dais_inv_1, dais_lci_1, dais_nand2_1, dais_nor2_1 and dais_tap, and both configurations ended in SIGNOFF PASS. The lock check read N/A, because the clone has no copy of the locked files beside it to compare with.

The whole run took 2592 s of wall time (43.2 min) and 4654 CPU-s. The phases below are taken from the modification times of the files that each phase writes last.

.. list-table::
   :header-rows: 1

   * - Phase
     - Last file written
     - Wall time (min)
   * - set-up and ``make -j2 views``
     - build/block/timing_ss.rpt
     - 7.5
   * - ``make test`` (443 tests)
     - .pytest_cache
     - 1.2
   * - ``signoff run signoff/dais.toml``
     - build/signoff/dais/report.json
     - 19.3
   * - ``signoff run signoff/dais_ff.toml``
     - build/signoff/dais_ff/report.json
     - 15.2

2 Checks
--------

The table gives the wall time of each check from the ``seconds`` field of each report.json. Signoff runs its checks side by side, so the times of one configuration overlap and do not add up to its whole.

.. list-table::
   :header-rows: 1

   * - Check
     - signoff/dais.toml (s)
     - signoff/dais_ff.toml (s)
   * - drc
     - 26.7
     - 56.2
   * - abutment
     - 33.0
     - not run
   * - lvs
     - 3.1
     - 1.4
   * - pex
     - 3.1
     - 1.4
   * - routed
     - 21.0
     - not run
   * - logic
     - 52.1
     - not run
   * - arcs
     - 145.5
     - not run
   * - spec
     - 1063.4
     - 477.2
   * - faults
     - 92.3
     - 432.5
   * - lef, original, liberty, rebuilt
     - under 1.0 each
     - not applicable

3 Budget
--------

The stress benches take most of the time. Each switch run of a two-input gate walks 12 transitions with a 20 ns dwell at a 1 ps step and costs about 110 CPU-s, and the bench makes 4 of them and a supply ramp at every corner. The faults check plants the series source-bias fault of dais_nand2_1 in signoff/dais_ff.toml, so the NAND bench runs once for it and not at both tt and ss. The characterisation of the five cells at tt and ss runs both corners side by side under ``make -j2`` and takes about 6.5 min of the views phase.

The faults check reruns the spec rows of a clean copy only when the project tree exceeds the 3 GB that signoff copies whole. The build folder of the clone held 1.6 GB after the run, most of it the raw files of the stress runs in build/signoff, so the limit must be watched as cells are added.
