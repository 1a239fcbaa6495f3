// ----------------------------------------------------------------------
// dais_nor2_1.v  Split-rail NOR2 with sequenced halves
// ----------------------------------------------------------------------
// Written by python3 -m dais.verilog; edit the cell table in dais/verilog.py.
// Path delays are cell_rise and cell_fall of lib/dais_tt_1p20V_25C.lib at
// the middle point, index 2 of both axes counted from 0 (input transition
// 0.15 ns, load 0.035 pF).

`timescale 1ns/1ps
`celldefine
module dais_nor2_1 (AL, AH, BL, BH, YL, YH, Y, VDD, VDDH, VSS);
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

    assign YL = ~(AL | BL);
    assign YH = ~(AH | BH);
    // Y is x while both stacks conduct and z while neither does, which
    // happens only while the rails of an input disagree.
    assign Y  = (AL || BL) ? ((AH || BH) ? 1'b0 : 1'bx) : ((AH || BH) ? 1'bz : 1'b1);

    specify
        (AL => YL) = (0.398652, 0.250888);
        (BL => YL) = (0.391714, 0.255008);
        (AH => YH) = (0.394269, 0.238725);
        (BH => YH) = (0.387475, 0.24285);
        (AL => Y)  = (1.24448, 1.17799);
        (BL => Y)  = (1.23713, 1.17678);
    endspecify
endmodule
`endcelldefine
