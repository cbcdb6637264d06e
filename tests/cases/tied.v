// A nand3_1 and an a21oi_1, each with one input tied high.
module tied (a, b, y, z);
  input a, b;
  output y, z;

  nand3_1 u0 (.A(a), .B(b), .C(1'b1), .Y(y));
  a21oi_1 u1 (.A1(a), .A2(1'b1), .B1(b), .Y(z));
endmodule
