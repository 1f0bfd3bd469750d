library (ebbxt_io_typ) {
  comment : "NLDM tables from ngspice runs of the kit netlists, written by ebbxt characterise; do not edit";
  delay_model : table_lookup;
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_output_pin_cap : 0;
  default_inout_pin_cap : 1;
  default_input_pin_cap : 1;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_max_transition : 1.2;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;
  capacitive_load_unit (1, pf);
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  voltage_map (GND, 0);
  define_cell_area (pad_drivers, pad_driver_sites);
  define_cell_area (bond_pads, pad_slots);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  input_voltage (pad) {
    vih : 3.3;
    vil : 0;
    vimax : 3.3;
    vimin : 0;
  }
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
    vimax : 1.2;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
    vomax : 3.3;
    vomin : 0;
  }
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.2;
    vomin : 0;
  }
  lu_table_template (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  lu_table_template (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 3, 7, 9, 12, 15");
  }
  lu_table_template (delay_sg13g2_IOPadIn_pad_11x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  cell (sg13g2_IOPadOut4mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0402877;
      rise_capacitance : 0.0405963;
      fall_capacitance : 0.0399792;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      function : "c2p";
      max_capacitance : 10;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.31431, 1.75062, 2.18314, 2.61464, 3.91061, 5.20239", \
            "1.34395, 1.78027, 2.21279, 2.64428, 3.93654, 5.2283", \
            "1.37618, 1.81245, 2.245, 2.67648, 3.97468, 5.26645", \
            "1.45315, 1.88941, 2.32196, 2.75344, 4.04509, 5.33684", \
            "1.60813, 2.04444, 2.47697, 2.90844, 4.19742, 5.4892", \
            "1.91757, 2.35384, 2.78639, 3.21787, 4.5078, 5.79958", \
            "2.51469, 2.95101, 3.38354, 3.81502, 5.10627, 6.39807" \
          );
        }
        rise_transition (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.03312, 1.91791, 2.80895, 3.70137, 6.38095, 9.06093", \
            "1.03299, 1.91791, 2.80893, 3.70138, 6.38096, 9.06082", \
            "1.03326, 1.91786, 2.80898, 3.70138, 6.38096, 9.06093", \
            "1.03327, 1.91785, 2.80898, 3.70138, 6.38096, 9.06084", \
            "1.03308, 1.91791, 2.80896, 3.70137, 6.38093, 9.06096", \
            "1.03326, 1.91784, 2.80898, 3.70137, 6.38095, 9.06092", \
            "1.033, 1.9179, 2.80894, 3.70138, 6.38083, 9.06094" \
          );
        }
        cell_fall (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.14217, 1.56677, 1.9917, 2.41683, 3.68988, 4.96543", \
            "1.15804, 1.58265, 2.00759, 2.43272, 3.70573, 4.98132", \
            "1.16839, 1.59299, 2.01791, 2.44304, 3.71489, 4.99051", \
            "1.18283, 1.60741, 2.03233, 2.45747, 3.73937, 5.01504", \
            "1.201, 1.62558, 2.0505, 2.47564, 3.75689, 5.03262", \
            "1.22785, 1.65239, 2.07729, 2.50243, 3.78024, 5.05605", \
            "1.28945, 1.71398, 2.13888, 2.56402, 3.84142, 5.11746" \
          );
        }
        fall_transition (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.942042, 1.75864, 2.58348, 3.40954, 5.88873, 8.36811", \
            "0.942261, 1.75857, 2.58354, 3.40949, 5.88866, 8.36813", \
            "0.942006, 1.75864, 2.58348, 3.40954, 5.88853, 8.36813", \
            "0.942158, 1.75863, 2.58351, 3.40954, 5.88861, 8.36812", \
            "0.942128, 1.75863, 2.58351, 3.40954, 5.88883, 8.36799", \
            "0.942395, 1.75854, 2.58355, 3.4095, 5.88878, 8.36808", \
            "0.942217, 1.75865, 2.58352, 3.40952, 5.88874, 8.3681" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadOut16mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0402801;
      rise_capacitance : 0.0403052;
      fall_capacitance : 0.040255;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      function : "c2p";
      max_capacitance : 15;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "1.32348, 1.61174, 2.06993, 2.28869, 2.61424, 2.93844", \
            "1.35425, 1.64252, 2.10072, 2.31947, 2.6465, 2.9707", \
            "1.38566, 1.67393, 2.13213, 2.35088, 2.67558, 2.99977", \
            "1.46263, 1.7509, 2.2091, 2.42785, 2.75294, 3.07713", \
            "1.61743, 1.90569, 2.36389, 2.58265, 2.90811, 3.23231", \
            "1.92687, 2.21513, 2.67333, 2.89209, 3.21719, 3.5414", \
            "2.52392, 2.81219, 3.27038, 3.48914, 3.81453, 4.13875" \
          );
        }
        rise_transition (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "0.469651, 0.887779, 1.72971, 2.16108, 2.81557, 3.4754", \
            "0.469694, 0.887745, 1.7297, 2.16109, 2.81571, 3.47534", \
            "0.469692, 0.887739, 1.72969, 2.16109, 2.81557, 3.47539", \
            "0.469684, 0.887756, 1.72969, 2.16109, 2.81564, 3.47533", \
            "0.469525, 0.887784, 1.7297, 2.1611, 2.81557, 3.47538", \
            "0.469692, 0.887749, 1.72969, 2.16109, 2.81571, 3.47534", \
            "0.469652, 0.887784, 1.7297, 2.16108, 2.8157, 3.47538" \
          );
        }
        cell_fall (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "1.12301, 1.35376, 1.7531, 1.95267, 2.2568, 2.56558", \
            "1.13969, 1.37045, 1.76976, 1.96932, 2.27172, 2.58049", \
            "1.14859, 1.37935, 1.77866, 1.97821, 2.28364, 2.59242", \
            "1.16338, 1.39412, 1.79341, 1.99295, 2.29876, 2.60754", \
            "1.18173, 1.41248, 1.81175, 2.01127, 2.3167, 2.62549", \
            "1.20916, 1.43992, 1.83914, 2.03864, 2.34385, 2.65263", \
            "1.27108, 1.50184, 1.90105, 2.10053, 2.40555, 2.71435" \
          );
        }
        fall_transition (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "0.580907, 0.891687, 1.62642, 2.01501, 2.60876, 3.21039", \
            "0.581207, 0.891835, 1.62652, 2.01512, 2.60889, 3.21043", \
            "0.581367, 0.89194, 1.62659, 2.01518, 2.60891, 3.21045", \
            "0.581549, 0.892129, 1.62671, 2.01526, 2.60908, 3.21058", \
            "0.581771, 0.892316, 1.62683, 2.01536, 2.60917, 3.21065", \
            "0.582363, 0.89266, 1.62707, 2.01558, 2.60925, 3.21074", \
            "0.582545, 0.892787, 1.62716, 2.01567, 2.6094, 3.21084" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadIn) {
    pad_cell : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.110967;
      rise_capacitance : 0.111019;
      fall_capacitance : 0.110915;
      max_transition : 3.5;
    }
    pin (p2c) {
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      function : "pad";
      max_capacitance : 0.24;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0737123, 0.0925634, 0.126246, 0.15879, 0.191082, 0.223281", \
            "0.0613565, 0.0802386, 0.1154, 0.149634, 0.182884, 0.21523", \
            "0.0432198, 0.0622102, 0.0970993, 0.130953, 0.164476, 0.197835", \
            "0.0216443, 0.0408363, 0.0756645, 0.109338, 0.142665, 0.175828", \
            "-0.00227066, 0.0171616, 0.0520194, 0.0855821, 0.118794, 0.151837", \
            "-0.034544, -0.0147839, 0.0201769, 0.0536656, 0.0867693, 0.119712", \
            "-0.0688101, -0.0487053, -0.0135981, 0.0198441, 0.0528745, 0.0857409", \
            "-0.141698, -0.120872, -0.0853892, -0.0519639, -0.0190354, 0.0137181", \
            "-0.299049, -0.276711, -0.240279, -0.206747, -0.173926, -0.141321", \
            "-0.466314, -0.442435, -0.404882, -0.371122, -0.338332, -0.305826", \
            "-0.788948, -0.762335, -0.722405, -0.687991, -0.655124, -0.622727" \
          );
        }
        rise_transition (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0565526, 0.0894544, 0.156364, 0.224031, 0.292017, 0.360281", \
            "0.0591255, 0.0929143, 0.161111, 0.228709, 0.296718, 0.364949", \
            "0.0616806, 0.0945655, 0.16245, 0.231211, 0.29924, 0.367468", \
            "0.0643046, 0.0965111, 0.163379, 0.231713, 0.300752, 0.369074", \
            "0.0669092, 0.0985631, 0.164577, 0.232323, 0.3009, 0.369951", \
            "0.0701237, 0.101181, 0.166275, 0.233387, 0.301459, 0.370115", \
            "0.0733018, 0.103822, 0.16804, 0.234611, 0.302279, 0.370601", \
            "0.0794676, 0.10912, 0.171846, 0.237349, 0.304283, 0.372011", \
            "0.0912671, 0.119669, 0.179707, 0.24336, 0.308938, 0.375659", \
            "0.102361, 0.130058, 0.187901, 0.249814, 0.314127, 0.379857", \
            "0.121149, 0.148477, 0.203245, 0.262278, 0.324425, 0.388462" \
          );
        }
        cell_fall (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.430537, 0.457658, 0.497918, 0.530933, 0.560742, 0.588844", \
            "0.477408, 0.504507, 0.544772, 0.577762, 0.607549, 0.635634", \
            "0.534912, 0.561997, 0.602256, 0.635233, 0.665011, 0.69309", \
            "0.595863, 0.622937, 0.663189, 0.696157, 0.725928, 0.754003", \
            "0.658388, 0.685456, 0.725716, 0.758675, 0.788443, 0.816515", \
            "0.737736, 0.764801, 0.805057, 0.838008, 0.867771, 0.895841", \
            "0.817848, 0.844909, 0.885155, 0.918101, 0.947859, 0.975926", \
            "0.979289, 1.00635, 1.04657, 1.07951, 1.10926, 1.13732", \
            "1.3044, 1.33144, 1.37163, 1.40454, 1.43427, 1.46233", \
            "1.63067, 1.65768, 1.69783, 1.73072, 1.76045, 1.7885", \
            "2.22765, 2.2548, 2.29507, 2.32798, 2.35771, 2.38574" \
          );
        }
        fall_transition (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.1231, 0.147097, 0.189721, 0.231458, 0.273893, 0.317153", \
            "0.122953, 0.146968, 0.189623, 0.231383, 0.273838, 0.317108", \
            "0.122846, 0.146867, 0.189541, 0.231316, 0.273787, 0.317066", \
            "0.122778, 0.146801, 0.189486, 0.231273, 0.273754, 0.317037", \
            "0.122739, 0.146763, 0.189425, 0.231245, 0.273725, 0.317018", \
            "0.122711, 0.146728, 0.189429, 0.231265, 0.273742, 0.317021", \
            "0.122686, 0.146717, 0.189421, 0.231236, 0.273724, 0.317017", \
            "0.122677, 0.146712, 0.189407, 0.231269, 0.273748, 0.31704", \
            "0.122705, 0.14679, 0.189533, 0.231396, 0.27387, 0.317148", \
            "0.123025, 0.147144, 0.18993, 0.23172, 0.274142, 0.317373", \
            "0.132403, 0.154887, 0.195409, 0.235815, 0.27736, 0.319998" \
          );
        }
      }
    }
  }
}
