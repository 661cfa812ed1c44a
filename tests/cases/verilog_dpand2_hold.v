// Evaluation, hold and reset of the sc16_dpand2_1 model and the sc16_inv_2 edges, written from verilog_dpand2.lib
`timescale 1ns/1ps
module verilog_dpand2_hold;
    // delays of verilog_dpand2.lib at 0.1 ns and 0.01 pF
    localparam real TRUE_EVALUATE = 0.26;
    localparam real FALSE_EVALUATE = 0.27;
    localparam real FALSE_RESET = 0.18;
    localparam real TRUE_RESET = 0.17;
    localparam real FALSE_FROM_B_T = 0.24;
    localparam real INVERTER_RISE = 0.11;
    localparam real INVERTER_FALL = 0.09;

    // outputs are sampled this far either side of the expected edge
    localparam real MARGIN = 0.002;

    reg a_t = 0, a_f = 0, b_t = 0, b_f = 0, e = 0, a = 0;
    wire x_t, x_f, y;
    integer errors = 0;
    real start;

    sc16_dpand2_1 dut (.A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .E(e), .X_T(x_t), .X_F(x_f));
    sc16_inv_2 inverter (.A(a), .Y(y));

    task check(input [8*40:1] what, input [2:0] got, input [2:0] expected);
        if (got !== expected) begin
            errors = errors + 1;
            $display("FAIL %0s at %.3f ns: X_T X_F Y = %b, expected %b", what, $realtime, got, expected);
        end
    endtask

    task edge_after(input [8*40:1] what, input real delay, input [2:0] earlier, input [2:0] later);
        begin
            #(start + delay - MARGIN - $realtime) check({what, " before"}, {x_t, x_f, y}, earlier);
            #(2 * MARGIN) check({what, " after"}, {x_t, x_f, y}, later);
        end
    endtask

    initial begin
        // A = 1, B = 0 ahead of E, so X_F evaluates on E
        #1 a_t = 1; b_f = 1;
        #1 check("precharge", {x_t, x_f, y}, 3'b001);
        e = 1; start = $realtime;
        edge_after("X_F on E", FALSE_EVALUATE, 3'b001, 3'b011);

        // the pairs return to the spacer while E is high, and X_F holds
        #0.5 a_t = 0; b_f = 0;
        #1 check("X_F held", {x_t, x_f, y}, 3'b011);
        e = 0; start = $realtime;
        edge_after("X_F reset on E", FALSE_RESET, 3'b011, 3'b001);

        // E first, then A = 0 and B = 1 late: X_F follows B_T
        #1 e = 1;
        #0.5 a_f = 1;
        #0.5 check("B at spacer", {x_t, x_f, y}, 3'b001);
        b_t = 1; start = $realtime;
        edge_after("X_F on B_T", FALSE_FROM_B_T, 3'b001, 3'b011);
        #0.5 e = 0;
        #0.5 a_f = 0; b_t = 0;

        // A = 1, B = 1: X_T on E and its reset
        #0.5 a_t = 1; b_t = 1;
        #1 e = 1; start = $realtime;
        edge_after("X_T on E", TRUE_EVALUATE, 3'b001, 3'b101);
        #0.5 e = 0; start = $realtime;
        edge_after("X_T reset on E", TRUE_RESET, 3'b101, 3'b001);

        // inverter edges
        #1 a = 1; start = $realtime;
        edge_after("Y falls", INVERTER_FALL, 3'b001, 3'b000);
        #1 a = 0; start = $realtime;
        edge_after("Y rises", INVERTER_RISE, 3'b000, 3'b001);

        $display("verilog_dpand2_hold: %0d errors", errors);
        $finish;
    end
endmodule
