// Precharge, evaluation and hold of the sc16_dpfa_1 model written from verilog_dpfa.lib
`timescale 1ns/1ps
module verilog_dpfa_hold;
    // delays of verilog_dpfa.lib at 0.1 ns and 0.01 pF
    localparam real CARRY_EVALUATE = 0.26;
    localparam real CARRY_RESET = 0.14;
    localparam real CARRY_FROM_A = 0.20;
    localparam real CARRY_FROM_CI = 0.23;
    localparam real SUM_EVALUATE = 0.30;
    localparam real SUM_RESET = 0.23;
    localparam real SUM_FROM_A = 0.22;

    // outputs are sampled this far either side of the expected edge
    localparam real MARGIN = 0.002;

    reg a_t = 0, a_f = 0, b_t = 0, b_f = 0, ci_t = 0, ci_f = 0;
    reg ec = 0, es = 0;
    wire co_t, co_f, s_t, s_f;
    integer errors = 0;
    real start;

    sc16_dpfa_1 dut (
        .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .CI_T(ci_t), .CI_F(ci_f),
        .EC(ec), .ES(es), .CO_T(co_t), .CO_F(co_f), .S_T(s_t), .S_F(s_f)
    );

    task check(input [8*48:1] what, input [3:0] got, input [3:0] expected);
        if (got !== expected) begin
            errors = errors + 1;
            $display("FAIL %0s at %.3f ns: CO_T CO_F S_T S_F = %b, expected %b", what, $realtime, got, expected);
        end
    endtask

    // outputs read earlier until delay after start, then later
    task edge_after(input [8*48:1] what, input real delay, input [3:0] earlier, input [3:0] later);
        begin
            #(start + delay - MARGIN - $realtime) check({what, " before"}, {co_t, co_f, s_t, s_f}, earlier);
            #(2 * MARGIN) check({what, " after"}, {co_t, co_f, s_t, s_f}, later);
        end
    endtask

    initial begin
        // precharge with valid data, A = 1, B = 1, CI = 0
        #1 a_t = 1; b_t = 1; ci_f = 1;
        #1 check("precharge", {co_t, co_f, s_t, s_f}, 4'b0000);

        // evaluate edges
        ec = 1; start = $realtime;
        edge_after("carry on EC", CARRY_EVALUATE, 4'b0000, 4'b1000);
        #0.5 es = 1; start = $realtime;
        edge_after("sum on ES", SUM_EVALUATE, 4'b1000, 4'b1001);

        // carry reset while the sum holds through the spacer
        #0.5 ec = 0; start = $realtime;
        edge_after("carry reset on EC", CARRY_RESET, 4'b1001, 4'b0001);
        #0.5 a_t = 0; b_t = 0; ci_f = 0;
        #1 check("sum held, EC low and spacer", {co_t, co_f, s_t, s_f}, 4'b0001);
        es = 0; start = $realtime;
        edge_after("sum reset on ES", SUM_RESET, 4'b0001, 4'b0000);

        // late carry in with EC high, A = 1, B = 0
        #0.5 ec = 1;
        #0.5 a_t = 1; b_f = 1;
        #0.5 check("no carry before CI", {co_t, co_f, s_t, s_f}, 4'b0000);
        ci_t = 1; start = $realtime;
        edge_after("carry from CI_T", CARRY_FROM_CI, 4'b0000, 4'b1000);

        // carry holds when CI returns to the spacer
        #0.5 ci_t = 0;
        #0.5 check("carry held, CI spacer", {co_t, co_f, s_t, s_f}, 4'b1000);
        #0.5 a_t = 0; b_f = 0; ec = 0; start = $realtime;
        edge_after("carry reset", CARRY_RESET, 4'b1000, 4'b0000);

        // late A with both clocks high, A = 0, B = 1, CI = 0
        #0.5 ec = 1; es = 1;
        #0.5 b_t = 1; ci_f = 1;
        #0.5 check("no output before A", {co_t, co_f, s_t, s_f}, 4'b0000);
        a_f = 1; start = $realtime;
        edge_after("carry from A_F", CARRY_FROM_A, 4'b0000, 4'b0100);
        edge_after("sum from A_F", SUM_FROM_A, 4'b0100, 4'b0110);

        // The sum's reset arc is slower than its data arcs, so a data path
        // taken on the falling spacer would show here.
        #0.5 ec = 0; es = 0; a_f = 0; b_t = 0; ci_f = 0; start = $realtime;
        edge_after("carry reset with the spacer", CARRY_RESET, 4'b0110, 4'b0010);
        edge_after("sum reset with the spacer", SUM_RESET, 4'b0010, 4'b0000);

        #1 $display("verilog_dpfa_hold: %0d errors", errors);
        $finish;
    end
endmodule
