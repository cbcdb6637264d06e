// Four-bit ALU that adds with carry, ands, ors or xors its operands.
module alu4 (a, b, op, cin, y, cout, zero);
  input  [3:0] a;
  input  [3:0] b;
  input  [1:0] op;   // 00 add, 01 and, 10 or, 11 xor
  input        cin;
  output [3:0] y;
  output       cout; // carry out of the add, low for the other operations
  output       zero;

  reg [4:0] result;

  always @(*) begin
    case (op)
      2'b00:   result = a + b + cin;
      2'b01:   result = {1'b0, a & b};
      2'b10:   result = {1'b0, a | b};
      default: result = {1'b0, a ^ b};
    endcase
  end

  assign y    = result[3:0];
  assign cout = result[4];
  assign zero = (result[3:0] == 4'b0000);
endmodule
