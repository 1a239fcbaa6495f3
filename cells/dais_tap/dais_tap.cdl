* ----------------------------------------------------------------------
* dais_tap.cdl  Substrate and VDDH NWell tie cell
* ----------------------------------------------------------------------

* The ptap and ntap of the layout are wires to their rails, so the cell
* holds no devices.
.SUBCKT dais_tap VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
