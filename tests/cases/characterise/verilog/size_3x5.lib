library (case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (case_inv3) {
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
        cell_rise (delay_template_3x5) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.100, 5.101, 5.102, 5.103, 5.104", \
            "5.110, 5.111, 5.112, 5.113, 5.114", \
            "5.120, 5.121, 5.122, 5.123, 5.124" \
          );
        }
        rise_transition (delay_template_3x5) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.200, 5.201, 5.202, 5.203, 5.204", \
            "5.210, 5.211, 5.212, 5.213, 5.214", \
            "5.220, 5.221, 5.222, 5.223, 5.224" \
          );
        }
        cell_fall (delay_template_3x5) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.300, 5.301, 5.302, 5.303, 5.304", \
            "5.310, 5.311, 5.312, 5.313, 5.314", \
            "5.320, 5.321, 5.322, 5.323, 5.324" \
          );
        }
        fall_transition (delay_template_3x5) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "5.400, 5.401, 5.402, 5.403, 5.404", \
            "5.410, 5.411, 5.412, 5.413, 5.414", \
            "5.420, 5.421, 5.422, 5.423, 5.424" \
          );
        }
      }
    }
  }
}
