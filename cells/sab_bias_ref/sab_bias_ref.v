// ============================================================================
// sab_bias_ref.v    Port model of the tail bias reference
// ============================================================================

`timescale 1ps / 1fs

// Analog cell with no logic, so VB is left undriven. It has no timing arcs,
// and char/verilog_delays.tcl leaves it without a specify block.
module sab_bias_ref (IREF, VB);

  input  IREF;
  output VB;

endmodule
