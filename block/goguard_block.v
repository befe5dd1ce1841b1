module goguard_block (a, y, high, low);
  input a;
  output y;
  output high;
  output low;

  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;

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
endmodule
