// ----------------------------------------------------------------------------
// phases.v    every row cell at all seven track phases
// ----------------------------------------------------------------------------
module usted_phases (
    inv_in,
    inv_out,
    nand2_in,
    nand2_side,
    nand2_out,
    xor2_in,
    xor2_side,
    xor2_out,
    clkdly_in,
    clkdly_out,
    tedl_d,
    tedl_clk,
    tedl_q,
    tedl_error
);
    input  inv_in;
    output inv_out;
    input  nand2_in;
    input  nand2_side;
    output nand2_out;
    input  xor2_in;
    input  xor2_side;
    output xor2_out;
    input  clkdly_in;
    output clkdly_out;
    input  tedl_d;
    input  tedl_clk;
    output tedl_q;
    output [6:0] tedl_error;

    wire inv_1, inv_2, inv_3, inv_4, inv_5, inv_6;
    wire nand2_1, nand2_2, nand2_3, nand2_4, nand2_5, nand2_6;
    wire xor2_1, xor2_2, xor2_3, xor2_4, xor2_5, xor2_6;
    wire clkdly_1, clkdly_2, clkdly_3, clkdly_4, clkdly_5, clkdly_6;
    wire tedl_1, tedl_2, tedl_3, tedl_4, tedl_5, tedl_6;

    // inverter chain
    usted_inv_1 inv_stage0 (.A(inv_in), .Y(inv_1));
    usted_inv_1 inv_stage1 (.A(inv_1),  .Y(inv_2));
    usted_inv_1 inv_stage2 (.A(inv_2),  .Y(inv_3));
    usted_inv_1 inv_stage3 (.A(inv_3),  .Y(inv_4));
    usted_inv_1 inv_stage4 (.A(inv_4),  .Y(inv_5));
    usted_inv_1 inv_stage5 (.A(inv_5),  .Y(inv_6));
    usted_inv_1 inv_stage6 (.A(inv_6),  .Y(inv_out));

    // NAND chain
    usted_nand2_1 nand2_stage0 (.A(nand2_in), .B(nand2_side), .Y(nand2_1));
    usted_nand2_1 nand2_stage1 (.A(nand2_1),  .B(nand2_side), .Y(nand2_2));
    usted_nand2_1 nand2_stage2 (.A(nand2_2),  .B(nand2_side), .Y(nand2_3));
    usted_nand2_1 nand2_stage3 (.A(nand2_3),  .B(nand2_side), .Y(nand2_4));
    usted_nand2_1 nand2_stage4 (.A(nand2_4),  .B(nand2_side), .Y(nand2_5));
    usted_nand2_1 nand2_stage5 (.A(nand2_5),  .B(nand2_side), .Y(nand2_6));
    usted_nand2_1 nand2_stage6 (.A(nand2_6),  .B(nand2_side), .Y(nand2_out));

    // XOR chain
    usted_xor2_1 xor2_stage0 (.A(xor2_in), .B(xor2_side), .X(xor2_1));
    usted_xor2_1 xor2_stage1 (.A(xor2_1),  .B(xor2_side), .X(xor2_2));
    usted_xor2_1 xor2_stage2 (.A(xor2_2),  .B(xor2_side), .X(xor2_3));
    usted_xor2_1 xor2_stage3 (.A(xor2_3),  .B(xor2_side), .X(xor2_4));
    usted_xor2_1 xor2_stage4 (.A(xor2_4),  .B(xor2_side), .X(xor2_5));
    usted_xor2_1 xor2_stage5 (.A(xor2_5),  .B(xor2_side), .X(xor2_6));
    usted_xor2_1 xor2_stage6 (.A(xor2_6),  .B(xor2_side), .X(xor2_out));

    // CLK delay chain
    usted_clkdly_1 clkdly_stage0 (.CLK(clkdly_in), .CLKd(clkdly_1));
    usted_clkdly_1 clkdly_stage1 (.CLK(clkdly_1),  .CLKd(clkdly_2));
    usted_clkdly_1 clkdly_stage2 (.CLK(clkdly_2),  .CLKd(clkdly_3));
    usted_clkdly_1 clkdly_stage3 (.CLK(clkdly_3),  .CLKd(clkdly_4));
    usted_clkdly_1 clkdly_stage4 (.CLK(clkdly_4),  .CLKd(clkdly_5));
    usted_clkdly_1 clkdly_stage5 (.CLK(clkdly_5),  .CLKd(clkdly_6));
    usted_clkdly_1 clkdly_stage6 (.CLK(clkdly_6),  .CLKd(clkdly_out));

    // TED latch chain
    usted_tedl_1 tedl_stage0 (.D(tedl_d), .CLK(tedl_clk), .Q(tedl_1),  .ERROR(tedl_error[0]));
    usted_tedl_1 tedl_stage1 (.D(tedl_1), .CLK(tedl_clk), .Q(tedl_2),  .ERROR(tedl_error[1]));
    usted_tedl_1 tedl_stage2 (.D(tedl_2), .CLK(tedl_clk), .Q(tedl_3),  .ERROR(tedl_error[2]));
    usted_tedl_1 tedl_stage3 (.D(tedl_3), .CLK(tedl_clk), .Q(tedl_4),  .ERROR(tedl_error[3]));
    usted_tedl_1 tedl_stage4 (.D(tedl_4), .CLK(tedl_clk), .Q(tedl_5),  .ERROR(tedl_error[4]));
    usted_tedl_1 tedl_stage5 (.D(tedl_5), .CLK(tedl_clk), .Q(tedl_6),  .ERROR(tedl_error[5]));
    usted_tedl_1 tedl_stage6 (.D(tedl_6), .CLK(tedl_clk), .Q(tedl_q),  .ERROR(tedl_error[6]));
endmodule
