module goguard_block (a, y, high, low, mcml_a, mcml_a_n, mcml_y, mcml_y_n, mcml_b, mcml_b_n, mcml_clk, mcml_clk_n,
                      mcml_q, mcml_q_n, iref, isw);
  input a;
  output y;
  output high;
  output low;
  input mcml_a;
  input mcml_a_n;
  output mcml_y;
  output mcml_y_n;
  input mcml_b;
  input mcml_b_n;
  input mcml_clk;
  input mcml_clk_n;
  output mcml_q;
  output mcml_q_n;
  input iref;
  input isw;

  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
  wire vbn, vbp, vbp2;
  wire d1, d1_n, d2, d2_n, d3, d3_n;
  wire g, g_n;

  GR_INV_X1 inv0 (.A(a), .Y(n1));
  GR_INV_X1 inv1 (.A(n1), .Y(n2));
  GR_INV_X1 inv2 (.A(n2), .Y(n3));
  GR_INV_X1 inv3 (.A(n3), .Y(n4));
  GR_INV_X1 inv4 (.A(n4), .Y(n5));
  GR_INV_X1 inv5 (.A(n5), .Y(n6));
  GR_INV_X1 inv6 (.A(n6), .Y(n7));
  GR_INV_X1 inv7 (.A(n7), .Y(n8));
  GR_INV_X1 inv8 (.A(n8), .Y(n9));
  GR_INV_X1 inv9 (.A(n9), .Y(y));

  GR_TIEHL tie (.H(high), .L(low));

  MCML_BIAS mcml_bias (.IREF(iref), .ISW(isw), .VBN(vbn), .VBP(vbp), .VBP2(vbp2));

  MCML_INV mcml_inv0 (.A(mcml_a), .A_N(mcml_a_n), .Y(d1), .Y_N(d1_n), .VBN(vbn), .VBP(vbp));
  MCML_INV mcml_inv1 (.A(d1), .A_N(d1_n), .Y(d2), .Y_N(d2_n), .VBN(vbn), .VBP(vbp));
  MCML_INV mcml_inv2 (.A(d2), .A_N(d2_n), .Y(d3), .Y_N(d3_n), .VBN(vbn), .VBP(vbp));
  MCML_INV mcml_inv3 (.A(d3), .A_N(d3_n), .Y(mcml_y), .Y_N(mcml_y_n), .VBN(vbn), .VBP(vbp));

  MCML_AND2 mcml_and2 (.A(d2), .A_N(d2_n), .B(mcml_b), .B_N(mcml_b_n), .Y(g), .Y_N(g_n), .VBN(vbn), .VBP2(vbp2));
  MCML_DLAT mcml_dlat (.D(g), .D_N(g_n), .CLK(mcml_clk), .CLK_N(mcml_clk_n), .Q(mcml_q), .Q_N(mcml_q_n),
                       .VBN(vbn), .VBP2(vbp2));
endmodule
