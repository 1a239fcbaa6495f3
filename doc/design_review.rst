.. ----------------------------------------------------------------------
.. design_review.rst  Design review findings and their coverage
.. ----------------------------------------------------------------------

Design review of dais-stack
===========================

1 Findings
----------

The findings R1 to R11 come from the design review of the plan, which looked for failures in ordinary operation, at the limits and mode changes, and against the budgets. Each finding below is named by its row identifier, and the table gives the failing case, the severity, the change that was made in the design (or the reason that none was made) and the test or run that must show the case to be handled. A row whose test is not written yet says so, and its test stands as a row of signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In receive, a stack NMOS whose gate sits at VDD while the pad is at 0 V conducts from VDD through the source-bias PMOS into the pad, at 121 to 367 uA for 1 um of source-bias PMOS against a 20 nA limit. A disabled segment with a stack of its own conducts in transmit as well.
     - High
     - The gate-control circuit makes TN follow the pad between VSS and VDD and TP between VDD and VDDH in receive. A single stack pair and a single source-bias pair are placed in dais_gatectl on the shared nodes A and B, and the segments contain function devices only.
     - The leakage bench in receive with the pad at 0 V and at VDDH, transmit leakage and swing for every code, and the TP and TN fault. Not written yet (signoff/pending rows plan:bench:leakage and plan:fault:tp_tn_swap).
   * - R2
     - A level converter I that restores its low rail with an isolated-PWell NMOS whose source is YL forward-biases that diffusion when the input is at 0 V. YL then stays at 0.27 to 0.32 V and 75 to 198 uA flow from VDD into the input.
     - High
     - The low rail is restored by a PMOS keeper in the VDD NWell. Every cell obeys the two well rules, so the VDD NWell holds only PMOS with diffusions between VSS and VDD and the isolated PWell holds only NMOS with diffusions between VDD and VDDH.
     - The logic check of dais_lci_1 in signoff/dais.toml (YL within 0.1 VDD of its rails), the spec rows leakage_lci_1 (1 nA per supply at tt) and stress_lci_1_forward (forward bias at most 300 mV at tt, ss and ff). The forward-bias rows of dais_inv_1, dais_nand2_1 and dais_nor2_1 (stress_inv_1_forward, stress_nand2_1_forward, stress_nor2_1_forward) judge the same junctions in the other row cells at the same corners. The well-rule check of the domain deck is not written yet (plan:deck:domains).
   * - R3
     - A flip-flop made of split-rail NAND gates holds one state in each half. A data edge between the two sampling instants leaves QL and QH in disagreement for whole periods, so the next gates conduct from VDDH to VSS (50 to 156 uA each) and the two driver halves receive different codes.
     - High
     - The state is kept in the low domain only, and QH is made from QL by a level converter II inside dais_dff_1.
     - The code bench, which checks the agreement of every Q, D and S rail pair while a tap edge is swept through the clock edge. Not written yet (plan:cell:dais_dff_1, plan:bench:code).
   * - R4
     - Three NOR4 gates of thermometer taps cannot encode the count, because S0 must be 1 on four separate intervals of the count, and a count of 8 does not fit in 3 bits.
     - High
     - The thermometer code is turned into a one-hot code by a NOR chain, and three dais_nor4_1 encode the one-hot code. A stage delay below T/2 makes a count of 8 impossible, and a base pair of function devices drives the pad at a count of 0.
     - The code bench over the whole process, supply and temperature grid. Not written yet (plan:bench:code).
   * - R5
     - Each cell closes its own tub ring, so the isolated PWell of each cell is an island that no tap cell reaches. The high-half NMOS body floats and LVS fails for every gate and for the routed block.
     - High
     - Every cell ties its own isolated PWell to VDD with a ptap beside the high-half NMOS source and its own tub ring with an ntap. dais_tap ties only the substrate and the VDDH NWell.
     - signoff lvs of every cell and the routed check of the block in signoff/dais.toml, which compares the body of each transistor in the routed block (doc/block.rst).
   * - R6
     - A cascode with its gate fixed at VDD holds about VDD plus its own gate-source voltage from drain to source as it starts to conduct. With both halves switching together this reached VDD + 0.50 to 0.56 V, and 1.75 to 2.31 V with light rail loads or a large driver, above the 1.5 V maximum drain-source voltage of the kit's lv model file.
     - High
     - One stress margin of 0.30 V above the run's VDD for every terminal pair, capped at 1.50 V from drain to source and 1.65 V across the gate. Every cascode output sequences its halves so that each function device turns on only after the opposite half's source-bias device, and the driver moves the pad to the middle before its function devices turn on.
     - The stress bench (dais/stress_bench.py, benches/stress/stress.cir) on the extracted dais_inv_1, dais_nand2_1 and dais_nor2_1 at 20 and 300 ps edges against both load extremes, and on dais_lci_1 at the library's full-swing edges, judged by the locked stress rows of each cell in signoff/dais.limits.toml at tt and ss and in signoff/dais_ff.limits.toml at ff. Each cell dwells for its own time after every edge (3.0 to 4.4 ns, set at ss from its slowest node), and the settled pairs are judged at the end of every dwell and at the operating point of every state (doc/stress_cost.rst). The limits and caps of the analysis are tested at their edges in tests/test_stress.py, and one reported pair is compared with a second ngspice measurement in tests/test_stress_bench.py. The stack-gate fault (tests/faults/stack_gate_vss.patch) is caught by both rows in the faults check. The chained row chain_stress_headroom and the schematic sweep (doc/inv_sweep.rst) remain. The driver cases are not written yet (plan:bench:stress_driver).
   * - R7
     - With the NAND's source-bias PMOS pair drawn in series, node B floats but is lifted by the stack NMOS to about VDD minus a threshold, so the transient peak stays within its limit and a transient-only check passes the fault.
     - High
     - A settled-state limit of VDD + 0.12 V for every pair after a dwell in every static state. The faulty NAND holds 1.50, 1.34 and 1.64 V at tt, ss and ff there.
     - The settled headroom of the stress bench (spec rows stress_inv_1_settled and stress_nand2_1_settled, judged at the end of the dwell and at the operating point of every input state), whose limit is tested just inside and just past it in tests/test_stress.py. The fault entry nand_series_bias of signoff/dais_ff.toml plants tests/faults/nand_series_bias.patch, which redraws the pair in series in the schematic and the layout. In the faults check of ``signoff run signoff/dais_ff.toml`` in the run of .ci/run at commit 6dcabbb on 2026-12-23 the row stress_nand2_1_settled caught it with -176.3 mV at ff. A local run of ``signoff run signoff/dais.toml`` on 2026-12-23, with the entry in that configuration and before the VDDH NWell of the template moved up by 0.03 um, gave -159.6 mV at tt and -116.3 mV at ss.
   * - R8
     - If OE rises while the far end still holds the pad at VDDH, the stack NMOS holds 1.70 to 2.07 V for as long as the overlap lasts.
     - High
     - No change to the design. The datasheet states the bus turnaround rule, and contention is outside the specification.
     - A bench case that measures the contention and reports it without judging it. Not written yet (plan:bench:contention).
   * - R9
     - The delay ratio of one chain across the full supply and temperature span is above 2, so no single period T keeps the total between T/2 and T over that span.
     - High
     - The window is judged at the tt and ss corners only. The code bench covers the whole grid, and a count of 0 at fast corners is served by the base pair.
     - The chain bench at tt and ss and the code bench over the grid. Not written yet (plan:bench:chain, plan:bench:code).
   * - R10
     - Liberty at three corners with 5 by 5 grids and bisected constraints needs 2.3 to 8.8 CPU-hours for the flip-flop alone, against 2 CPU-hours of CI on 2 cores.
     - High
     - Liberty is written at tt and ss only, constraints use a 3 by 3 grid with at most 5 bisection runs per point, and every bench states its count of runs.
     - The CI time on a 2-core machine and the run count printed by the harness. `python3 -m dais.char` prints the ngspice runs and CPU seconds of each cell and corner (27 runs per corner for dais_inv_1, 25 grid points and 2 leakage states, in one ngspice session). The wall time of each signoff check is recorded in doc/signoff_times.rst, where .ci/run on 2 processors took 43.2 min with the five central cells.
   * - R11
     - The leakage limits passed only because ff was never simulated at 25 or 125 C. At ff the output stage alone leaks 37 to 65 nA at 25 C and 1.4 to 2.5 uA at 125 C.
     - Medium
     - The leakage bench runs at 25 and 125 C at every corner. The driver is held to 20 nA at 25 C and 2 uA at 125 C at tt and ss, and to 100 nA and 5 uA at ff. Every row cell is held to 1 nA per supply at tt and 25 C.
     - The leakage bench at tt, ss and ff. Not written yet (plan:bench:leakage, plan:config:dais_ff).

2 Cases from the second review
------------------------------

A second reading of the plan raised the five cases below. Each was run with the shortest simulation that shows it where the part exists, and the table gives the case, the result, the change and the row that now holds it. The power-up figures come from plain ngspice runs of benches/power_up/power_up.sp on the schematic of dais_inv_1 at tt, ss and ff with the offset of VDDH from VDD set in the deck, and the signoff rows from `signoff run signoff/dais.toml` on the extracted cell. The chained figures of the earlier netlist come from benches/chain_stress/chain_stress.sp run in ngspice on that schematic at tt. All runs were made on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 25 15

   * - Case
     - Failing case
     - Result
     - Change
     - Held by
   * - C1
     - Two inverters in series cancel each other's sequencing, because the first cell's YL and YH were its delayed cascode nodes B and A, so the second cell's halves started together.
     - Held. With YL and YH taken from nodes B and A, the stack PMOS of the second inverter reached 1.91 V from drain to source at tt (20 fF on Y, 1 fF on the rails), 411 mV over the limit.
     - YL and YH come from plain half inverters on AL and AH, apart from the delayed nodes A and B. The same chain on the extracted cell keeps 232 to 264 mV of headroom at tt and ss.
     - Row chain_stress_headroom of signoff/dais.toml, at both Y loads and both rail loads. The chained and rail-skew cases of the schematic sweep (doc/inv_sweep.rst).
   * - C2
     - In receive, current from the pad into VDD through a stack device that is not fully off cancels in a total summed over VDD, VDDH and the pad.
     - Holds for the plan. The driver is not built yet.
     - The receive leakage limits apply to the sum of the absolute currents of VDD, VDDH and the pad.
     - signoff/pending rows plan:bench:leakage and plan:case:receive_leakage_abs.
   * - C3
     - With the shift buffer and B0 to B6 all one dais_buf_1, a tap reads 1 only with a delay between T/2 and T, so with 8d < T at ss the count never exceeds 4 and three of the seven segment units are never used.
     - Holds for the plan. The detector is not built yet.
     - The shift buffer is a chain of dais_buf_1 with a delay just below T/2 at ss, and the code bench requires a count of 7 at ss.
     - signoff/pending rows plan:bench:code and plan:case:code_count_seven.
   * - C4
     - After a turnaround the released 10 pF pad still holds the far level when OE rises, so a function device turns on before TP or TN has reached VDD and the stack exceeds its drain-source limit.
     - Holds for the plan. The driver is not built yet.
     - The function devices' delay starts only when TP and TN have reached VDD, and the stress bench adds OE rising with the released load charged to each level.
     - signoff/pending rows plan:bench:stress and plan:case:turnaround_charge.
   * - C5
     - With VDD up and VDDH at 0 V, node A joins an N+ drain in the isolated PWell at VDD and a P+ drain in the VDDH NWell, so one of the two junctions is forward-biased.
     - Held. With VDDH at 0 V while VDD is up, the worst junction is forward-biased by 813 mV at tt, 663 mV at ss and 918 mV at ff. The suggested window of 0.3 V below VDD is not enough, because 0.2 V below already gives 328 mV at tt and 339 mV at ff.
     - While VDD ramps, VDDH must stay between 0.1 V below and 0.3 V above VDD, and VDD falls only after VDDH has fallen back to it. The inverter's worst junction is then 250 mV at tt, 198 mV at ss and 260 mV at ff on the schematic, and 251 mV on the extracted cell. The datasheets state the rule.
     - Row power_up_forward of signoff/dais.toml, at offsets of -0.1 and +0.3 V. The window ends where both supplies fall to 0 V, because from there charge stranded on nodes whose devices are off leaves through a drain junction at nA, as in any CMOS gate.

3 Budget, stress-bench and level converter I review
---------------------------------------------------

The findings R12 to R19 come from the review of the budget, the stress bench and level converter I, and from second simulations of the signed-off central cells. The table gives each failing case, the change that was made and what covers it. R13, R16 and R17 are not covered yet, and their benches stand in signoff/pending. R18 is covered and unmet, and R19 is covered and met.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The budget text did not agree with 60 minutes on 2 cores, and let a projection up to 120 minutes stand.
     - High
     - An allocation per part adds up to 6,500 CPU-s. A projection above 60 minutes on 2 cores is a pending row.
     - doc/signoff_times.rst, with the 2-core CI run of 2026-12-23 at commit 46e3192 (743 s) and the projection of about 193 minutes, held as plan:budget:ci_two_cores.
   * - R13
     - dais_nor2_1 driving A stalls dais_lci_1, and a keeper weak enough for it breaks the pass PMOS's drain-source limit at ss.
     - High
     - A may be driven only by the pad or a full-swing block port. The Y of dais_inv_1 stalls the cell today (R17).
     - Not written yet (plan:bench:lci_drive).
   * - R14
     - The worst pairs of dais_nand2_1 and dais_nor2_1 are middle nodes of series stacks that multi-input transitions kick whether or not the output switches, so a one-time full-set check goes stale.
     - High
     - The reduced set of a wide cell is a CI cost measure only. A full-set record names its netlist by SHA-256, and transitions that read more than 2 mV lower join the set.
     - tests/test_stress_bench.py (the set count of a four-input cell, the record comparison and the test over every wide cell of the library). No wide cell is built yet.
   * - R15
     - With a 3 ns dwell, low_delayed of dais_nor2_1 is unsettled at ss and the next transition reads more headroom.
     - High
     - Each cell's dwell is set at ss from its slowest node, 4.4 ns for dais_nor2_1.
     - doc/stress_cost.rst, whose old and new figures of the four cells at tt, ss and ff agree to 0.6 mV.
   * - R16
     - dais_nand2_1 at ff driven by extracted dais_inv_1 cells reads -8.5 mV, and about -13 mV with a few ps of skew between its inputs, against 25.1 mV from ideal ramps.
     - High
     - The stress bench drives inputs through extracted dais_inv_1 cells and with a skew set, and the NAND is redesigned.
     - Not written yet (plan:bench:stress_driven).
   * - R17
     - dais_lci_1 driven by the Y of an extracted dais_inv_1 stalls with A at 1.89 V at tt, and 163 uA flow from VDDH into VDD.
     - High
     - A may be driven only by the pad or a full-swing block port. The Y of dais_inv_1 stalls the cell today (R17).
     - Not written yet (plan:bench:lci_drive).
   * - R18
     - A rail cell driven by dais_lci_1 reads -387 mV at tt, because YL and YH switch about half an A edge apart.
     - High
     - None yet. Each rail senses A only on its own side of VDD.
     - The lci_to rows, open in signoff/pending.
   * - R19
     - dais_inv_1 and dais_nand2_1 exceed the stress limit from 0.1 pF on Y, within the Liberty's 0.12 pF.
     - High
     - The Liberty allows 0.07 and 0.05 pF on Y, where the load bench holds.
     - The load rows and doc/load_limits.rst.
