// A chain through the combinational cells of g5v0, each side input tied so that the stage passes the edge on.
module chain (a, y);
  input a;
  output y;
  wire n1, n2, n3;

  inv_1 u1 (.A(a), .Y(n1));
  nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  nor2_4 u3 (.A(n2), .B(1'b0), .Y(n3));
  buf_1 u4 (.A(n3), .X(y));
endmodule
