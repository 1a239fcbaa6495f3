.. ----------------------------------------------------------------------
.. inv_sweep.rst  Schematic stress sweep of dais_inv_1
.. ----------------------------------------------------------------------

Schematic stress sweep of dais_inv_1
====================================

1 Bench
-------

The sweep drives the schematic of dais_inv_1 (cells/dais_inv_1/dais_inv_1.cdl) in the ngspice deck benches/inv_sweep/inv_sweep.cir, which dais/sweep.py fills in for each run. The CDL is copied with an X in front of every MOSFET because the kit's devices are subcircuits in ngspice. Each run uses the kit's model file cornerMOSlv.lib with the section of its corner, a copy of the kit's .spiceinit that pins ngspice to one thread, and a run folder of its own under build/inv_sweep.

VDDH is twice VDD. The input rails AL and AH each make a linear edge of the run's length, first rising and then falling, with a dwell of 20 ns before, between and after the edges. The outputs Y, YL and YH are loaded by capacitors to ground. The corners are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model section
     - VDD (V)
     - Temperature (C)
     - Pair limit (V)
     - D-S limit (V)
     - Settled limit (V)
   * - tt
     - mos_tt
     - 1.20
     - 25
     - 1.50
     - 1.50
     - 1.32
   * - ss
     - mos_ss
     - 1.08
     - 125
     - 1.38
     - 1.38
     - 1.20
   * - ff
     - mos_ff
     - 1.32
     - -40
     - 1.62
     - 1.50
     - 1.44

The transient analysis uses a step and a maximum step of 1 ps, which is a twentieth of the fastest input edge (20 ps). Interpolation is left off, so the raw file holds the node voltages at the accepted time points only. The sweep fails a run whose saved points lie more than 1 ps apart, and it fails the whole sweep if an input edge measured at the cell (10 to 90 % of the swing, taken as a full ramp) is shorter than 20 times the step.

The stress analysis (dais/stress.py) reads the four nets of every MOSFET from the CDL. Port nets map to the deck's nets, and internal nets (node_a, node_b, high_series, low_series and the delay nodes) map to the instance's own vectors, so every device is probed. For each device it forms the G-S, G-D, G-B and D-S voltages at every saved time point and reports the peak of each pair kind with its device and time. The settled pairs are sampled at the end of each dwell (the start of each input edge and the end of the run) and judged against VDD + 0.12 V. The analysis also reports the largest forward bias of any source or drain junction.

2 Run plan
----------

Every corner runs the cases in the following table. The chained runs replace the ideal inputs by a second dais_inv_1, whose YL and YH drive the AL and AH of the cell under test. Their driver carries the same rail load on its YL and YH as the cell under test, and 1 fF on its own Y. The largest YL to YH skew of the driver over the chained runs of a corner, rounded up to 0.1 ps, is then applied between AL and AH in both signs in the rail-skew runs.

.. list-table::
   :header-rows: 1

   * - Case
     - Input edges (ps)
     - Y and YL/YH loads (fF)
     - Runs per corner
   * - swept
     - 20, 300
     - 1/1, 1/10, 20/1, 20/10
     - 8
   * - chained
     - 20, 300 (at the driver)
     - 20/1, 1/10
     - 4
   * - rail skew, AH late and AH early
     - 20, 300
     - 20/1, 1/10
     - 8

A full sweep is 60 runs, 20 per corner, run one at a time on one ngspice thread.

3 Sizing
--------

The devices of the netlist are listed in the following table, in the groups of the CDL. A device with ``ng`` above 1 is folded in the layout into fingers of equal width.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W (um)
     - L (um)
     - ng
   * - MNOUTLOW, MPOUTLOW
     - low rail output inverter
     - 1, 1.5
     - 0.13
     - 1, 2
   * - MPOUTHIGH, MNOUTHIGH
     - high rail output inverter
     - 1.5, 1
     - 0.13
     - 1, 1
   * - MNFUNCTION, MNDELAYED
     - low-half series pair from node_b to VSS
     - 2
     - 0.13
     - 1
   * - MPBIAS, MPBIASDELAYED
     - source bias of node_b to VDD
     - 2, 1
     - 0.13
     - 2, 1
   * - MPKEEPLOW
     - keeper of low_series to VDD
     - 1
     - 0.13
     - 1
   * - MNLOWFIRST, MPLOWFIRST
     - first stage of the low delay
     - 0.15
     - 0.13
     - 1
   * - MNLOWSECOND, MPLOWSECOND
     - second stage of the low delay
     - 0.15
     - 0.4
     - 1
   * - MPFUNCTION, MPDELAYED
     - high-half series pair from node_a to VDDH
     - 3
     - 0.13
     - 2
   * - MNBIAS, MNBIASDELAYED
     - source bias of node_a to VDD
     - 1
     - 0.13
     - 1
   * - MNKEEPHIGH
     - keeper of high_series to VDD
     - 1
     - 0.13
     - 1
   * - MNHIGHFIRST, MPHIGHFIRST
     - first stage of the high delay
     - 0.15
     - 0.13
     - 1
   * - MNHIGHSECOND, MPHIGHSECOND
     - second stage of the high delay
     - 0.15
     - 0.4
     - 1
   * - MNSTACK, MPSTACK
     - cascode to Y
     - 2, 3
     - 0.13
     - 1, 2

The function device of each half sits next to its node (node_b or node_a) and the delayed device next to the rail, so the series node (low_series or high_series) lies between them. Without a keeper, both devices of a pair are off once the delayed device has turned off, and the series node floats. The device that turns off last couples the node beyond its rail (low_series to about 0.14 V below VSS, high_series above VDDH), and at -40 C the node keeps that charge through the 20 ns dwell. The same command on the netlist without keepers (commit e2b5947, 2026-12-22) gave a settled headroom of -20 mV at ff (MNFUNCTION D-S).

The keepers hold each series node at VDD while its delayed device is off. MPKEEPLOW, in the VDD NWell and gated by low_delayed, pulls low_series to VDD while MNDELAYED is off, and MNKEEPHIGH, in the isolated PWell and gated by high_delayed, pulls high_series to VDD while MPDELAYED is off. Each keeper turns off as its delayed device turns on, so the two never conduct together in a static state. Both obey the well rules, because their diffusions stay between VSS and VDD (MPKEEPLOW) or between VDD and VDDH (MNKEEPHIGH).

Exchanging the order of each pair, so that the function device sits next to the rail and the delayed device next to the node, was tried before the keepers and fails at ff. The series node then swings with every input edge, and the swing couples through the delayed device into the delayed gate against the small second delay stage. The run ``python3 -m dais.sweep --corner ff --jobs 1 --netlist FILE --out build/inv_sweep_swap/ff`` of 2026-12-22, on the netlist of commit e2b5947 with MNFUNCTION from low_series to VSS, MNDELAYED from node_b to low_series and the high half likewise, pulled high_delayed 0.87 V below VDD just after a 20 ps rising edge of AH. MPHIGHSECOND then reached 2.185 V from drain to source (headroom -685 mV) and the MNHIGHSECOND drain junction was forward-biased by 865 mV. With the driving cell in front (edges of 44 to 158 ps at the cell) the delayed gate still fell 0.80 V below VDD.

The second inverter of each delay chain is kept small in gate area, because its input edge is fast and its gate-drain coupling otherwise pushes the delayed gate beyond its rail when that input switches. Its length of 0.4 um is a balance between this coupling at 20 ps edges and enough delay at 300 ps edges, where a shorter delay lets the delayed series device turn off while the function device's gate is still moving.

4 Results
---------

The figures below come from the run ``python3 -m dais.sweep --jobs 1 --out build/inv_sweep`` of 2026-12-22 on the CDL of commit e50ce0a. Every limit is met at tt, ss and ff in every case.

4.1 Pair peaks
~~~~~~~~~~~~~~

The following table gives the peak of each pair kind over the 20 runs of each corner, the device that reaches it and its headroom to the limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair
     - Peak (V)
     - Device
     - Headroom (mV)
   * - tt
     - G-S
     - 1.347
     - MPSTACK
     - 153
   * - tt
     - G-D
     - 1.350
     - MPBIASDELAYED
     - 150
   * - tt
     - G-B
     - 1.334
     - MPDELAYED
     - 166
   * - tt
     - D-S
     - 1.383
     - MNOUTHIGH
     - 117
   * - ss
     - G-S
     - 1.225
     - MPSTACK
     - 155
   * - ss
     - G-D
     - 1.224
     - MPBIASDELAYED
     - 156
   * - ss
     - G-B
     - 1.198
     - MPDELAYED
     - 182
   * - ss
     - D-S
     - 1.293
     - MNOUTLOW
     - 87
   * - ff
     - G-S
     - 1.468
     - MPDELAYED
     - 152
   * - ff
     - G-D
     - 1.468
     - MPBIASDELAYED
     - 152
   * - ff
     - G-B
     - 1.468
     - MPDELAYED
     - 152
   * - ff
     - D-S
     - 1.468
     - MPHIGHSECOND
     - 32

The worst pair at tt and ss is the D-S of an output rail inverter on a 20 ps input edge with 1 fF on Y. At ff it is MPHIGHSECOND, whose drain high_delayed is pulled 0.15 V below VDD at 20.040 ns, just after a 20 ps rising edge of AH, by the gate-drain coupling of the second delay stage while its input falls. With 32 mV left, this is the smallest headroom of the sweep.

4.2 Settled state and forward bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settled headroom is 120 mV at every corner and in every run, which means that no pair exceeds VDD after a dwell. The series nodes are held at VDD by the keepers and no longer float. The largest junction forward bias is 185 mV at tt (MPBIAS body to drain), 213 mV at ss (MPOUTLOW body to drain) and 154 mV at ff (MPBIAS body to drain), below the 0.3 V limit.

4.3 Timing
~~~~~~~~~~

The timing figures of the swept runs are given in the following table. The sequencing delay runs from the mid-swing crossing of the leading half's input rail to that of the delayed gate of the other half. The output delay runs from the mean of the two input crossings to the crossing of Y through VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sequencing delay (ps)
     - YL to YH skew (ps)
     - Output delay (ps)
   * - tt
     - 168 to 476
     - 0 to 3
     - 297 to 695
   * - ss
     - 280 to 790
     - 1 to 4
     - 508 to 1174
   * - ff
     - 119 to 334
     - 0 to 2
     - 195 to 466

4.4 Chained and rail-skew cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three cases of each corner are compared in the following table, which gives the worst transient pair, its device, its headroom and the settled headroom. The applied skew is the largest YL to YH skew of the driving cell in the chained runs, rounded up to 0.1 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Applied skew (ps)
     - Worst pair
     - Device
     - Headroom (mV)
     - Settled headroom (mV)
   * - tt
     - swept
     - none
     - D-S
     - MNOUTHIGH
     - 117
     - 120
   * - tt
     - chained
     - none
     - G-D
     - MPDELAYED
     - 193
     - 120
   * - tt
     - rail skew
     - 3.1
     - D-S
     - MNOUTHIGH
     - 117
     - 120
   * - ss
     - swept
     - none
     - D-S
     - MNOUTLOW
     - 87
     - 120
   * - ss
     - chained
     - none
     - G-D
     - MPDELAYED
     - 198
     - 120
   * - ss
     - rail skew
     - 4.1
     - D-S
     - MNOUTLOW
     - 87
     - 120
   * - ff
     - swept
     - none
     - D-S
     - MPHIGHSECOND
     - 32
     - 120
   * - ff
     - chained
     - none
     - D-S
     - MPHIGHSECOND
     - 65
     - 120
   * - ff
     - rail skew
     - 3.4
     - D-S
     - MPHIGHSECOND
     - 32
     - 120

The driving cell slows the input edges to 39 to 217 ps at the cell under test, so the chained runs keep more headroom than the swept runs with 20 ps edges. A rail skew of up to 4.1 ps in either sign leaves the worst pair of each corner unchanged.

4.5 Run cost
~~~~~~~~~~~~

The run took 1017 s of wall time on one ngspice process. The CPU time per corner is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - CPU time (s)
   * - tt
     - 20
     - 323
   * - ss
     - 20
     - 361
   * - ff
     - 20
     - 330

A run took 16.9 CPU-s on average (12.4 to 32.9 CPU-s).
