// A chain through the combinational cells of a flavour, each side input tied so that the stage passes the edge on.
module chain (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;

  inv_1 u1 (.A(a), .Y(n1));
  nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  nor2_4 u3 (.A(n2), .B(1'b0), .Y(n3));
  xor2_1 u4 (.A(n3), .B(1'b0), .X(n4));
  xor2_1 u5 (.A(n4), .B(1'b1), .X(n5));
  a21oi_1 u6 (.A1(1'b0), .A2(1'b0), .B1(n5), .Y(n6));
  mux2i_1 u7 (.A0(n6), .A1(1'b0), .S(1'b0), .Y(n7));
  buf_1 u8 (.A(n7), .X(y));
endmodule
