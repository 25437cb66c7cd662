// D flop with asynchronous clear, Q = D at rising CLK.
`timescale 1ns / 1ps
`celldefine
module ux_dff_1 (
    Q,
    CLK,
    D,
    RESET_B
);
    output reg Q;
    input CLK;
    input D;
    input RESET_B;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            Q <= 1'b0;
        else
            Q <= D;
endmodule
`endcelldefine
