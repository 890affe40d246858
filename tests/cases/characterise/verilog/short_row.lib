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
            "5.130, 5.131, 5.132, 5.133", \
            "5.140, 5.141, 5.142, 5.143, 5.144" \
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
      }
    }
  }
}
