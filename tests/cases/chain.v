// Five cells of the test library: a four-stage path from a to y beside a one-stage path from c to z.
module chain (a, b, c, y, z);
  input a, b, c;
  output y, z;
  wire n1, n2, n3;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  NAND2xp33_ASAP7_75t_R u4 (.A(n3), .B(c), .Y(y));
  INVx1_ASAP7_75t_R u5 (.A(c), .Y(z));
endmodule
