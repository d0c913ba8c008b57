// ============================================================================
// sab_cml_buf_x1.v    Port model of the CML buffer for level tests
// ============================================================================

`timescale 1ps / 1fs

module sab_cml_buf_x1 (A, A_N, VB, Y, Y_N);

  input  A;
  input  A_N;
  input  VB;
  output Y;
  output Y_N;

endmodule
