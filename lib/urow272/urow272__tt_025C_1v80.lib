library ("urow272__tt_025C_1v80") {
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
  cell ("urow272__buf_2") {
    area : 7.507200;
    cell_leakage_power : 0.670175;
    leakage_power () {
      value : 1.071871;
      when : "!A";
    }
    leakage_power () {
      value : 0.268479;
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
      capacitance : 0.001758;
      rise_capacitance : 0.001721;
      fall_capacitance : 0.001795;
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
          values("0.053797, 0.060299, 0.073490, 0.104394, 0.181718, 0.379570, 0.889008", \
         "0.057410, 0.064245, 0.077672, 0.108253, 0.185429, 0.383427, 0.893060", \
         "0.067902, 0.074223, 0.087113, 0.117665, 0.194520, 0.392639, 0.902159", \
         "0.086032, 0.093329, 0.106647, 0.135219, 0.211853, 0.409600, 0.919024", \
         "0.106280, 0.114799, 0.131117, 0.162742, 0.240497, 0.438018, 0.947604", \
         "0.118578, 0.130654, 0.149933, 0.184357, 0.261501, 0.458235, 0.967405", \
         "0.103462, 0.116511, 0.140532, 0.181861, 0.262480, 0.460126, 0.969421");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.071629, 0.076962, 0.088617, 0.111553, 0.155539, 0.254744, 0.507311", \
         "0.075168, 0.081565, 0.092943, 0.115697, 0.160433, 0.258895, 0.511562", \
         "0.085595, 0.092742, 0.104625, 0.126618, 0.171449, 0.270679, 0.523189", \
         "0.114553, 0.120545, 0.132149, 0.153901, 0.197777, 0.297578, 0.549869", \
         "0.166974, 0.171510, 0.188205, 0.211915, 0.258313, 0.358082, 0.610528", \
         "0.250296, 0.253727, 0.272479, 0.300432, 0.352104, 0.455217, 0.707700", \
         "0.382753, 0.389478, 0.410432, 0.445005, 0.504557, 0.614227, 0.867528");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.020275, 0.025508, 0.040786, 0.084393, 0.195946, 0.487902, 1.243850", \
         "0.021883, 0.026299, 0.042072, 0.084354, 0.196278, 0.488319, 1.243820", \
         "0.020481, 0.025829, 0.040317, 0.084350, 0.195526, 0.488327, 1.243890", \
         "0.031857, 0.035649, 0.046118, 0.083884, 0.194405, 0.488037, 1.243840", \
         "0.047957, 0.048393, 0.056202, 0.090595, 0.196551, 0.487600, 1.243680", \
         "0.055780, 0.060736, 0.069447, 0.098647, 0.199328, 0.488943, 1.244090", \
         "0.057583, 0.068412, 0.083094, 0.114072, 0.207470, 0.491894, 1.245070");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.021075, 0.024811, 0.032227, 0.051071, 0.098934, 0.220193, 0.550119", \
         "0.023415, 0.023928, 0.031401, 0.051384, 0.098996, 0.220127, 0.550431", \
         "0.022027, 0.023802, 0.030801, 0.050450, 0.098154, 0.219782, 0.550799", \
         "0.023630, 0.023447, 0.031432, 0.050874, 0.098297, 0.220796, 0.550811", \
         "0.035810, 0.044116, 0.051874, 0.061225, 0.101441, 0.221098, 0.550361", \
         "0.050771, 0.043689, 0.053361, 0.073961, 0.114095, 0.225617, 0.551650", \
         "0.061193, 0.058011, 0.063976, 0.089953, 0.129699, 0.236967, 0.554652");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.012862, 0.015649, 0.022766, 0.039849, 0.085949, 0.202760, 0.502887", \
         "0.012462, 0.015674, 0.022723, 0.039884, 0.085670, 0.202636, 0.502815", \
         "0.012812, 0.015559, 0.022941, 0.039800, 0.085414, 0.202409, 0.502660", \
         "0.013804, 0.015893, 0.023560, 0.038025, 0.083442, 0.200314, 0.500437", \
         "0.012482, 0.016810, 0.023274, 0.038905, 0.083877, 0.200697, 0.500921", \
         "0.014709, 0.018236, 0.025096, 0.040897, 0.087017, 0.203242, 0.504309", \
         "0.023051, 0.024050, 0.029967, 0.047053, 0.091763, 0.207937, 0.507149");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.014713, 0.013572, 0.006584, -0.010741, -0.055361, -0.171807, -0.472027", \
         "0.015455, 0.013143, 0.006036, -0.011273, -0.055843, -0.172149, -0.472075", \
         "0.014832, 0.012220, 0.005612, -0.011160, -0.056041, -0.172398, -0.472255", \
         "0.015131, 0.012363, 0.005807, -0.011304, -0.055980, -0.171988, -0.471963", \
         "0.016216, 0.013433, 0.006485, -0.010931, -0.055703, -0.171772, -0.471582", \
         "0.020107, 0.016266, 0.008691, -0.008600, -0.053798, -0.169982, -0.469652", \
         "0.026192, 0.022827, 0.014594, -0.003643, -0.048834, -0.165282, -0.464298");
        }
      }
    }
  }
  cell ("urow272__buf_8") {
    area : 17.516800;
    cell_leakage_power : 3.010759;
    leakage_power () {
      value : 4.248216;
      when : "!A";
    }
    leakage_power () {
      value : 1.773302;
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
      capacitance : 0.007149;
      rise_capacitance : 0.007024;
      fall_capacitance : 0.007274;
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
          values("0.047417, 0.052485, 0.065449, 0.096030, 0.172883, 0.370791, 0.880345", \
         "0.052049, 0.056195, 0.068755, 0.099612, 0.176656, 0.374660, 0.884184", \
         "0.060255, 0.065831, 0.077991, 0.108070, 0.185411, 0.383209, 0.892438", \
         "0.073070, 0.083847, 0.093514, 0.123216, 0.199513, 0.397444, 0.907084", \
         "0.084361, 0.098861, 0.112573, 0.144710, 0.221171, 0.418528, 0.928125", \
         "0.096057, 0.103845, 0.120174, 0.157325, 0.233697, 0.431315, 0.940984", \
         "0.065262, 0.079109, 0.099170, 0.140702, 0.220739, 0.419659, 0.929358");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.062260, 0.068804, 0.079681, 0.100187, 0.143113, 0.241220, 0.493371", \
         "0.068460, 0.072154, 0.083803, 0.104130, 0.146915, 0.245145, 0.497389", \
         "0.077694, 0.083840, 0.095136, 0.115294, 0.158082, 0.256291, 0.508562", \
         "0.104743, 0.110109, 0.120887, 0.141663, 0.183697, 0.282358, 0.534586", \
         "0.156113, 0.158421, 0.168748, 0.196349, 0.239868, 0.338643, 0.590758", \
         "0.220549, 0.232158, 0.246527, 0.274436, 0.324681, 0.426327, 0.678852", \
         "0.349161, 0.359050, 0.379094, 0.410959, 0.469568, 0.576617, 0.829313");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.018257, 0.023916, 0.040205, 0.083193, 0.196051, 0.487323, 1.243680", \
         "0.019663, 0.023147, 0.038099, 0.083262, 0.195694, 0.487987, 1.243810", \
         "0.019052, 0.023888, 0.040494, 0.083162, 0.194238, 0.488033, 1.243780", \
         "0.048060, 0.034922, 0.046055, 0.085293, 0.195380, 0.487301, 1.243600", \
         "0.054765, 0.045750, 0.053954, 0.088843, 0.195445, 0.488251, 1.243780", \
         "0.060696, 0.056953, 0.069272, 0.099496, 0.199096, 0.488509, 1.243890", \
         "0.065199, 0.068147, 0.084404, 0.115114, 0.208544, 0.493248, 1.245360");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.021026, 0.025176, 0.031712, 0.050346, 0.096657, 0.218576, 0.550195", \
         "0.021236, 0.022655, 0.031167, 0.047934, 0.093901, 0.218625, 0.550017", \
         "0.019354, 0.021411, 0.030619, 0.047680, 0.096137, 0.219098, 0.550300", \
         "0.024543, 0.024754, 0.029860, 0.048337, 0.095929, 0.219926, 0.549751", \
         "0.051382, 0.038587, 0.046148, 0.065067, 0.098517, 0.219300, 0.550388", \
         "0.057049, 0.055651, 0.055770, 0.070802, 0.111823, 0.224024, 0.550860", \
         "0.046650, 0.061677, 0.066625, 0.087549, 0.127868, 0.234842, 0.552990");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.051150, 0.060994, 0.090007, 0.159262, 0.342650, 0.809366, 2.009297", \
         "0.050030, 0.059861, 0.089066, 0.158600, 0.341687, 0.809028, 2.009549", \
         "0.049800, 0.061379, 0.090011, 0.157953, 0.340563, 0.807780, 2.008487", \
         "0.049350, 0.064886, 0.089205, 0.145809, 0.327202, 0.794853, 1.995527", \
         "0.045782, 0.061271, 0.089121, 0.149434, 0.329342, 0.796462, 1.997453", \
         "0.061707, 0.072371, 0.092704, 0.163681, 0.345969, 0.810691, 2.012357", \
         "0.097817, 0.105969, 0.138029, 0.198484, 0.378281, 0.842717, 2.039915");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.058655, 0.053225, 0.026310, -0.042620, -0.222109, -0.688198, -1.888310", \
         "0.056994, 0.048352, 0.024197, -0.045556, -0.224180, -0.689382, -1.888839", \
         "0.056368, 0.047898, 0.022748, -0.046231, -0.224843, -0.689454, -1.889200", \
         "0.059285, 0.048947, 0.022563, -0.045737, -0.224504, -0.688488, -1.887740", \
         "0.063617, 0.052768, 0.026035, -0.042910, -0.221801, -0.686029, -1.885349", \
         "0.084909, 0.067068, 0.038414, -0.032190, -0.211792, -0.676099, -1.874642", \
         "0.116688, 0.100957, 0.071098, -0.003554, -0.184474, -0.649497, -1.845709");
        }
      }
    }
  }
  cell ("urow272__clkbuf_4") {
    area : 11.260800;
    cell_leakage_power : 1.640829;
    leakage_power () {
      value : 2.137266;
      when : "!A";
    }
    leakage_power () {
      value : 1.144391;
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
      capacitance : 0.004113;
      rise_capacitance : 0.004055;
      fall_capacitance : 0.004170;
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
          values("0.048841, 0.054068, 0.067612, 0.097919, 0.174550, 0.372287, 0.881733", \
         "0.052813, 0.057780, 0.070593, 0.101472, 0.178112, 0.375943, 0.885395", \
         "0.061145, 0.067237, 0.079948, 0.110010, 0.186866, 0.384531, 0.893751", \
         "0.075019, 0.085981, 0.096371, 0.125824, 0.201959, 0.399567, 0.908992", \
         "0.090733, 0.102772, 0.119418, 0.151030, 0.227958, 0.425303, 0.934733", \
         "0.107523, 0.114607, 0.137644, 0.171132, 0.249151, 0.446144, 0.955365", \
         "0.096931, 0.107960, 0.135067, 0.177232, 0.259953, 0.459862, 0.969658");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.054904, 0.060013, 0.073041, 0.100377, 0.161200, 0.318550, 0.723782", \
         "0.057927, 0.064969, 0.077402, 0.104320, 0.165964, 0.322822, 0.727888", \
         "0.068013, 0.075755, 0.088545, 0.114829, 0.176681, 0.333812, 0.738806", \
         "0.091911, 0.100358, 0.112924, 0.139593, 0.202007, 0.360836, 0.766167", \
         "0.124465, 0.137385, 0.157589, 0.185281, 0.248557, 0.405738, 0.810657", \
         "0.190940, 0.199819, 0.214212, 0.250997, 0.316611, 0.474192, 0.879221", \
         "0.286480, 0.294862, 0.317312, 0.358097, 0.431473, 0.590237, 0.995586");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.018477, 0.023492, 0.039631, 0.082577, 0.194980, 0.486337, 1.242650", \
         "0.019034, 0.022520, 0.038229, 0.082628, 0.194731, 0.486994, 1.242770", \
         "0.018987, 0.023514, 0.039862, 0.082563, 0.193148, 0.487040, 1.242740", \
         "0.047559, 0.034591, 0.045956, 0.084661, 0.194202, 0.486360, 1.242580", \
         "0.056081, 0.042651, 0.053637, 0.089444, 0.195146, 0.486998, 1.242680", \
         "0.044552, 0.055360, 0.069341, 0.096170, 0.198646, 0.487865, 1.242850", \
         "0.056716, 0.067370, 0.082276, 0.113660, 0.208588, 0.493018, 1.244420");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.019426, 0.022184, 0.034175, 0.062470, 0.139321, 0.346551, 0.882266", \
         "0.023246, 0.022426, 0.033958, 0.062008, 0.138003, 0.347052, 0.882220", \
         "0.018886, 0.021422, 0.033199, 0.060657, 0.138528, 0.345903, 0.882707", \
         "0.024520, 0.028271, 0.037071, 0.062243, 0.139000, 0.347100, 0.882586", \
         "0.045898, 0.054880, 0.057519, 0.073561, 0.142147, 0.346321, 0.882706", \
         "0.059155, 0.054747, 0.058599, 0.084279, 0.148980, 0.348192, 0.883036", \
         "0.061659, 0.058450, 0.075410, 0.101232, 0.161405, 0.351102, 0.884444");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.022123, 0.027244, 0.041668, 0.075662, 0.167301, 0.400403, 1.000337", \
         "0.021209, 0.026878, 0.041194, 0.075563, 0.166563, 0.400050, 1.000211", \
         "0.021066, 0.026788, 0.041181, 0.074930, 0.165771, 0.399274, 0.999491", \
         "0.021086, 0.028177, 0.040823, 0.069800, 0.160223, 0.393701, 0.993803", \
         "0.019421, 0.027034, 0.040908, 0.071929, 0.161802, 0.395120, 0.995351", \
         "0.026261, 0.032546, 0.045225, 0.078332, 0.170064, 0.402291, 1.004027", \
         "0.046213, 0.048365, 0.061278, 0.095204, 0.185357, 0.418010, 1.016375");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.028585, 0.021838, 0.010451, -0.023500, -0.113148, -0.346293, -0.946397", \
         "0.025844, 0.021321, 0.009425, -0.025237, -0.114506, -0.346349, -0.946458", \
         "0.026300, 0.021957, 0.008899, -0.025669, -0.114850, -0.346886, -0.946878", \
         "0.028051, 0.022642, 0.009357, -0.024577, -0.114506, -0.346544, -0.946297", \
         "0.026632, 0.021861, 0.009121, -0.024672, -0.113613, -0.345445, -0.945016", \
         "0.033502, 0.028277, 0.014903, -0.018962, -0.108039, -0.339983, -0.939239", \
         "0.052605, 0.046374, 0.032007, -0.003182, -0.092983, -0.325211, -0.923004");
        }
      }
    }
  }
  cell ("urow272__conb_1") {
    area : 6.256000;
    cell_leakage_power : 0.058193;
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
  cell ("urow272__decap_8") {
    area : 10.009600;
    is_decap_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.040697;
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
  cell ("urow272__fill_1") {
    area : 1.251200;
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
  cell ("urow272__fill_2") {
    area : 2.502400;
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
  cell ("urow272__inv_1") {
    area : 3.753600;
    cell_leakage_power : 0.277977;
    leakage_power () {
      value : 0.032106;
      when : "!A";
    }
    leakage_power () {
      value : 0.523849;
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
      capacitance : 0.002446;
      rise_capacitance : 0.002404;
      fall_capacitance : 0.002489;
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
          values("0.017587, 0.023239, 0.035929, 0.066381, 0.142694, 0.339995, 0.849323", \
         "0.022700, 0.027167, 0.039596, 0.070354, 0.146898, 0.344370, 0.853998", \
         "0.030235, 0.037521, 0.050728, 0.080758, 0.157974, 0.355592, 0.865396", \
         "0.046116, 0.053269, 0.074839, 0.108512, 0.184726, 0.382362, 0.892063", \
         "0.070059, 0.084425, 0.111922, 0.163211, 0.250994, 0.447105, 0.955939", \
         "0.119865, 0.137616, 0.173610, 0.246801, 0.378621, 0.598810, 1.104480", \
         "0.218051, 0.239928, 0.288386, 0.386067, 0.573781, 0.903015, 1.452680");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.011293, 0.013598, 0.019620, 0.034482, 0.072447, 0.170636, 0.422958", \
         "0.013947, 0.016919, 0.023209, 0.038157, 0.076189, 0.174130, 0.426703", \
         "0.013761, 0.022757, 0.031063, 0.048023, 0.085742, 0.183925, 0.436566", \
         "0.010992, 0.025748, 0.038439, 0.062491, 0.108585, 0.206564, 0.458874", \
         "0.010142, 0.018185, 0.042728, 0.080361, 0.148146, 0.260105, 0.512198", \
         "-0.013846, -0.000854, 0.030716, 0.087887, 0.188405, 0.356394, 0.635391", \
         "-0.090291, -0.069094, -0.024850, 0.057864, 0.205589, 0.457336, 0.871879");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.016441, 0.024222, 0.041761, 0.083732, 0.196802, 0.490245, 1.245930", \
         "0.019058, 0.022475, 0.041707, 0.084127, 0.196562, 0.490212, 1.245960", \
         "0.036815, 0.031471, 0.047068, 0.083710, 0.196472, 0.490223, 1.245760", \
         "0.051356, 0.055541, 0.067207, 0.094698, 0.196766, 0.489672, 1.245940", \
         "0.069934, 0.079756, 0.101287, 0.131036, 0.215805, 0.490337, 1.245910", \
         "0.099861, 0.106944, 0.139907, 0.197513, 0.300039, 0.526779, 1.245840", \
         "0.162883, 0.178103, 0.216137, 0.299147, 0.459169, 0.714763, 1.312910");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.007342, 0.010127, 0.017703, 0.037084, 0.087571, 0.217120, 0.548917", \
         "0.010934, 0.013490, 0.019586, 0.036806, 0.087874, 0.218108, 0.548288", \
         "0.025590, 0.024312, 0.028046, 0.040827, 0.088307, 0.218124, 0.548713", \
         "0.051106, 0.046671, 0.047505, 0.063335, 0.098545, 0.216460, 0.548847", \
         "0.052686, 0.056870, 0.070532, 0.093332, 0.138700, 0.233460, 0.548397", \
         "0.082694, 0.095047, 0.109517, 0.146471, 0.208578, 0.320722, 0.578503", \
         "0.146648, 0.163348, 0.188371, 0.238896, 0.332340, 0.495045, 0.772070");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.007537, 0.009274, 0.013062, 0.021917, 0.044459, 0.102679, 0.252304", \
         "0.007855, 0.009025, 0.012530, 0.021227, 0.043953, 0.102319, 0.252425", \
         "0.007319, 0.008735, 0.012218, 0.021112, 0.043817, 0.102114, 0.252286", \
         "0.008217, 0.009233, 0.012352, 0.021246, 0.043749, 0.102092, 0.252212", \
         "0.009753, 0.010857, 0.013743, 0.021936, 0.043906, 0.101887, 0.251856", \
         "0.013553, 0.014585, 0.017317, 0.025140, 0.046294, 0.103340, 0.252489", \
         "0.023840, 0.024495, 0.026665, 0.033428, 0.053540, 0.108698, 0.254640");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("-0.001485, -0.002737, -0.006075, -0.014821, -0.037215, -0.095403, -0.245442", \
         "-0.001758, -0.002915, -0.006228, -0.014857, -0.037277, -0.095387, -0.245377", \
         "-0.002183, -0.003228, -0.006498, -0.015050, -0.037390, -0.095464, -0.245430", \
         "-0.001877, -0.003192, -0.006574, -0.015086, -0.037474, -0.095526, -0.245494", \
         "-0.000237, -0.002161, -0.005892, -0.014939, -0.037479, -0.095540, -0.245495", \
         "0.003414, 0.001743, -0.002667, -0.012863, -0.036481, -0.095107, -0.245299", \
         "0.013698, 0.011543, 0.006421, -0.005319, -0.031613, -0.092619, -0.244059");
        }
      }
    }
  }
  cell ("urow272__inv_4") {
    area : 7.507200;
    cell_leakage_power : 1.097328;
    leakage_power () {
      value : 0.108979;
      when : "!A";
    }
    leakage_power () {
      value : 2.085678;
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
      capacitance : 0.009344;
      rise_capacitance : 0.009249;
      fall_capacitance : 0.009439;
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
          values("0.015347, 0.020954, 0.033598, 0.064314, 0.140541, 0.337823, 0.847165", \
         "0.020456, 0.025035, 0.037130, 0.068261, 0.144823, 0.342217, 0.851802", \
         "0.024079, 0.034844, 0.048589, 0.078642, 0.155729, 0.353403, 0.863221", \
         "0.042097, 0.049719, 0.070927, 0.106339, 0.182471, 0.380129, 0.889874", \
         "0.063434, 0.077249, 0.107642, 0.160125, 0.248840, 0.444952, 0.953774", \
         "0.110440, 0.129397, 0.166999, 0.242187, 0.375389, 0.596657, 1.102310", \
         "0.205672, 0.229731, 0.280181, 0.379756, 0.569196, 0.899990, 1.450520");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.010126, 0.012466, 0.018519, 0.033372, 0.071324, 0.169526, 0.421846", \
         "0.012755, 0.015338, 0.022088, 0.037027, 0.075040, 0.173020, 0.425579", \
         "0.012472, 0.021056, 0.029912, 0.046912, 0.084588, 0.182776, 0.435459", \
         "0.005710, 0.022437, 0.036800, 0.060577, 0.107468, 0.205463, 0.457764", \
         "0.006334, 0.013749, 0.038691, 0.077584, 0.146594, 0.258994, 0.511072", \
         "-0.023582, -0.007205, 0.024616, 0.084379, 0.186032, 0.354828, 0.634275", \
         "-0.102024, -0.079205, -0.033111, 0.052348, 0.201909, 0.454941, 0.870364");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.013486, 0.020427, 0.037894, 0.079925, 0.193524, 0.486982, 1.242670", \
         "0.015536, 0.021170, 0.037914, 0.080645, 0.193575, 0.487023, 1.242720", \
         "0.035932, 0.029740, 0.043597, 0.080849, 0.193461, 0.486905, 1.242630", \
         "0.055602, 0.051351, 0.065194, 0.093060, 0.193817, 0.486677, 1.242740", \
         "0.061320, 0.075789, 0.096865, 0.129036, 0.213152, 0.487197, 1.242630", \
         "0.095801, 0.102179, 0.133871, 0.193859, 0.297417, 0.524129, 1.242510", \
         "0.149189, 0.171117, 0.209123, 0.293979, 0.455342, 0.712543, 1.310180");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.006284, 0.008989, 0.016447, 0.035394, 0.086026, 0.215876, 0.547503", \
         "0.011048, 0.012517, 0.017885, 0.035716, 0.086727, 0.216612, 0.546955", \
         "0.024132, 0.025506, 0.028715, 0.039811, 0.087138, 0.216643, 0.547342", \
         "0.040373, 0.047893, 0.049067, 0.062386, 0.097696, 0.214842, 0.547454", \
         "0.056529, 0.050629, 0.069471, 0.092866, 0.137809, 0.232179, 0.547060", \
         "0.080428, 0.086222, 0.108087, 0.144317, 0.207423, 0.319726, 0.577182", \
         "0.142059, 0.157706, 0.185431, 0.236564, 0.330363, 0.493587, 0.771146");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.026938, 0.034123, 0.049146, 0.084708, 0.174911, 0.407789, 1.006343", \
         "0.027750, 0.033092, 0.047081, 0.082032, 0.172947, 0.406355, 1.006811", \
         "0.026252, 0.032022, 0.045843, 0.081521, 0.172389, 0.405608, 1.006307", \
         "0.030538, 0.034449, 0.046566, 0.082112, 0.172123, 0.405489, 1.005983", \
         "0.036649, 0.041186, 0.052397, 0.084989, 0.172787, 0.404675, 1.004561", \
         "0.052563, 0.056249, 0.066845, 0.097911, 0.182406, 0.410511, 1.007117", \
         "0.093798, 0.096308, 0.104639, 0.131275, 0.211472, 0.432012, 1.015811");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("-0.008684, -0.013640, -0.026761, -0.061704, -0.151230, -0.383998, -0.984169", \
         "-0.009824, -0.014280, -0.027417, -0.061846, -0.151490, -0.383918, -0.983876", \
         "-0.011299, -0.015464, -0.028515, -0.062626, -0.151946, -0.384225, -0.984084", \
         "-0.009672, -0.015123, -0.028729, -0.062777, -0.152257, -0.384449, -0.984316", \
         "-0.003693, -0.010473, -0.025685, -0.062109, -0.152288, -0.384519, -0.984338", \
         "0.012715, 0.005624, -0.012357, -0.053528, -0.148235, -0.382788, -0.983555", \
         "0.054389, 0.045490, 0.024504, -0.022909, -0.128536, -0.372782, -0.978585");
        }
      }
    }
  }
  cell ("urow272__tap_1") {
    area : 1.251200;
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
