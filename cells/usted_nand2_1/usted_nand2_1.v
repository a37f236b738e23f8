// ----------------------------------------------------------------------------
// usted_nand2_1.v    two-input NAND model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module usted_nand2_1 (A, B, Y);
    input  A;
    input  B;
    output Y;

    nand g0 (Y, A, B);
endmodule
`endcelldefine
