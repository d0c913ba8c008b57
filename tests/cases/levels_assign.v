// ============================================================================
// levels_assign.v    Follower output renamed by assign into a buffer
// ============================================================================

module top (a, a_n, vb, pad_n, y, y_n);

  input  a, a_n, vb;
  output pad_n, y, y_n;
  wire   l2, data, tie;

  sab_ef_x2 ef (.A(a), .A_N(a_n), .VB(vb), .Y(l2), .Y_N(pad_n));
  assign data = l2;
  assign tie  = 1'b0;
  sab_cml_buf_x1 buf1 (.A(data), .A_N(a_n), .VB(vb), .Y(y), .Y_N(y_n));

endmodule
