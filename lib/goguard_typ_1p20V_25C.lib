library (goguard_typ_1p20V_25C) {
  comment : "goguard row cells at typ_1p20V_25C, process tt, from goguard.characterise";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (GR_TAP) {
    area : 2.4192;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (GR_INV_X1) {
    area : 9.6768;
    cell_leakage_power : 44.0554;
    leakage_power () {
      when : "!A";
      value : 36.4012;
    }
    leakage_power () {
      when : "A";
      value : 51.7097;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00353874;
      rise_capacitance : 0.00353894;
      fall_capacitance : 0.00353853;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211086, 0.0876494, 0.133106, 0.208145, 0.333695, 0.542881, 0.891486", \
            "0.0434846, 0.120984, 0.166601, 0.241786, 0.367483, 0.576748, 0.925407", \
            "0.0552352, 0.154652, 0.200184, 0.275578, 0.401187, 0.610421, 0.959124", \
            "0.0704855, 0.213585, 0.267855, 0.343286, 0.468881, 0.678266, 1.027", \
            "0.0890931, 0.294816, 0.375183, 0.475133, 0.6053, 0.814623, 1.16331", \
            "0.110305, 0.399914, 0.518877, 0.667959, 0.85467, 1.08746, 1.43602", \
            "0.131474, 0.531545, 0.702543, 0.921268, 1.20001, 1.5473, 1.97768" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131013, 0.107526, 0.173292, 0.282068, 0.464215, 0.767802, 1.27378", \
            "0.0306074, 0.108484, 0.173723, 0.282228, 0.464362, 0.767897, 1.27385", \
            "0.0439967, 0.118404, 0.176658, 0.283094, 0.464856, 0.768033, 1.274", \
            "0.0645471, 0.154027, 0.200757, 0.29312, 0.466385, 0.768757, 1.27454", \
            "0.0971613, 0.228443, 0.278046, 0.35073, 0.496297, 0.775563, 1.27671", \
            "0.149803, 0.342189, 0.415893, 0.507346, 0.628807, 0.854108, 1.29756", \
            "0.238606, 0.513721, 0.623499, 0.762501, 0.933152, 1.14925, 1.49759" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188212, 0.0689181, 0.10317, 0.159736, 0.254404, 0.412148, 0.675035", \
            "0.0409581, 0.104043, 0.138448, 0.195048, 0.289736, 0.447513, 0.710428", \
            "0.0532559, 0.139135, 0.173694, 0.230336, 0.325014, 0.482684, 0.745587", \
            "0.0698916, 0.195589, 0.242151, 0.301403, 0.396033, 0.55356, 0.816421", \
            "0.0915215, 0.275481, 0.345482, 0.431645, 0.53898, 0.696337, 0.958999", \
            "0.118397, 0.383533, 0.488214, 0.618394, 0.779934, 0.97876, 1.2443", \
            "0.15087, 0.524713, 0.678565, 0.873061, 1.1182, 1.41953, 1.79003" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0094917, 0.0757309, 0.12201, 0.198573, 0.32679, 0.540485, 0.896649", \
            "0.0257218, 0.0776133, 0.122454, 0.199074, 0.327083, 0.540616, 0.896738", \
            "0.0383728, 0.0895891, 0.127702, 0.199607, 0.327608, 0.541075, 0.897022", \
            "0.0586068, 0.127493, 0.156133, 0.214969, 0.330611, 0.542494, 0.897807", \
            "0.0908947, 0.194736, 0.232278, 0.280869, 0.370666, 0.554044, 0.899873", \
            "0.143839, 0.302171, 0.358974, 0.428611, 0.516557, 0.654315, 0.941697", \
            "0.233554, 0.469415, 0.557997, 0.665357, 0.796722, 0.957621, 1.17769" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00429728, 0.00469251, 0.00473089, 0.00475641, 0.00477219, 0.00478288, 0.00478871", \
            "0.00425581, 0.00442118, 0.00451271, 0.0046034, 0.00466777, 0.00471087, 0.00473949", \
            "0.00443155, 0.00437664, 0.00440722, 0.0044547, 0.00457656, 0.00464486, 0.00469148", \
            "0.00490048, 0.00448834, 0.00443167, 0.00441291, 0.00435333, 0.00452483, 0.00460025", \
            "0.0060099, 0.00505804, 0.00485102, 0.00461542, 0.00447328, 0.00423557, 0.0044502", \
            "0.00846475, 0.00658193, 0.00613106, 0.00569938, 0.00513556, 0.00471546, 0.00465528", \
            "0.013667, 0.0103901, 0.00945832, 0.00851472, 0.00758814, 0.00657403, 0.00583586" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000613303, -0.000251433, -0.000223743, -0.000205939, -0.000194685, -0.000187753, -0.000183535", \
            "-0.000721409, -0.000434259, -0.000358666, -0.000297783, -0.000254469, -0.000225381, -0.000206679", \
            "-0.000562185, -0.000492646, -0.000419894, -0.000349138, -0.00029212, -0.000251419, -0.000223608", \
            "-0.000107722, -0.000415987, -0.000404075, -0.000362149, -0.000314048, -0.000270794, -0.000238809", \
            "0.000994011, 6.55351e-05, -7.20528e-05, -0.000164184, -0.000204055, -0.000212718, -0.000207577", \
            "0.00344104, 0.00154117, 0.00111268, 0.000729654, 0.000420356, 0.00019974, 5.60025e-05", \
            "0.00863787, 0.00528835, 0.00434248, 0.00339888, 0.00251579, 0.00175601, 0.00114392" \
          );
        }
      }
    }
  }
  cell (GR_TIEHL) {
    area : 12.096;
    cell_leakage_power : 18.1506;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (H) {
      direction : output;
      function : "1";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (L) {
      direction : output;
      function : "0";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
