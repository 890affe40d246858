/*
  run/lib/oxa_typ_1p20V_25C.lib  written by tests/cases/results/make_cases.py;
  made-up tables for the results tests (values are not from any kit)
*/
library (oxa_typ_1p20V_25C) {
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
            "0.3, 1, 1.7, 2.4, 3.1", \
            "1.1, 1.8, 2.5, 3.2, 3.9", \
            "1.9, 2.6, 2, 4, 4.7", \
            "2.7, 3.4, 4.1, 4.8, 5.5", \
            "3.5, 4.2, 4.9, 5.6, 6.3" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.15, 0.5, 0.85, 1.2, 1.55", \
            "0.55, 0.9, 1.25, 1.6, 1.95", \
            "0.95, 1.3, 1, 2, 2.35", \
            "1.35, 1.7, 2.05, 2.4, 2.75", \
            "1.75, 2.1, 2.45, 2.8, 3.15" \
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
            "0.18, 0.6, 1.02, 1.44, 1.86", \
            "0.66, 1.08, 1.5, 1.92, 2.34", \
            "1.14, 1.56, 1.2, 2.4, 2.82", \
            "1.62, 2.04, 2.46, 2.88, 3.3", \
            "2.1, 2.52, 2.94, 3.36, 3.78" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.21, 0.7, 1.19, 1.68, 2.17", \
            "0.77, 1.26, 1.75, 2.24, 2.73", \
            "1.33, 1.82, 1.4, 2.8, 3.29", \
            "1.89, 2.38, 2.87, 3.36, 3.85", \
            "2.45, 2.94, 3.43, 3.92, 4.41" \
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
            "0.0054, 0.018, 0.0306, 0.0432, 0.0558", \
            "0.0198, 0.0324, 0.045, 0.0576, 0.0702", \
            "0.0342, 0.0468, 0.036, 0.072, 0.0846", \
            "0.0486, 0.0612, 0.0738, 0.0864, 0.099", \
            "0.063, 0.0756, 0.0882, 0.1008, 0.1134" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00405, 0.0135, 0.02295, 0.0324, 0.04185", \
            "0.01485, 0.0243, 0.03375, 0.0432, 0.05265", \
            "0.02565, 0.0351, 0.027, 0.054, 0.06345", \
            "0.03645, 0.0459, 0.05535, 0.0648, 0.07425", \
            "0.04725, 0.0567, 0.06615, 0.0756, 0.08505" \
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
            "0.0027, 0.009, 0.0153, 0.0216, 0.0279", \
            "0.0099, 0.0162, 0.0225, 0.0288, 0.0351", \
            "0.0171, 0.0234, 0.018, 0.036, 0.0423", \
            "0.0243, 0.0306, 0.0369, 0.0432, 0.0495", \
            "0.0315, 0.0378, 0.0441, 0.0504, 0.0567" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00135, 0.0045, 0.00765, 0.0108, 0.01395", \
            "0.00495, 0.0081, 0.01125, 0.0144, 0.01755", \
            "0.00855, 0.0117, 0.009, 0.018, 0.02115", \
            "0.01215, 0.0153, 0.01845, 0.0216, 0.02475", \
            "0.01575, 0.0189, 0.02205, 0.0252, 0.02835" \
          );
        }
      }
    }
  }
}
