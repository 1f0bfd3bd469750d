library (ebbxt_core_typ) {
  comment : "NLDM tables from ngspice runs of the kit netlists, written by ebbxt characterise; do not edit";
  delay_model : table_lookup;
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  capacitive_load_unit (1, pf);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_sg13g2_inv_4_A_13x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.00389375, 0.0067875, 0.012575, 0.02415, 0.0473, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  lu_table_template (delay_sg13g2_inv_8_A_13x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.00681875, 0.0126375, 0.024275, 0.04755, 0.0941, 0.14065, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
  }
  lu_table_template (delay_sg13g2_buf_1_A_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_4) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.012661;
      rise_capacitance : 0.0126597;
      fall_capacitance : 0.0126623;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_inv_4_A_13x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00389375, 0.0067875, 0.012575, 0.02415, 0.0473, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0150454, 0.0173242, 0.0194852, 0.0237409, 0.0320615, 0.0483352, 0.0804486, 0.123508, 0.194594, 0.313536, 0.511717, 0.841985", \
            "0.0199605, 0.023809, 0.0269444, 0.032008, 0.0402332, 0.0565136, 0.0887134, 0.131843, 0.202987, 0.32197, 0.520178, 0.850463", \
            "0.0233383, 0.0282582, 0.0322775, 0.0387717, 0.0486172, 0.064846, 0.0970476, 0.140213, 0.211396, 0.330411, 0.528643, 0.858943", \
            "0.0280883, 0.0346992, 0.040104, 0.0489495, 0.0623992, 0.0817071, 0.113871, 0.157046, 0.228261, 0.347318, 0.545583, 0.875909", \
            "0.0342407, 0.0431353, 0.0506005, 0.0629751, 0.0819558, 0.109376, 0.147523, 0.190675, 0.261881, 0.380948, 0.579251, 0.909603", \
            "0.0384513, 0.04912, 0.0581658, 0.0730475, 0.0964293, 0.130576, 0.177975, 0.224569, 0.295763, 0.414798, 0.613094, 0.943462", \
            "0.0416411, 0.0538133, 0.0639353, 0.0811879, 0.108163, 0.147952, 0.203548, 0.257605, 0.32973, 0.448738, 0.646999, 0.977342", \
            "0.0462905, 0.0607114, 0.0730317, 0.09372, 0.126662, 0.175914, 0.245697, 0.313615, 0.397605, 0.516842, 0.715058, 1.04536", \
            "0.0495543, 0.0658399, 0.0797931, 0.103485, 0.141253, 0.198213, 0.279949, 0.360028, 0.458957, 0.585016, 0.783205, 1.11344", \
            "0.053586, 0.0730003, 0.0896212, 0.117961, 0.163603, 0.233154, 0.334599, 0.435341, 0.560346, 0.716132, 0.919493, 1.24965", \
            "0.0557846, 0.0777054, 0.0964581, 0.128624, 0.180553, 0.260403, 0.37795, 0.496027, 0.643565, 0.827668, 1.05564, 1.38599", \
            "0.0572289, 0.0828932, 0.105138, 0.143387, 0.205626, 0.302056, 0.445669, 0.591995, 0.777388, 1.01047, 1.29893, 1.65863", \
            "0.0564231, 0.0849912, 0.109943, 0.153083, 0.223602, 0.333517, 0.498328, 0.667632, 0.884293, 1.15921, 1.50062, 1.92238" \
          );
        }
        rise_transition (delay_sg13g2_inv_4_A_13x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00389375, 0.0067875, 0.012575, 0.02415, 0.0473, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00739784, 0.00948072, 0.0119066, 0.0174055, 0.0289701, 0.0520959, 0.0983504, 0.160692, 0.263794, 0.436432, 0.724164, 1.20372", \
            "0.0123056, 0.0146386, 0.0162799, 0.0201778, 0.0298385, 0.0520979, 0.0983529, 0.160695, 0.263797, 0.436433, 0.724163, 1.20372", \
            "0.0160132, 0.0188579, 0.021303, 0.0251498, 0.0331121, 0.0529815, 0.0983612, 0.160697, 0.263799, 0.436436, 0.724164, 1.20371", \
            "0.0220718, 0.0260698, 0.0293848, 0.0346569, 0.042856, 0.0590119, 0.0994602, 0.16071, 0.263806, 0.436439, 0.724167, 1.20371", \
            "0.0319477, 0.0376348, 0.0421415, 0.0498331, 0.0612416, 0.0780395, 0.110705, 0.164351, 0.263839, 0.436459, 0.72418, 1.20372", \
            "0.0399628, 0.047318, 0.0530323, 0.0622165, 0.0766235, 0.0971951, 0.128043, 0.17537, 0.266994, 0.436465, 0.724195, 1.20372", \
            "0.0478116, 0.0557969, 0.0623126, 0.0733357, 0.0901512, 0.114358, 0.148474, 0.190725, 0.275416, 0.437125, 0.72421, 1.20375", \
            "0.0609825, 0.0706403, 0.0786183, 0.0922873, 0.113436, 0.144054, 0.186424, 0.228784, 0.30196, 0.44859, 0.724216, 1.20374", \
            "0.0726304, 0.0837294, 0.0934718, 0.1092, 0.133863, 0.169852, 0.219921, 0.268898, 0.336627, 0.470245, 0.729746, 1.20374", \
            "0.0947619, 0.108315, 0.11985, 0.139064, 0.169653, 0.214879, 0.278399, 0.339812, 0.416753, 0.532108, 0.763496, 1.20706", \
            "0.115823, 0.130965, 0.143872, 0.166169, 0.201399, 0.254404, 0.3295, 0.402261, 0.492045, 0.608268, 0.816632, 1.22982", \
            "0.155751, 0.173245, 0.18874, 0.215546, 0.258569, 0.32387, 0.41808, 0.51068, 0.624401, 0.76657, 0.956336, 1.31838", \
            "0.194358, 0.2134, 0.230824, 0.260955, 0.310252, 0.385675, 0.495602, 0.604885, 0.740124, 0.907595, 1.1182, 1.44281" \
          );
        }
        cell_fall (delay_sg13g2_inv_4_A_13x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00389375, 0.0067875, 0.012575, 0.02415, 0.0473, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0141668, 0.0162656, 0.0180321, 0.0214764, 0.0281348, 0.0410907, 0.0666381, 0.100902, 0.157477, 0.252148, 0.409895, 0.672783", \
            "0.0193634, 0.0227298, 0.0254617, 0.0298898, 0.0367322, 0.0497304, 0.0753623, 0.109684, 0.166301, 0.261, 0.418766, 0.681666", \
            "0.0231233, 0.0274497, 0.0309561, 0.0366587, 0.0452682, 0.0584861, 0.0841416, 0.118492, 0.17514, 0.269861, 0.427643, 0.690552", \
            "0.0286399, 0.0345537, 0.0393443, 0.0471659, 0.0589852, 0.0758792, 0.10182, 0.136181, 0.192853, 0.287601, 0.445405, 0.70833", \
            "0.0362255, 0.0443896, 0.0511469, 0.0622972, 0.0791384, 0.103362, 0.136734, 0.1715, 0.228131, 0.322881, 0.480698, 0.743635", \
            "0.0418002, 0.051706, 0.0600259, 0.0736084, 0.0946182, 0.124934, 0.1667, 0.20708, 0.263709, 0.358395, 0.516181, 0.779108", \
            "0.0463211, 0.0577024, 0.0673754, 0.0830275, 0.107581, 0.143058, 0.192257, 0.239718, 0.299396, 0.393988, 0.551715, 0.814612", \
            "0.0538774, 0.0675596, 0.0790524, 0.0984617, 0.128579, 0.173098, 0.235288, 0.295242, 0.36881, 0.465508, 0.623083, 0.885886", \
            "0.0599497, 0.0755626, 0.0887632, 0.110821, 0.145795, 0.197811, 0.27112, 0.342181, 0.429146, 0.537216, 0.694601, 0.957242", \
            "0.0694652, 0.0880083, 0.103904, 0.130779, 0.17354, 0.237798, 0.329821, 0.419936, 0.530615, 0.66747, 0.837832, 1.10009", \
            "0.0769737, 0.0980271, 0.116168, 0.146871, 0.195951, 0.270323, 0.377881, 0.484218, 0.61561, 0.778051, 0.977704, 1.24323", \
            "0.0889137, 0.113908, 0.13554, 0.172353, 0.231758, 0.322674, 0.45572, 0.589042, 0.755647, 0.962869, 1.21701, 1.52936", \
            "0.0986511, 0.126608, 0.150937, 0.192704, 0.260452, 0.364818, 0.518788, 0.674471, 0.870727, 1.11661, 1.41888, 1.78926" \
          );
        }
        fall_transition (delay_sg13g2_inv_4_A_13x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00389375, 0.0067875, 0.012575, 0.02415, 0.0473, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00575636, 0.00718001, 0.00891515, 0.0128159, 0.0213941, 0.0385714, 0.0729245, 0.119225, 0.195799, 0.324019, 0.537719, 0.893885", \
            "0.00987191, 0.0116814, 0.0131798, 0.0157993, 0.0225471, 0.0385769, 0.0729272, 0.119229, 0.195803, 0.32402, 0.537718, 0.893885", \
            "0.0132335, 0.0155793, 0.0175038, 0.020615, 0.0260557, 0.0399602, 0.0729348, 0.119228, 0.195803, 0.324024, 0.537718, 0.893883", \
            "0.0190174, 0.0223135, 0.0248878, 0.029142, 0.0355249, 0.0465279, 0.0748975, 0.119255, 0.195806, 0.324025, 0.537723, 0.893889", \
            "0.0287532, 0.033286, 0.0372499, 0.0433508, 0.052417, 0.0654758, 0.0873682, 0.12473, 0.196166, 0.324055, 0.537739, 0.893898", \
            "0.036902, 0.042821, 0.0478305, 0.0554575, 0.0668359, 0.0829323, 0.105811, 0.137369, 0.201519, 0.324097, 0.537757, 0.89391", \
            "0.0444899, 0.0510381, 0.0570771, 0.0664267, 0.0799457, 0.0989143, 0.125353, 0.153769, 0.211725, 0.326634, 0.537772, 0.893925", \
            "0.0575078, 0.0657408, 0.073173, 0.0848287, 0.102175, 0.126789, 0.160154, 0.19256, 0.240737, 0.342005, 0.53909, 0.893899", \
            "0.0690394, 0.0795548, 0.0877256, 0.10143, 0.122048, 0.151593, 0.191288, 0.229268, 0.2776, 0.366727, 0.549258, 0.893927", \
            "0.0911361, 0.103821, 0.11437, 0.131399, 0.157658, 0.195343, 0.246553, 0.29493, 0.354347, 0.433446, 0.589974, 0.90405", \
            "0.112226, 0.126437, 0.138621, 0.158619, 0.189596, 0.234258, 0.295582, 0.353409, 0.423604, 0.512018, 0.648505, 0.934917", \
            "0.15207, 0.169037, 0.183599, 0.208308, 0.246836, 0.303338, 0.381872, 0.456771, 0.547013, 0.657724, 0.797159, 1.03574", \
            "0.190616, 0.209431, 0.225935, 0.254038, 0.298795, 0.3652, 0.458431, 0.548118, 0.656525, 0.788289, 0.950805, 1.17005" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_8) {
    area : 18.144;
    pin (A) {
      direction : input;
      capacitance : 0.0245436;
      rise_capacitance : 0.0245413;
      fall_capacitance : 0.024546;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_inv_8_A_13x13) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00681875, 0.0126375, 0.024275, 0.04755, 0.0941, 0.14065, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.014287, 0.0167698, 0.018936, 0.0232151, 0.0315749, 0.0479287, 0.0641017, 0.0802068, 0.123262, 0.194345, 0.313285, 0.511465, 0.841732", \
            "0.0188445, 0.022949, 0.0262228, 0.0314652, 0.0397626, 0.0561185, 0.0723352, 0.0884801, 0.131603, 0.202741, 0.321721, 0.519927, 0.850211", \
            "0.0219461, 0.0271807, 0.0313665, 0.0380767, 0.0481497, 0.0644576, 0.0806674, 0.0968224, 0.139979, 0.211155, 0.330165, 0.528394, 0.858692", \
            "0.0263291, 0.033271, 0.0389367, 0.0480393, 0.0617538, 0.0813277, 0.0975158, 0.113655, 0.156819, 0.228026, 0.347076, 0.545337, 0.87566", \
            "0.0318961, 0.0412905, 0.0490331, 0.0617786, 0.0810882, 0.108866, 0.129876, 0.147314, 0.190461, 0.261656, 0.380713, 0.57901, 0.909358", \
            "0.0356622, 0.0469523, 0.0562158, 0.0715898, 0.0953895, 0.129954, 0.156071, 0.17774, 0.224361, 0.295545, 0.414568, 0.612858, 0.94322", \
            "0.0384372, 0.0511596, 0.0617313, 0.0794911, 0.107003, 0.147265, 0.177873, 0.203307, 0.257394, 0.329517, 0.448515, 0.646764, 0.977104", \
            "0.0425566, 0.057819, 0.0705121, 0.0916947, 0.125309, 0.175048, 0.213413, 0.245404, 0.313384, 0.397398, 0.516628, 0.714834, 1.04513", \
            "0.0453023, 0.0625924, 0.0770114, 0.101218, 0.139582, 0.197307, 0.242091, 0.27964, 0.359769, 0.45872, 0.584803, 0.782982, 1.11321", \
            "0.0486766, 0.0690247, 0.0862838, 0.115285, 0.161625, 0.232048, 0.28744, 0.334205, 0.435045, 0.56008, 0.715918, 0.919281, 1.24943", \
            "0.0503142, 0.0731554, 0.0926626, 0.125563, 0.178387, 0.25912, 0.323157, 0.377549, 0.495693, 0.643287, 0.827409, 1.05543, 1.38578", \
            "0.0508493, 0.0776068, 0.100623, 0.139816, 0.203051, 0.300555, 0.378487, 0.445188, 0.591583, 0.77703, 1.01021, 1.29868, 1.65842", \
            "0.0494357, 0.0791145, 0.104869, 0.148995, 0.220696, 0.331811, 0.421064, 0.497771, 0.667197, 0.883917, 1.1589, 1.50036, 1.92216" \
          );
        }
        rise_transition (delay_sg13g2_inv_8_A_13x13) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00681875, 0.0126375, 0.024275, 0.04755, 0.0941, 0.14065, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00707016, 0.00903788, 0.0114168, 0.0168379, 0.0284651, 0.0517163, 0.0749686, 0.0982214, 0.160562, 0.263664, 0.436303, 0.724034, 1.20359", \
            "0.0117489, 0.014226, 0.0159792, 0.0198049, 0.0294054, 0.0517247, 0.0749709, 0.0982248, 0.160565, 0.263667, 0.436304, 0.724033, 1.20359", \
            "0.0152821, 0.0183842, 0.0208752, 0.0248399, 0.0327772, 0.0526706, 0.0749708, 0.0982299, 0.160565, 0.263669, 0.436305, 0.724034, 1.20358", \
            "0.0211375, 0.0253991, 0.0287964, 0.0342448, 0.0425816, 0.058727, 0.0781549, 0.0993527, 0.160579, 0.263678, 0.43631, 0.724038, 1.20359", \
            "0.0305746, 0.0366386, 0.0412563, 0.0490139, 0.0608089, 0.0778598, 0.093145, 0.110637, 0.164256, 0.263709, 0.436329, 0.72405, 1.20359", \
            "0.0387232, 0.0458795, 0.0515348, 0.0613172, 0.0761926, 0.0968893, 0.113201, 0.12799, 0.175307, 0.266881, 0.436339, 0.724065, 1.20359", \
            "0.0459575, 0.0546272, 0.0610483, 0.0725118, 0.0895241, 0.1141, 0.13277, 0.148357, 0.190696, 0.275329, 0.436983, 0.724065, 1.20361", \
            "0.058524, 0.0684602, 0.0773105, 0.091277, 0.1127, 0.143707, 0.166841, 0.186257, 0.228768, 0.301844, 0.448488, 0.724092, 1.20362", \
            "0.0697758, 0.0818278, 0.0912722, 0.107798, 0.132678, 0.169459, 0.196978, 0.21979, 0.268743, 0.336557, 0.47019, 0.729614, 1.20359", \
            "0.0917877, 0.105701, 0.117343, 0.137423, 0.168467, 0.214283, 0.249396, 0.278367, 0.339711, 0.416697, 0.532051, 0.763404, 1.20694", \
            "0.112043, 0.127777, 0.141353, 0.164232, 0.200151, 0.253736, 0.295048, 0.32936, 0.402045, 0.49197, 0.608189, 0.816599, 1.22971", \
            "0.151517, 0.169675, 0.185713, 0.212936, 0.256824, 0.322965, 0.374469, 0.417818, 0.510497, 0.624281, 0.766524, 0.956259, 1.31831", \
            "0.189897, 0.209657, 0.227479, 0.258316, 0.308387, 0.384681, 0.444643, 0.49536, 0.604759, 0.739962, 0.907546, 1.11816, 1.44273" \
          );
        }
        cell_fall (delay_sg13g2_inv_8_A_13x13) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00681875, 0.0126375, 0.024275, 0.04755, 0.0941, 0.14065, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0135095, 0.0157967, 0.017575, 0.0210388, 0.0277311, 0.0407515, 0.053619, 0.066432, 0.100693, 0.157266, 0.251936, 0.409682, 0.67257", \
            "0.0183993, 0.0219664, 0.0248294, 0.0293984, 0.0363399, 0.0494012, 0.0623149, 0.0751629, 0.109479, 0.166093, 0.26079, 0.418555, 0.681454", \
            "0.0218835, 0.0264781, 0.0301755, 0.0360392, 0.044836, 0.0581651, 0.0710837, 0.0839465, 0.118291, 0.174934, 0.269652, 0.427432, 0.69034", \
            "0.0270418, 0.033265, 0.0383232, 0.0463807, 0.0584355, 0.0755352, 0.0887887, 0.101633, 0.135985, 0.192652, 0.287396, 0.445196, 0.70812", \
            "0.0340987, 0.0426719, 0.0497149, 0.0611976, 0.0783834, 0.102901, 0.121325, 0.136545, 0.171313, 0.227938, 0.32268, 0.480493, 0.743426", \
            "0.0392655, 0.0496979, 0.0583688, 0.0722758, 0.0936941, 0.124395, 0.147454, 0.166488, 0.206897, 0.263521, 0.358199, 0.51598, 0.778902", \
            "0.043478, 0.0554911, 0.0652891, 0.0815919, 0.10649, 0.142416, 0.169601, 0.192037, 0.239491, 0.299212, 0.393796, 0.551513, 0.81441", \
            "0.0503094, 0.0646823, 0.07667, 0.0965522, 0.127339, 0.172333, 0.206713, 0.235043, 0.294999, 0.368634, 0.46532, 0.62289, 0.885685", \
            "0.0558334, 0.07224, 0.0859346, 0.10868, 0.144373, 0.197001, 0.237359, 0.270812, 0.341898, 0.428941, 0.537035, 0.694411, 0.957043", \
            "0.0645954, 0.0842761, 0.100706, 0.128259, 0.171722, 0.236761, 0.287271, 0.32949, 0.419666, 0.530387, 0.667263, 0.837649, 1.0999", \
            "0.07159, 0.0938066, 0.112436, 0.143932, 0.193875, 0.26917, 0.327961, 0.377517, 0.483924, 0.615347, 0.777849, 0.977518, 1.24305", \
            "0.0827138, 0.10882, 0.131094, 0.168876, 0.229295, 0.321191, 0.393771, 0.455233, 0.588642, 0.75536, 0.962599, 1.21679, 1.52918", \
            "0.0917221, 0.120864, 0.145976, 0.188739, 0.257631, 0.363149, 0.446935, 0.518309, 0.674033, 0.870382, 1.11632, 1.41865, 1.78906" \
          );
        }
        fall_transition (delay_sg13g2_inv_8_A_13x13) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.00681875, 0.0126375, 0.024275, 0.04755, 0.0941, 0.14065, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00553323, 0.00687493, 0.00856011, 0.0124156, 0.021016, 0.0382842, 0.0555546, 0.0728251, 0.119126, 0.195699, 0.323919, 0.537619, 0.893785", \
            "0.00940196, 0.011375, 0.0129402, 0.0155839, 0.0222721, 0.0382954, 0.0555587, 0.0728273, 0.119129, 0.195703, 0.32392, 0.537618, 0.893784", \
            "0.0126371, 0.0151473, 0.0171388, 0.0203874, 0.0258035, 0.0397405, 0.0557757, 0.0728304, 0.11913, 0.195703, 0.323924, 0.537619, 0.893783", \
            "0.0183042, 0.0217304, 0.0245069, 0.0287346, 0.0353164, 0.0463606, 0.0597986, 0.0748245, 0.119155, 0.195709, 0.323927, 0.537622, 0.893789", \
            "0.0272367, 0.0325796, 0.0366385, 0.0429102, 0.0520969, 0.0653532, 0.0757844, 0.0873554, 0.124666, 0.196077, 0.323954, 0.537638, 0.893798", \
            "0.0355683, 0.0413497, 0.0467543, 0.0548743, 0.0664236, 0.0828002, 0.0954367, 0.105811, 0.137327, 0.201456, 0.323997, 0.537658, 0.893809", \
            "0.0431637, 0.0497278, 0.0562221, 0.0654072, 0.0795376, 0.0987459, 0.11322, 0.125275, 0.153751, 0.21167, 0.326533, 0.537652, 0.893813", \
            "0.0549561, 0.0645608, 0.0718636, 0.0838352, 0.101684, 0.12644, 0.144888, 0.160077, 0.192617, 0.240694, 0.3419, 0.539042, 0.893818", \
            "0.0669164, 0.0775597, 0.0859904, 0.100179, 0.121375, 0.15129, 0.17332, 0.191244, 0.22914, 0.277617, 0.366681, 0.549149, 0.893829", \
            "0.0884836, 0.10155, 0.112313, 0.130032, 0.156808, 0.194906, 0.223313, 0.246464, 0.294846, 0.354312, 0.433413, 0.589899, 0.904007", \
            "0.108846, 0.123822, 0.13638, 0.15681, 0.188409, 0.23365, 0.267626, 0.29547, 0.353358, 0.423605, 0.51201, 0.648502, 0.934846", \
            "0.148175, 0.165736, 0.180877, 0.206112, 0.245297, 0.302567, 0.345895, 0.381671, 0.456698, 0.54694, 0.657687, 0.797151, 1.0357", \
            "0.186333, 0.20575, 0.222776, 0.251668, 0.297154, 0.36436, 0.415698, 0.458173, 0.548, 0.656444, 0.788298, 0.950837, 1.17001" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0027986;
      rise_capacitance : 0.00279822;
      fall_capacitance : 0.00279897;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_buf_1_A_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0451458, 0.0544567, 0.0628381, 0.0788464, 0.110076, 0.153187, 0.224287, 0.343228, 0.541404, 0.871666", \
            "0.0772215, 0.0865364, 0.0948195, 0.110762, 0.142087, 0.185331, 0.256555, 0.375589, 0.573826, 0.904126", \
            "0.099622, 0.109775, 0.118289, 0.134297, 0.165629, 0.20877, 0.279959, 0.399002, 0.597248, 0.927561", \
            "0.130959, 0.143137, 0.15243, 0.168789, 0.199907, 0.24305, 0.314221, 0.433094, 0.63125, 0.961531", \
            "0.17329, 0.188372, 0.199332, 0.217099, 0.24843, 0.291259, 0.362229, 0.481199, 0.679234, 1.00932", \
            "0.229708, 0.248667, 0.262606, 0.283978, 0.317442, 0.360264, 0.430906, 0.549521, 0.747464, 1.07761", \
            "0.304828, 0.328609, 0.346575, 0.374192, 0.414659, 0.460245, 0.531604, 0.650854, 0.84908, 1.17894" \
          );
        }
        rise_transition (delay_sg13g2_buf_1_A_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141542, 0.0246486, 0.0355066, 0.0576139, 0.102235, 0.164537, 0.26762, 0.440245, 0.727969, 1.20752", \
            "0.0162388, 0.0257427, 0.0360335, 0.0577863, 0.102274, 0.164549, 0.267629, 0.440253, 0.727973, 1.20752", \
            "0.02062, 0.0289959, 0.0384963, 0.0592044, 0.102851, 0.164765, 0.267649, 0.440263, 0.727981, 1.20752", \
            "0.0292096, 0.0357736, 0.0443634, 0.0625647, 0.10447, 0.165864, 0.268348, 0.44052, 0.728018, 1.20755", \
            "0.0373614, 0.0459269, 0.0535131, 0.0695972, 0.108159, 0.167701, 0.269621, 0.441566, 0.728654, 1.20769", \
            "0.0516009, 0.0618279, 0.0692146, 0.0837756, 0.117687, 0.172937, 0.272472, 0.443478, 0.730146, 1.20874", \
            "0.0742062, 0.0862005, 0.0960909, 0.111475, 0.140992, 0.189538, 0.282804, 0.450184, 0.734647, 1.21141" \
          );
        }
        cell_fall (delay_sg13g2_buf_1_A_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0494175, 0.0581085, 0.0653827, 0.0786331, 0.103786, 0.138229, 0.194908, 0.289641, 0.447425, 0.710176", \
            "0.0805894, 0.0894102, 0.0967445, 0.110084, 0.135367, 0.169913, 0.226674, 0.321466, 0.479287, 0.742094", \
            "0.101927, 0.111671, 0.119475, 0.13329, 0.158938, 0.19342, 0.250127, 0.344901, 0.502716, 0.765545", \
            "0.130776, 0.142179, 0.150773, 0.165285, 0.191168, 0.225996, 0.28305, 0.377644, 0.535308, 0.798092", \
            "0.167573, 0.181322, 0.191499, 0.207478, 0.234258, 0.268993, 0.325749, 0.420695, 0.578718, 0.841225", \
            "0.211968, 0.229238, 0.241853, 0.260978, 0.290542, 0.32621, 0.382957, 0.477542, 0.635218, 0.89821", \
            "0.262308, 0.283885, 0.300199, 0.324799, 0.360724, 0.400249, 0.458953, 0.554738, 0.713196, 0.976041" \
          );
        }
        fall_transition (delay_sg13g2_buf_1_A_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0136556, 0.0215922, 0.0295071, 0.0455492, 0.078237, 0.124293, 0.200774, 0.328958, 0.542638, 0.898792", \
            "0.015682, 0.0228577, 0.0303219, 0.045909, 0.0783551, 0.124335, 0.20078, 0.328962, 0.542642, 0.898795", \
            "0.0194838, 0.0263754, 0.0335801, 0.0483892, 0.0796504, 0.124919, 0.200861, 0.328981, 0.542657, 0.898802", \
            "0.0280065, 0.0333285, 0.0400193, 0.0524417, 0.0825075, 0.127092, 0.202454, 0.329802, 0.542726, 0.898836", \
            "0.0363412, 0.0429581, 0.0485287, 0.060439, 0.0876517, 0.13004, 0.204509, 0.331751, 0.544332, 0.899533", \
            "0.0504253, 0.058105, 0.0644663, 0.0751768, 0.0989072, 0.13785, 0.208911, 0.334192, 0.546438, 0.901492", \
            "0.0725627, 0.0822289, 0.0894348, 0.101469, 0.123285, 0.157112, 0.22293, 0.34386, 0.552978, 0.90552" \
          );
        }
      }
    }
  }
}
