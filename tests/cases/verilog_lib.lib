/* ============================================================================
   verilog_lib.lib    Liberty case of the Verilog delay tests
   ============================================================================

   The datasheet point 0.012 ns, 0.013 pF is row 1, column 2 of delay_3x4.
   Every entry differs from its neighbours and cell_rise differs from
   cell_fall, so a wrong row, column, order or unit shows in the delays. */

library (verilog_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.004, 0.012, 0.03");
    index_2 ("0.002, 0.005, 0.013, 0.03");
  }
  power_lut_template (energy_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.004, 0.012, 0.03");
    index_2 ("0.002, 0.005, 0.013, 0.03");
  }

  cell (verilog_bias) {
    area : 100.0;
    pin (IREF) {
      direction : input;
      capacitance : 0.002;
    }
    pin (VB) {
      direction : output;
      function : "IREF";
    }
  }

  cell (verilog_gate) {
    area : 900.0;
    pin (A) {
      direction : input;
      capacitance : 0.008;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.008;
    }
    pin (B) {
      direction : input;
      capacitance : 0.008;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.008;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.010;
    }
    pin (Y) {
      direction : output;
      function : "A & B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        rise_transition (delay_3x4) {
          values ( \
          "0.00917, 0.00988, 0.01059, 0.01130", \
          "0.01221, 0.01292, 0.01363, 0.01434", \
          "0.01525, 0.01596, 0.01667, 0.01738" );
        }
        cell_rise (delay_3x4) {
          values ( \
          "0.00211, 0.00282, 0.00353, 0.00424", \
          "0.00515, 0.00586, 0.00657, 0.00728", \
          "0.00819, 0.00890, 0.00961, 0.01032" );
        }
        cell_fall (delay_3x4) {
          values ( \
          "0.00257, 0.00328, 0.00399, 0.00470", \
          "0.00561, 0.00632, 0.00703, 0.00774", \
          "0.00865, 0.00936, 0.01007, 0.01078" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
          "0.00389, 0.00460, 0.00531, 0.00602", \
          "0.00693, 0.00764, 0.00835, 0.00906", \
          "0.00997, 0.01068, 0.01139, 0.01210" );
        }
        /* Own indexes, which put the point at row 0, column 0 */
        cell_fall (delay_3x4) {
          index_1 ("0.012, 0.03");
          index_2 ("0.013, 0.06");
          values ( \
          "0.00463, 0.00534", \
          "0.00765, 0.00836" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x4) {
          values ( \
          "-0.1, -0.2, -0.3, -0.4", \
          "-0.5, -0.6, -0.7, -0.8", \
          "-0.9, -1.0, -1.1, -1.2" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N | B_N";
      timing () {
        related_pin : "A_N B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
          "0.00223, 0.00294, 0.00365, 0.00436", \
          "0.00527, 0.00598, 0.00669, 0.00740", \
          "0.00831, 0.00902, 0.00973, 0.01044" );
        }
        cell_fall (delay_3x4) {
          values ( \
          "0.00271, 0.00342, 0.00413, 0.00484", \
          "0.00575, 0.00646, 0.00717, 0.00788", \
          "0.00879, 0.00950, 0.01021, 0.01092" );
        }
      }
    }
  }
}
