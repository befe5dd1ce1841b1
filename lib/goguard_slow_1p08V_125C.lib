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
  lu_table_template (delay_13x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
    index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_13x12) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
    index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      capacitance : 0.0034237;
      rise_capacitance : 0.00342395;
      fall_capacitance : 0.00342344;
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
        cell_rise (delay_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294679, 0.0344211, 0.0440324, 0.0580781, 0.0811484, 0.104055, 0.133296, 0.204405, 0.321872, 0.518462, 0.846055, 1.39201", \
            "0.043219, 0.0480267, 0.0575526, 0.0716707, 0.0949097, 0.117924, 0.147284, 0.218513, 0.33609, 0.532743, 0.860386, 1.40636", \
            "0.0595307, 0.0667183, 0.0783919, 0.0925622, 0.115744, 0.138819, 0.16828, 0.239571, 0.357232, 0.553978, 0.88166, 1.42767", \
            "0.0684068, 0.077098, 0.0911658, 0.107724, 0.130895, 0.15392, 0.183346, 0.254791, 0.372446, 0.569211, 0.896919, 1.44295", \
            "0.0781279, 0.0885634, 0.105495, 0.125357, 0.150942, 0.173959, 0.203333, 0.274814, 0.39247, 0.589301, 0.917031, 1.46307", \
            "0.0916527, 0.104669, 0.125923, 0.150895, 0.183006, 0.208713, 0.238036, 0.30942, 0.427372, 0.624116, 0.951823, 1.49784", \
            "0.102884, 0.118362, 0.14351, 0.173176, 0.211371, 0.241849, 0.274444, 0.345727, 0.463608, 0.660387, 0.98821, 1.53423", \
            "0.119767, 0.138943, 0.170407, 0.207838, 0.256142, 0.2947, 0.33586, 0.414926, 0.532633, 0.729694, 1.0572, 1.60321", \
            "0.133914, 0.156346, 0.1933, 0.23775, 0.295555, 0.341746, 0.39102, 0.485238, 0.606533, 0.803378, 1.1314, 1.67722", \
            "0.154692, 0.181842, 0.227892, 0.283376, 0.356687, 0.415486, 0.478389, 0.598868, 0.74664, 0.945306, 1.27321, 1.81889", \
            "0.170556, 0.201893, 0.254919, 0.319789, 0.405842, 0.475599, 0.550731, 0.694576, 0.87097, 1.08974, 1.41689, 1.96269", \
            "0.194195, 0.232378, 0.297433, 0.377166, 0.484687, 0.572811, 0.668623, 0.85345, 1.08091, 1.3613, 1.71086, 2.25577", \
            "0.210729, 0.253706, 0.327703, 0.419586, 0.543357, 0.646045, 0.757761, 0.976633, 1.24586, 1.57953, 1.98679, 2.53604" \
          );
        }
        rise_transition (delay_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206119, 0.0271586, 0.0401572, 0.0596891, 0.0922398, 0.124799, 0.166487, 0.268118, 0.436207, 0.717654, 1.18674, 1.96854", \
            "0.0235207, 0.0287056, 0.0405128, 0.0598563, 0.0924772, 0.124984, 0.166597, 0.268196, 0.43624, 0.71768, 1.18675, 1.96856", \
            "0.0353907, 0.0392005, 0.0478829, 0.0635012, 0.0930663, 0.12527, 0.167047, 0.268457, 0.43642, 0.717777, 1.18682, 1.96859", \
            "0.0429948, 0.0479008, 0.0560531, 0.0694113, 0.0964077, 0.126414, 0.166865, 0.268722, 0.436576, 0.717881, 1.18687, 1.96863", \
            "0.0522243, 0.0580886, 0.0676224, 0.0796472, 0.103213, 0.130794, 0.169096, 0.269153, 0.436911, 0.718044, 1.18694, 1.9687", \
            "0.0664469, 0.0736474, 0.085517, 0.0995184, 0.119773, 0.143491, 0.177472, 0.270334, 0.43766, 0.718452, 1.18716, 1.96884", \
            "0.0796245, 0.0882034, 0.102158, 0.118742, 0.140509, 0.161017, 0.191097, 0.277386, 0.437591, 0.719159, 1.18772, 1.96911", \
            "0.10153, 0.112788, 0.13068, 0.151195, 0.178339, 0.200446, 0.225448, 0.299067, 0.446253, 0.720519, 1.18867, 1.96934", \
            "0.121955, 0.135242, 0.156858, 0.182042, 0.213988, 0.240272, 0.268419, 0.333321, 0.465734, 0.724017, 1.18976, 1.97046", \
            "0.156722, 0.173579, 0.201477, 0.234149, 0.275873, 0.308686, 0.343499, 0.412368, 0.52265, 0.752623, 1.19147, 1.96989", \
            "0.188121, 0.208131, 0.241172, 0.280591, 0.330723, 0.369507, 0.410731, 0.491519, 0.597762, 0.801456, 1.2099, 1.97053", \
            "0.245185, 0.270121, 0.312743, 0.361892, 0.428259, 0.47971, 0.532788, 0.636779, 0.763497, 0.939562, 1.29272, 1.98865", \
            "0.29564, 0.32361, 0.373277, 0.432085, 0.509321, 0.569589, 0.63486, 0.759045, 0.908714, 1.09672, 1.40861, 2.04729" \
          );
        }
        cell_fall (delay_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262938, 0.0302863, 0.037983, 0.0492576, 0.0677877, 0.0862145, 0.109741, 0.166998, 0.261595, 0.419931, 0.683788, 1.12353", \
            "0.0402249, 0.0443142, 0.0520195, 0.0633685, 0.0820616, 0.100564, 0.124142, 0.181466, 0.27612, 0.434499, 0.698379, 1.13813", \
            "0.0558283, 0.0622527, 0.072684, 0.0848889, 0.103508, 0.122093, 0.145738, 0.203092, 0.297748, 0.456157, 0.720059, 1.15982", \
            "0.064591, 0.0723362, 0.0849487, 0.099687, 0.119077, 0.13762, 0.161255, 0.218662, 0.313321, 0.471715, 0.735616, 1.17538", \
            "0.0743283, 0.0836667, 0.0988389, 0.116566, 0.139439, 0.15821, 0.181809, 0.239264, 0.333902, 0.492214, 0.756103, 1.19589", \
            "0.0881036, 0.0998402, 0.118958, 0.141306, 0.169969, 0.192862, 0.217532, 0.274832, 0.369422, 0.527774, 0.791587, 1.23132", \
            "0.100006, 0.113909, 0.136494, 0.163153, 0.197236, 0.224575, 0.253539, 0.312176, 0.406746, 0.565022, 0.828723, 1.26832", \
            "0.118208, 0.135421, 0.163951, 0.197595, 0.240961, 0.275464, 0.31228, 0.382539, 0.477639, 0.635944, 0.899469, 1.33895", \
            "0.133756, 0.154114, 0.18777, 0.228028, 0.279998, 0.321276, 0.365403, 0.449804, 0.553708, 0.711467, 0.975201, 1.41416", \
            "0.157277, 0.182556, 0.224837, 0.275387, 0.341711, 0.39447, 0.45094, 0.558807, 0.690806, 0.857575, 1.12029, 1.55903", \
            "0.176206, 0.20554, 0.254577, 0.313964, 0.39231, 0.455361, 0.523011, 0.651854, 0.809603, 1.00411, 1.26815, 1.70651", \
            "0.206223, 0.241999, 0.30297, 0.377038, 0.475479, 0.556181, 0.642667, 0.80923, 1.01319, 1.26365, 1.5705, 2.00815", \
            "0.228387, 0.269359, 0.339074, 0.42476, 0.539162, 0.633471, 0.735068, 0.932068, 1.175, 1.47393, 1.8384, 2.29683" \
          );
        }
        fall_transition (delay_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155544, 0.0204872, 0.0303648, 0.0451224, 0.0697129, 0.0943111, 0.125799, 0.202596, 0.329605, 0.542275, 0.896731, 1.48749", \
            "0.0191412, 0.0227773, 0.0311797, 0.045196, 0.0698878, 0.0945237, 0.125987, 0.202714, 0.329679, 0.542306, 0.896749, 1.48751", \
            "0.0303504, 0.0336425, 0.0394392, 0.0501921, 0.071406, 0.0947298, 0.126196, 0.20298, 0.329812, 0.542451, 0.896832, 1.48754", \
            "0.0374334, 0.0414764, 0.0479776, 0.0569347, 0.0755794, 0.0969639, 0.1266, 0.203119, 0.330116, 0.542502, 0.89688, 1.48762", \
            "0.0461369, 0.0507739, 0.0584987, 0.0677883, 0.0834616, 0.102648, 0.129878, 0.20329, 0.330374, 0.542765, 0.897053, 1.4877", \
            "0.0595611, 0.0655496, 0.0752463, 0.0864568, 0.101584, 0.117204, 0.140415, 0.207126, 0.330565, 0.543374, 0.897332, 1.48793", \
            "0.0723886, 0.0795324, 0.0910726, 0.104416, 0.121941, 0.135943, 0.156343, 0.216258, 0.332104, 0.543976, 0.89796, 1.4882", \
            "0.093695, 0.10325, 0.118058, 0.135188, 0.156836, 0.174431, 0.193356, 0.242497, 0.345627, 0.545381, 0.899362, 1.48917", \
            "0.114128, 0.125704, 0.14391, 0.164649, 0.190655, 0.211474, 0.234005, 0.278989, 0.369552, 0.554604, 0.899648, 1.48917", \
            "0.148734, 0.163818, 0.187682, 0.214797, 0.249347, 0.275632, 0.304304, 0.358646, 0.433763, 0.592546, 0.908896, 1.48949", \
            "0.180434, 0.198052, 0.227295, 0.260582, 0.302204, 0.33446, 0.368006, 0.433129, 0.513803, 0.648241, 0.937063, 1.49147", \
            "0.238091, 0.26096, 0.298391, 0.342095, 0.397214, 0.439238, 0.485155, 0.56859, 0.669933, 0.800654, 1.03527, 1.5294", \
            "0.288481, 0.314893, 0.359158, 0.411314, 0.477795, 0.529331, 0.584243, 0.685299, 0.806659, 0.955926, 1.16456, 1.60653" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00352129, 0.0035731, 0.00364258, 0.00369661, 0.00373978, 0.00376114, 0.0037772, 0.00379558, 0.00380722, 0.00381376, 0.00381849, 0.00381985", \
            "0.00339711, 0.00343684, 0.00349751, 0.00356126, 0.00363068, 0.00367353, 0.00370654, 0.0037475, 0.00377588, 0.00379431, 0.00380558, 0.00381139", \
            "0.00336475, 0.00338402, 0.00342396, 0.00347256, 0.00353086, 0.0035669, 0.00361407, 0.00368386, 0.00373146, 0.00376405, 0.00378618, 0.00379757", \
            "0.00337063, 0.00338389, 0.00340532, 0.00344468, 0.00349358, 0.00353081, 0.00356739, 0.00364301, 0.0037012, 0.00374243, 0.00377108, 0.00378798", \
            "0.00339147, 0.00339744, 0.00341024, 0.00342791, 0.00346795, 0.00349471, 0.00352815, 0.00357527, 0.00366348, 0.00371649, 0.00375165, 0.00377408", \
            "0.0034494, 0.00344244, 0.0034409, 0.0034446, 0.00345397, 0.00347165, 0.00349635, 0.00353029, 0.00358459, 0.00367108, 0.00371924, 0.0037505", \
            "0.00352559, 0.00350868, 0.00349033, 0.00348116, 0.00347152, 0.00347149, 0.00348086, 0.00350259, 0.00351628, 0.00362351, 0.00368574, 0.00372686", \
            "0.0036957, 0.00366208, 0.00361788, 0.0035788, 0.00355134, 0.00352604, 0.00350592, 0.00350325, 0.00349793, 0.00349381, 0.00362086, 0.00367944", \
            "0.00389939, 0.00384977, 0.00378079, 0.00371564, 0.00365599, 0.003624, 0.0035826, 0.00352204, 0.00349328, 0.00346239, 0.00356028, 0.00363408", \
            "0.00432662, 0.00424936, 0.0041407, 0.00403133, 0.0039164, 0.00384563, 0.00378328, 0.00366818, 0.00356609, 0.00347946, 0.003532, 0.00359723", \
            "0.00479341, 0.00469175, 0.00454256, 0.00439066, 0.00422647, 0.0041165, 0.00402035, 0.00387695, 0.00368436, 0.0035527, 0.00354692, 0.00357976", \
            "0.00579747, 0.00565487, 0.00543536, 0.00520542, 0.00495117, 0.00477078, 0.00460421, 0.00435432, 0.00411281, 0.00378988, 0.00367826, 0.00364307", \
            "0.00680067, 0.00662182, 0.00634757, 0.0060484, 0.00570903, 0.00546838, 0.00524036, 0.00487762, 0.00454084, 0.00419016, 0.00392194, 0.00378415" \
          );
        }
        fall_power (energy_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00031812, -0.000265241, -0.000203174, -0.000157267, -0.000122517, -0.000105323, -9.30255e-05, -7.90586e-05, -7.02348e-05, -6.47469e-05, -6.14472e-05, -5.95461e-05", \
            "-0.000457369, -0.000409628, -0.00033846, -0.000270335, -0.000207058, -0.000172438, -0.000146011, -0.000113926, -9.23172e-05, -7.83952e-05, -6.97768e-05, -6.4583e-05", \
            "-0.000505346, -0.00047613, -0.000424021, -0.000361332, -0.000290002, -0.000244117, -0.000207373, -0.000157269, -0.000121444, -9.70958e-05, -8.14496e-05, -7.17755e-05", \
            "-0.000504045, -0.000484998, -0.00044652, -0.000394077, -0.000327179, -0.000280709, -0.000240648, -0.000182608, -0.000139331, -0.000108986, -8.90666e-05, -7.65067e-05", \
            "-0.000484247, -0.000474646, -0.000451553, -0.000414239, -0.000358016, -0.000313806, -0.000271184, -0.000209983, -0.000159391, -0.00012298, -9.82819e-05, -8.23741e-05", \
            "-0.000423581, -0.000426963, -0.000425475, -0.000410328, -0.000375899, -0.000340738, -0.000304486, -0.0002431, -0.00018645, -0.000142581, -0.000111547, -9.09583e-05", \
            "-0.000341377, -0.000357924, -0.000373259, -0.000376751, -0.000362598, -0.000343574, -0.000315702, -0.000262597, -0.000205844, -0.000157745, -0.000122591, -9.83353e-05", \
            "-0.000162653, -0.000194957, -0.000237193, -0.000271211, -0.000294908, -0.000299518, -0.000292652, -0.000263288, -0.000217477, -0.000172003, -0.000134364, -0.000107092", \
            "5.16713e-05, 4.41199e-06, -6.13863e-05, -0.000123734, -0.000181415, -0.000209292, -0.000226982, -0.000229635, -0.000209834, -0.000174442, -0.000139615, -0.000112085", \
            "0.000499163, 0.000427002, 0.000320569, 0.000212453, 0.000101732, 3.0575e-05, -2.67055e-05, -9.67077e-05, -0.000130803, -0.000134113, -0.000121021, -0.000104008", \
            "0.000981795, 0.000887667, 0.000747188, 0.000598476, 0.00043689, 0.000328365, 0.000233318, 9.81481e-05, 2.36988e-06, -5.21267e-05, -7.358e-05, -7.63608e-05", \
            "0.00201504, 0.00188399, 0.00168037, 0.00145915, 0.00120593, 0.00102906, 0.000863936, 0.000608576, 0.000385165, 0.000212096, 9.70357e-05, 2.77462e-05", \
            "0.00303591, 0.00287691, 0.00262404, 0.00234209, 0.00201086, 0.0017735, 0.00154603, 0.00117843, 0.000837459, 0.000548211, 0.000327187, 0.000178102" \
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
