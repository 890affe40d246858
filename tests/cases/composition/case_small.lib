/*
  case_small.lib  made-up cells for the composition tests (values are not from any kit)
*/
library (case_small) {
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
        rise_transition (delay_3x3) {
          values ( \
            "0.2, 0.4, 0.6", \
            "0.2, 0.4, 0.6", \
            "0.2, 0.4, 0.6" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
      }
    }
  }
  cell (case_xor_slow_first) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.003;
      fall_capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.5, 0.5", "0.5, 0.5");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.4, 0.4", "0.4, 0.4");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
  }
  cell (case_xor_slow_last) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.5, 0.5", "0.5, 0.5");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.4, 0.4", "0.4, 0.4");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
  }
}
