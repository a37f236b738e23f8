// ----------------------------------------------------------------------------
// usted_xor2_1.v    two-input XOR model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module usted_xor2_1 (A, B, X);
    input  A;
    input  B;
    output X;

    xor g0 (X, A, B);
endmodule
`endcelldefine
