// A design whose output z is a constant, beside an output that two gates drive.
module constant_output (input a, input b, input c, output y, output z);
  assign y = a ^ b ^ c;
  assign z = 1'b0;
endmodule
