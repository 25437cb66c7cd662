// Cell bindings of clkctrl for the ux variant.
`timescale 1ns/1ps

module cc_nand4 (
    output wire Y,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D
);
    ux_nand4_1 u (.Y(Y), .A(A), .B(B), .C(C), .D(D));
endmodule

module cc_and4 (
    output wire X,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D
);
    ux_and4_2 u (.X(X), .A(A), .B(B), .C(C), .D(D));
endmodule

module cc_mux2 (
    output wire X,
    input  wire A0,
    input  wire A1,
    input  wire S
);
    ux_clkmux2_1 u (.X(X), .A0(A0), .A1(A1), .S(S));
endmodule

module cc_dly (
    output wire X,
    input  wire A
);
    ux_dly4_1 u (.X(X), .A(A));
endmodule

module cc_dfrtp (
    output wire Q,
    input  wire CLK,
    input  wire D,
    input  wire RESET_B
);
    ux_dfrtp_1 u (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
endmodule

module cc_dfrtn (
    output wire Q,
    input  wire CLK_N,
    input  wire D,
    input  wire RESET_B
);
    ux_dfrtn_1 u (.Q(Q), .CLK_N(CLK_N), .D(D), .RESET_B(RESET_B));
endmodule

module cc_inv (
    output wire Y,
    input  wire A
);
    ux_clkinv_2 u (.Y(Y), .A(A));
endmodule

module cc_buf (
    output wire X,
    input  wire A
);
    ux_clkbuf_4 u (.X(X), .A(A));
endmodule

module cc_conb (
    output wire HI,
    output wire LO
);
    ux_conb_1 u (.HI(HI), .LO(LO));
endmodule
