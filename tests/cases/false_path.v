// Three cones for the sensitisation tests. Output y: the path a, u1, u3, u5 is false because b
// reconverges at u3 (n3 is a and b and not b), while a, u4, u5 is true with c at 1. Output z: the path
// a, u6, u8 meets a again at u8 through u7, whose output moves unless b is 0. Output w: the side input
// n10 of u11 is 1 in both vectors but has a hazard, as u10 reads a and not a.
module false_path(a, b, c, y, z, w);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  output w;
  wire w;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  wire n7;
  wire n9;
  wire n10;
  wire [1:0] spare;
  AND2x2_ASAP7_75t_R u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  INVx1_ASAP7_75t_R u2 (
    .A(b),
    .Y(n2)
  );
  AND2x2_ASAP7_75t_R u3 (
    .A(n1),
    .B(n2),
    .Y(n3)
  );
  NAND2xp33_ASAP7_75t_R u4 (
    .A(c),
    .B(a),
    .Y(n4)
  );
  NOR2xp33_ASAP7_75t_R u5 (
    .A(n3),
    .B(n4),
    .Y(n5)
  );
  INVx1_ASAP7_75t_R u6 (
    .A(a),
    .Y(n6)
  );
  NAND2xp33_ASAP7_75t_R u7 (
    .A(a),
    .B(b),
    .Y(n7)
  );
  NAND2xp33_ASAP7_75t_R u8 (
    .A(n6),
    .B(n7),
    .Y(z)
  );
  INVx1_ASAP7_75t_R u9 (
    .A(a),
    .Y(n9)
  );
  NAND2xp33_ASAP7_75t_R u10 (
    .A(a),
    .B(n9),
    .Y(n10)
  );
  AND2x2_ASAP7_75t_R u11 (
    .A(n9),
    .B(n10),
    .Y(w)
  );
  assign y = n5;
  assign spare[1:0] = 2'hx;
endmodule
