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
            "6.100, 6.101, 6.102, 6.103, 6.104", \
            "6.110, 6.111, 6.112, 6.113, 6.114", \
            "6.120, 6.121, 6.122, 6.123, 6.124", \
            "6.130, 6.131, 6.132, 6.133, 6.134", \
            "6.140, 6.141, 6.142, 6.143, 6.144" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "6.300, 6.301, 6.302, 6.303, 6.304", \
            "6.310, 6.311, 6.312, 6.313, 6.314", \
            "6.320, 6.321, 6.322, 6.323, 6.324", \
            "6.330, 6.331, 6.332, 6.333, 6.334", \
            "6.340, 6.341, 6.342, 6.343, 6.344" \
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
            "6.100, 6.101, 6.102, 6.103, 6.104", \
            "6.110, 6.111, 6.112, 6.113, 6.114", \
            "6.120, 6.121, 6.122, 6.123, 6.124", \
            "6.130, 6.131, 6.132, 6.133, 6.134", \
            "6.140, 6.141, 6.142, 6.143, 6.144" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "6.300, 6.301, 6.302, 6.303, 6.304", \
            "6.310, 6.311, 6.312, 6.313, 6.314", \
            "6.320, 6.321, 6.322, 6.323, 6.324", \
            "6.330, 6.331, 6.332, 6.333, 6.334", \
            "6.340, 6.341, 6.342, 6.343, 6.344" \
          );
        }
      }
    }
  }
}
