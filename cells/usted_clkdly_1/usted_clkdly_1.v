// ----------------------------------------------------------------------------
// usted_clkdly_1.v    CLK delay chain model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module usted_clkdly_1 (CLK, CLKd);
    input  CLK;
    output CLKd;

    buf g0 (CLKd, CLK);

endmodule
`endcelldefine
