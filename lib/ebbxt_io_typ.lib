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
      capacitance : 0.040259;
      rise_capacitance : 0.0405986;
      fall_capacitance : 0.0399195;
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
            "1.31458, 1.75084, 2.18335, 2.61484, 3.90746, 5.19926", \
            "1.34718, 1.78344, 2.21599, 2.64747, 3.94009, 5.23188", \
            "1.37646, 1.81273, 2.24525, 2.67672, 3.96935, 5.26114", \
            "1.45305, 1.88934, 2.32187, 2.75334, 4.04596, 5.33776", \
            "1.60815, 2.04441, 2.47692, 2.90841, 4.20103, 5.49282", \
            "1.91725, 2.3535, 2.786, 3.21747, 4.51007, 5.80187", \
            "2.51398, 2.94994, 3.38235, 3.81377, 5.1063, 6.39806" \
          );
        }
        rise_transition (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.03307, 1.91796, 2.80901, 3.70146, 6.38071, 9.0607", \
            "1.03343, 1.91785, 2.80897, 3.70147, 6.38069, 9.06072", \
            "1.0333, 1.918, 2.809, 3.70143, 6.38072, 9.06068", \
            "1.03348, 1.91798, 2.80895, 3.70141, 6.38072, 9.06075", \
            "1.03313, 1.91797, 2.80901, 3.70145, 6.38071, 9.06068", \
            "1.03364, 1.91802, 2.80893, 3.70149, 6.38073, 9.06075", \
            "1.03635, 1.91825, 2.80921, 3.70187, 6.38092, 9.06083" \
          );
        }
        cell_fall (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.14187, 1.56643, 1.99136, 2.41652, 3.69267, 4.96834", \
            "1.15763, 1.58219, 2.00711, 2.43226, 3.70842, 4.98412", \
            "1.16771, 1.59225, 2.01718, 2.44233, 3.71849, 4.9942", \
            "1.1829, 1.60744, 2.03236, 2.45751, 3.73366, 5.00942", \
            "1.20138, 1.62592, 2.05084, 2.47598, 3.75213, 5.02796", \
            "1.2285, 1.65288, 2.07771, 2.50281, 3.77892, 5.05485", \
            "1.29171, 1.71571, 2.14045, 2.5655, 3.84147, 5.11753" \
          );
        }
        fall_transition (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.942101, 1.75861, 2.58358, 3.40958, 5.88849, 8.36787", \
            "0.942542, 1.75868, 2.58348, 3.40953, 5.8885, 8.36788", \
            "0.942388, 1.75857, 2.58354, 3.40956, 5.8885, 8.36786", \
            "0.942532, 1.75867, 2.58349, 3.40953, 5.8885, 8.36787", \
            "0.942567, 1.7587, 2.58349, 3.40952, 5.8885, 8.36788", \
            "0.943059, 1.75885, 2.58369, 3.40963, 5.88845, 8.36792", \
            "0.944905, 1.75985, 2.58391, 3.4101, 5.88857, 8.36809" \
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
      capacitance : 0.0404554;
      rise_capacitance : 0.0406253;
      fall_capacitance : 0.0402855;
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
            "1.32312, 1.6114, 2.0696, 2.28835, 2.61377, 2.93798", \
            "1.35453, 1.64281, 2.101, 2.31976, 2.64517, 2.96938", \
            "1.38544, 1.67372, 2.13192, 2.35067, 2.67609, 3.0003", \
            "1.46257, 1.75084, 2.20903, 2.42778, 2.7532, 3.07741", \
            "1.61733, 1.90563, 2.36382, 2.58257, 2.90799, 3.2322", \
            "1.92648, 2.21488, 2.67306, 2.89179, 3.21722, 3.5414", \
            "2.52383, 2.81222, 3.27038, 3.48913, 3.81455, 4.13875" \
          );
        }
        rise_transition (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "0.469833, 0.887852, 1.72972, 2.16115, 2.8155, 3.47526", \
            "0.469815, 0.887838, 1.72977, 2.16113, 2.81546, 3.47523", \
            "0.469851, 0.88782, 1.72976, 2.16114, 2.81546, 3.47523", \
            "0.469556, 0.8878, 1.72973, 2.16112, 2.8155, 3.4753", \
            "0.470104, 0.887977, 1.72983, 2.16122, 2.81555, 3.47528", \
            "0.470662, 0.888452, 1.72996, 2.1613, 2.81563, 3.47536", \
            "0.470943, 0.888139, 1.72999, 2.16128, 2.81566, 3.47528" \
          );
        }
        cell_fall (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "1.12222, 1.35298, 1.75232, 1.9519, 2.25676, 2.56556", \
            "1.13991, 1.37067, 1.76999, 1.96956, 2.2744, 2.58319", \
            "1.14863, 1.3794, 1.77872, 1.97828, 2.28311, 2.5919", \
            "1.16343, 1.39419, 1.79349, 1.99304, 2.29785, 2.60664", \
            "1.18188, 1.41269, 1.81197, 2.0115, 2.3163, 2.62509", \
            "1.20948, 1.4403, 1.8396, 2.03909, 2.34384, 2.65262", \
            "1.27118, 1.50208, 1.90134, 2.1008, 2.40555, 2.71434" \
          );
        }
        fall_transition (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "0.581068, 0.891746, 1.62643, 2.01503, 2.60875, 3.21031", \
            "0.581324, 0.8919, 1.62656, 2.01514, 2.60882, 3.21036", \
            "0.581385, 0.891994, 1.62657, 2.01517, 2.60888, 3.21043", \
            "0.581535, 0.892095, 1.62672, 2.01527, 2.60894, 3.21048", \
            "0.581726, 0.892428, 1.6269, 2.01544, 2.60903, 3.21056", \
            "0.582355, 0.893193, 1.62735, 2.01568, 2.60933, 3.21077", \
            "0.583471, 0.893348, 1.62736, 2.01582, 2.60938, 3.21082" \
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
      capacitance : 0.111025;
      rise_capacitance : 0.111032;
      fall_capacitance : 0.111017;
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
            "0.0737386, 0.0925882, 0.126248, 0.158792, 0.191086, 0.223281", \
            "0.0613915, 0.0802674, 0.115402, 0.149636, 0.182885, 0.215231", \
            "0.0432409, 0.0622294, 0.0971013, 0.130957, 0.164477, 0.197837", \
            "0.0216608, 0.040855, 0.0756693, 0.109336, 0.14267, 0.175828", \
            "-0.00226049, 0.017176, 0.0520227, 0.0855855, 0.118797, 0.151837", \
            "-0.034537, -0.014771, 0.0201795, 0.0536623, 0.0867713, 0.119711", \
            "-0.0688081, -0.0486964, -0.0135961, 0.019848, 0.0528781, 0.0857407", \
            "-0.141697, -0.120864, -0.0853873, -0.0519634, -0.0190365, 0.0137178", \
            "-0.299049, -0.276702, -0.240276, -0.206748, -0.173924, -0.14132", \
            "-0.466315, -0.442433, -0.404879, -0.371122, -0.338331, -0.305824", \
            "-0.788952, -0.76234, -0.722405, -0.68799, -0.655123, -0.622726" \
          );
        }
        rise_transition (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0566764, 0.0894936, 0.156388, 0.224048, 0.292033, 0.360292", \
            "0.0591995, 0.0930185, 0.161122, 0.228721, 0.29672, 0.364943", \
            "0.0618368, 0.0946716, 0.162455, 0.231212, 0.299237, 0.36746", \
            "0.0644553, 0.0966138, 0.163402, 0.231714, 0.300761, 0.369083", \
            "0.0670958, 0.0986791, 0.164614, 0.232326, 0.300905, 0.369948", \
            "0.070303, 0.101272, 0.166281, 0.233391, 0.301477, 0.370118", \
            "0.0734445, 0.10393, 0.168078, 0.234618, 0.3023, 0.370596", \
            "0.0795917, 0.10916, 0.171865, 0.237345, 0.304285, 0.372024", \
            "0.091391, 0.119739, 0.17972, 0.243367, 0.308972, 0.375668", \
            "0.10246, 0.13009, 0.187912, 0.249835, 0.314144, 0.379886", \
            "0.121207, 0.148567, 0.203262, 0.262319, 0.32444, 0.388471" \
          );
        }
        cell_fall (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.430445, 0.457582, 0.497913, 0.530929, 0.560737, 0.588839", \
            "0.477354, 0.504468, 0.544765, 0.577755, 0.607541, 0.635627", \
            "0.534874, 0.56197, 0.602253, 0.635229, 0.665007, 0.693086", \
            "0.595836, 0.622923, 0.663185, 0.696153, 0.725925, 0.754", \
            "0.65838, 0.685457, 0.725714, 0.758673, 0.78844, 0.816513", \
            "0.737738, 0.764813, 0.805056, 0.838009, 0.867771, 0.895841", \
            "0.817849, 0.844917, 0.885156, 0.9181, 0.947858, 0.975925", \
            "0.979296, 1.00636, 1.04657, 1.07951, 1.10926, 1.13732", \
            "1.3044, 1.33144, 1.37163, 1.40454, 1.43427, 1.46233", \
            "1.63068, 1.65769, 1.69783, 1.73072, 1.76045, 1.7885", \
            "2.22765, 2.2548, 2.29507, 2.32798, 2.35771, 2.38574" \
          );
        }
        fall_transition (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.123165, 0.147162, 0.189709, 0.231468, 0.2739, 0.317163", \
            "0.123052, 0.147045, 0.189603, 0.231405, 0.273854, 0.317122", \
            "0.122979, 0.14696, 0.189543, 0.231297, 0.273777, 0.317056", \
            "0.122868, 0.146888, 0.189473, 0.231299, 0.273769, 0.317049", \
            "0.122858, 0.146852, 0.189461, 0.231266, 0.273747, 0.317017", \
            "0.122801, 0.146794, 0.18942, 0.231264, 0.273739, 0.317032", \
            "0.122809, 0.146787, 0.189436, 0.231232, 0.273727, 0.317008", \
            "0.12274, 0.146782, 0.189433, 0.231293, 0.273775, 0.317053", \
            "0.122786, 0.146841, 0.189564, 0.23142, 0.273887, 0.317168", \
            "0.123088, 0.147207, 0.189929, 0.231714, 0.274149, 0.317357", \
            "0.132423, 0.154943, 0.195406, 0.235811, 0.277373, 0.319986" \
          );
        }
      }
    }
  }
}
