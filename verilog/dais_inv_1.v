// ----------------------------------------------------------------------
// dais_inv_1.v  Split-rail inverter with sequenced halves
// ----------------------------------------------------------------------
// Written by python3 -m dais.verilog; edit the cell table in dais/verilog.py.
// Path delays are cell_rise and cell_fall of lib/dais_tt_1p20V_25C.lib at
// the middle point, index 2 of both axes counted from 0 (input transition
// 0.15 ns, load 0.035 pF).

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

    specify
        (AL => YL) = (0.145559, 0.130289);
        (AH => YH) = (0.146435, 0.130937);
        (AL => Y)  = (0.527157, 0.736499);
    endspecify
endmodule
`endcelldefine
