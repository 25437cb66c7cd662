// Four-input NAND, Y = !(A & B & C & D).
`timescale 1ns / 1ps
`celldefine
module ux_nand4_1 (
    Y,
    A,
    B,
    C,
    D
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input A;
    input B;
    input C;
    input D;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign Y = ~(A & B & C & D);
endmodule
`endcelldefine
