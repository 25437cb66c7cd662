module top (a, y);
 input a;
 output y;
 wire n1;
 nokit__tap_1 TAP_1 ();
 nokit__nand4_1 \b_gate.u  (.A(a), .B(a), .C(a), .D(a), .Y(n1));
 nokit__nand4_1 _1_ (.A(n1), .B(a), .C(a), .D(a), .Y(y));
 nokit__inv_1 _2_ (.A(a), .Y(y));
 nokit__inv_1 _3_ (.A(a), .Y(y));
endmodule
