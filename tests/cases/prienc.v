// Priority encoder: the index of the highest request, with a valid flag.
module prienc #(parameter WIDTH = 8) (req, grant, valid);
  input [WIDTH-1:0] req;
  output reg [$clog2(WIDTH)-1:0] grant;
  output valid;
  integer i;

  always @(*) begin
    grant = 0;
    for (i = 0; i < WIDTH; i = i + 1)
      if (req[i])
        grant = i;
  end

  assign valid = |req;
endmodule
