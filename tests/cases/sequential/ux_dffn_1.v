// D flop with asynchronous clear, Q = D at falling CLK_N.
`timescale 1ns / 1ps
`celldefine
module ux_dffn_1 (
    Q,
    CLK_N,
    D,
    RESET_B
);
    output reg Q;
    input CLK_N;
    input D;
    input RESET_B;

    always @(negedge CLK_N or negedge RESET_B)
        if (!RESET_B)
            Q <= 1'b0;
        else
            Q <= D;
endmodule
`endcelldefine
