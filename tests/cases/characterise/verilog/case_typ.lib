library (case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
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
  cell (case_xor2) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A&!B";
      value : 12.3456;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00412;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00412;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.100, 1.101, 1.102, 1.103, 1.104", \
            "1.110, 1.111, 1.112, 1.113, 1.114", \
            "1.120, 1.121, 1.122, 1.123, 1.124", \
            "1.130, 1.131, 1.132, 1.133, 1.134", \
            "1.140, 1.141, 1.142, 1.143, 1.144" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.200, 1.201, 1.202, 1.203, 1.204", \
            "1.210, 1.211, 1.212, 1.213, 1.214", \
            "1.220, 1.221, 1.222, 1.223, 1.224", \
            "1.230, 1.231, 1.232, 1.233, 1.234", \
            "1.240, 1.241, 1.242, 1.243, 1.244" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.300, 1.301, 1.302, 1.303, 1.304", \
            "1.310, 1.311, 1.312, 1.313, 1.314", \
            "1.320, 1.321, 1.322, 1.323, 1.324", \
            "1.330, 1.331, 1.332, 1.333, 1.334", \
            "1.340, 1.341, 1.342, 1.343, 1.344" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.400, 1.401, 1.402, 1.403, 1.404", \
            "1.410, 1.411, 1.412, 1.413, 1.414", \
            "1.420, 1.421, 1.422, 1.423, 1.424", \
            "1.430, 1.431, 1.432, 1.433, 1.434", \
            "1.440, 1.441, 1.442, 1.443, 1.444" \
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
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.100, 2.101, 2.102, 2.103, 2.104", \
            "2.110, 2.111, 2.112, 2.113, 2.114", \
            "2.120, 2.121, 2.122, 2.123, 2.124", \
            "2.130, 2.131, 2.132, 2.133, 2.134", \
            "2.140, 2.141, 2.142, 2.143, 2.144" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.200, 2.201, 2.202, 2.203, 2.204", \
            "2.210, 2.211, 2.212, 2.213, 2.214", \
            "2.220, 2.221, 2.222, 2.223, 2.224", \
            "2.230, 2.231, 2.232, 2.233, 2.234", \
            "2.240, 2.241, 2.242, 2.243, 2.244" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.300, 2.301, 2.302, 2.303, 2.304", \
            "2.310, 2.311, 2.312, 2.313, 2.314", \
            "2.320, 2.321, 2.322, 2.323, 2.324", \
            "2.330, 2.331, 2.332, 2.333, 2.334", \
            "2.340, 2.341, 2.342, 2.343, 2.344" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.400, 2.401, 2.402, 2.403, 2.404", \
            "2.410, 2.411, 2.412, 2.413, 2.414", \
            "2.420, 2.421, 2.422, 2.423, 2.424", \
            "2.430, 2.431, 2.432, 2.433, 2.434", \
            "2.440, 2.441, 2.442, 2.443, 2.444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.100, 3.101, 3.102, 3.103, 3.104", \
            "3.110, 3.111, 3.112, 3.113, 3.114", \
            "3.120, 3.121, 3.122, 3.123, 3.124", \
            "3.130, 3.131, 3.132, 3.133, 3.134", \
            "3.140, 3.141, 3.142, 3.143, 3.144" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.200, 3.201, 3.202, 3.203, 3.204", \
            "3.210, 3.211, 3.212, 3.213, 3.214", \
            "3.220, 3.221, 3.222, 3.223, 3.224", \
            "3.230, 3.231, 3.232, 3.233, 3.234", \
            "3.240, 3.241, 3.242, 3.243, 3.244" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.300, 3.301, 3.302, 3.303, 3.304", \
            "3.310, 3.311, 3.312, 3.313, 3.314", \
            "3.320, 3.321, 3.322, 3.323, 3.324", \
            "3.330, 3.331, 3.332, 3.333, 3.334", \
            "3.340, 3.341, 3.342, 3.343, 3.344" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.400, 3.401, 3.402, 3.403, 3.404", \
            "3.410, 3.411, 3.412, 3.413, 3.414", \
            "3.420, 3.421, 3.422, 3.423, 3.424", \
            "3.430, 3.431, 3.432, 3.433, 3.434", \
            "3.440, 3.441, 3.442, 3.443, 3.444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.100, 4.101, 4.102, 4.103, 4.104", \
            "4.110, 4.111, 4.112, 4.113, 4.114", \
            "4.120, 4.121, 4.122, 4.123, 4.124", \
            "4.130, 4.131, 4.132, 4.133, 4.134", \
            "4.140, 4.141, 4.142, 4.143, 4.144" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.200, 4.201, 4.202, 4.203, 4.204", \
            "4.210, 4.211, 4.212, 4.213, 4.214", \
            "4.220, 4.221, 4.222, 4.223, 4.224", \
            "4.230, 4.231, 4.232, 4.233, 4.234", \
            "4.240, 4.241, 4.242, 4.243, 4.244" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.300, 4.301, 4.302, 4.303, 4.304", \
            "4.310, 4.311, 4.312, 4.313, 4.314", \
            "4.320, 4.321, 4.322, 4.323, 4.324", \
            "4.330, 4.331, 4.332, 4.333, 4.334", \
            "4.340, 4.341, 4.342, 4.343, 4.344" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.400, 4.401, 4.402, 4.403, 4.404", \
            "4.410, 4.411, 4.412, 4.413, 4.414", \
            "4.420, 4.421, 4.422, 4.423, 4.424", \
            "4.430, 4.431, 4.432, 4.433, 4.434", \
            "4.440, 4.441, 4.442, 4.443, 4.444" \
          );
        }
      }
    }
  }
  cell (case_inv) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00412;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.100, 5.101, 5.102, 5.103, 5.104", \
            "5.110, 5.111, 5.112, 5.113, 5.114", \
            "5.120, 5.121, 5.122, 5.123, 5.124", \
            "5.130, 5.131, 5.132, 5.133, 5.134", \
            "5.140, 5.141, 5.142, 5.143, 5.144" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.200, 5.201, 5.202, 5.203, 5.204", \
            "5.210, 5.211, 5.212, 5.213, 5.214", \
            "5.220, 5.221, 5.222, 5.223, 5.224", \
            "5.230, 5.231, 5.232, 5.233, 5.234", \
            "5.240, 5.241, 5.242, 5.243, 5.244" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.300, 5.301, 5.302, 5.303, 5.304", \
            "5.310, 5.311, 5.312, 5.313, 5.314", \
            "5.320, 5.321, 5.322, 5.323, 5.324", \
            "5.330, 5.331, 5.332, 5.333, 5.334", \
            "5.340, 5.341, 5.342, 5.343, 5.344" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.400, 5.401, 5.402, 5.403, 5.404", \
            "5.410, 5.411, 5.412, 5.413, 5.414", \
            "5.420, 5.421, 5.422, 5.423, 5.424", \
            "5.430, 5.431, 5.432, 5.433, 5.434", \
            "5.440, 5.441, 5.442, 5.443, 5.444" \
          );
        }
      }
    }
  }
}
