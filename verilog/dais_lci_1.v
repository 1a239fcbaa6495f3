// ----------------------------------------------------------------------
// dais_lci_1.v  Level converter I, full swing to rail pair
// ----------------------------------------------------------------------
// Written by python3 -m dais.verilog; edit the cell table in dais/verilog.py.
// Path delays are cell_rise and cell_fall of lib/dais_tt_1p20V_25C.lib at
// the middle point, index 2 of both axes counted from 0 (input transition
// 0.15 ns, load 0.035 pF).

`timescale 1ns/1ps
`celldefine
module dais_lci_1 (A, YL, YH, VDD, VDDH, VSS);
    input  A;
    output YL;
    output YH;
    inout  VDD;
    inout  VDDH;
    inout  VSS;

    assign YL = A;
    assign YH = A;

    specify
        (A => YL) = (0.175495, 0.279677);
        (A => YH) = (0.273737, 0.209153);
    endspecify
endmodule
`endcelldefine
