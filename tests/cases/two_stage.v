// The project's own two-stage path for trace-pi's stage timing (tests/cases/two_stage.spef): two INVx1 in a row.
module two_stage (in, out);
  input in;
  output out;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out));
endmodule
