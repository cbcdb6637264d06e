// A chain through the combinational cells that hvt times at 125 C 1.95 V, each side input tied so that the stage passes the edge on.
module chain (a, y);
  input a;
  output y;
  wire n1, n2;

  inv_1 u1 (.A(a), .Y(n1));
  nor2_4 u2 (.A(n1), .B(1'b0), .Y(n2));
  buf_1 u3 (.A(n2), .X(y));
endmodule
