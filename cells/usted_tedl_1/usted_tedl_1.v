// ----------------------------------------------------------------------------
// usted_tedl_1.v    TED latch model with delayed clock and sticky ERROR
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module usted_tedl_1 (D, CLK, Q, ERROR);
    input  D;
    input  CLK;
    output Q;
    output ERROR;

    // CLK to CLKd, the schematic's figure at tt, 1.20 V and 25 C, until the
    // Liberty of the latch gives it
    parameter real CLKD_NS = 0.382;

    reg  q_state;
    reg  error_state;
    wire clkd;

    initial error_state = 1'b0;

    assign #(CLKD_NS) clkd = CLK;

    // positive latch
    always @(CLK or D)
        if (CLK) q_state <= D;

    // a D edge while CLKd is high sets ERROR, which holds until CLKd falls
    always @(D)
        if (clkd === 1'b1) error_state <= 1'b1;
    always @(negedge clkd)
        error_state <= 1'b0;

    assign Q = q_state;
    assign ERROR = error_state;
endmodule
`endcelldefine
