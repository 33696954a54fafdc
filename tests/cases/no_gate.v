// A design whose output is wired to its input, with no gate.
module no_gate (input a, output y);
  assign y = a;
endmodule
