// Four-input AND, X = A & B & C & D.
`timescale 1ns / 1ps
`celldefine
module ux_and4_2 (
    X,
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
    output X;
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

    assign X = A & B & C & D;
endmodule
`endcelldefine
