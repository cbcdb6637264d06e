// Three cells on four inputs, with a reaching the a21oi_1 both directly and through the nand3_1.
module reconverge (a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;
  wire n;

  inv_1 u0 (.A(a), .Y(n));
  nand3_1 u1 (.A(n), .B(b), .C(c), .Y(y));
  a21oi_1 u2 (.A1(y), .A2(d), .B1(a), .Y(z));
endmodule
