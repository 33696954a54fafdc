// The project's own test tree: a BUFx4 driving a long line (tests/cases/buffer_line.spef) that splits into two branches.
module buffer_line (in, b, out1, out2, out3);
  input in, b;
  output out1, out2, out3;
  wire n_line;

  BUFx4_ASAP7_75t_R u_drv (.A(in), .Y(n_line));
  INVx1_ASAP7_75t_R u_r1 (.A(n_line), .Y(out1));
  NAND2xp33_ASAP7_75t_R u_r2 (.A(n_line), .B(b), .Y(out2));
  BUFx2_ASAP7_75t_R u_r3 (.A(n_line), .Y(out3));
endmodule
