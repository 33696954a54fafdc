// An INVx1 driving a long resistive net (tests/cases/resistive_tree.spef) that branches to three INVx1.
module resistive_tree (in, out1, out2, out3);
  input in;
  output out1, out2, out3;
  wire n_tree;

  INVx1_ASAP7_75t_R u_drv (.A(in), .Y(n_tree));
  INVx1_ASAP7_75t_R u_r1 (.A(n_tree), .Y(out1));
  INVx1_ASAP7_75t_R u_r2 (.A(n_tree), .Y(out2));
  INVx1_ASAP7_75t_R u_r3 (.A(n_tree), .Y(out3));
endmodule
