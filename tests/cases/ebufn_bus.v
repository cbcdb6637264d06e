// Two ebufn_2 on one net, enabled by e and its inverse, so that exactly one drives.
module ebufn_bus (d0, d1, e, z);
  input d0, d1, e;
  output z;
  wire e_b;

  inv_1 u0 (.A(e), .Y(e_b));
  ebufn_2 u1 (.A(d0), .TE_B(e), .Z(z));
  ebufn_2 u2 (.A(d1), .TE_B(e_b), .Z(z));
endmodule
