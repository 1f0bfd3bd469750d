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
      capacitance : 0.0402624;
      rise_capacitance : 0.0405986;
      fall_capacitance : 0.0399263;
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
            "2.51395, 2.94989, 3.38229, 3.8137, 5.10627, 6.39807" \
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
            "1.03619, 1.91866, 2.80902, 3.70166, 6.38083, 9.06094" \
          );
        }
        cell_fall (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.14187, 1.56643, 1.99136, 2.41652, 3.69267, 4.96831", \
            "1.15763, 1.58219, 2.00711, 2.43226, 3.70842, 4.98408", \
            "1.16771, 1.59225, 2.01718, 2.44233, 3.71849, 4.99417", \
            "1.1829, 1.60744, 2.03236, 2.45751, 3.73366, 5.00939", \
            "1.20138, 1.62592, 2.05084, 2.47598, 3.75213, 5.02793", \
            "1.2285, 1.65288, 2.07771, 2.50281, 3.77892, 5.05482", \
            "1.29159, 1.71571, 2.14044, 2.56548, 3.84142, 5.11746" \
          );
        }
        fall_transition (delay_sg13g2_IOPadOut4mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.942101, 1.75861, 2.58358, 3.40958, 5.88849, 8.36787", \
            "0.942542, 1.75868, 2.58348, 3.40953, 5.8885, 8.36787", \
            "0.942388, 1.75857, 2.58354, 3.40956, 5.8885, 8.36786", \
            "0.942532, 1.75867, 2.58349, 3.40953, 5.8885, 8.36787", \
            "0.942567, 1.7587, 2.58349, 3.40952, 5.8885, 8.36788", \
            "0.943059, 1.75885, 2.58369, 3.40963, 5.88845, 8.36792", \
            "0.945512, 1.76018, 2.58363, 3.40994, 5.88874, 8.3681" \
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
            "1.92646, 2.21485, 2.67302, 2.89177, 3.21719, 3.5414", \
            "2.52384, 2.81222, 3.27039, 3.48914, 3.81453, 4.13875" \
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
            "0.470809, 0.88811, 1.73001, 2.16137, 2.81571, 3.47534", \
            "0.471141, 0.888364, 1.73009, 2.16137, 2.8157, 3.47538" \
          );
        }
        cell_fall (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "1.12222, 1.35298, 1.75232, 1.9519, 2.25676, 2.56555", \
            "1.1396, 1.37034, 1.76967, 1.96924, 2.27408, 2.58287", \
            "1.14863, 1.3794, 1.77872, 1.97828, 2.28311, 2.5919", \
            "1.16343, 1.39419, 1.79349, 1.99304, 2.29785, 2.60664", \
            "1.18188, 1.41269, 1.81197, 2.0115, 2.3163, 2.62509", \
            "1.20948, 1.44031, 1.8396, 2.0391, 2.34385, 2.65263", \
            "1.27128, 1.50206, 1.90135, 2.10081, 2.40555, 2.71435" \
          );
        }
        fall_transition (delay_sg13g2_IOPadOut16mA_c2p_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "0.581068, 0.891746, 1.62643, 2.01503, 2.60875, 3.21031", \
            "0.581277, 0.891811, 1.62656, 2.01513, 2.6088, 3.21038", \
            "0.581385, 0.891994, 1.62657, 2.01517, 2.60888, 3.21043", \
            "0.581535, 0.892095, 1.62672, 2.01527, 2.60894, 3.21048", \
            "0.581726, 0.892428, 1.6269, 2.01544, 2.60903, 3.21056", \
            "0.582286, 0.893057, 1.62729, 2.01569, 2.60925, 3.21074", \
            "0.583399, 0.893419, 1.62743, 2.01571, 2.6094, 3.21084" \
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
      fall_capacitance : 0.111018;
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
            "0.0613917, 0.0802654, 0.1154, 0.149638, 0.182885, 0.215231", \
            "0.0432422, 0.0622324, 0.0971032, 0.130956, 0.164479, 0.197836", \
            "0.021662, 0.0408553, 0.0756681, 0.109338, 0.14267, 0.17583", \
            "-0.00225947, 0.0171773, 0.0520226, 0.0855841, 0.118797, 0.151838", \
            "-0.0345363, -0.014772, 0.0201769, 0.0536656, 0.0867693, 0.119712", \
            "-0.0688071, -0.0486949, -0.0135949, 0.0198444, 0.0528786, 0.0857421", \
            "-0.1417, -0.120866, -0.0853908, -0.0519615, -0.0190374, 0.0137169", \
            "-0.299043, -0.276703, -0.240278, -0.206745, -0.173928, -0.141319", \
            "-0.466308, -0.442431, -0.404879, -0.37112, -0.33833, -0.305827", \
            "-0.788948, -0.762338, -0.722405, -0.687991, -0.655123, -0.622726" \
          );
        }
        rise_transition (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0566764, 0.0894936, 0.156388, 0.224048, 0.292033, 0.360292", \
            "0.0592532, 0.0929915, 0.161127, 0.228726, 0.296725, 0.364946", \
            "0.0618732, 0.0946916, 0.162449, 0.231207, 0.299234, 0.367466", \
            "0.0644544, 0.0966366, 0.163386, 0.231735, 0.300763, 0.369082", \
            "0.0671227, 0.0987021, 0.164599, 0.232343, 0.300898, 0.369946", \
            "0.070337, 0.101312, 0.166275, 0.233387, 0.301459, 0.370115", \
            "0.0734084, 0.103912, 0.168098, 0.234603, 0.302284, 0.370599", \
            "0.0796473, 0.109217, 0.171838, 0.237347, 0.304282, 0.372003", \
            "0.0913387, 0.119753, 0.179758, 0.243378, 0.308948, 0.375668", \
            "0.102389, 0.130129, 0.187927, 0.24981, 0.314138, 0.379865", \
            "0.121141, 0.148553, 0.203223, 0.262302, 0.324417, 0.388467" \
          );
        }
        cell_fall (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.430445, 0.457582, 0.497913, 0.530929, 0.560737, 0.588839", \
            "0.477355, 0.504466, 0.544766, 0.577754, 0.607541, 0.635626", \
            "0.534873, 0.561969, 0.602251, 0.635229, 0.665006, 0.693085", \
            "0.595836, 0.622919, 0.663187, 0.696152, 0.725925, 0.754", \
            "0.658378, 0.685455, 0.725714, 0.758673, 0.78844, 0.816513", \
            "0.737741, 0.764815, 0.805057, 0.838008, 0.867771, 0.895841", \
            "0.817848, 0.844916, 0.885155, 0.9181, 0.947858, 0.975925", \
            "0.979297, 1.00636, 1.04657, 1.0795, 1.10926, 1.13732", \
            "1.3044, 1.33144, 1.37163, 1.40454, 1.43427, 1.46233", \
            "1.63068, 1.65769, 1.69783, 1.73072, 1.76045, 1.7885", \
            "2.22766, 2.25481, 2.29507, 2.32799, 2.35771, 2.38574" \
          );
        }
        fall_transition (delay_sg13g2_IOPadIn_pad_11x6) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.123165, 0.147162, 0.189709, 0.231468, 0.2739, 0.317163", \
            "0.123067, 0.147063, 0.189626, 0.2314, 0.273852, 0.317105", \
            "0.122967, 0.146959, 0.189528, 0.231313, 0.273774, 0.317076", \
            "0.122901, 0.1469, 0.189496, 0.231289, 0.273763, 0.317028", \
            "0.122873, 0.146847, 0.189467, 0.231241, 0.273727, 0.317016", \
            "0.122785, 0.146818, 0.189429, 0.231265, 0.273742, 0.317021", \
            "0.122809, 0.146793, 0.189429, 0.231227, 0.273719, 0.317029", \
            "0.122768, 0.146794, 0.189452, 0.231284, 0.273769, 0.317034", \
            "0.122775, 0.146837, 0.189547, 0.231426, 0.273894, 0.31716", \
            "0.123098, 0.147207, 0.189933, 0.231696, 0.274133, 0.317373", \
            "0.132474, 0.154918, 0.195387, 0.235834, 0.277375, 0.32" \
          );
        }
      }
    }
  }
}
