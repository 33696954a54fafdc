// Two AOI21xp33 whose arc from B the test library splits by the state of A1 and A2: a path from c to y
// through u1, and u2 beside it.
module aoi_states (a, b, c, y, z);
  input a, b, c;
  output y, z;

  AOI21xp33_ASAP7_75t_R u1 (.A1(a), .A2(b), .B(c), .Y(y));
  AOI21xp33_ASAP7_75t_R u2 (.A1(b), .A2(c), .B(a), .Y(z));
endmodule
