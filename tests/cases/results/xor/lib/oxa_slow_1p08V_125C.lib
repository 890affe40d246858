/*
  xor/lib/oxa_slow_1p08V_125C.lib  written by tests/cases/results/make_cases.py;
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
  cell (oxa_fa9b_1) {
    area : 30;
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
            "0.24, 0.8, 1.36, 1.92, 2.48", \
            "0.88, 1.44, 2, 2.56, 3.12", \
            "1.52, 2.08, 1.6, 3.2, 3.76", \
            "2.16, 2.72, 3.28, 3.84, 4.4", \
            "2.8, 3.36, 3.92, 4.48, 5.04" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.288, 0.96, 1.632, 2.304, 2.976", \
            "1.056, 1.728, 2.4, 3.072, 3.744", \
            "1.824, 2.496, 1.92, 3.84, 4.512", \
            "2.592, 3.264, 3.936, 4.608, 5.28", \
            "3.36, 4.032, 4.704, 5.376, 6.048" \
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
            "0.336, 1.12, 1.904, 2.688, 3.472", \
            "1.232, 2.016, 2.8, 3.584, 4.368", \
            "2.128, 2.912, 2.24, 4.48, 5.264", \
            "3.024, 3.808, 4.592, 5.376, 6.16", \
            "3.92, 4.704, 5.488, 6.272, 7.056" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.48, 1.6, 2.72, 3.84, 4.96", \
            "1.76, 2.88, 4, 5.12, 6.24", \
            "3.04, 4.16, 3.2, 6.4, 7.52", \
            "4.32, 5.44, 6.56, 7.68, 8.8", \
            "5.6, 6.72, 7.84, 8.96, 10.08" \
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
            "0.00576, 0.0192, 0.03264, 0.04608, 0.05952", \
            "0.02112, 0.03456, 0.048, 0.06144, 0.07488", \
            "0.03648, 0.04992, 0.0384, 0.0768, 0.09024", \
            "0.05184, 0.06528, 0.07872, 0.09216, 0.1056", \
            "0.0672, 0.08064, 0.09408, 0.10752, 0.12096" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00432, 0.0144, 0.02448, 0.03456, 0.04464", \
            "0.01584, 0.02592, 0.036, 0.04608, 0.05616", \
            "0.02736, 0.03744, 0.0288, 0.0576, 0.06768", \
            "0.03888, 0.04896, 0.05904, 0.06912, 0.0792", \
            "0.0504, 0.06048, 0.07056, 0.08064, 0.09072" \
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
            "0.00288, 0.0096, 0.01632, 0.02304, 0.02976", \
            "0.01056, 0.01728, 0.024, 0.03072, 0.03744", \
            "0.01824, 0.02496, 0.0192, 0.0384, 0.04512", \
            "0.02592, 0.03264, 0.03936, 0.04608, 0.0528", \
            "0.0336, 0.04032, 0.04704, 0.05376, 0.06048" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00144, 0.0048, 0.00816, 0.01152, 0.01488", \
            "0.00528, 0.00864, 0.012, 0.01536, 0.01872", \
            "0.00912, 0.01248, 0.0096, 0.0192, 0.02256", \
            "0.01296, 0.01632, 0.01968, 0.02304, 0.0264", \
            "0.0168, 0.02016, 0.02352, 0.02688, 0.03024" \
          );
        }
      }
    }
  }
  cell (oxa_fa13a_1) {
    area : 40;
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
            "0.65625, 2.1875, 3.71875, 5.25, 6.78125", \
            "2.40625, 3.9375, 5.46875, 7, 8.53125", \
            "4.15625, 5.6875, 4.375, 8.75, 10.2812", \
            "5.90625, 7.4375, 8.96875, 10.5, 12.0312", \
            "7.65625, 9.1875, 10.7188, 12.25, 13.7812" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.328125, 1.09375, 1.85938, 2.625, 3.39062", \
            "1.20312, 1.96875, 2.73438, 3.5, 4.26562", \
            "2.07812, 2.84375, 2.1875, 4.375, 5.14062", \
            "2.95312, 3.71875, 4.48438, 5.25, 6.01562", \
            "3.82812, 4.59375, 5.35938, 6.125, 6.89062" \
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
            "0.39375, 1.3125, 2.23125, 3.15, 4.06875", \
            "1.44375, 2.3625, 3.28125, 4.2, 5.11875", \
            "2.49375, 3.4125, 2.625, 5.25, 6.16875", \
            "3.54375, 4.4625, 5.38125, 6.3, 7.21875", \
            "4.59375, 5.5125, 6.43125, 7.35, 8.26875" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.459375, 1.53125, 2.60312, 3.675, 4.74687", \
            "1.68438, 2.75625, 3.82812, 4.9, 5.97187", \
            "2.90938, 3.98125, 3.0625, 6.125, 7.19688", \
            "4.13438, 5.20625, 6.27812, 7.35, 8.42188", \
            "5.35938, 6.43125, 7.50313, 8.575, 9.64687" \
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
            "0.00648, 0.0216, 0.03672, 0.05184, 0.06696", \
            "0.02376, 0.03888, 0.054, 0.06912, 0.08424", \
            "0.04104, 0.05616, 0.0432, 0.0864, 0.10152", \
            "0.05832, 0.07344, 0.08856, 0.10368, 0.1188", \
            "0.0756, 0.09072, 0.10584, 0.12096, 0.13608" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00486, 0.0162, 0.02754, 0.03888, 0.05022", \
            "0.01782, 0.02916, 0.0405, 0.05184, 0.06318", \
            "0.03078, 0.04212, 0.0324, 0.0648, 0.07614", \
            "0.04374, 0.05508, 0.06642, 0.07776, 0.0891", \
            "0.0567, 0.06804, 0.07938, 0.09072, 0.10206" \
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
            "0.00324, 0.0108, 0.01836, 0.02592, 0.03348", \
            "0.01188, 0.01944, 0.027, 0.03456, 0.04212", \
            "0.02052, 0.02808, 0.0216, 0.0432, 0.05076", \
            "0.02916, 0.03672, 0.04428, 0.05184, 0.0594", \
            "0.0378, 0.04536, 0.05292, 0.06048, 0.06804" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00162, 0.0054, 0.00918, 0.01296, 0.01674", \
            "0.00594, 0.00972, 0.0135, 0.01728, 0.02106", \
            "0.01026, 0.01404, 0.0108, 0.0216, 0.02538", \
            "0.01458, 0.01836, 0.02214, 0.02592, 0.0297", \
            "0.0189, 0.02268, 0.02646, 0.03024, 0.03402" \
          );
        }
      }
    }
  }
  cell (oxa_xor2_1) {
    area : 9.072;
    leakage_power () {
      when : "!A&!B";
      value : 1500;
    }
    leakage_power () {
      when : "!A&B";
      value : 60000;
    }
    leakage_power () {
      when : "A&!B";
      value : 2100;
    }
    leakage_power () {
      when : "A&B";
      value : 240000;
    }
    pin (A) {
      direction : input;
      capacitance : 0.008;
      rise_capacitance : 0.008;
      fall_capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.012;
      rise_capacitance : 0.012;
      fall_capacitance : 0.01;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2266, 0.4058, 0.737, 1.6586, 2.6186", \
            "0.382, 0.5612, 0.8924, 1.814, 2.774", \
            "0.8488, 1.028, 1.3592, 2.2808, 3.2408", \
            "1.471, 1.6502, 1.9814, 2.903, 3.863", \
            "2.7154, 2.8946, 3.2258, 4.1474, 5.1074" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1866, 0.3658, 0.697, 1.6186, 2.5786", \
            "0.342, 0.5212, 0.8524, 1.774, 2.734", \
            "0.8088, 0.988, 1.3192, 2.2408, 3.2008", \
            "1.431, 1.6102, 1.9414, 2.863, 3.823", \
            "2.6754, 2.8546, 3.1858, 4.1074, 5.0674" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2666, 0.4458, 0.777, 1.6986, 2.6586", \
            "0.422, 0.6012, 0.9324, 1.854, 2.814", \
            "0.8888, 1.068, 1.3992, 2.3208, 3.2808", \
            "1.511, 1.6902, 2.0214, 2.943, 3.903", \
            "2.7554, 2.9346, 3.2658, 4.1874, 5.1474" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2066, 0.3858, 0.717, 1.6386, 2.5986", \
            "0.362, 0.5412, 0.8724, 1.794, 2.754", \
            "0.8288, 1.008, 1.3392, 2.2608, 3.2208", \
            "1.451, 1.6302, 1.9614, 2.883, 3.843", \
            "2.6954, 2.8746, 3.2058, 4.1274, 5.0874" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3066, 0.4858, 0.817, 1.7386, 2.6986", \
            "0.462, 0.6412, 0.9724, 1.894, 2.854", \
            "0.9288, 1.108, 1.4392, 2.3608, 3.3208", \
            "1.551, 1.7302, 2.0614, 2.983, 3.943", \
            "2.7954, 2.9746, 3.3058, 4.2274, 5.1874" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2466, 0.4258, 0.757, 1.6786, 2.6386", \
            "0.402, 0.5812, 0.9124, 1.834, 2.794", \
            "0.8688, 1.048, 1.3792, 2.3008, 3.2608", \
            "1.491, 1.6702, 2.0014, 2.923, 3.883", \
            "2.7354, 2.9146, 3.2458, 4.1674, 5.1274" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3466, 0.5258, 0.857, 1.7786, 2.7386", \
            "0.502, 0.6812, 1.0124, 1.934, 2.894", \
            "0.9688, 1.148, 1.4792, 2.4008, 3.3608", \
            "1.591, 1.7702, 2.1014, 3.023, 3.983", \
            "2.8354, 3.0146, 3.3458, 4.2674, 5.2274" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2866, 0.4658, 0.797, 1.7186, 2.6786", \
            "0.442, 0.6212, 0.9524, 1.874, 2.834", \
            "0.9088, 1.088, 1.4192, 2.3408, 3.3008", \
            "1.531, 1.7102, 2.0414, 2.963, 3.923", \
            "2.7754, 2.9546, 3.2858, 4.2074, 5.1674" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06116, 0.28516, 0.69916, 1.85116, 3.05116", \
            "0.1544, 0.3784, 0.7924, 1.9444, 3.1444", \
            "0.43448, 0.65848, 1.07248, 2.22448, 3.42448", \
            "0.8078, 1.0318, 1.4458, 2.5978, 3.7978", \
            "1.55444, 1.77844, 2.19244, 3.34444, 4.54444" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.008, 0.008, 0.008, 0.008, 0.008", \
            "0.008, 0.008, 0.008, 0.008, 0.008", \
            "0.008, 0.008, 0.008, 0.008, 0.008", \
            "0.008, 0.008, 0.008, 0.008, 0.008", \
            "0.008, 0.008, 0.008, 0.008, 0.008" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.006, 0.006, 0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.006, 0.006, 0.006" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01, 0.01, 0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.01, 0.01, 0.01" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012, 0.012, 0.012, 0.012, 0.012", \
            "0.012, 0.012, 0.012, 0.012, 0.012", \
            "0.012, 0.012, 0.012, 0.012, 0.012", \
            "0.012, 0.012, 0.012, 0.012, 0.012", \
            "0.012, 0.012, 0.012, 0.012, 0.012" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014, 0.014, 0.014, 0.014, 0.014", \
            "0.014, 0.014, 0.014, 0.014, 0.014", \
            "0.014, 0.014, 0.014, 0.014, 0.014", \
            "0.014, 0.014, 0.014, 0.014, 0.014", \
            "0.014, 0.014, 0.014, 0.014, 0.014" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.004, 0.004, 0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.004, 0.004, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.002, 0.002, 0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002, 0.002, 0.002" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016" \
          );
        }
      }
    }
  }
}
