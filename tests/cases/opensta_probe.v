module probe_pg_top (a, y);
  input a;
  output y;

  probe_inv_pg inverter (.A(a), .Y(y));
endmodule

module probe_partial_top (a, b, y);
  input a;
  input b;
  output y;

  probe_nand2_partial nand2 (.A(a), .B(b), .Y(y));
endmodule
