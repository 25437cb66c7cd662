module cc_nand4 (output Y, input A, input B, input C, input D);
    ux_nand4_1 u (.Y(Y), .A(A), .B(B), .C(C), .D(D));
endmodule

// hd cell until ours is drawn
module cc_buf (output X, input A);
    sky130_fd_sc_hd__clkbuf_4 u (.X(X), .A(A));
endmodule
