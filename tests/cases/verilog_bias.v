// ============================================================================
// verilog_bias.v    Model case of a cell without timing arcs
// ============================================================================

`timescale 1ps / 1fs

module verilog_bias (IREF, VB);

  input  IREF;
  output VB;

endmodule
