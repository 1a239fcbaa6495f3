<!-- ---------------------------------------------------------------------- -->
<!-- dais_tap.md  Datasheet source of the well tie cell                      -->
<!-- ---------------------------------------------------------------------- -->

# dais_tap

## 1 Function

dais_tap ties the substrate to VSS and the VDDH NWell of band 4 to VDDH. It holds no devices. The isolated PWell and the VDD NWell ring of each row cell are tied inside that cell, so dais_tap does not reach them.

## 2 Pins

The pins of the cell are listed below.

| pin | direction | layer | level |
|---|---|---|---|
| VSS | supply | Metal1 rail on the bottom edge | 0 V |
| VDDH | supply | Metal1 rail on the top edge | 2 VDD |
| VDD | supply | Metal2 track at half height | VDD |

The VDD track only passes through the cell, so that the VDD tracks of a row stay continuous.

## 3 Layout

The cell is four sites wide (1.92 um by 12.60 um, 24.19 um²). Every tie shape keeps half of its spacing rule from the cell's left and right edges, and the width keeps the tub nBuLays of the row cells on either side 1.50 um apart (NBL.b). The substrate tie sits under the VSS rail and the NWell tie under the VDDH rail, each with three contacts.

## 4 Sign-off

The table below gives the result of `signoff run signoff/dais.toml` for dais_tap, run by .ci/run on a clean clone on 2026-12-22.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck |
| abutment | no violation on 10 junctions in 6 rows, beside dais_inv_1 and itself |
| lvs | 0 devices and 3 ports match |
| pex | 0.36 fF of wiring |
| lef | size, site, rails and pins agree |
| original | not judged, because signoff leaves tap cells out |

Signoff does not judge a tap's ties to the wells in its own cell. A scratch layout beside a kit PMOS in a merged VDDH NWell and a kit NMOS in the substrate passed signoff's LVS with the bodies on VDDH and VSS, and failed it with the NWell split or the substrate tie removed. That layout is not committed.
