library (goguard_sample) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0966, 1");
    index_2 ("0.001, 0.0234, 0.1");
  }
  cell (GR_TAP) {
    area : 2.4192;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
  }
  cell (GR_NAND2) {
    area : 4.8;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033"); }
        rise_transition (delay_3x3) { values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", "0.01, 0.01, 0.01"); }
        cell_fall (delay_3x3) { values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133"); }
        fall_transition (delay_3x3) { values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", "0.01, 0.01, 0.01"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233"); }
        rise_transition (delay_3x3) { values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", "0.01, 0.01, 0.01"); }
        cell_fall (delay_3x3) { values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333"); }
        fall_transition (delay_3x3) { values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", "0.01, 0.01, 0.01"); }
      }
    }
  }
  cell (GR_TIEHL) {
    area : 12.096;
    pin (H) { direction : output; function : "1"; }
    pin (L) { direction : output; function : "0"; }
  }
  cell (GR_BAD) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) { values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1"); }
      }
    }
  }
  cell (GR_SMALL) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
      }
    }
  }
  cell (GR_MUTE) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; }
  }
}
