library (constraint_bench_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.2, 2");
    index_2 ("0.01, 0.2, 2");
  }
  lu_table_template (constraint_3x3x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.01, 0.2, 2");
    index_2 ("0.01, 0.2, 2");
    index_3 ("0.001, 0.16");
  }
  lu_table_template (pulse_3x2) {
    variable_1 : related_pin_transition;
    variable_2 : related_out_total_output_net_capacitance;
    index_1 ("0.01, 0.2, 2");
    index_2 ("0.001, 0.16");
  }
  cell (MCML_INV) {
    pin (A) {
      direction : input;
      capacitance : 0.035;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.03;
    }
  }
  cell (MCML_DLAT) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.11, 0.1", "0.1, 0.1, 0.1");
        }
        fall_constraint (constraint_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.12, 0.1", "0.1, 0.1, 0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        related_output_pin : "Q";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3x2) {
          values ("0.5, 0.5", "0.6, 0.6", "0.7, 0.7", "0.8, 0.8", "0.3, 1.0", "0.9, 0.9", "1.0, 1.0", "1.1, 1.1", "1.2, 1.2");
        }
        fall_constraint (constraint_3x3x2) {
          values ("0.5, 0.5", "0.6, 0.6", "0.7, 0.7", "0.8, 0.8", "0.4, 0.75", "0.9, 0.9", "1.0, 1.0", "1.1, 1.1", "1.2, 1.2");
        }
      }
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        related_output_pin : "Q";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3x2) {
          values ("0.5, 0.9", "0.6, 1.1", "0.7, 1.3");
        }
      }
    }
  }
}
