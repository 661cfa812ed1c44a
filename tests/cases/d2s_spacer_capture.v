// Output capture through a precharge ripple: a latch that follows A_T
// against a latch set by A_T and reset by A_F, both enabled by E7.
`timescale 1ps/1ps
module d2s_spacer_capture;
    localparam STAGE = 500;
    reg eval = 0;
    wire [7:0] e;
    reg p0_t = 0, p0_f = 0;
    reg q_follow = 0, q_hold = 0;

    // evaluate lines, each one chain stage after the last
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : chain
            assign #(k * STAGE) e[k] = eval;
        end
    endgenerate

    // product bit 0 is a valid 1 while E0 is high, spacer otherwise
    always @(e[0]) begin
        p0_t <= #100 e[0];
        p0_f <= 0;
    end

    // latch in the style of dlxtp_1: transparent while E is high
    always @* if (e[7]) q_follow = p0_t;

    // set by the true rail, reset by the false rail, holds on the spacer
    always @* if (e[7] && p0_t) q_hold = 1;
              else if (e[7] && p0_f) q_hold = 0;

    initial begin
        #1000 eval = 1;
        #10000 eval = 0;
        #(8 * STAGE + 1000);
        $display("after precharge: follow latch Q=%0d, set-reset latch Q=%0d (product bit was 1)",
                 q_follow, q_hold);
        $finish;
    end
endmodule
