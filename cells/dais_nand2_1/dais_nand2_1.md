<!-- ---------------------------------------------------------------------- -->
<!-- dais_nand2_1.md  Layout note of the split-rail two-input NAND          -->
<!-- ---------------------------------------------------------------------- -->

# dais_nand2_1

## 1 Circuit

dais_nand2_1 forms the NAND of two split-rail inputs. The pairs AL and AH and BL and BH each carry one logic value, and the cell drives the result on its own low rail YL, its own high rail YH and the full-swing cascode output Y. The cell has 40 sg13_lv devices in the groups listed below.

| group | devices | supplies | drives |
|---|---|---|---|
| low delay | NAND MNLOWFIRSTA, MNLOWFIRSTB, MPLOWFIRSTA, MPLOWFIRSTB with holder MPHOLDLOWFIRST, inverter MNLOWSECOND and MPLOWSECOND | VSS to VDD | low_inverted, low_delayed |
| low half | MNFUNCTIONA and MNFUNCTIONB in series with MNDELAYED, MPBIASA parallel to MPBIASB, keepers MPKEEPLOW, MPKEEPLOWMIDDLE, MPHOLDLOWMIDDLE | VSS to VDD | node B |
| window holder | MPWINDOWINVERTED in series with MPWINDOWDELAYED | VDD | node B |
| high delay | NAND MPHIGHFIRSTA, MPHIGHFIRSTB, MNHIGHFIRSTA, MNHIGHFIRSTB with holder MPHOLDHIGHFIRST, inverter MNHIGHSECOND and MPHIGHSECOND | VDD to VDDH | high_inverted, high_delayed |
| high half | MPFUNCTIONA parallel to MPFUNCTIONB in series with MPDELAYED, MNBIAS parallel to MNBIASDELAYED, keeper MNKEEPHIGH | VDD to VDDH | node A |
| rail outputs | AND stages MNLOWAND, MPLOWAND and MPHIGHAND, MNHIGHAND, output inverters MNOUTLOW, MPOUTLOW and MPOUTHIGH, MNOUTHIGH | VSS to VDD, VDD to VDDH | YL, YH |
| cascode | MNSTACK and MPSTACK, gates at VDD | between node B and node A | Y |

The low half pulls node B down only while both inputs are high, through the two function NMOS in series, and only after low_delayed has turned MNDELAYED on. Node B must sit at VDD whenever that path is open, which is the case as soon as either input is low. The source-bias PMOS are therefore in parallel, one on each input, like the pull-up of a CMOS NAND. In series they would hold node B only with both inputs low, and with one input high and the other low node B would float up to about VDD minus a threshold, leaving about 1.5 V across MNSTACK in a static state.

When both inputs rise, MPBIASA and MPBIASB turn off at once, while MNDELAYED turns on only one delay stage later. The window holder covers that interval. MPWINDOWINVERTED conducts while low_inverted is low, which means both inputs are high, and MPWINDOWDELAYED conducts while low_delayed is still low. Both conduct only between the fall of low_inverted and the rise of low_delayed, so the holder keeps node B at VDD through the delay and is off again when MNDELAYED starts to pull. In both static states one of the two is off.

The high half mirrors this. The function PMOS are in parallel, so node A is pulled up as soon as either input is low and MPDELAYED is on. Node A is pulled to VDD by MNBIAS, gated by high_and (the buffered AND of AH and BH), and by MNBIASDELAYED during the same sequence. The keepers hold the series nodes low_series, low_middle and high_series at VDD while their paths are off, and MPHOLDLOWFIRST and MPHOLDHIGHFIRST hold the middle nodes of the two delay NANDs.

## 2 Pins

The pins and their levels are listed below. Every signal pin is a Metal1 shape that contains a point of the pin grid (x a multiple of 0.48 um, y a multiple of 0.42 um) and lies clear of the VDD track.

| pin | direction | pin shape, x by y (um) | drive or output levels |
|---|---|---|---|
| AL | input | 11.44 to 11.85 by 2.88 to 3.14 | VSS, VDD |
| BL | input | 4.72 to 4.88 by 2.30 to 2.60 | VSS, VDD |
| AH | input | 6.91 to 7.28 by 7.90 to 8.06 | VDD, VDDH |
| BH | input | 6.06 to 6.32 by 8.74 to 8.90 | VDD, VDDH |
| YL | output | 10.31 to 10.64 by 2.44 to 2.60 | below 0.1 VDD, above 0.9 VDD |
| YH | output | 10.99 to 11.15 by 7.56 to 8.82 | below 1.1 VDD, above 1.9 VDD |
| Y | output | 0.42 to 0.58 by 7.56 to 8.82 | below 0.2 VDD, above 1.8 VDD |
| VSS | supply | Metal1 rail, bottom edge | 0 V |
| VDD | supply | Metal2 track at half height | VDD, also the stack gates |
| VDDH | supply | Metal1 rail, top edge | 2 VDD |

## 3 Layout

The layout is drawn by cells/dais_nand2_1/dais_nand2_1.rb on the shared band plan. Each device sits in the band that its body and its diffusion levels require, as listed below with x in um from the cell's left edge and y from its bottom edge.

| band | y (um) | x (um) | devices |
|---|---|---|---|
| 1, substrate | 0.48 to 2.48 | 0.35 to 2.56 | MNSTACK, MNFUNCTIONA, MNFUNCTIONB |
| 1, substrate | 0.48 to 2.48 | 6.30 to 7.15 | MNDELAYED |
| 1, substrate | 0.48 to 2.48 | 7.87 to 12.89 | MNLOWSECOND, MNLOWAND, MNOUTLOW, MNLOWFIRSTA, MNLOWFIRSTB |
| 2, tub PMOS row | 3.30 to 4.30 | 1.18 to 2.56 | MPBIASA, MPBIASB |
| 2, tub PMOS row | 3.30 to 4.30 | 2.77 to 5.11 | MPWINDOWINVERTED and MPWINDOWDELAYED in two fingers of 1.0 um each |
| 2, tub PMOS row | 3.30 to 4.30 | 5.32 to 7.66 | MPHOLDLOWMIDDLE in two fingers of 1.0 um, MPKEEPLOWMIDDLE, MPKEEPLOW |
| 2, tub PMOS row | 3.30 to 4.30 | 7.87 to 13.40 | MPLOWSECOND, MPLOWAND, MPOUTLOW in two fingers of 0.75 um, MPLOWFIRSTA, MPLOWFIRSTB, MPHOLDLOWFIRST |
| 2, tub PMOS row | 3.30 to 4.30 | 13.85 to 14.15 | ntap of the tub ring |
| 2, isolated PWell | 5.54 to 6.54 | 2.90 to 4.73 | MNBIAS, MNBIASDELAYED, MNKEEPHIGH |
| 2, isolated PWell | 5.54 to 6.54 | 5.99 to 12.99 | MNHIGHFIRSTB, MNHIGHFIRSTA, MNHIGHSECOND, MNHIGHAND, MNOUTHIGH, ptap |
| 3, spacing | 7.78 to 9.98 | none | PWell between the tub's nBuLay and the VDDH NWell |
| 4, VDDH NWell | 10.29 to 11.79 | 0.35 to 5.27 | MPSTACK in four fingers of 1.0 um, MPFUNCTIONA, MPFUNCTIONB, MPDELAYED in two fingers of 1.5 um |
| 4, VDDH NWell | 10.29 to 11.79 | 5.48 to 11.73 | MPHOLDHIGHFIRST, MPHIGHFIRSTB, MPHIGHFIRSTA, MPHIGHSECOND, MPHIGHAND, MPOUTHIGH |

Four devices of the committed schematic did not fit their bands and are folded into more fingers of the same total width. MPHOLDLOWMIDDLE, MPWINDOWINVERTED and MPWINDOWDELAYED (2 um each) are drawn as two fingers of 1.0 um, because the tub PMOS row is 1.0 um tall, and MPSTACK (4 um) as four fingers of 1.0 um, because a 2 um finger is taller than band 4. The ng of these devices in dais_nand2_1.cdl follows the drawing.

The tub PMOS row sets the width, because it holds 17 gates and the ntap. Where a band 1 NMOS and a tub PMOS share an input, the two gates sit on one vertical poly line, and the band 4 and isolated gates of one net are joined the same way or through a contact and a short Metal1 column. The window holder keeps node_b in its middle, so the two low_window diffusions are strapped along the top of the row and node_b leaves below it. low_middle and low_series run under the window holder on Metal1 levels in the upper part of band 1, where the function NMOS are only 1.0 um tall.

Four nets cross the whole tub. low_delayed and low_inverted run on two poly lines over the tub, and AL and BL run on two Metal1 lines above the VDD line, with poly contacts at the bias pair and at the NAND PMOS. low_inverted reaches its driving drains through a poly line between two tub chains. In band 3 the gate nets run on poly lines at fixed heights, high_delayed reaches the MPDELAYED pair on a poly line above band 4, and node_a, high_series and high_inverted close on Metal1 levels under band 4.

The VDD line over the tub is tied to the VDD track at the left edge, through the Via1 of the MPSTACK gates, and at the right by the ptap of the isolated PWell.

## 4 Area

The layout is 30 sites wide and one row high. The table compares it with the kit's two-input NAND.

| cell | width (um) | height (um) | area (um²) | devices |
|---|---|---|---|---|
| dais_nand2_1 | 14.40 | 12.60 | 181.44 | 40 |
| sg13g2_nand2_1 | 1.92 | 3.78 | 7.26 | 4 |

The area of dais_nand2_1 is the figure dais_nand2_1.area_um2 of the sign-off run in Section 6, and the kit cell's size is the SIZE of its macro in the kit's sg13g2_stdcell LEF. dais_nand2_1 is 25 times larger, because it carries three outputs, two sequencing delays, a bias tub with its nBuLay enclosure, and a 12.60 um row.

## 5 Stress

The stress bench ran on the netlist that `signoff extract signoff/scratch_nand.toml dais_nand2_1` wrote from this layout, with the command `python3 -m dais.stress_bench dais_nand2_1 --netlist build/extracted/dais_nand2_1.spice --corner tt --out build/stress_nand_tt --jobs 2` on 2026-12-23. It took 5 ngspice runs and 480 CPU-s.

| corner | transient headroom (mV) | worst pair | settled headroom (mV) | worst forward bias (mV) |
|---|---|---|---|---|
| tt | 53.0 | D-S of MNHIGHFIRSTB, 20 ps edge, 1 fF on Y and 10 fF on the rails | 120.0 | 247.0 (MPHOLDHIGHFIRST junction at high_first_middle, same case) |

The settled figure is the gate-source voltage of MPBIASB with BL low, which holds exactly VDD.

The fault tests/faults/nand_series_bias.patch redraws MPBIASA and MPBIASB in series in the schematic and the layout. A patched copy passed drc and lvs (40 devices), and the same bench on its extracted netlist gave a settled headroom of -159.6 mV at tt, with 1.48 V from drain to source across MNSTACK after the dwell. Its transient headroom was -307.0 mV and its worst forward bias 406.2 mV.

## 6 Sign-off

The layout was checked on 2026-12-23 with `signoff run signoff/scratch_nand.toml --only drc,lvs,lef,abutment,original,pex,logic`, a scratch configuration that held dais_nand2_1 and dais_tap with the levels of Section 2. No Verilog model of the cell is committed yet, so the logic check read a functional model with YL equal to the NAND of AL and BL, YH the NAND of AH and BH, and Y the NAND of the pairs. The results are listed below.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck |
| abutment | no violation on 10 junctions in 5 rows, beside dais_tap and itself |
| lvs | 40 devices and 10 ports match |
| pex | 33.05 fF of wiring |
| lef | 14.40 by 12.60 um, 10 pins, all metal under a PIN or OBS |
| original | differs from all 168 kit cells |
| logic | YL, YH and Y agree in 48 steps at tt and ss |
