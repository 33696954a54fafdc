// Two stages whose side inputs can hold more than one state: the path a, u1, u2 is sensitised with b
// and f at 1, c at 0 and d at either level.
module vector_rule(a, b, c, d, f, y);
  input a;
  input b;
  input c;
  input d;
  input f;
  output y;
  wire n1;
  AOI22xp5_ASAP7_75t_R u1 (
    .A1(a),
    .A2(b),
    .B1(c),
    .B2(d),
    .Y(n1)
  );
  AOI21xp33_ASAP7_75t_R u2 (
    .A1(n1),
    .A2(f),
    .B(c),
    .Y(y)
  );
endmodule
