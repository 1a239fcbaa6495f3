// ----------------------------------------------------------------------
// dais_tap.v  Substrate and VDDH NWell tie
// ----------------------------------------------------------------------
// Written by python3 -m dais.verilog; edit the cell table in dais/verilog.py.

`timescale 1ns/1ps
`celldefine
module dais_tap (VDD, VDDH, VSS);
    inout VDD;
    inout VDDH;
    inout VSS;
endmodule
`endcelldefine
