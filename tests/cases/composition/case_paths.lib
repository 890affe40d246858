/*
  case_paths.lib  made-up cells for the path sensitisation tests (values are not from any kit)
*/
library (case_paths) {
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.9");
    index_2 ("0.01, 0.05");
  }
  cell (case_xor2) {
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
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
        timing_sense : negative_unate;
        when : "A";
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
  cell (case_and2) {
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
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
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
        when : "A";
        cell_rise (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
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
    }
  }
  cell (case_maj) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (B) {
      direction : input;
      capacitance : 0.02;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.02;
    }
    pin (CO) {
      direction : output;
      function : "(A&B)|(A&CI)|(B&CI)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B&!CI";
        cell_rise (delay_2x2) {
          values ("0.11, 0.11", "0.11, 0.11");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B&CI";
        cell_rise (delay_2x2) {
          values ("0.13, 0.13", "0.13, 0.13");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.14, 0.14", "0.14, 0.14");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A&!CI";
        cell_rise (delay_2x2) {
          values ("0.21, 0.21", "0.21, 0.21");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.22, 0.22", "0.22, 0.22");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A&CI";
        cell_rise (delay_2x2) {
          values ("0.23, 0.23", "0.23, 0.23");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.24, 0.24", "0.24, 0.24");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "A&!B";
        cell_rise (delay_2x2) {
          values ("0.31, 0.31", "0.31, 0.31");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.32, 0.32", "0.32, 0.32");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "!A&B";
        cell_rise (delay_2x2) {
          values ("0.33, 0.33", "0.33, 0.33");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.34, 0.34", "0.34, 0.34");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
  }
  cell (case_xor_half) {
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
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
        timing_sense : negative_unate;
        when : "A";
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
  cell (case_xor_garbled) {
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
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B &";
        cell_rise (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
        timing_sense : negative_unate;
        when : "A";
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
  cell (case_xor_other_pin) {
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
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!C";
        cell_rise (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
        timing_sense : negative_unate;
        when : "A";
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
  cell (case_xor_sense) {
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
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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
        timing_sense : negative_unate;
        when : "A";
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
