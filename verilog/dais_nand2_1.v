// ----------------------------------------------------------------------
// dais_nand2_1.v  Split-rail NAND2 with sequenced halves
// ----------------------------------------------------------------------
// Written by python3 -m dais.verilog; edit the cell table in dais/verilog.py.
// Path delays are cell_rise and cell_fall of lib/dais_tt_1p20V_25C.lib at
// the middle point, index 2 of both axes counted from 0 (input transition
// 0.15 ns, load 0.035 pF).

`timescale 1ns/1ps
`celldefine
module dais_nand2_1 (AL, AH, BL, BH, YL, YH, Y, VDD, VDDH, VSS);
    input  AL;
    input  AH;
    input  BL;
    input  BH;
    output YL;
    output YH;
    output Y;
    inout  VDD;
    inout  VDDH;
    inout  VSS;

    assign YL = ~(AL & BL);
    assign YH = ~(AH & BH);
    // Y is x while both stacks conduct and z while neither does, which
    // happens only while the rails of an input disagree.
    assign Y  = (AL && BL) ? ((AH && BH) ? 1'b0 : 1'bx) : ((AH && BH) ? 1'bz : 1'b1);

    specify
        (AL => YL) = (0.285484, 0.370541);
        (BL => YL) = (0.275474, 0.382836);
        (AH => YH) = (0.346753, 0.339458);
        (BH => YH) = (0.326735, 0.357153);
        (AL => Y)  = (0.66062, 1.20154);
        (BL => Y)  = (0.636729, 1.21397);
    endspecify
endmodule
`endcelldefine
