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

A full sweep is 60 runs. The run of the final sizing below took 874 s of wall time on one ngspice process, with 14.5 CPU-s per run on average (11.1 to 24.8 CPU-s). The CPU time per corner was 296 s at tt, 295 s at ss and 282 s at ff.

3 Sizing
--------

The sizes that the sweep set are listed in the following table. Every other device keeps the size in the CDL. The second inverter of each delay chain is kept small in gate area, because its input edge is fast and its gate-drain coupling otherwise pushes the delayed gate beyond its rail when that input switches. Its length of 0.4 um is a balance between this coupling at 20 ps edges and enough delay at 300 ps edges, where a shorter delay lets the delayed series device turn off while the function device's gate is still moving. The wide function NMOS adds capacitance to low_series, which limits how far that node is pulled below VSS when the series pair turns off.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
   * - MNFUNCTION
     - 3
     - 0.13
   * - MNDELAYED
     - 1
     - 0.13
   * - MPBIAS
     - 2
     - 0.13
   * - MPFUNCTION, MPDELAYED
     - 3
     - 0.13
   * - MNLOWSECOND, MPLOWSECOND, MNHIGHSECOND, MPHIGHSECOND
     - 0.15
     - 0.4

4 Results
---------

The figures below come from the run ``python3 -m dais.sweep --jobs 1 --out build/inv_sweep`` of 2026-12-22 on the CDL of the final sizing, with the finger counts (ng) of the layout. The following table gives the peak of each pair kind over the swept runs of each corner, the device that reaches it and its headroom to the limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair
     - Peak (V)
     - Device
     - Headroom (mV)
   * - tt
     - G-S
     - 1.375
     - MNDELAYED
     - 125
   * - tt
     - G-D
     - 1.375
     - MNDELAYED
     - 125
   * - tt
     - G-B
     - 1.375
     - MNDELAYED
     - 125
   * - tt
     - D-S
     - 1.383
     - MNOUTHIGH
     - 117
   * - ss
     - G-S
     - 1.254
     - MNSTACK
     - 126
   * - ss
     - G-D
     - 1.249
     - MNDELAYED
     - 131
   * - ss
     - G-B
     - 1.250
     - MNDELAYED
     - 130
   * - ss
     - D-S
     - 1.293
     - MNOUTLOW
     - 87
   * - ff
     - G-S
     - 1.507
     - MNDELAYED
     - 113
   * - ff
     - G-D
     - 1.506
     - MNDELAYED
     - 114
   * - ff
     - G-B
     - 1.507
     - MNDELAYED
     - 113
   * - ff
     - D-S
     - 1.507
     - MNLOWSECOND
     - -7

The settled headroom of the swept runs is 10 mV at tt (MPFUNCTION D-S), 52 mV at ss and -20 mV at ff (MNFUNCTION D-S in both, at ff with 300 ps edges and 1 fF on Y). The largest junction forward bias is 206 mV at tt, 227 mV at ss and 187 mV at ff, below the 0.3 V limit. The sequencing delay between the halves is 115 to 247 ps at tt, 193 to 401 ps at ss and 82 to 171 ps at ff. The YL to YH skew of the cell with ideal inputs is at most 4 ps.

The chained and rail-skew cases are summarised in the following table, which gives the worst transient pair, its device, its headroom and the settled headroom of each case and corner.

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
     - chained
     - none
     - G-D
     - MNDELAYED
     - 142
     - 10
   * - tt
     - rail skew
     - 7.4
     - D-S
     - MNOUTHIGH
     - 116
     - 10
   * - ss
     - chained
     - none
     - G-D
     - MNDELAYED
     - 140
     - 52
   * - ss
     - rail skew
     - 7.5
     - D-S
     - MNOUTLOW
     - 86
     - 52
   * - ff
     - chained
     - none
     - D-S
     - MNLOWSECOND
     - 27
     - -1
   * - ff
     - rail skew
     - 7.2
     - D-S
     - MNLOWSECOND
     - -7
     - -20

Every limit is met at tt and ss in every case. At ff the transient headroom is -7 mV in the swept and rail-skew runs, where low_delayed rises 0.19 V above VDD just after a 20 ps falling edge of AL (1 fF on Y), and the settled headroom is -20 mV. The settled miss comes from the series nodes low_series and high_series, which float while both devices of their pair are off. The series device that turns off last couples low_series to about 0.14 V below VSS (and high_series above VDDH likewise), and at -40 C the node keeps that charge through the 20 ns dwell. Changing widths and lengths trades this offset against the gate coupling of the delay chains and does not bring both within the ff limits, so the cell does not meet the stress limits at ff with this netlist.
