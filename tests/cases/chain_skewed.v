// A chain through xor2_1 A with B tied high, whose output falls far faster than it rises.
module chain (a, y);
  input a;
  output y;

  xor2_1 u1 (.A(a), .B(1'b1), .X(y));
endmodule
