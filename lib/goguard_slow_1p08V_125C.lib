library (goguard_slow_1p08V_125C) {
  comment : "goguard row cells at slow_1p08V_125C, process ss, from goguard.characterise";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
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
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 288.747;
    leakage_power () {
      when : "!A";
      value : 131.603;
    }
    leakage_power () {
      when : "A";
      value : 445.89;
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
      capacitance : 0.00342384;
      rise_capacitance : 0.00342404;
      fall_capacitance : 0.00342364;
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
            "0.0294679, 0.133296, 0.204405, 0.321872, 0.518462, 0.846055, 1.39201", \
            "0.0595307, 0.16828, 0.239571, 0.357232, 0.553978, 0.88166, 1.42767", \
            "0.0781279, 0.203333, 0.274814, 0.39247, 0.589301, 0.917031, 1.46307", \
            "0.102884, 0.274444, 0.345727, 0.463608, 0.660387, 0.98821, 1.53423", \
            "0.133914, 0.39102, 0.485238, 0.606533, 0.803378, 1.1314, 1.67722", \
            "0.170556, 0.550731, 0.694576, 0.87097, 1.08974, 1.41689, 1.96269", \
            "0.210729, 0.757761, 0.976633, 1.24586, 1.57953, 1.98679, 2.53604" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206119, 0.166487, 0.268118, 0.436207, 0.717654, 1.18674, 1.96854", \
            "0.0353907, 0.167047, 0.268457, 0.43642, 0.717777, 1.18682, 1.96859", \
            "0.0522243, 0.169096, 0.269153, 0.436911, 0.718044, 1.18694, 1.9687", \
            "0.0796245, 0.191097, 0.277386, 0.437591, 0.719159, 1.18772, 1.96911", \
            "0.121955, 0.268419, 0.333321, 0.465734, 0.724017, 1.18976, 1.97046", \
            "0.188121, 0.410731, 0.491519, 0.597762, 0.801456, 1.2099, 1.97053", \
            "0.29564, 0.63486, 0.759045, 0.908714, 1.09672, 1.40861, 2.04729" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262938, 0.109741, 0.166998, 0.261595, 0.419931, 0.683788, 1.12353", \
            "0.0558283, 0.145738, 0.203092, 0.297748, 0.456157, 0.720059, 1.15982", \
            "0.0743283, 0.181809, 0.239264, 0.333902, 0.492214, 0.756103, 1.19589", \
            "0.100006, 0.253539, 0.312176, 0.406746, 0.565022, 0.828723, 1.26832", \
            "0.133756, 0.365403, 0.449804, 0.553708, 0.711467, 0.975201, 1.41416", \
            "0.176206, 0.523011, 0.651854, 0.809603, 1.00411, 1.26815, 1.70651", \
            "0.228387, 0.735068, 0.932068, 1.175, 1.47393, 1.8384, 2.29683" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155544, 0.125799, 0.202596, 0.329605, 0.542275, 0.896731, 1.48749", \
            "0.0303504, 0.126196, 0.20298, 0.329812, 0.542451, 0.896832, 1.48754", \
            "0.0461369, 0.129878, 0.20329, 0.330374, 0.542765, 0.897053, 1.4877", \
            "0.0723886, 0.156343, 0.216258, 0.332104, 0.543976, 0.89796, 1.4882", \
            "0.114128, 0.234005, 0.278989, 0.369552, 0.554604, 0.899648, 1.48917", \
            "0.180434, 0.368006, 0.433129, 0.513803, 0.648241, 0.937063, 1.49147", \
            "0.288481, 0.584243, 0.685299, 0.806659, 0.955926, 1.16456, 1.60653" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00352129, 0.0037772, 0.00379558, 0.00380722, 0.00381376, 0.00381849, 0.00381985", \
            "0.00336475, 0.00361407, 0.00368386, 0.00373146, 0.00376405, 0.00378618, 0.00379757", \
            "0.00339147, 0.00352815, 0.00357527, 0.00366348, 0.00371649, 0.00375165, 0.00377408", \
            "0.00352559, 0.00348086, 0.00350259, 0.00351628, 0.00362351, 0.00368574, 0.00372686", \
            "0.00389939, 0.0035826, 0.00352204, 0.00349328, 0.00346239, 0.00356028, 0.00363408", \
            "0.00479341, 0.00402035, 0.00387695, 0.00368436, 0.0035527, 0.00354692, 0.00357976", \
            "0.00680067, 0.00524036, 0.00487762, 0.00454084, 0.00419016, 0.00392194, 0.00378415" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00031812, -9.30255e-05, -7.90586e-05, -7.02348e-05, -6.47469e-05, -6.14472e-05, -5.95461e-05", \
            "-0.000505346, -0.000207373, -0.000157269, -0.000121444, -9.70958e-05, -8.14496e-05, -7.17755e-05", \
            "-0.000484247, -0.000271184, -0.000209983, -0.000159391, -0.00012298, -9.82819e-05, -8.23741e-05", \
            "-0.000341377, -0.000315702, -0.000262597, -0.000205844, -0.000157745, -0.000122591, -9.83353e-05", \
            "5.16713e-05, -0.000226982, -0.000229635, -0.000209834, -0.000174442, -0.000139615, -0.000112085", \
            "0.000981795, 0.000233318, 9.81481e-05, 2.36988e-06, -5.21267e-05, -7.358e-05, -7.63608e-05", \
            "0.00303591, 0.00154603, 0.00117843, 0.000837459, 0.000548211, 0.000327187, 0.000178102" \
          );
        }
      }
    }
  }
  cell (GR_TIEHL) {
    area : 12.096;
    cell_leakage_power : 4.3827;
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
