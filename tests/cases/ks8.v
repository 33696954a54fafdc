// An 8-bit Kogge-Stone adder: carry in folded into bit 0's generate, prefix spans 1, 2 and 4.
module ks8 (
  input  [7:0] a,
  input  [7:0] b,
  input        cin,
  output [7:0] sum,
  output       cout
);
  wire [7:0] p0, g0, p1, g1, p2, g2, p3, g3;

  // generate and propagate
  assign p0 = a ^ b;
  assign g0 = {a[7:1] & b[7:1], (a[0] & b[0]) | (p0[0] & cin)};

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : span1
      if (i < 1) begin : pass
        assign g1[i] = g0[i];
        assign p1[i] = p0[i];
      end else begin : merge
        assign g1[i] = g0[i] | (p0[i] & g0[i - 1]);
        assign p1[i] = p0[i] & p0[i - 1];
      end
    end

    for (i = 0; i < 8; i = i + 1) begin : span2
      if (i < 2) begin : pass
        assign g2[i] = g1[i];
        assign p2[i] = p1[i];
      end else begin : merge
        assign g2[i] = g1[i] | (p1[i] & g1[i - 2]);
        assign p2[i] = p1[i] & p1[i - 2];
      end
    end

    for (i = 0; i < 8; i = i + 1) begin : span4
      if (i < 4) begin : pass
        assign g3[i] = g2[i];
        assign p3[i] = p2[i];
      end else begin : merge
        assign g3[i] = g2[i] | (p2[i] & g2[i - 4]);
        assign p3[i] = p2[i] & p2[i - 4];
      end
    end
  endgenerate

  // sums
  assign sum  = p0 ^ {g3[6:0], cin};
  assign cout = g3[7];
endmodule
