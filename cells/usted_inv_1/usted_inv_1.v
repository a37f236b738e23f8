// ----------------------------------------------------------------------------
// usted_inv_1.v    inverter model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module usted_inv_1 (A, Y);
    input  A;
    output Y;

    not g0 (Y, A);
endmodule
`endcelldefine
