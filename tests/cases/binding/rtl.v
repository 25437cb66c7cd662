// Two bound instances and one plain gate.
module top (input a, b, c, d, output y, output x);
    wire n;
    cc_nand4 b_gate (.Y(n), .A(a), .B(b), .C(c), .D(d));
    cc_buf b_drive (.X(y), .A(n));
    assign x = a & b;
endmodule
