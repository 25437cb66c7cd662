// Clock divider with a glitch-free switch to a second clock.
`timescale 1ns/1ps

module clkctrl (
    input  wire       clk_a,
    input  wire       clk_b,
    input  wire       rst_n,
    input  wire [1:0] div,
    input  wire       sel,
    output wire       clk_out
);

    wire high;
    wire low;                  // unused
    wire clk_a_n;              // falling clk_a for the control logic
    wire clk_div;              // side A's clock
    wire tap;
    wire [2:0] count;
    wire [2:0] count_next = count + 3'd1;

    wire a1, a2, b1, b2;       // a2 and b2 are the enables
    wire a1_late, b1_late;
    wire req_a, req_b;
    wire gate_a_n, gate_b_n, clk_mix;

    reg [1:0] ratio;           // div, loaded at the clear
    reg bypass;                // ratio 1 takes raw clk_a
    reg sel_meta, sel_sync, sel_held;
    reg en_b_meta, en_b_seen;
    reg quiet, quiet_meta, quiet_sync, quiet_prev;
    reg stop_meta, stop_sync;
    reg run;                   // requests allowed
    reg clearing;

    wire clear_n = ~clearing;
    wire drained = quiet_sync & quiet_prev;

    // TIES AND CONTROL CLOCK
    cc_conb b_tie (.HI(high), .LO(low));

    // hd has no falling-edge flop without a reset, so the control flops run
    // on the rising edge of clk_a_n from a bound clock inverter rather than
    // on whatever inverter synthesis would pick.
    cc_inv b_clk_a_inv (.Y(clk_a_n), .A(clk_a));

    // DIVIDER
    cc_dfrtp b_count_0 (.Q(count[0]), .CLK(clk_a), .D(count_next[0]), .RESET_B(clear_n));
    cc_dfrtp b_count_1 (.Q(count[1]), .CLK(clk_a), .D(count_next[1]), .RESET_B(clear_n));
    cc_dfrtp b_count_2 (.Q(count[2]), .CLK(clk_a), .D(count_next[2]), .RESET_B(clear_n));

    // The ratio changes just after a clk_a fall while the counter is held
    // clear, so both inputs of the clock mux are low when its select moves.
    always @(posedge clk_a_n)
        if (clearing) begin
            ratio <= div;
            bypass <= div == 2'd0;
        end

    assign tap = ratio[1] ? (ratio[0] ? count[2] : count[1]) : count[0];

    cc_mux2 b_div_mux (.X(clk_div), .A0(tap), .A1(clk_a), .S(bypass));

    // SELECT HOLD
    always @(posedge clk_a_n) begin
        sel_meta <= sel;
        sel_sync <= sel_meta;
    end

    // sel_held leaves a side only once that side's enable has been seen, so
    // the two requests are never open together.
    always @(posedge clk_a_n or negedge clear_n)
        if (!clear_n) begin
            en_b_meta <= 1'b0;
            en_b_seen <= 1'b0;
            sel_held <= 1'b0;
        end else begin
            en_b_meta <= b2;
            en_b_seen <= en_b_meta;
            if (!sel_held && a2 && sel_sync)
                sel_held <= 1'b1;
            else if (sel_held && en_b_seen && !sel_sync)
                sel_held <= 1'b0;
        end

    // RESET SEQUENCE
    // Unknown stages count as quiet. In simulation every flop starts unknown
    // and side A's clock stays unknown until the first clear sets the counter
    // and the ratio, so the first clear must not wait for side A to drain.
    // Silicon never has an unknown stage, so the clear still waits for the
    // drain there and never lands while an enable is high.
    always @*
        if (a1 || a2 || b1 || b2)
            quiet = 1'b0;
        else
            quiet = 1'b1;

    // Two samples after run falls, because a stage can still capture a
    // request just after rst_n falls and a single sample can be stale.
    always @(posedge clk_a_n or posedge run)
        if (run) begin
            quiet_meta <= 1'b0;
            quiet_sync <= 1'b0;
            quiet_prev <= 1'b0;
        end else begin
            quiet_meta <= quiet;
            quiet_sync <= quiet_meta;
            quiet_prev <= quiet_sync;
        end

    always @(posedge clk_a_n) begin
        stop_meta <= ~rst_n;
        stop_sync <= stop_meta;
        clearing <= ~(run | (clearing & ~stop_sync)) & drained;
    end

    // run returns only from the clearing state, so a reset pulse of any
    // width runs the whole sequence.
    always @(posedge clk_a_n or negedge rst_n)
        if (!rst_n)
            run <= 1'b0;
        else
            run <= run | (clearing & ~stop_sync);

    // REQUESTS
    cc_and4 b_req_a (.X(req_a), .A(~sel_held), .B(~b1_late), .C(~b2), .D(run));
    cc_and4 b_req_b (.X(req_b), .A(sel_held), .B(~a1_late), .C(~a2), .D(run));

    // FIRST-STAGE FEEDBACK
    cc_dly b_dly_a1 (.X(a1_late), .A(a1));
    cc_dly b_dly_b1 (.X(b1_late), .A(b1));

    // ENABLE STAGES
    // The clear reaches stages that were already seen low, so it changes
    // nothing in silicon and only ends their unknown start in simulation.
    cc_dfrtn b_stage_a1 (.Q(a1), .CLK_N(clk_div), .D(req_a), .RESET_B(clear_n));
    cc_dfrtn b_stage_a2 (.Q(a2), .CLK_N(clk_div), .D(a1), .RESET_B(clear_n));
    cc_dfrtn b_stage_b1 (.Q(b1), .CLK_N(clk_b), .D(req_b), .RESET_B(clear_n));
    cc_dfrtn b_stage_b2 (.Q(b2), .CLK_N(clk_b), .D(b1), .RESET_B(clear_n));

    // NAND-NAND COMBINE
    cc_nand4 b_gate_a (.Y(gate_a_n), .A(high), .B(high), .C(a2), .D(clk_div));
    cc_nand4 b_gate_b (.Y(gate_b_n), .A(high), .B(high), .C(b2), .D(clk_b));
    cc_nand4 b_combine (.Y(clk_mix), .A(high), .B(high), .C(gate_b_n), .D(gate_a_n));

    cc_buf b_out (.X(clk_out), .A(clk_mix));

endmodule
