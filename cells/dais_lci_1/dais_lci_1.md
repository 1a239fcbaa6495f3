<!-- ---------------------------------------------------------------------- -->
<!-- dais_lci_1.md  Layout note of level converter I                         -->
<!-- ---------------------------------------------------------------------- -->

# dais_lci_1

## 1 Circuit

dais_lci_1 turns a full-swing input A (VSS to VDDH) into the rail pair of the library. The low rail YL swings between VSS and VDD and the high rail YH between VDD and VDDH, and both carry the value of A. The cell has 16 sg13_lv devices in four groups.

| group | devices | supplies | drives |
|---|---|---|---|
| pass devices | MNPASS and MPPASS, gates at VDD | between A and the internal rails | low_rail, high_rail |
| low keeper | sense inverter MNLOWSENSE and MPLOWSENSE, keeper MPKEEPLOW | VSS to VDD | low_rail up to VDD |
| high keeper | sense inverter MPHIGHSENSE and MNHIGHSENSE, keeper MNKEEPHIGH | VDD to VDDH | high_rail down to VDD |
| rail outputs | buffer and output inverters of each rail | VSS to VDD, VDD to VDDH | YL, YH |

MNPASS passes A to low_rail up to a threshold below VDD, and MPPASS passes it to high_rail down to a threshold above VDD. Each keeper is gated by its own sense inverter and finishes the swing of its rail. The input must rise and fall in 300 ps or more, as the schematic states.

## 2 Pins

The pins and their levels are listed below.

| pin | direction | layer | drive or output levels |
|---|---|---|---|
| A | input | Metal1 | VSS, VDDH |
| YL | output | Metal1 | below 0.1 VDD, above 0.9 VDD |
| YH | output | Metal1 | below 1.1 VDD, above 1.9 VDD |
| VSS | supply | Metal1 rail, bottom edge | 0 V |
| VDD | supply | Metal2 track at half height | VDD, also the pass gates |
| VDDH | supply | Metal1 rail, top edge | 2 VDD |

The signal pins lie on the pin grid and clear of the VDD track. A is the Metal1 column at x = 0.415 to 0.575 um with its pin shape from y = 7.56 to 8.82 um, YH is the column at x = 7.585 to 7.745 um over the same height, and YL is the strap at x = 4.83 to 4.99 um between band 1 and the tub.

## 3 Layout

The layout is drawn by cells/dais_lci_1/dais_lci_1.rb on the shared band plan. Each device is placed in the band that its body and its diffusion levels require, as listed below with x in um from the cell's left edge and y from its bottom edge.

| band | y (um) | x (um) | devices |
|---|---|---|---|
| 1, substrate | 0.48 to 2.48 | 0.35 to 2.34 | MNPASS in three fingers of 2.0 um |
| 1, substrate | 0.48 to 2.48 | 2.60 to 5.10 | MNLOWSENSE, MNLOWBUFFER, MNOUTLOW |
| 2, tub PMOS row | 3.30 to 4.30 | 1.20 to 5.57 | MPKEEPLOW, MPLOWSENSE, MPLOWBUFFER, MPOUTLOW in two fingers of 0.75 um |
| 2, tub PMOS row | 3.30 to 4.30 | 6.02 to 6.32 | ntap of the tub ring |
| 2, isolated PWell | 5.54 to 6.54 | 1.70 to 6.86 | MNKEEPHIGH, ptap, MNOUTHIGH, MNHIGHSENSE, MNHIGHBUFFER |
| 3, spacing | 7.78 to 9.98 | none | PWell between the tub's nBuLay and the VDDH NWell |
| 4, VDDH NWell | 10.29 to 11.79 | 0.35 to 4.73 | MPPASS in eight fingers of 1.5 um |
| 4, VDDH NWell | 10.29 to 11.79 | 4.94 to 7.82 | MPHIGHSENSE in two fingers of 1.5 um, MPHIGHBUFFER, MPOUTHIGH |

Every channel length is 0.13 um. Two devices of the committed schematic did not fit their bands and are folded into more fingers of the same total width. MPPASS (12 um) is drawn as eight fingers of 1.5 um, because a 2 um finger is taller than band 4, and MPOUTLOW (1.5 um) as two fingers of 0.75 um, because the tub PMOS row is 1.0 um tall. The ng of both devices in dais_lci_1.cdl follows the drawing.

The sense, buffer and output inverters of each half have their NMOS and PMOS gates on one vertical poly line. The A diffusions of MNPASS are joined by a strap under band 1 and those of MPPASS by an arc along the top of band 4, and A runs between the two on the leftmost Metal1 column. The MNPASS gates run up in poly beside the tub to the VDD line, and the MPPASS gates run down in poly to a contact and Via1 on the VDD track. The high_inverted and high_buffer columns close the channel above the isolated row, so high_buffer reaches the MNOUTHIGH gate and the MNOUTHIGH drain reaches the YH column on two Metal1 levels under the isolated row.

## 4 Area

The layout is 17 sites wide and one row high. Band 4 sets the width, because it holds MPPASS in eight fingers, the sense and buffer PMOS, and MPOUTHIGH in a chain of its own. With MPOUTHIGH in the sense chain the cell would be 16 sites wide, but high_buffer would then have to cross high_inverted between the two halves.

The kit has no cell that is equivalent. The nearest is sg13g2_LevelUp of the kit's I/O library, which shifts a 1.2 V signal up to 3.3 V through an sg13_hv output stage. It converts in the other direction and with other device ratings. It has no LEF macro, so its size below is the extent of its shapes in sg13g2_io.gds.

| cell | width (um) | height (um) | area (um²) | devices |
|---|---|---|---|---|
| dais_lci_1 | 8.16 | 12.60 | 102.82 | 16 |
| sg13g2_LevelUp | 4.75 | 20.04 | 95.19 | 8 |

The area of dais_lci_1 is the figure dais_lci_1.area_um2 of the sign-off run in Section 6.

## 5 Stress

The stress bench ran on the netlist that `signoff extract` wrote from this layout, with the command `python3 -m dais.stress_bench dais_lci_1 --netlist build/extracted/dais_lci_1.spice --corner tt --out build/stress_lci_tt --jobs 2` on 2026-12-23. It drives A with full-swing edges of 0.3, 2.28 and 3.6 ns at both load extremes and runs the supply ramp, 7 ngspice runs in 118 CPU-s. The same command with `--corner ss` gave the second row.

| corner | transient headroom (mV) | worst pair | settled headroom (mV) | worst forward bias (mV) |
|---|---|---|---|---|
| tt | 171.9 | MPKEEPLOW gate to VDD, 0.3 ns edge | 120.0 | 244.0 (MNOUTHIGH junction at YH, end of the VDD ramp) |
| ss | 123.2 | MPKEEPLOW gate to VDD, 0.3 ns edge | 120.0 | 176.8 (MNLOWSENSE junction at low_inverted, 0.3 ns edge) |

The settled figure is the drain-source voltage of MPPASS with A low, which holds exactly VDD.

## 6 Sign-off

The layout was checked on 2026-12-23 with `signoff run signoff/scratch_lci.toml --only drc,lvs,lef,abutment,original,pex,logic`, a scratch configuration that held dais_lci_1 and dais_tap with the levels of Section 2. No Verilog model of the cell is committed yet, so the logic check read a functional model with YL and YH equal to A. The results are listed below.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck |
| abutment | no violation on 10 junctions in 6 rows, beside dais_tap and itself |
| lvs | 16 devices and 6 ports match |
| pex | 14.91 fF of wiring |
| lef | 8.16 by 12.60 um, 6 pins, all metal under a PIN or OBS |
| original | differs from all 168 kit cells |
| logic | YL and YH agree in 24 steps at tt and ss |

A second scratch run of drc and abutment with dais_inv_1 added passed on 21 junctions in 8 rows.
