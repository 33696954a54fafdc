// Two stages for the path simulation: an INVx1 whose output runs over a long wire to a NAND2 on the path
// and an INVx1 off it (tests/cases/path_two_stage.spef).
module path_two_stage (a, b, y, z);
  input a, b;
  output y, z;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(y));
  INVx1_ASAP7_75t_R u3 (.A(n1), .Y(z));
endmodule
