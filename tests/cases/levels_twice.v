// ============================================================================
// levels_twice.v    Module defined twice
// ============================================================================

module stage (a, a_n, vb, y, y_n);

  input  a, a_n, vb;
  output y, y_n;

  sab_cml_buf_x1 buf1 (a, a_n, vb, y, y_n);

endmodule

module stage (a, a_n, vb, y, y_n);

  input  a, a_n, vb;
  output y, y_n;

  sab_ef_x2 ef (a, a_n, vb, y, y_n);

endmodule
