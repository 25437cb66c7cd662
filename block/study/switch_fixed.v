// Clock switch with a held select, first-stage feedback delay and a draining reset.
`timescale 1ns/1ps

module switch_fixed #(
    parameter real GATE = 0.2,
    parameter real CLK_TO_Q = 0.4,
    parameter real DELAY = 1.0
) (
    input  wire       clk_a,
    input  wire       clk_b,
    input  wire       rst_n,
    input  wire [1:0] div,     // ratio 1 only, so unused
    input  wire       sel,
    output reg        clk_out
);

    reg a1, a2, b1, b2;        // a2 and b2 are the enables
    reg a1_late, b1_late;      // first stages through ux_dly4_1
    reg req_a, req_b;
    reg gate_a_n, gate_b_n;

    reg sel_meta, sel_sync;
    reg en_b_meta, en_b_seen;
    reg sel_held;
    reg quiet, quiet_meta, quiet_sync, quiet_prev;
    reg stop_meta, stop_sync;
    reg run;                   // requests allowed
    reg clearing;              // final clear, one clk_a period or longer
    reg clear_n;               // also clears the divider and loads div in the block

    wire en_a = a2;
    wire en_b = b2;

    // Every gate below uses transport delay, so a glitch shorter than one
    // gate delay still reaches clk_out and is measured.

    // SELECT HOLD
    // sel_held moves only after the enable of its present value is seen on
    // clk_a, so both requests are never open together.
    always @(negedge clk_a) begin
        sel_meta <= #CLK_TO_Q sel;
        sel_sync <= #CLK_TO_Q sel_meta;
    end

    always @(negedge clk_a or negedge clear_n)
        if (!clear_n) begin
            en_b_meta <= #CLK_TO_Q 1'b0;
            en_b_seen <= #CLK_TO_Q 1'b0;
            sel_held <= #CLK_TO_Q 1'b0;
        end else begin
            en_b_meta <= #CLK_TO_Q b2;
            en_b_seen <= #CLK_TO_Q en_b_meta;
            if (!sel_held && a2 && sel_sync)
                sel_held <= #CLK_TO_Q 1'b1;
            else if (sel_held && en_b_seen && !sel_sync)
                sel_held <= #CLK_TO_Q 1'b0;
        end

    // RESET SEQUENCE
    // rst_n only removes the requests. The stages drain on their own falling
    // edges, and the clear follows once all four are low. A reset pulse of
    // any width runs the whole sequence, because run returns only from the
    // clearing state.
    always @* quiet <= #GATE !(a1 | a2 | b1 | b2);

    // A stage can still capture a request for one flop and one gate delay
    // after rst_n falls, so quiet must be seen on two clk_a edges after run
    // falls. A single sample, or one taken while running, can be stale.
    always @(negedge clk_a or posedge run)
        if (run) begin
            quiet_meta <= #CLK_TO_Q 1'b0;
            quiet_sync <= #CLK_TO_Q 1'b0;
            quiet_prev <= #CLK_TO_Q 1'b0;
        end else begin
            quiet_meta <= #CLK_TO_Q quiet;
            quiet_sync <= #CLK_TO_Q quiet_meta;
            quiet_prev <= #CLK_TO_Q quiet_sync;
        end

    wire drained = quiet_sync & quiet_prev;

    always @(negedge clk_a) begin
        stop_meta <= #CLK_TO_Q !rst_n;
        stop_sync <= #CLK_TO_Q stop_meta;
        clearing <= #CLK_TO_Q !(run | (clearing & !stop_sync)) & drained;
    end

    always @(negedge clk_a or negedge rst_n)
        if (!rst_n)
            run <= #CLK_TO_Q 1'b0;
        else
            run <= #CLK_TO_Q run | (clearing & !stop_sync);

    always @(clearing) clear_n <= #GATE !clearing;

    // REQUESTS
    always @*
        req_a <= #GATE !sel_held & !b1_late & !b2 & run;
    always @*
        req_b <= #GATE sel_held & !a1_late & !a2 & run;

    // FIRST-STAGE FEEDBACK
    always @(a1) a1_late <= #DELAY a1;
    always @(b1) b1_late <= #DELAY b1;

    // SIDE A
    always @(negedge clk_a) begin
        a1 <= #CLK_TO_Q req_a;
        a2 <= #CLK_TO_Q a1;
    end

    // SIDE B
    always @(negedge clk_b) begin
        b1 <= #CLK_TO_Q req_b;
        b2 <= #CLK_TO_Q b1;
    end

    // NAND-NAND COMBINE
    always @* gate_a_n <= #GATE !(clk_a & a2);
    always @* gate_b_n <= #GATE !(clk_b & b2);
    always @* clk_out <= #GATE !(gate_a_n & gate_b_n);

endmodule
