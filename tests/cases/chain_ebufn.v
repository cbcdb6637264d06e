// A chain through ebufn_2's data arc, enabled, between an inverter and a buffer.
module chain (a, y);
  input a;
  output y;
  wire n1, n2;

  inv_1 u1 (.A(a), .Y(n1));
  ebufn_2 u2 (.A(n1), .TE_B(1'b0), .Z(n2));
  buf_1 u3 (.A(n2), .X(y));
endmodule
