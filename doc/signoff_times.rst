.. ----------------------------------------------------------------------
.. signoff_times.rst  Wall time of each signoff check
.. ----------------------------------------------------------------------

Sign-off run times
==================

1 Runs
------

`signoff run signoff/dais.toml` was run twice on 2026-12-22 on the views built by `make views` at the commit that adds this file, with the cells dais_inv_1 and dais_tap, the two spec rows power_up_forward and chain_stress_headroom, and no Liberty or routed block. The first run had the machine's 8 processors. The second was limited to 2 of them by ``taskset -c 0,1``, as on the CI machine, while one ngspice sweep of another job shared the machine. Both ended SIGNOFF OPEN, with routed, liberty and arcs open and listed in signoff/pending.

The whole run took 27 s of wall time and 162 CPU-s with 8 processors, and 73 s of wall time and 145 CPU-s with 2. Signoff runs its checks side by side, so the times of the checks below overlap and do not add up to the whole.

2 Checks
--------

The table gives the wall time of each check from the ``seconds`` field of build/signoff/dais/report.json.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - 8 processors (s)
     - 2 processors (s)
   * - lock
     - pass
     - 0.0
     - 0.1
   * - drc
     - pass
     - 6.8
     - 11.0
   * - abutment
     - pass
     - 6.4
     - 19.0
   * - lvs
     - pass
     - 0.6
     - 1.0
   * - pex
     - pass
     - 0.6
     - 1.0
   * - lef
     - pass
     - 0.2
     - 0.1
   * - original
     - pass
     - 0.1
     - 0.2
   * - logic
     - pass
     - 10.8
     - 19.0
   * - spec
     - pass
     - 26.2
     - 72.6
   * - rebuilt
     - pass
     - 0.1
     - 0.0
   * - routed, liberty, arcs
     - open
     - 0.0
     - 0.0

3 Budget
--------

The spec rows take most of the time. The chained stress bench runs 4 load pairs at each of tt and ss with a 1 ps step over 25 ns, and the power-up bench 2 supply offsets at each corner. The drawn-layout checks (drc, abutment, lvs, pex, lef, original) take under 20 s each with two cells. The abutment check grows with the square of the number of row cells, so its time must be measured again as cells are added.
