// ============================================================================
// levels_own_copy.v    Netlist with its own copy of the follower
// ============================================================================

module sab_ef_x2 (A, A_N, VB, Y, Y_N);

  input  A, A_N, VB;
  output Y, Y_N;

  buf (Y,   A);
  buf (Y_N, A_N);

endmodule

module top (a, a_n, vb, y, y_n);

  input  a, a_n, vb;
  output y, y_n;
  wire   l2, l2_n;

  sab_ef_x2      ef   (.A(a), .A_N(a_n), .VB(vb), .Y(l2), .Y_N(l2_n));
  sab_cml_buf_x1 buf1 (.A(l2), .A_N(l2_n), .VB(vb), .Y(y), .Y_N(y_n));

endmodule
