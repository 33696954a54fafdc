// A chain of AND2 gates over 21 inputs, for the limit of the exhaustive search.
module and_chain21(i, y);
  input [20:0] i;
  output y;
  wire [19:0] n;
  AND2x2_ASAP7_75t_R u0 (
    .A(i[0]),
    .B(i[1]),
    .Y(n[0])
  );
  AND2x2_ASAP7_75t_R u1 (
    .A(n[0]),
    .B(i[2]),
    .Y(n[1])
  );
  AND2x2_ASAP7_75t_R u2 (
    .A(n[1]),
    .B(i[3]),
    .Y(n[2])
  );
  AND2x2_ASAP7_75t_R u3 (
    .A(n[2]),
    .B(i[4]),
    .Y(n[3])
  );
  AND2x2_ASAP7_75t_R u4 (
    .A(n[3]),
    .B(i[5]),
    .Y(n[4])
  );
  AND2x2_ASAP7_75t_R u5 (
    .A(n[4]),
    .B(i[6]),
    .Y(n[5])
  );
  AND2x2_ASAP7_75t_R u6 (
    .A(n[5]),
    .B(i[7]),
    .Y(n[6])
  );
  AND2x2_ASAP7_75t_R u7 (
    .A(n[6]),
    .B(i[8]),
    .Y(n[7])
  );
  AND2x2_ASAP7_75t_R u8 (
    .A(n[7]),
    .B(i[9]),
    .Y(n[8])
  );
  AND2x2_ASAP7_75t_R u9 (
    .A(n[8]),
    .B(i[10]),
    .Y(n[9])
  );
  AND2x2_ASAP7_75t_R u10 (
    .A(n[9]),
    .B(i[11]),
    .Y(n[10])
  );
  AND2x2_ASAP7_75t_R u11 (
    .A(n[10]),
    .B(i[12]),
    .Y(n[11])
  );
  AND2x2_ASAP7_75t_R u12 (
    .A(n[11]),
    .B(i[13]),
    .Y(n[12])
  );
  AND2x2_ASAP7_75t_R u13 (
    .A(n[12]),
    .B(i[14]),
    .Y(n[13])
  );
  AND2x2_ASAP7_75t_R u14 (
    .A(n[13]),
    .B(i[15]),
    .Y(n[14])
  );
  AND2x2_ASAP7_75t_R u15 (
    .A(n[14]),
    .B(i[16]),
    .Y(n[15])
  );
  AND2x2_ASAP7_75t_R u16 (
    .A(n[15]),
    .B(i[17]),
    .Y(n[16])
  );
  AND2x2_ASAP7_75t_R u17 (
    .A(n[16]),
    .B(i[18]),
    .Y(n[17])
  );
  AND2x2_ASAP7_75t_R u18 (
    .A(n[17]),
    .B(i[19]),
    .Y(n[18])
  );
  AND2x2_ASAP7_75t_R u19 (
    .A(n[18]),
    .B(i[20]),
    .Y(n[19])
  );
  assign y = n[19];
endmodule
