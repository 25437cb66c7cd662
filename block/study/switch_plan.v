// Clock switch with the request terms, feedback delay and reset of the first plan.
`timescale 1ns/1ps

module switch_plan #(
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
    reg a2_late, b2_late;      // enables through ux_dly4_1
    reg req_a, req_b;
    reg gate_a_n, gate_b_n;

    wire en_a = a2;
    wire en_b = b2;
    wire clear_n = rst_n;      // the divider would be cleared by rst_n directly

    // Every gate below uses transport delay, so a glitch shorter than one
    // gate delay still reaches clk_out and is measured.

    // REQUESTS
    always @*
        req_a <= #GATE !sel & !b1 & !b2_late & rst_n;
    always @*
        req_b <= #GATE sel & !a1 & !a2_late & rst_n;

    // ENABLE FEEDBACK
    always @(a2) a2_late <= #DELAY a2;
    always @(b2) b2_late <= #DELAY b2;

    // SIDE A
    always @(negedge clk_a or negedge rst_n)
        if (!rst_n) begin
            a1 <= #CLK_TO_Q 1'b0;
            a2 <= #CLK_TO_Q 1'b0;
        end else begin
            a1 <= #CLK_TO_Q req_a;
            a2 <= #CLK_TO_Q a1;
        end

    // SIDE B
    always @(negedge clk_b or negedge rst_n)
        if (!rst_n) begin
            b1 <= #CLK_TO_Q 1'b0;
            b2 <= #CLK_TO_Q 1'b0;
        end else begin
            b1 <= #CLK_TO_Q req_b;
            b2 <= #CLK_TO_Q b1;
        end

    // NAND-NAND COMBINE
    always @* gate_a_n <= #GATE !(clk_a & a2);
    always @* gate_b_n <= #GATE !(clk_b & b2);
    always @* clk_out <= #GATE !(gate_a_n & gate_b_n);

endmodule
