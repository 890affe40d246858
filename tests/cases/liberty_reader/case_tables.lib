/*
  case_tables.lib  made-up lookup tables for the Liberty reader tests (values are not from any kit)
*/
library (case_tables) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.7");
    index_2 ("0.01, 0.03, 0.05");
  }
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.7");
    index_2 ("0.01, 0.02, 0.03, 0.04, 0.05");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.7");
    index_2 ("0.01, 0.03, 0.05");
  }
  cell (case_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "1.0, 2.0, 1.5", \
            "3.0, 5.0, 4.0", \
            "2.0, 4.5, 6.0" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.2, 0.4, 0.8");
          index_2 ("0.02, 0.04, 0.06");
          values ( \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5" \
          );
        }
        rise_transition (delay_3x5) {
          values ( \
            "1.1, 1.2, 1.3, 1.4, 1.5", \
            "2.1, 2.2, 2.3, 2.4, 2.5", \
            "3.1, 3.2, 3.3, 3.4, 3.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.05, 0.06", \
            "0.07, 0.08, 0.09" \
          );
        }
        fall_power (delay_3x3) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.05, 0.06", \
            "0.07, 0.08, 0.09" \
          );
        }
      }
    }
  }
}
