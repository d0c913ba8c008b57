// ============================================================================
// levels_unknown_cell.v    Cell with the library prefix but no model
// ============================================================================

module top (a, a_n, b, b_n, vb, z, z_n);

  input  a, a_n, b, b_n, vb;
  output z, z_n;
  wire   y, y_n;

  sab_cml_buf_x1 buf1 (.A(a), .A_N(a_n), .VB(vb), .Y(y), .Y_N(y_n));
  sab_nand_x1    nand1 (.A(y), .A_N(y_n), .B(b), .B_N(b_n), .VB(vb), .Y(z),
                        .Y_N(z_n));

endmodule
