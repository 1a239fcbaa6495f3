<!-- ---------------------------------------------------------------------- -->
<!-- dais_inv_1.md  Datasheet source of the split-rail inverter              -->
<!-- ---------------------------------------------------------------------- -->

# dais_inv_1

## 1 Function

dais_inv_1 inverts a split-rail input. The low rail AL (VSS to VDD) and the high rail AH (VDD to VDDH) carry the same logic value, and the cell drives the inverted value on its own low rail YL, its own high rail YH and the full-swing cascode output Y (VSS to VDDH).

| AL | AH | YL | YH | Y |
|---|---|---|---|---|
| VSS | VDD | VDD | VDDH | VDDH |
| VDD | VDDH | VSS | VDD | VSS |

The two input rails must switch together. While they disagree, both stacks conduct (AL high, AH low) or neither does (AL low, AH high), and the Verilog model gives x or z on Y for those states.

## 2 Circuit

The cell has 24 sg13_lv devices in four groups.

| group | devices | supplies | drives |
|---|---|---|---|
| rail outputs | MNOUTLOW, MPOUTLOW on AL; MPOUTHIGH, MNOUTHIGH on AH | VSS to VDD, VDD to VDDH | YL, YH |
| low half | MNFUNCTION in series with MNDELAYED, MPBIAS parallel to MPBIASDELAYED, keeper MPKEEPLOW, delay inverters | VSS to VDD | node B |
| high half | MPFUNCTION in series with MPDELAYED, MNBIAS parallel to MNBIASDELAYED, keeper MNKEEPHIGH, delay inverters | VDD to VDDH | node A |
| cascode | MNSTACK and MPSTACK, gates at VDD | between node B and node A | Y |

Each function device has a series partner gated through two inverters of its own half, so the pull-down of node B (and the pull-up of node A) turns on only after the delayed copy of the input arrives and turns off at once. Node A is therefore pulled to VDD by the source-bias NMOS before the low half pulls node B down, and node B is pulled to VDD before the high half pulls node A up. The delayed source-bias devices hold nodes A and B at VDD during that delay. The keepers hold the node between each series pair at VDD while its delayed device is off, so it never floats.

YL and YH come from plain half inverters and not from nodes B and A. A driving cell's rails then arrive at the next cell within a few ps of each other, and the next cell's own sequencing holds.

## 3 Pins

The pins and their levels are listed below.

| pin | direction | layer | drive or output levels |
|---|---|---|---|
| AL | input | Metal1 | VSS, VDD |
| AH | input | Metal1 | VDD, VDDH |
| YL | output | Metal1 | below 0.1 VDD, above 0.9 VDD |
| YH | output | Metal1 | below 1.1 VDD, above 1.9 VDD |
| Y | output | Metal1 | below 0.2 VDD, above 1.8 VDD |
| VSS | supply | Metal1 rail, bottom edge | 0 V |
| VDD | supply | Metal2 track at half height | VDD, also the stack gates |
| VDDH | supply | Metal1 rail, top edge | 2 VDD |

## 4 Power sequencing

While VDD ramps, VDDH must stay between 0.1 V below and 0.3 V above VDD. VDDH then rises to twice VDD. At power-down VDDH falls back to VDD first, and both then fall together. With VDDH further below VDD, the drain junctions of node A, YH and Y in the isolated PWell and the VDDH NWell are forward-biased in series.

## 5 Area

The layout is 18 sites wide and one row high. The table compares it with the kit's inverter of the same drive name.

| cell | width (um) | height (um) | area (um²) | devices |
|---|---|---|---|---|
| dais_inv_1 | 8.64 | 12.60 | 108.86 | 24 |
| sg13g2_inv_1 | 1.44 | 3.78 | 5.44 | 2 |

The area of dais_inv_1 is the figure dais_inv_1.area_um2 of `signoff run signoff/dais.toml` on 2026-12-22, and the kit cell's size is the SIZE of its macro in the kit's sg13g2_stdcell LEF. dais_inv_1 is 20 times larger, because it carries three outputs, two sequencing delays, a bias tub with its nBuLay enclosure, and a 12.60 um row for the 2.20 um of PWell between the tub and the VDDH NWell.

## 6 Stress

The peak of each device terminal pair over the schematic sweep (`python3 -m dais.sweep --jobs 1 --out build/inv_sweep`, 2026-12-22, 60 runs) is listed below. Each corner covers input edges of 20 and 300 ps, Y loads of 1 and 20 fF against YL and YH loads of 1 and 10 fF, a drive from a second dais_inv_1 and that driver's worst rail skew in both signs. The limit is VDD + 0.30 V (1.50 V at tt, 1.38 V at ss), with the caps at ff (1.50 V from drain to source, 1.62 V across the gate).

| corner | G-S (V) | G-D (V) | G-B (V) | D-S (V) | worst headroom (mV) |
|---|---|---|---|---|---|
| tt | 1.347 (MPSTACK) | 1.350 (MPBIASDELAYED) | 1.334 (MPDELAYED) | 1.383 (MNOUTHIGH) | 117 |
| ss | 1.225 (MPSTACK) | 1.224 (MPBIASDELAYED) | 1.198 (MPDELAYED) | 1.293 (MNOUTLOW) | 87 |
| ff | 1.468 (MPDELAYED) | 1.468 (MPBIASDELAYED) | 1.468 (MPDELAYED) | 1.468 (MPHIGHSECOND) | 32 |

After a dwell in each static state every pair is within VDD, which leaves 120 mV to the settled limit of VDD + 0.12 V at every corner. No junction is forward-biased by more than 213 mV. doc/inv_sweep.rst gives the bench and the cases in full.

The stress bench (`python3 -m dais.stress_bench dais_inv_1`, benches/stress/stress.cir) runs on the netlist that `signoff extract` writes. It takes the inverter through the rise and the fall with a 3 ns dwell after each edge, at input edges of 20 and 300 ps, with 20 fF on Y against 1 fF on YL and YH and with 1 fF on Y against 10 fF on the rails, and through a supply ramp in which VDD rises in 1 us with VDDH held to it, VDDH then rises to twice VDD and later falls back to VDD. The settled pairs are judged at the end of each dwell and at the operating point of each state. Each corner takes 6 ngspice runs and about 7 CPU-s. The figures below come from the runs of the bench at commit cbdb481 on 2026-12-23 that doc/stress_cost.rst lists.

| corner | transient headroom (mV) | worst pair | settled headroom (mV) | worst forward bias (mV) |
|---|---|---|---|---|
| tt | 149.3 | G-S of MPDELAYED, 20 ps edge | 120.0 | 194.5 (MPSTACK drain, VDDH falling) |
| ss | 142.5 | D-S of MNOUTLOW, 20 ps edge | 120.0 | 165.7 (MPBIAS drain, 20 ps edge) |
| ff | 20.1 | D-S of MPHIGHSECOND, 20 ps edge | 120.0 | 200.5 (MPSTACK drain, VDDH falling) |

The fault of a stack gate tied to VSS (tests/faults/stack_gate_vss.patch) gives a transient headroom of -997.4 mV and a settled headroom of -1080 mV at tt in the same study, so both rows catch it.

On the extracted cell, the spec row chain_stress_headroom of `signoff run signoff/dais.toml` (2026-12-22) keeps 232 to 264 mV on the cascode and series pairs of an inverter driven by an inverter at tt and ss, and the row power_up_forward gives a worst junction forward bias of 251 mV over the supply ramps of Section 4.

## 7 Timing

The schematic sweep gives the figures below, for input edges of 20 to 300 ps and the loads of Section 6. Liberty tables on the extracted netlist are not written yet.

| corner | output delay to Y (ps) | sequencing delay (ps) | YL to YH skew (ps) |
|---|---|---|---|
| tt | 297 to 695 | 168 to 476 | 0 to 3 |
| ss | 508 to 1174 | 280 to 790 | 1 to 4 |
| ff | 195 to 466 | 119 to 334 | 0 to 2 |

## 8 Sign-off

`signoff run signoff/dais.toml` of 2026-12-22 passes drc, abutment, lvs (24 devices, 8 ports), pex (15.4 fF of wiring), lef, original, rebuilt and logic (YL, YH and Y at tt and ss) for dais_inv_1. The liberty and arcs checks wait for the characterisation harness and stand in signoff/pending.
