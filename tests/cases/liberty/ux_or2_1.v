// Two-input OR, X = A | B.
`timescale 1ns / 1ps
`celldefine
module ux_or2_1 (
    X,
    A,
    B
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
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign X = A | B;
endmodule
`endcelldefine
