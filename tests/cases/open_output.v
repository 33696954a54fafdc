// An output z that no input reaches, beside an output y that one gate drives from a.
module open_output (a, y, z);
  input a;
  output y, z;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));
  INVx1_ASAP7_75t_R u2 (.A(1'b0), .Y(z));
endmodule
