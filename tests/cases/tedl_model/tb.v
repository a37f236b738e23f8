// ----------------------------------------------------------------------------
// tb.v    sequence for the TED latch model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module tb;
    reg  D = 0, CLK = 0;
    wire Q, ERROR;

    usted_tedl_1 #(.CLKD_NS(0.4)) dut (.D(D), .CLK(CLK), .Q(Q), .ERROR(ERROR));

    task show(input [8*12-1:0] label);
        $display("%0s Q=%b ERROR=%b", label, Q, ERROR);
    endtask

    initial begin
        // cycle 1: on-time edge before CLKd, then a late edge inside the watch phase
        #1.0  CLK = 1;
        #0.1  D = 1;
        #0.2  show("on-time");
        #0.7  D = 0;
        #0.1  show("late");
        #0.9  CLK = 0;
        #0.2  show("fall");
        #0.5  show("cleared");

        // cycle 2: an edge in CLK low after CLKd has fallen is held, not flagged
        #0.5  D = 1;
        #0.1  show("low edge");
        #0.7  CLK = 1;
        #0.1  show("transparent");
        #1.9  CLK = 0;
        #0.6  show("clean");
        $finish;
    end
endmodule
