// 4-bit magnitude comparator with the parity of both operands.
module cmp4 #(parameter N = 4) (a, b, gt, eq, par);
  input [N-1:0] a, b;
  output gt, eq, par;

  assign gt = a > b;
  assign eq = a == b;
  assign par = ^{a, b};
endmodule
