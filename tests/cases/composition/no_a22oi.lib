/*
  no_a22oi.lib  made-up xor2 and xnor2 under the kit's names and no a22oi (values are not from any kit)
*/
library (no_a22oi) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.7");
    index_2 ("0.01, 0.03, 0.05");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.9");
    index_2 ("0.01, 0.05");
  }
  cell (sg13g2_xor2_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (B) {
      direction : input;
      capacitance : 0.02;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
  }
  cell (sg13g2_xnor2_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (B) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
  }
}
