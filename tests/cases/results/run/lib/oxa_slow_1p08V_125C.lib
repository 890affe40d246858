/*
  run/lib/oxa_slow_1p08V_125C.lib  written by tests/cases/results/make_cases.py;
  made-up tables for the results tests (values are not from any kit)
*/
library (oxa_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (oxa_fa18a_1) {
    area : 36.288;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (B) {
      direction : input;
      capacitance : 0.01;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.01;
    }
    pin (S_N) {
      direction : output;
      function : "!(A^B^CI)";
      timing () {
        related_pin : "A";
        when : "!B&!CI";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.6, 2, 3.4, 4.8, 6.2", \
            "2.2, 3.6, 5, 6.4, 7.8", \
            "3.8, 5.2, 4, 8, 9.4", \
            "5.4, 6.8, 8.2, 9.6, 11", \
            "7, 8.4, 9.8, 11.2, 12.6" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3, 1, 1.7, 2.4, 3.1", \
            "1.1, 1.8, 2.5, 3.2, 3.9", \
            "1.9, 2.6, 2, 4, 4.7", \
            "2.7, 3.4, 4.1, 4.8, 5.5", \
            "3.5, 4.2, 4.9, 5.6, 6.3" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A&CI";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.36, 1.2, 2.04, 2.88, 3.72", \
            "1.32, 2.16, 3, 3.84, 4.68", \
            "2.28, 3.12, 2.4, 4.8, 5.64", \
            "3.24, 4.08, 4.92, 5.76, 6.6", \
            "4.2, 5.04, 5.88, 6.72, 7.56" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.42, 1.4, 2.38, 3.36, 4.34", \
            "1.54, 2.52, 3.5, 4.48, 5.46", \
            "2.66, 3.64, 2.8, 5.6, 6.58", \
            "3.78, 4.76, 5.74, 6.72, 7.7", \
            "4.9, 5.88, 6.86, 7.84, 8.82" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!CI";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0072, 0.024, 0.0408, 0.0576, 0.0744", \
            "0.0264, 0.0432, 0.06, 0.0768, 0.0936", \
            "0.0456, 0.0624, 0.048, 0.096, 0.1128", \
            "0.0648, 0.0816, 0.0984, 0.1152, 0.132", \
            "0.084, 0.1008, 0.1176, 0.1344, 0.1512" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0054, 0.018, 0.0306, 0.0432, 0.0558", \
            "0.0198, 0.0324, 0.045, 0.0576, 0.0702", \
            "0.0342, 0.0468, 0.036, 0.072, 0.0846", \
            "0.0486, 0.0612, 0.0738, 0.0864, 0.099", \
            "0.063, 0.0756, 0.0882, 0.1008, 0.1134" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&CI";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0036, 0.012, 0.0204, 0.0288, 0.0372", \
            "0.0132, 0.0216, 0.03, 0.0384, 0.0468", \
            "0.0228, 0.0312, 0.024, 0.048, 0.0564", \
            "0.0324, 0.0408, 0.0492, 0.0576, 0.066", \
            "0.042, 0.0504, 0.0588, 0.0672, 0.0756" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0018, 0.006, 0.0102, 0.0144, 0.0186", \
            "0.0066, 0.0108, 0.015, 0.0192, 0.0234", \
            "0.0114, 0.0156, 0.012, 0.024, 0.0282", \
            "0.0162, 0.0204, 0.0246, 0.0288, 0.033", \
            "0.021, 0.0252, 0.0294, 0.0336, 0.0378" \
          );
        }
      }
    }
  }
}
