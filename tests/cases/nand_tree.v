// The project's own test tree: a NAND2xp33 driving five sinks at different depths of a tree (tests/cases/nand_tree.spef).
module nand_tree (in, b, c, out1, out2, out3, out4, out5);
  input in, b, c;
  output out1, out2, out3, out4, out5;
  wire n_fan;

  NAND2xp33_ASAP7_75t_R u_drv (.A(in), .B(b), .Y(n_fan));
  INVx1_ASAP7_75t_R u_r1 (.A(n_fan), .Y(out1));
  NOR2xp33_ASAP7_75t_R u_r2 (.A(n_fan), .B(b), .Y(out2));
  XNOR2xp5_ASAP7_75t_R u_r3 (.A(n_fan), .B(c), .Y(out3));
  INVx1_ASAP7_75t_R u_r4 (.A(n_fan), .Y(out4));
  AOI21xp33_ASAP7_75t_R u_r5 (.A1(n_fan), .A2(b), .B(c), .Y(out5));
endmodule
