.. ----------------------------------------------------------------------
.. load_limits.rst  Y load and input transition limits of the rail cells
.. ----------------------------------------------------------------------

Load and transition limits of the rail cells
============================================

1 Limits
--------

The sequencing delay of each rail cell lets the high half of its cascode turn on only after the low half has pre-charged Y, and the reverse. That delay covers a limited Y load, because a heavier Y is still far from its new level when the late half turns on, and the stack device then holds the difference. The Liberty therefore states the largest loads and the slowest input transition at which the load bench holds the stress limit at tt, ss and ff, as listed below. The values are set in PIN_LIMITS of dais/char.py and written by the harness into the max_capacitance of each output and the max_transition of each input.

.. list-table::
   :header-rows: 1

   * - Cell
     - Y (pF)
     - YL and YH (pF)
     - Input transition, 20 to 80 % (ns)
   * - dais_inv_1
     - 0.07
     - 0.12
     - 2.4
   * - dais_nand2_1
     - 0.05
     - 0.12
     - 2.4
   * - dais_nor2_1
     - 0.12
     - 0.12
     - 2.4

The least Y limit, 0.05 pF, covers the 35 fF that the block constraints put on Y, and the 28 fF of the A pin of dais_lci_1 with up to 22 fF of routed net. The rail loads and the input transition keep the edges of the characterisation grid, because the load bench holds there for all three cells.

2 Study
-------

The limits were chosen from a sweep of the load bench on the netlists of ``make extract`` at commit 58b271f, with ``python3 -m dais.load_bench CELL --corner CORNER --load-y L --load-rails L --transition T`` for L of 0.035, 0.05, 0.07, 0.1 and 0.12 pF and T of 0.15, 0.6, 1.0 and 2.4 ns, on 2026-12-23. Each run switches every input from ideal ramps into L on Y (1 fF on each rail) and into L on each rail (1 fF on Y), and through an extracted dais_inv_1 into L on Y. The table gives the transient headroom of the cell under test in mV. The tt and ss columns are the least over the four transitions, and the ff columns give each transition.

.. list-table::
   :header-rows: 1

   * - Cell
     - Load (pF)
     - tt
     - ss
     - ff, 0.15 ns
     - ff, 0.6 ns
     - ff, 1.0 ns
     - ff, 2.4 ns
   * - dais_inv_1
     - 0.035
     - 161.6
     - 164.9
     - 46.0
     - 46.0
     - 46.0
     - 46.0
   * - dais_inv_1
     - 0.05
     - 161.9
     - 165.1
     - 47.6
     - 52.2
     - 52.2
     - 52.2
   * - dais_inv_1
     - 0.07
     - 139.4
     - 142.6
     - 47.8
     - 52.2
     - 52.2
     - 42.8
   * - dais_inv_1
     - 0.1
     - 81.1
     - 97.3
     - -7.1
     - -12.6
     - -2.7
     - -61.9
   * - dais_inv_1
     - 0.12
     - 35.2
     - 72.3
     - -41.9
     - -52.9
     - -37.0
     - -115.5
   * - dais_nand2_1
     - 0.035
     - 169.9
     - 171.3
     - 52.7
     - 62.1
     - 62.1
     - 62.1
   * - dais_nand2_1
     - 0.05
     - 169.9
     - 171.4
     - 52.7
     - 62.2
     - 62.2
     - 62.2
   * - dais_nand2_1
     - 0.07
     - 115.6
     - 166.4
     - 52.7
     - 22.0
     - 1.6
     - 20.3
   * - dais_nand2_1
     - 0.1
     - 13.6
     - 82.4
     - -1.4
     - -96.3
     - -112.2
     - -83.7
   * - dais_nand2_1
     - 0.12
     - -31.2
     - 33.6
     - -58.9
     - -152.6
     - -162.3
     - -129.4
   * - dais_nor2_1
     - 0.035
     - 188.0
     - 191.2
     - 77.1
     - 77.1
     - 77.1
     - 77.1
   * - dais_nor2_1
     - 0.05
     - 188.0
     - 191.2
     - 77.1
     - 77.1
     - 77.1
     - 77.1
   * - dais_nor2_1
     - 0.07
     - 188.0
     - 191.2
     - 77.1
     - 77.1
     - 77.1
     - 77.1
   * - dais_nor2_1
     - 0.1
     - 188.0
     - 191.2
     - 77.1
     - 77.1
     - 77.1
     - 77.1
   * - dais_nor2_1
     - 0.12
     - 188.0
     - 191.2
     - 77.1
     - 77.1
     - 77.1
     - 77.1

The headroom does not fall steadily with the transition. dais_nand2_1 at 0.07 pF and ff reads 22.0 mV at 0.6 ns, 1.6 mV at 1.0 ns and 20.3 mV at 2.4 ns, so a limit of 0.07 pF would rest on a margin that a transition between the swept points could take away, and its limit is 0.05 pF. dais_inv_1 keeps at least 42.8 mV at 0.07 pF. dais_nor2_1 keeps at least 77.1 mV at every point, so it keeps the grid's 0.12 pF. The load bench in sign-off runs only the stated limits, one transition each, so the points between are covered by this sweep alone.
