// Two XNOR2 cells in a row, whose arcs the test library splits by `when`: a path from a to y through both.
module xnor_when (a, b, c, y);
  input a, b, c;
  output y;
  wire n1;

  XNOR2xp5_ASAP7_75t_R u1 (.A(a), .B(b), .Y(n1));
  XNOR2xp5_ASAP7_75t_R u2 (.A(n1), .B(c), .Y(y));
endmodule
