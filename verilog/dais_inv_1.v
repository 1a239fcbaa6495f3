// ----------------------------------------------------------------------
// dais_inv_1.v  Split-rail inverter with sequenced halves
// ----------------------------------------------------------------------
// Written by python3 -m dais.verilog; edit the cell table in dais/verilog.py.

`timescale 1ns/1ps
`celldefine
module dais_inv_1 (AL, AH, YL, YH, Y, VDD, VDDH, VSS);
    input  AL;
    input  AH;
    output YL;
    output YH;
    output Y;
    inout  VDD;
    inout  VDDH;
    inout  VSS;

    assign YL = ~AL;
    assign YH = ~AH;
    // Y is x while AL is high and AH low, because both stacks conduct, and
    // z while AL is low and AH high, because neither does.
    assign Y  = (AL == AH) ? ~AL : (AL && !AH) ? 1'bx : 1'bz;
endmodule
`endcelldefine
