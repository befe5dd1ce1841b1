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
      capacitance : 0.0035387;
      rise_capacitance : 0.00353894;
      fall_capacitance : 0.00353845;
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
            "0.0211086, 0.0242529, 0.0304104, 0.0394524, 0.0542576, 0.0689348, 0.0876494, 0.133106, 0.208145, 0.333695, 0.542881, 0.891486", \
            "0.0327166, 0.0369049, 0.0436428, 0.0525951, 0.0674346, 0.0822185, 0.100988, 0.146526, 0.221662, 0.347275, 0.556497, 0.905127", \
            "0.0434846, 0.0496817, 0.0598012, 0.0718075, 0.0875103, 0.102219, 0.120984, 0.166601, 0.241786, 0.367483, 0.576748, 0.925407", \
            "0.0491465, 0.0565336, 0.0685915, 0.082912, 0.101547, 0.116726, 0.135484, 0.18109, 0.256375, 0.38202, 0.591286, 0.939944", \
            "0.0552352, 0.0639248, 0.0782063, 0.0952214, 0.117359, 0.135231, 0.154652, 0.200184, 0.275578, 0.401187, 0.610421, 0.959124", \
            "0.0635351, 0.0740464, 0.0915486, 0.112556, 0.139988, 0.162134, 0.185925, 0.233406, 0.308615, 0.434415, 0.643613, 0.99229", \
            "0.0704855, 0.0825306, 0.102771, 0.127323, 0.159534, 0.185563, 0.213585, 0.267855, 0.343286, 0.468881, 0.678266, 1.027", \
            "0.0807047, 0.0951491, 0.119612, 0.14962, 0.189492, 0.221979, 0.256951, 0.324694, 0.409158, 0.534952, 0.744248, 1.09295", \
            "0.0890931, 0.105716, 0.133855, 0.168657, 0.215201, 0.253445, 0.294816, 0.375183, 0.475133, 0.6053, 0.814623, 1.16331", \
            "0.101307, 0.121204, 0.154997, 0.197036, 0.254026, 0.301346, 0.352972, 0.454119, 0.58019, 0.738236, 0.950354, 1.29879", \
            "0.110305, 0.132981, 0.171572, 0.219808, 0.28515, 0.33981, 0.399914, 0.518877, 0.667959, 0.85467, 1.08746, 1.43602", \
            "0.123227, 0.150322, 0.196531, 0.254537, 0.334218, 0.401147, 0.475649, 0.622891, 0.811679, 1.04886, 1.34382, 1.71558", \
            "0.131474, 0.161913, 0.214152, 0.279799, 0.370499, 0.447106, 0.531545, 0.702543, 0.921268, 1.20001, 1.5473, 1.97768" \
          );
        }
        rise_transition (delay_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131013, 0.0173217, 0.025795, 0.0384073, 0.0594756, 0.0805422, 0.107526, 0.173292, 0.282068, 0.464215, 0.767802, 1.27378", \
            "0.0202954, 0.0227449, 0.0289342, 0.0397336, 0.0595852, 0.0807622, 0.107625, 0.173405, 0.282135, 0.464262, 0.767829, 1.2738", \
            "0.0306074, 0.0343711, 0.040665, 0.0487909, 0.0648718, 0.083284, 0.108484, 0.173723, 0.282228, 0.464362, 0.767897, 1.27385", \
            "0.0367286, 0.0412173, 0.0485876, 0.0574116, 0.0716655, 0.0881987, 0.111633, 0.174139, 0.282463, 0.464546, 0.767987, 1.27391", \
            "0.0439967, 0.0493508, 0.058018, 0.0683874, 0.0825284, 0.0970289, 0.118404, 0.176658, 0.283094, 0.464856, 0.768033, 1.274", \
            "0.0546652, 0.0612847, 0.0722161, 0.0851671, 0.101916, 0.115861, 0.134017, 0.186135, 0.284713, 0.465596, 0.768562, 1.27414", \
            "0.0645471, 0.0725402, 0.0852563, 0.100648, 0.120256, 0.136163, 0.154027, 0.200757, 0.29312, 0.466385, 0.768757, 1.27454", \
            "0.081352, 0.0910166, 0.106976, 0.126038, 0.150861, 0.170654, 0.192087, 0.235981, 0.316671, 0.475188, 0.770029, 1.27531", \
            "0.0971613, 0.108288, 0.12726, 0.149823, 0.179332, 0.202973, 0.228443, 0.278046, 0.35073, 0.496297, 0.775563, 1.27671", \
            "0.124489, 0.138351, 0.161429, 0.189513, 0.226659, 0.256692, 0.288388, 0.350548, 0.429323, 0.5538, 0.80447, 1.27798", \
            "0.149803, 0.165269, 0.192118, 0.224858, 0.268205, 0.303812, 0.342189, 0.415893, 0.507346, 0.628807, 0.854108, 1.29756", \
            "0.196851, 0.215961, 0.248501, 0.288518, 0.342918, 0.387538, 0.435986, 0.529863, 0.646389, 0.792092, 0.993495, 1.38161", \
            "0.238606, 0.260379, 0.297344, 0.342669, 0.404942, 0.457146, 0.513721, 0.623499, 0.762501, 0.933152, 1.14925, 1.49759" \
          );
        }
        cell_fall (delay_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188212, 0.0212112, 0.0258517, 0.032655, 0.0437806, 0.0548271, 0.0689181, 0.10317, 0.159736, 0.254404, 0.412148, 0.675035", \
            "0.0301546, 0.0337486, 0.0396018, 0.0465775, 0.057755, 0.0688621, 0.0829937, 0.117303, 0.173918, 0.268611, 0.426376, 0.689278", \
            "0.0409581, 0.0463469, 0.0551016, 0.0654286, 0.0787869, 0.0899251, 0.104043, 0.138448, 0.195048, 0.289736, 0.447513, 0.710428", \
            "0.0468443, 0.0532756, 0.0637935, 0.076164, 0.0921693, 0.10503, 0.119268, 0.153562, 0.210207, 0.304961, 0.46271, 0.725619", \
            "0.0532559, 0.0609164, 0.0734315, 0.0882545, 0.10738, 0.122672, 0.139135, 0.173694, 0.230336, 0.325014, 0.482684, 0.745587", \
            "0.0622446, 0.0716397, 0.0871772, 0.105579, 0.129454, 0.148531, 0.169017, 0.208504, 0.265053, 0.359656, 0.517417, 0.780176", \
            "0.0698916, 0.0807957, 0.0988915, 0.120582, 0.148762, 0.171419, 0.195589, 0.242151, 0.301403, 0.396033, 0.55356, 0.816421", \
            "0.0816126, 0.094804, 0.117025, 0.14382, 0.179104, 0.20744, 0.238018, 0.296517, 0.368772, 0.465104, 0.622676, 0.885089", \
            "0.0915215, 0.106913, 0.132714, 0.164144, 0.205702, 0.239282, 0.275481, 0.345482, 0.431645, 0.53898, 0.696337, 0.958999", \
            "0.106537, 0.125174, 0.156579, 0.195175, 0.246676, 0.288807, 0.334441, 0.423381, 0.532688, 0.668361, 0.838283, 1.10032", \
            "0.118397, 0.139782, 0.175926, 0.220601, 0.280413, 0.329952, 0.383533, 0.488214, 0.618394, 0.779934, 0.97876, 1.2443", \
            "0.13703, 0.162775, 0.206698, 0.2612, 0.334982, 0.39639, 0.463344, 0.595329, 0.761307, 0.969006, 1.22301, 1.53686", \
            "0.15087, 0.179912, 0.22988, 0.291882, 0.376679, 0.447182, 0.524713, 0.678565, 0.873061, 1.1182, 1.41953, 1.79003" \
          );
        }
        fall_transition (delay_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0094917, 0.0122143, 0.0181715, 0.0271038, 0.0419353, 0.0567363, 0.0757309, 0.12201, 0.198573, 0.32679, 0.540485, 0.896649", \
            "0.0164553, 0.0184344, 0.0221012, 0.0290512, 0.0424561, 0.0569143, 0.0758878, 0.122178, 0.198688, 0.326865, 0.540531, 0.896678", \
            "0.0257218, 0.0285926, 0.0333948, 0.0391101, 0.0491349, 0.0608446, 0.0776133, 0.122454, 0.199074, 0.327083, 0.540616, 0.896738", \
            "0.0315184, 0.0349399, 0.0406358, 0.0473219, 0.0565937, 0.066834, 0.0817713, 0.123511, 0.199229, 0.327338, 0.540797, 0.896864", \
            "0.0383728, 0.0425518, 0.049278, 0.0572604, 0.0676761, 0.0765136, 0.0895891, 0.127702, 0.199607, 0.327608, 0.541075, 0.897022", \
            "0.0488129, 0.0540856, 0.062671, 0.072573, 0.0852307, 0.0958027, 0.107391, 0.139558, 0.204975, 0.327768, 0.541689, 0.897373", \
            "0.0586068, 0.0648368, 0.07508, 0.08697, 0.102076, 0.114267, 0.127493, 0.156133, 0.214969, 0.330611, 0.542494, 0.897807", \
            "0.0751508, 0.0830761, 0.0960308, 0.111141, 0.130382, 0.145523, 0.161888, 0.194038, 0.242887, 0.345233, 0.544258, 0.898814", \
            "0.0908947, 0.10051, 0.115998, 0.13412, 0.157109, 0.175581, 0.194736, 0.232278, 0.280869, 0.370666, 0.554044, 0.899873", \
            "0.118504, 0.130398, 0.150001, 0.173039, 0.202919, 0.22656, 0.251433, 0.298864, 0.357858, 0.436921, 0.595189, 0.911245", \
            "0.143839, 0.157803, 0.180699, 0.208396, 0.243635, 0.272027, 0.302171, 0.358974, 0.428611, 0.516557, 0.654315, 0.941697", \
            "0.191565, 0.20867, 0.237532, 0.272232, 0.317623, 0.354077, 0.393007, 0.466947, 0.556381, 0.666931, 0.806963, 1.04599", \
            "0.233554, 0.25356, 0.286457, 0.327133, 0.380457, 0.423519, 0.469415, 0.557997, 0.665357, 0.796722, 0.957621, 1.17769" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00429728, 0.00436063, 0.00444934, 0.00454002, 0.00461813, 0.0046606, 0.00469251, 0.00473089, 0.00475641, 0.00477219, 0.00478288, 0.00478871", \
            "0.00420605, 0.00423299, 0.00428809, 0.00435629, 0.00443476, 0.0044926, 0.00455691, 0.00463368, 0.00468993, 0.00472898, 0.00475288, 0.0047695", \
            "0.00425581, 0.00425984, 0.00427173, 0.00429532, 0.00434151, 0.00438555, 0.00442118, 0.00451271, 0.0046034, 0.00466777, 0.00471087, 0.00473949", \
            "0.00432285, 0.00431483, 0.00431138, 0.00430912, 0.00433167, 0.00435782, 0.00438973, 0.00442475, 0.00454819, 0.00462697, 0.00468206, 0.00471789", \
            "0.00443155, 0.00440907, 0.00438408, 0.00436923, 0.00434918, 0.00435169, 0.00437664, 0.00440722, 0.0044547, 0.00457656, 0.00464486, 0.00469148", \
            "0.00464943, 0.00460471, 0.00454817, 0.00449965, 0.00445777, 0.00442116, 0.00439859, 0.00440169, 0.00440225, 0.00449375, 0.00458484, 0.00464587", \
            "0.00490048, 0.00483823, 0.00475055, 0.00467004, 0.00459371, 0.00454666, 0.00448834, 0.00443167, 0.00441291, 0.00435333, 0.00452483, 0.00460025", \
            "0.00541942, 0.00532518, 0.00518933, 0.00505377, 0.00491036, 0.004826, 0.00474535, 0.0045862, 0.00447589, 0.0043941, 0.0043232, 0.00451742", \
            "0.0060099, 0.00588643, 0.0057031, 0.00551418, 0.00531341, 0.00517805, 0.00505804, 0.00485102, 0.00461542, 0.00447328, 0.00423557, 0.0044502", \
            "0.00720534, 0.00703423, 0.00677461, 0.00649609, 0.00618348, 0.00596543, 0.00576418, 0.00545216, 0.00510112, 0.00474082, 0.00443231, 0.00450054", \
            "0.00846475, 0.00825586, 0.00792883, 0.00756823, 0.00715542, 0.00686069, 0.00658193, 0.00613106, 0.00569938, 0.00513556, 0.00471546, 0.00465528", \
            "0.0111025, 0.0108328, 0.0103989, 0.00990259, 0.00930751, 0.0088689, 0.00844565, 0.00774447, 0.00705335, 0.00636425, 0.00550374, 0.00516397", \
            "0.013667, 0.013358, 0.0128421, 0.0122412, 0.0114972, 0.0109376, 0.0103901, 0.00945832, 0.00851472, 0.00758814, 0.00657403, 0.00583586" \
          );
        }
        fall_power (energy_13x12) {
          index_1 ("0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000613303, -0.000541907, -0.000448468, -0.000370674, -0.000308266, -0.000275145, -0.000251433, -0.000223743, -0.000205939, -0.000194685, -0.000187753, -0.000183535", \
            "-0.000743481, -0.000700193, -0.000624808, -0.000538777, -0.000447098, -0.000391504, -0.000346378, -0.000288707, -0.000248371, -0.000221354, -0.000204185, -0.000193524", \
            "-0.000721409, -0.000708267, -0.000674746, -0.000621991, -0.000545763, -0.000488776, -0.000434259, -0.000358666, -0.000297783, -0.000254469, -0.000225381, -0.000206679", \
            "-0.000663092, -0.000664377, -0.000654857, -0.000625499, -0.000570424, -0.000521577, -0.000470878, -0.000392777, -0.000324545, -0.000273206, -0.000237944, -0.00021473", \
            "-0.000562185, -0.000578668, -0.000594883, -0.00059309, -0.000566704, -0.000531334, -0.000492646, -0.000419894, -0.000349138, -0.00029212, -0.000251419, -0.000223608", \
            "-0.000353348, -0.000393904, -0.000443743, -0.000480569, -0.000497987, -0.000495767, -0.000477934, -0.000428442, -0.00036711, -0.000310064, -0.000265253, -0.000233723", \
            "-0.000107722, -0.000168493, -0.000249539, -0.000321846, -0.000381661, -0.000407638, -0.000415987, -0.000404075, -0.000362149, -0.000314048, -0.000270794, -0.000238809", \
            "0.000405071, 0.000311297, 0.000178284, 4.57135e-05, -8.47364e-05, -0.000156425, -0.000220148, -0.000280302, -0.000297194, -0.000283506, -0.000258222, -0.000233645", \
            "0.000994011, 0.000871347, 0.000688189, 0.000496545, 0.000299438, 0.000179169, 6.55351e-05, -7.20528e-05, -0.000164184, -0.000204055, -0.000212718, -0.000207577", \
            "0.00218334, 0.00201136, 0.00174626, 0.00146352, 0.00115184, 0.000937322, 0.000744854, 0.000455612, 0.000219587, 5.3652e-05, -4.98145e-05, -0.000107015", \
            "0.00344104, 0.00323099, 0.00289909, 0.00253187, 0.00211308, 0.00181495, 0.00154117, 0.00111268, 0.000729654, 0.000420356, 0.00019974, 5.60025e-05", \
            "0.00607215, 0.00580236, 0.00536216, 0.00485589, 0.00424656, 0.00379978, 0.00336851, 0.00267165, 0.00200216, 0.00139785, 0.000905177, 0.000542667", \
            "0.00863787, 0.0083258, 0.00780374, 0.00718928, 0.00642444, 0.00585337, 0.00528835, 0.00434248, 0.00339888, 0.00251579, 0.00175601, 0.00114392" \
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
