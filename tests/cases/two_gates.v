// A design that maps onto two gates, the fewest that paths places.
module two_gates (input a, input b, input c, output y);
  assign y = ~(~(a & b) & c);
endmodule
