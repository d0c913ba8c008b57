// ============================================================================
// sab_cml_buf_x1.v    Port model of the CML buffer without VB
// ============================================================================

`timescale 1ps / 1fs

module sab_cml_buf_x1 (A, A_N, Y, Y_N);

  input  A;
  input  A_N;
  output Y;
  output Y_N;

endmodule
