// A design with a flip-flop, which paths does not time.
module flop (input clk, input a, input b, output reg q);
  always @(posedge clk) q <= a & b;
endmodule
