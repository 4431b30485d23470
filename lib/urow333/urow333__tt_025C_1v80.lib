library ("urow333__tt_025C_1v80") {
  /* urowlift characterize: extracted netlists with C, ngspice; regenerate with make lib */
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("energy_7x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("urow333__buf_2") {
    area : 9.590400;
    cell_leakage_power : 0.787289;
    leakage_power () {
      value : 1.150675;
      when : "!A";
    }
    leakage_power () {
      value : 0.423902;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002334;
      rise_capacitance : 0.002287;
      fall_capacitance : 0.002381;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.302400;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.049586, 0.053493, 0.064280, 0.088780, 0.150312, 0.308060, 0.713190", \
         "0.053588, 0.057390, 0.067738, 0.092543, 0.154231, 0.312022, 0.716949", \
         "0.062565, 0.067221, 0.077707, 0.101672, 0.163294, 0.320856, 0.725715", \
         "0.078111, 0.086408, 0.094400, 0.117173, 0.177965, 0.335416, 0.740527", \
         "0.092249, 0.101815, 0.114335, 0.140880, 0.202332, 0.358785, 0.763919", \
         "0.102329, 0.107518, 0.122040, 0.153578, 0.215810, 0.371862, 0.776758", \
         "0.070998, 0.081809, 0.098223, 0.133907, 0.200158, 0.357289, 0.762123");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.071543, 0.075664, 0.084621, 0.101597, 0.135816, 0.202875, 0.368350", \
         "0.074843, 0.080108, 0.088591, 0.106045, 0.139108, 0.206751, 0.372338", \
         "0.084981, 0.090815, 0.099902, 0.117465, 0.151280, 0.218389, 0.383605", \
         "0.113991, 0.118485, 0.127445, 0.144458, 0.177047, 0.245303, 0.410444", \
         "0.166596, 0.169071, 0.180378, 0.202635, 0.237616, 0.305942, 0.471607", \
         "0.251373, 0.253344, 0.268023, 0.291176, 0.331644, 0.405353, 0.571969", \
         "0.389580, 0.395629, 0.412196, 0.439723, 0.488130, 0.570864, 0.740647");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.019214, 0.022850, 0.035317, 0.067723, 0.157505, 0.389637, 0.988096", \
         "0.019396, 0.021858, 0.034648, 0.067496, 0.156753, 0.389002, 0.988202", \
         "0.018861, 0.022600, 0.035753, 0.067640, 0.156273, 0.388908, 0.987930", \
         "0.045246, 0.033650, 0.042037, 0.071688, 0.157141, 0.389632, 0.988217", \
         "0.056144, 0.040769, 0.051563, 0.078900, 0.158406, 0.389623, 0.988303", \
         "0.053346, 0.048932, 0.067122, 0.090477, 0.164492, 0.390089, 0.988632", \
         "0.065603, 0.065872, 0.078591, 0.102565, 0.174529, 0.394197, 0.990029");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.020748, 0.022561, 0.030161, 0.042821, 0.078461, 0.152383, 0.362694", \
         "0.022856, 0.022176, 0.029930, 0.042337, 0.074633, 0.152715, 0.362884", \
         "0.021602, 0.022469, 0.029541, 0.042087, 0.074153, 0.151446, 0.362514", \
         "0.023296, 0.022565, 0.027549, 0.042846, 0.072647, 0.149728, 0.362981", \
         "0.035256, 0.041215, 0.049759, 0.057566, 0.078057, 0.153540, 0.362658", \
         "0.047716, 0.042355, 0.051114, 0.066356, 0.092025, 0.161189, 0.364756", \
         "0.057122, 0.055999, 0.060289, 0.082541, 0.111402, 0.177203, 0.371502");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.016720, 0.018929, 0.026331, 0.043738, 0.090080, 0.206791, 0.507049", \
         "0.016139, 0.018845, 0.026094, 0.043778, 0.089538, 0.206615, 0.507078", \
         "0.016618, 0.019228, 0.026816, 0.043829, 0.089334, 0.206381, 0.506896", \
         "0.016670, 0.020358, 0.026688, 0.040405, 0.085621, 0.202630, 0.503158", \
         "0.015008, 0.019414, 0.026302, 0.041014, 0.086098, 0.202916, 0.503651", \
         "0.019515, 0.022518, 0.027454, 0.044955, 0.090914, 0.206737, 0.507962", \
         "0.030118, 0.031964, 0.040381, 0.054895, 0.099624, 0.215455, 0.515531");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.020941, 0.019965, 0.012726, -0.004656, -0.049087, -0.165329, -0.465793", \
         "0.022105, 0.019520, 0.012010, -0.005412, -0.049773, -0.165913, -0.465899", \
         "0.020880, 0.018114, 0.011495, -0.005435, -0.050043, -0.166358, -0.466169", \
         "0.021404, 0.018537, 0.011871, -0.005281, -0.049832, -0.165745, -0.465702", \
         "0.023031, 0.020200, 0.013000, -0.004523, -0.049292, -0.165218, -0.465098", \
         "0.028890, 0.024672, 0.016770, -0.000779, -0.046296, -0.162545, -0.462346", \
         "0.037893, 0.034680, 0.025824, 0.006959, -0.038780, -0.155353, -0.455228");
        }
      }
    }
  }
  cell ("urow333__buf_8") {
    area : 22.377600;
    cell_leakage_power : 3.235401;
    leakage_power () {
      value : 4.564458;
      when : "!A";
    }
    leakage_power () {
      value : 1.906344;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.009589;
      rise_capacitance : 0.009445;
      fall_capacitance : 0.009734;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 1.209600;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.043128, 0.047608, 0.057565, 0.082437, 0.144054, 0.301450, 0.706498", \
         "0.048424, 0.051752, 0.061597, 0.085834, 0.147503, 0.305396, 0.710243", \
         "0.056055, 0.060701, 0.069936, 0.094070, 0.155918, 0.313638, 0.718272", \
         "0.064509, 0.075857, 0.083100, 0.109262, 0.170019, 0.327517, 0.732750", \
         "0.076062, 0.089630, 0.099199, 0.125831, 0.186384, 0.344067, 0.748934", \
         "0.078089, 0.089651, 0.103218, 0.132180, 0.193959, 0.350122, 0.754897", \
         "0.038827, 0.045545, 0.062530, 0.098959, 0.165437, 0.323357, 0.728769");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.061696, 0.066485, 0.075522, 0.091970, 0.123730, 0.188830, 0.353496", \
         "0.068098, 0.070223, 0.079783, 0.095354, 0.127147, 0.192631, 0.357484", \
         "0.077221, 0.081734, 0.091108, 0.105884, 0.137098, 0.203873, 0.368714", \
         "0.104625, 0.108618, 0.117139, 0.132730, 0.163145, 0.230000, 0.395058", \
         "0.158430, 0.158943, 0.166578, 0.187198, 0.220250, 0.288177, 0.453132", \
         "0.227992, 0.236309, 0.246442, 0.267787, 0.307908, 0.380375, 0.546292", \
         "0.363916, 0.374085, 0.386292, 0.412382, 0.459443, 0.540178, 0.708208");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.017504, 0.020282, 0.032742, 0.067402, 0.156707, 0.389531, 0.988159", \
         "0.019923, 0.021454, 0.034217, 0.067295, 0.156202, 0.389223, 0.987944", \
         "0.017916, 0.020321, 0.032949, 0.067464, 0.156762, 0.389190, 0.987933", \
         "0.047404, 0.034307, 0.043391, 0.070300, 0.156741, 0.389527, 0.988193", \
         "0.048244, 0.050801, 0.051013, 0.073214, 0.159691, 0.388832, 0.987966", \
         "0.060850, 0.063171, 0.063704, 0.083094, 0.162383, 0.389570, 0.988374", \
         "0.063357, 0.062646, 0.076997, 0.105510, 0.174325, 0.395427, 0.990201");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.020449, 0.024415, 0.030093, 0.042545, 0.073133, 0.147221, 0.361329", \
         "0.021260, 0.020910, 0.029606, 0.042145, 0.073939, 0.149165, 0.361041", \
         "0.019261, 0.020388, 0.028215, 0.039335, 0.072259, 0.146578, 0.362167", \
         "0.024211, 0.024594, 0.025558, 0.039931, 0.072378, 0.150003, 0.361976", \
         "0.045277, 0.035833, 0.041649, 0.060596, 0.078209, 0.151806, 0.362129", \
         "0.060375, 0.054199, 0.052170, 0.064024, 0.095500, 0.160424, 0.364469", \
         "0.060608, 0.059571, 0.065269, 0.077016, 0.110630, 0.171989, 0.369162");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.064449, 0.075590, 0.103668, 0.175775, 0.357735, 0.825480, 2.026827", \
         "0.065203, 0.073824, 0.102835, 0.173476, 0.357208, 0.825465, 2.027331", \
         "0.063128, 0.076065, 0.103283, 0.172371, 0.356090, 0.822933, 2.025297", \
         "0.061182, 0.076804, 0.102188, 0.155192, 0.336027, 0.804258, 2.006631", \
         "0.061150, 0.076898, 0.104536, 0.160916, 0.340401, 0.806704, 2.009259", \
         "0.090366, 0.099032, 0.111165, 0.186301, 0.366868, 0.829522, 2.027475", \
         "0.123895, 0.134703, 0.162500, 0.232524, 0.406972, 0.872119, 2.072871");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.081026, 0.078121, 0.050740, -0.018137, -0.197557, -0.663189, -1.863637", \
         "0.081134, 0.071362, 0.047762, -0.022495, -0.200284, -0.665096, -1.864686", \
         "0.079089, 0.070854, 0.045919, -0.022184, -0.201065, -0.665768, -1.865235", \
         "0.083320, 0.072517, 0.046051, -0.022148, -0.200468, -0.664271, -1.863011", \
         "0.090749, 0.079722, 0.052514, -0.017062, -0.196233, -0.660133, -1.859795", \
         "0.118122, 0.098413, 0.069223, -0.002271, -0.182710, -0.647075, -1.846159", \
         "0.160454, 0.145095, 0.112998, 0.036330, -0.145302, -0.611300, -1.810754");
        }
      }
    }
  }
  cell ("urow333__clkbuf_4") {
    area : 14.385600;
    cell_leakage_power : 1.761019;
    leakage_power () {
      value : 2.294874;
      when : "!A";
    }
    leakage_power () {
      value : 1.227164;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.005406;
      rise_capacitance : 0.005345;
      fall_capacitance : 0.005466;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.604800;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.042893, 0.047764, 0.057902, 0.082618, 0.143742, 0.300854, 0.705783", \
         "0.047946, 0.051667, 0.061710, 0.085924, 0.147198, 0.304776, 0.709455", \
         "0.055273, 0.060461, 0.069881, 0.094007, 0.155481, 0.312974, 0.717436", \
         "0.062330, 0.075686, 0.083185, 0.109439, 0.169986, 0.327128, 0.732077", \
         "0.075688, 0.091021, 0.100924, 0.128063, 0.188780, 0.346336, 0.750957", \
         "0.085499, 0.095797, 0.108640, 0.141174, 0.203429, 0.359589, 0.764176", \
         "0.059318, 0.070930, 0.091510, 0.126392, 0.194278, 0.353389, 0.758923");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.052904, 0.057167, 0.065690, 0.086750, 0.127044, 0.227713, 0.488765", \
         "0.055159, 0.061484, 0.069814, 0.090454, 0.131288, 0.231813, 0.492771", \
         "0.065865, 0.072470, 0.081248, 0.100202, 0.141410, 0.242901, 0.503812", \
         "0.090160, 0.095203, 0.106534, 0.125371, 0.167137, 0.269985, 0.531248", \
         "0.122727, 0.131450, 0.151358, 0.170075, 0.215679, 0.317153, 0.578057", \
         "0.195405, 0.200902, 0.210715, 0.241208, 0.287694, 0.390122, 0.651448", \
         "0.298558, 0.305605, 0.327068, 0.356206, 0.412230, 0.519726, 0.780997");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.017150, 0.019539, 0.032013, 0.066239, 0.155287, 0.388258, 0.986911", \
         "0.019710, 0.020827, 0.033349, 0.066108, 0.155010, 0.387992, 0.986634", \
         "0.017680, 0.019358, 0.032387, 0.066288, 0.155531, 0.387966, 0.986706", \
         "0.046981, 0.033997, 0.043062, 0.069645, 0.155502, 0.388253, 0.986935", \
         "0.047761, 0.050416, 0.049336, 0.072856, 0.158839, 0.387509, 0.986725", \
         "0.062176, 0.061770, 0.062462, 0.087702, 0.161405, 0.388514, 0.987263", \
         "0.060586, 0.066439, 0.075207, 0.097361, 0.174699, 0.394269, 0.989090");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.020322, 0.019316, 0.027856, 0.047854, 0.095431, 0.225111, 0.567818", \
         "0.020533, 0.022289, 0.028166, 0.047062, 0.095535, 0.224516, 0.567589", \
         "0.015006, 0.019698, 0.027315, 0.046411, 0.093354, 0.225638, 0.568236", \
         "0.022805, 0.026009, 0.033034, 0.046613, 0.093896, 0.225953, 0.567908", \
         "0.040712, 0.052781, 0.058705, 0.060076, 0.100681, 0.226936, 0.568254", \
         "0.056220, 0.050638, 0.050440, 0.073325, 0.107662, 0.229392, 0.569001", \
         "0.043756, 0.055264, 0.070626, 0.088351, 0.123333, 0.237047, 0.570801");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.027837, 0.033062, 0.047291, 0.082598, 0.173562, 0.406633, 1.006924", \
         "0.027684, 0.032118, 0.046597, 0.081770, 0.172833, 0.406417, 1.007086", \
         "0.026384, 0.032667, 0.046359, 0.080877, 0.171859, 0.405143, 1.005970", \
         "0.025545, 0.033159, 0.045879, 0.073021, 0.163068, 0.396609, 0.997330", \
         "0.025231, 0.032988, 0.046919, 0.075423, 0.165179, 0.398071, 0.998950", \
         "0.037290, 0.042139, 0.049454, 0.086578, 0.177869, 0.409353, 1.009804", \
         "0.060346, 0.065200, 0.081827, 0.111848, 0.201044, 0.433189, 1.033330");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.039190, 0.030846, 0.020371, -0.013027, -0.102481, -0.335836, -0.935821", \
         "0.034958, 0.030445, 0.019107, -0.015421, -0.104349, -0.335935, -0.936054", \
         "0.035904, 0.031635, 0.018416, -0.015678, -0.104786, -0.336373, -0.936488", \
         "0.038715, 0.033209, 0.019639, -0.014018, -0.104109, -0.335903, -0.935652", \
         "0.036627, 0.031672, 0.018964, -0.014545, -0.103073, -0.334518, -0.934026", \
         "0.047371, 0.041675, 0.027742, -0.005775, -0.094962, -0.326814, -0.926244", \
         "0.075689, 0.066917, 0.051719, 0.015824, -0.074393, -0.306534, -0.905731");
        }
      }
    }
  }
  cell ("urow333__conb_1") {
    area : 7.992000;
    cell_leakage_power : 0.058191;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("HI") {
      direction : output;
      function : "1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("LO") {
      direction : output;
      function : "0";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("urow333__decap_8") {
    area : 12.787200;
    is_decap_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.040675;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
  cell ("urow333__fill_1") {
    area : 1.598400;
    is_filler_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.003240;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
  cell ("urow333__fill_2") {
    area : 3.196800;
    is_filler_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.003240;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
  cell ("urow333__inv_1") {
    area : 4.795200;
    cell_leakage_power : 0.298399;
    leakage_power () {
      value : 0.034209;
      when : "!A";
    }
    leakage_power () {
      value : 0.562590;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.003262;
      rise_capacitance : 0.003200;
      fall_capacitance : 0.003324;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.151200;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.017559, 0.022389, 0.032551, 0.057626, 0.117414, 0.274850, 0.679748", \
         "0.022788, 0.026356, 0.035905, 0.061362, 0.122884, 0.279310, 0.684370", \
         "0.030486, 0.036526, 0.047639, 0.071643, 0.133393, 0.290153, 0.695595", \
         "0.046827, 0.052412, 0.069667, 0.099463, 0.160358, 0.317216, 0.722256", \
         "0.072625, 0.084360, 0.107427, 0.151116, 0.226778, 0.382630, 0.786574", \
         "0.127058, 0.140607, 0.169508, 0.231001, 0.344300, 0.536150, 0.936559", \
         "0.236035, 0.252698, 0.291536, 0.371862, 0.529585, 0.816075, 1.289730");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.009944, 0.011462, 0.015296, 0.025174, 0.050017, 0.114262, 0.279412", \
         "0.012578, 0.014192, 0.019074, 0.028912, 0.053761, 0.117935, 0.283220", \
         "0.012360, 0.019316, 0.026350, 0.037531, 0.063356, 0.127583, 0.292840", \
         "0.005657, 0.018806, 0.031425, 0.047716, 0.084225, 0.150136, 0.315028", \
         "0.004430, 0.009511, 0.024413, 0.056916, 0.110792, 0.200721, 0.368137", \
         "-0.031017, -0.017967, 0.004263, 0.050126, 0.131735, 0.267046, 0.488217", \
         "-0.119169, -0.104259, -0.069518, -0.003513, 0.115879, 0.319028, 0.654449");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.016186, 0.022511, 0.035082, 0.071100, 0.159719, 0.390849, 0.990171", \
         "0.018664, 0.021579, 0.035140, 0.070445, 0.160063, 0.391349, 0.990264", \
         "0.036675, 0.030408, 0.040964, 0.069619, 0.158871, 0.391039, 0.990563", \
         "0.048733, 0.053620, 0.063898, 0.085063, 0.161024, 0.391881, 0.990491", \
         "0.069395, 0.077424, 0.093335, 0.120650, 0.183841, 0.393988, 0.990242", \
         "0.093455, 0.102232, 0.128791, 0.177482, 0.268551, 0.443497, 0.991877", \
         "0.160678, 0.171490, 0.200697, 0.268467, 0.406959, 0.635652, 1.092270");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.006596, 0.008159, 0.012816, 0.025557, 0.058306, 0.143442, 0.360144", \
         "0.011801, 0.012065, 0.015478, 0.026121, 0.059259, 0.145696, 0.359415", \
         "0.024227, 0.026510, 0.030830, 0.032212, 0.060581, 0.145690, 0.359657", \
         "0.040726, 0.048636, 0.053194, 0.052557, 0.076891, 0.146964, 0.359948", \
         "0.059118, 0.055594, 0.065535, 0.082677, 0.117606, 0.175717, 0.362468", \
         "0.085829, 0.085815, 0.105786, 0.128355, 0.176857, 0.263669, 0.423848", \
         "0.150678, 0.156794, 0.176119, 0.215599, 0.288727, 0.415067, 0.632979");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.009601, 0.011374, 0.015339, 0.024304, 0.046935, 0.105199, 0.254801", \
         "0.010021, 0.011173, 0.014630, 0.023403, 0.046258, 0.104704, 0.254919", \
         "0.009316, 0.010777, 0.014228, 0.023172, 0.045992, 0.104407, 0.254718", \
         "0.010592, 0.011576, 0.014619, 0.023478, 0.045963, 0.104317, 0.254590", \
         "0.012633, 0.013727, 0.016557, 0.024644, 0.046438, 0.104169, 0.254163", \
         "0.017651, 0.018711, 0.021361, 0.029063, 0.049969, 0.106502, 0.255371", \
         "0.031541, 0.032079, 0.034064, 0.040441, 0.059992, 0.114572, 0.260366");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("-0.001656, -0.002910, -0.006237, -0.014976, -0.037315, -0.095517, -0.245562", \
         "-0.002027, -0.003137, -0.006459, -0.015041, -0.037411, -0.095490, -0.245474", \
         "-0.002501, -0.003497, -0.006785, -0.015295, -0.037572, -0.095598, -0.245546", \
         "-0.001980, -0.003375, -0.006805, -0.015222, -0.037666, -0.095677, -0.245620", \
         "-0.000148, -0.001896, -0.005700, -0.014903, -0.037610, -0.095683, -0.245612", \
         "0.005220, 0.003498, -0.000850, -0.011450, -0.035770, -0.094877, -0.245237", \
         "0.019147, 0.017015, 0.011663, -0.000403, -0.027833, -0.090596, -0.243105");
        }
      }
    }
  }
  cell ("urow333__inv_4") {
    area : 9.590400;
    cell_leakage_power : 1.179016;
    leakage_power () {
      value : 0.117391;
      when : "!A";
    }
    leakage_power () {
      value : 2.240640;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.012591;
      rise_capacitance : 0.012502;
      fall_capacitance : 0.012679;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.604800;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.015226, 0.019842, 0.029661, 0.055310, 0.115301, 0.272549, 0.677492", \
         "0.020462, 0.024116, 0.033470, 0.059015, 0.120606, 0.277037, 0.682119", \
         "0.023962, 0.033796, 0.045449, 0.069301, 0.131215, 0.287823, 0.693312", \
         "0.042868, 0.048802, 0.065123, 0.096926, 0.158143, 0.314994, 0.720015", \
         "0.065474, 0.076773, 0.102890, 0.147642, 0.224370, 0.380370, 0.784311", \
         "0.116915, 0.132639, 0.162570, 0.225531, 0.340805, 0.533889, 0.934296", \
         "0.224298, 0.242112, 0.282862, 0.364764, 0.524493, 0.812613, 1.287490");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.008917, 0.010436, 0.014363, 0.024256, 0.049038, 0.113302, 0.278477", \
         "0.011232, 0.013276, 0.017751, 0.027957, 0.052831, 0.117006, 0.282268", \
         "0.011538, 0.016693, 0.024866, 0.036391, 0.062416, 0.126654, 0.291901", \
         "0.002688, 0.013089, 0.029123, 0.046466, 0.083156, 0.149195, 0.314095", \
         "-0.000408, 0.006302, 0.020363, 0.054622, 0.109138, 0.199679, 0.367185", \
         "-0.039585, -0.026504, -0.000903, 0.046447, 0.128954, 0.265374, 0.487212", \
         "-0.130686, -0.113809, -0.077263, -0.009057, 0.111965, 0.316495, 0.652881");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.013001, 0.017526, 0.031212, 0.068052, 0.156142, 0.387753, 0.986992", \
         "0.015209, 0.020028, 0.030803, 0.067564, 0.156958, 0.387733, 0.986813", \
         "0.035822, 0.028608, 0.038121, 0.067652, 0.155606, 0.387945, 0.987259", \
         "0.053717, 0.048748, 0.062200, 0.082491, 0.158475, 0.388569, 0.987112", \
         "0.059270, 0.073125, 0.086387, 0.118845, 0.181327, 0.390548, 0.987054", \
         "0.091948, 0.094078, 0.124385, 0.173430, 0.265683, 0.440724, 0.988707", \
         "0.153671, 0.163835, 0.192491, 0.262467, 0.402548, 0.633316, 1.089610");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.005367, 0.006656, 0.012013, 0.024666, 0.057288, 0.142491, 0.358993", \
         "0.013508, 0.011409, 0.014051, 0.025302, 0.058087, 0.144481, 0.358041", \
         "0.023324, 0.026938, 0.031276, 0.031927, 0.059426, 0.144492, 0.358547", \
         "0.034771, 0.048225, 0.054147, 0.053207, 0.075638, 0.145525, 0.358817", \
         "0.061371, 0.057945, 0.062176, 0.079987, 0.116521, 0.174644, 0.361422", \
         "0.084749, 0.085391, 0.101450, 0.127225, 0.175572, 0.262710, 0.422884", \
         "0.143867, 0.153213, 0.171821, 0.212621, 0.286388, 0.413513, 0.631905");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.033887, 0.041384, 0.057080, 0.093156, 0.183759, 0.416829, 1.015289", \
         "0.035176, 0.040548, 0.054367, 0.089606, 0.181110, 0.414847, 1.015757", \
         "0.033148, 0.039143, 0.052861, 0.088726, 0.180024, 0.413749, 1.014983", \
         "0.039205, 0.042970, 0.054648, 0.090017, 0.179940, 0.413349, 1.014461", \
         "0.047343, 0.051844, 0.062828, 0.094841, 0.181918, 0.412773, 1.012751", \
         "0.068324, 0.072072, 0.082191, 0.112721, 0.196149, 0.422155, 1.017593", \
         "0.124135, 0.126182, 0.133658, 0.158577, 0.236357, 0.454533, 1.037627");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("-0.010919, -0.014561, -0.027983, -0.062864, -0.152142, -0.384967, -0.985165", \
         "-0.011576, -0.015805, -0.028934, -0.063126, -0.152544, -0.384854, -0.984773", \
         "-0.013054, -0.017065, -0.030232, -0.064148, -0.153192, -0.385284, -0.985055", \
         "-0.010613, -0.016248, -0.030129, -0.063921, -0.153557, -0.385562, -0.985326", \
         "-0.003731, -0.009759, -0.025219, -0.062424, -0.153312, -0.385601, -0.985312", \
         "0.020060, 0.012534, -0.005295, -0.048162, -0.145856, -0.382361, -0.983809", \
         "0.076036, 0.067352, 0.045534, -0.003408, -0.113682, -0.365119, -0.975264");
        }
      }
    }
  }
  cell ("urow333__tap_1") {
    area : 1.598400;
    is_tap_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.003240;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
}
