// A design that maps onto a single gate.
module one_gate (input a, input b, output y);
  assign y = ~(a & b);
endmodule
