/*
  both/lib/oxa_slow_1p08V_125C.lib  written by tests/cases/results/make_cases.py;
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
  cell (oxa_fa28_1) {
    area : 50;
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
    pin (S) {
      direction : output;
      function : "A^B^CI";
      timing () {
        related_pin : "A";
        when : "!B&!CI";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1875, 0.625, 1.0625, 1.5, 1.9375", \
            "0.6875, 1.125, 1.5625, 2, 2.4375", \
            "1.1875, 1.625, 1.25, 2.5, 2.9375", \
            "1.6875, 2.125, 2.5625, 3, 3.4375", \
            "2.1875, 2.625, 3.0625, 3.5, 3.9375" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.225, 0.75, 1.275, 1.8, 2.325", \
            "0.825, 1.35, 1.875, 2.4, 2.925", \
            "1.425, 1.95, 1.5, 3, 3.525", \
            "2.025, 2.55, 3.075, 3.6, 4.125", \
            "2.625, 3.15, 3.675, 4.2, 4.725" \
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
            "0.2625, 0.875, 1.4875, 2.1, 2.7125", \
            "0.9625, 1.575, 2.1875, 2.8, 3.4125", \
            "1.6625, 2.275, 1.75, 3.5, 4.1125", \
            "2.3625, 2.975, 3.5875, 4.2, 4.8125", \
            "3.0625, 3.675, 4.2875, 4.9, 5.5125" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.375, 1.25, 2.125, 3, 3.875", \
            "1.375, 2.25, 3.125, 4, 4.875", \
            "2.375, 3.25, 2.5, 5, 5.875", \
            "3.375, 4.25, 5.125, 6, 6.875", \
            "4.375, 5.25, 6.125, 7, 7.875" \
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
            "0.0042, 0.014, 0.0238, 0.0336, 0.0434", \
            "0.0154, 0.0252, 0.035, 0.0448, 0.0546", \
            "0.0266, 0.0364, 0.028, 0.056, 0.0658", \
            "0.0378, 0.0476, 0.0574, 0.0672, 0.077", \
            "0.049, 0.0588, 0.0686, 0.0784, 0.0882" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00315, 0.0105, 0.01785, 0.0252, 0.03255", \
            "0.01155, 0.0189, 0.02625, 0.0336, 0.04095", \
            "0.01995, 0.0273, 0.021, 0.042, 0.04935", \
            "0.02835, 0.0357, 0.04305, 0.0504, 0.05775", \
            "0.03675, 0.0441, 0.05145, 0.0588, 0.06615" \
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
            "0.0021, 0.007, 0.0119, 0.0168, 0.0217", \
            "0.0077, 0.0126, 0.0175, 0.0224, 0.0273", \
            "0.0133, 0.0182, 0.014, 0.028, 0.0329", \
            "0.0189, 0.0238, 0.0287, 0.0336, 0.0385", \
            "0.0245, 0.0294, 0.0343, 0.0392, 0.0441" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00105, 0.0035, 0.00595, 0.0084, 0.01085", \
            "0.00385, 0.0063, 0.00875, 0.0112, 0.01365", \
            "0.00665, 0.0091, 0.007, 0.014, 0.01645", \
            "0.00945, 0.0119, 0.01435, 0.0168, 0.01925", \
            "0.01225, 0.0147, 0.01715, 0.0196, 0.02205" \
          );
        }
      }
    }
  }
}
