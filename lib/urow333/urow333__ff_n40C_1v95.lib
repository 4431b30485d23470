library ("urow333__ff_n40C_1v95") {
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
  nom_temperature : -40;
  nom_voltage : 1.95;
  operating_conditions ("ff_n40C_1v95") {
    process : 1.0;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : "ff_n40C_1v95";
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  voltage_map (VPWR, 1.95);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.246706;
    leakage_power () {
      value : 0.342615;
      when : "!A";
    }
    leakage_power () {
      value : 0.150798;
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
      capacitance : 0.002383;
      rise_capacitance : 0.002329;
      fall_capacitance : 0.002437;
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
          values("0.037335, 0.041178, 0.050162, 0.071863, 0.127198, 0.268410, 0.631526", \
         "0.041253, 0.044681, 0.053660, 0.075007, 0.130356, 0.271610, 0.634821", \
         "0.048942, 0.052245, 0.060343, 0.082117, 0.136970, 0.277752, 0.641371", \
         "0.052247, 0.060872, 0.068429, 0.096221, 0.150238, 0.291054, 0.654331", \
         "0.064471, 0.065022, 0.075488, 0.099801, 0.154227, 0.292981, 0.655296", \
         "0.028736, 0.038574, 0.050364, 0.078376, 0.134263, 0.274029, 0.636714", \
         "-0.053701, -0.048826, -0.032732, -0.001407, 0.058423, 0.199869, 0.562963");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.054510, 0.058642, 0.065092, 0.079055, 0.105875, 0.157362, 0.280644", \
         "0.059074, 0.062484, 0.069561, 0.082471, 0.109245, 0.160771, 0.284253", \
         "0.068768, 0.072993, 0.080120, 0.094977, 0.119735, 0.171633, 0.295514", \
         "0.094582, 0.100167, 0.107540, 0.121099, 0.146204, 0.197725, 0.320551", \
         "0.142098, 0.146949, 0.154459, 0.168133, 0.200776, 0.253764, 0.377637", \
         "0.219678, 0.226569, 0.238675, 0.255463, 0.290809, 0.349155, 0.474344", \
         "0.388146, 0.391409, 0.404910, 0.427451, 0.465255, 0.532839, 0.662113");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.015791, 0.018431, 0.029681, 0.058665, 0.138454, 0.345449, 0.878943", \
         "0.014441, 0.018093, 0.029825, 0.058141, 0.138837, 0.345081, 0.878973", \
         "0.016888, 0.019336, 0.030450, 0.058540, 0.138038, 0.346000, 0.879098", \
         "0.033268, 0.031611, 0.041135, 0.066403, 0.139765, 0.346101, 0.878985", \
         "0.039694, 0.042353, 0.045911, 0.071560, 0.139532, 0.345538, 0.878660", \
         "0.055609, 0.058645, 0.055580, 0.081457, 0.148644, 0.346651, 0.879379", \
         "0.051232, 0.052908, 0.073658, 0.098002, 0.158646, 0.354351, 0.882277");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.017617, 0.018443, 0.023121, 0.036061, 0.059580, 0.114941, 0.270302", \
         "0.019517, 0.016782, 0.022447, 0.034302, 0.057006, 0.114775, 0.270124", \
         "0.015716, 0.016536, 0.021878, 0.033695, 0.058523, 0.113727, 0.270007", \
         "0.023126, 0.024737, 0.027559, 0.034171, 0.057852, 0.116542, 0.270171", \
         "0.053026, 0.049689, 0.045143, 0.048267, 0.071304, 0.117129, 0.270717", \
         "0.050216, 0.053871, 0.050765, 0.056270, 0.077517, 0.127688, 0.272500", \
         "0.054472, 0.048968, 0.052710, 0.067805, 0.093371, 0.144494, 0.279855");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.018645, 0.021696, 0.030465, 0.050693, 0.104540, 0.241523, 0.594824", \
         "0.018710, 0.021125, 0.030183, 0.050716, 0.104191, 0.241825, 0.594647", \
         "0.021527, 0.022360, 0.030401, 0.049939, 0.103675, 0.241706, 0.594580", \
         "0.019298, 0.022072, 0.030038, 0.045492, 0.098257, 0.235472, 0.588414", \
         "0.029524, 0.028433, 0.035268, 0.055492, 0.106936, 0.243317, 0.595947", \
         "0.029352, 0.032014, 0.040130, 0.061407, 0.116195, 0.249077, 0.601647", \
         "0.056082, 0.057661, 0.066300, 0.080775, 0.134279, 0.268031, 0.619174");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.026538, 0.023222, 0.015236, -0.006082, -0.058046, -0.194223, -0.546400", \
         "0.026136, 0.022417, 0.013918, -0.006237, -0.058717, -0.195584, -0.547096", \
         "0.025002, 0.021637, 0.012931, -0.006432, -0.058699, -0.195017, -0.546993", \
         "0.028827, 0.024293, 0.016297, -0.005098, -0.057893, -0.193810, -0.545855", \
         "0.030529, 0.027092, 0.018276, -0.002520, -0.055200, -0.191577, -0.543585", \
         "0.042260, 0.037787, 0.027840, 0.005427, -0.047880, -0.184604, -0.536750", \
         "0.065383, 0.062056, 0.050108, 0.026394, -0.029350, -0.166731, -0.519240");
        }
      }
    }
  }
  cell ("urow333__buf_8") {
    area : 22.377600;
    cell_leakage_power : 1.004202;
    leakage_power () {
      value : 1.321671;
      when : "!A";
    }
    leakage_power () {
      value : 0.686733;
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
      capacitance : 0.009774;
      rise_capacitance : 0.009557;
      fall_capacitance : 0.009990;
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
          values("0.034298, 0.036960, 0.045647, 0.067780, 0.123098, 0.264448, 0.627416", \
         "0.036990, 0.040984, 0.049142, 0.071021, 0.126234, 0.267373, 0.630471", \
         "0.045506, 0.048225, 0.055466, 0.078628, 0.133515, 0.273516, 0.636473", \
         "0.050427, 0.054328, 0.063607, 0.092403, 0.145949, 0.286433, 0.649380", \
         "0.043238, 0.054682, 0.058693, 0.086200, 0.140410, 0.280899, 0.643733", \
         "0.015268, 0.022454, 0.039143, 0.063868, 0.118983, 0.258563, 0.620714", \
         "-0.079675, -0.069882, -0.055880, -0.025793, 0.034702, 0.176367, 0.540433");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.050672, 0.053510, 0.060022, 0.074413, 0.098110, 0.149160, 0.272608", \
         "0.053482, 0.057282, 0.064450, 0.077311, 0.101948, 0.152907, 0.275968", \
         "0.063835, 0.068551, 0.075162, 0.088421, 0.113076, 0.163467, 0.286728", \
         "0.089153, 0.092185, 0.102003, 0.115231, 0.139183, 0.189232, 0.311675", \
         "0.125734, 0.132290, 0.146354, 0.161104, 0.190276, 0.242730, 0.366048", \
         "0.209058, 0.212239, 0.223589, 0.244119, 0.275325, 0.333371, 0.457781", \
         "0.367895, 0.376124, 0.385629, 0.406298, 0.446634, 0.513578, 0.642584");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.013408, 0.016333, 0.028128, 0.058372, 0.138806, 0.345633, 0.878809", \
         "0.013833, 0.017481, 0.028317, 0.058681, 0.138123, 0.344799, 0.879038", \
         "0.016048, 0.019834, 0.029439, 0.058948, 0.138366, 0.345955, 0.879075", \
         "0.032201, 0.036716, 0.042462, 0.067951, 0.139335, 0.345960, 0.879061", \
         "0.060603, 0.044079, 0.050956, 0.072150, 0.141821, 0.346059, 0.878992", \
         "0.044780, 0.055222, 0.055527, 0.081752, 0.148532, 0.346761, 0.879063", \
         "0.063096, 0.065532, 0.068561, 0.091587, 0.159095, 0.354197, 0.883015");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.013525, 0.016923, 0.021052, 0.034756, 0.058459, 0.112581, 0.269693", \
         "0.017787, 0.016541, 0.021298, 0.033209, 0.055988, 0.114379, 0.269641", \
         "0.015094, 0.015824, 0.019654, 0.033166, 0.056182, 0.113446, 0.268433", \
         "0.021121, 0.023668, 0.028140, 0.035170, 0.053609, 0.114606, 0.269742", \
         "0.047168, 0.050942, 0.053118, 0.049787, 0.071735, 0.116321, 0.268815", \
         "0.036336, 0.040077, 0.052570, 0.058895, 0.077068, 0.126792, 0.271870", \
         "0.060387, 0.054302, 0.061108, 0.068771, 0.096497, 0.140722, 0.279574");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.071532, 0.087037, 0.119705, 0.202303, 0.415596, 0.967849, 2.377413", \
         "0.072593, 0.083500, 0.119233, 0.199577, 0.414582, 0.965228, 2.376204", \
         "0.090014, 0.088069, 0.117081, 0.198018, 0.412205, 0.963904, 2.375833", \
         "0.081593, 0.086501, 0.118553, 0.190244, 0.399173, 0.946064, 2.356470", \
         "0.103495, 0.101603, 0.125794, 0.208948, 0.420260, 0.967838, 2.380357", \
         "0.130514, 0.141826, 0.171073, 0.268651, 0.475798, 1.001859, 2.410563", \
         "0.241771, 0.253346, 0.286328, 0.350715, 0.559336, 1.096165, 2.501277");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.103393, 0.086624, 0.061193, -0.024643, -0.232564, -0.777642, -2.186590", \
         "0.102263, 0.086240, 0.053539, -0.026103, -0.235158, -0.784689, -2.189486", \
         "0.100285, 0.084448, 0.054439, -0.026239, -0.235682, -0.780564, -2.187639", \
         "0.117601, 0.099907, 0.066900, -0.019217, -0.230934, -0.774987, -2.183014", \
         "0.119299, 0.104522, 0.069850, -0.012866, -0.222164, -0.766071, -2.172971", \
         "0.176289, 0.158709, 0.117529, 0.028908, -0.186590, -0.732124, -2.140403", \
         "0.282258, 0.266109, 0.221255, 0.124853, -0.096827, -0.646614, -2.055710");
        }
      }
    }
  }
  cell ("urow333__clkbuf_4") {
    area : 14.385600;
    cell_leakage_power : 0.550356;
    leakage_power () {
      value : 0.677625;
      when : "!A";
    }
    leakage_power () {
      value : 0.423088;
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
      capacitance : 0.005540;
      rise_capacitance : 0.005414;
      fall_capacitance : 0.005667;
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
          values("0.033717, 0.036385, 0.045227, 0.067279, 0.122169, 0.263191, 0.625982", \
         "0.036191, 0.040356, 0.048595, 0.070281, 0.125201, 0.266073, 0.629009", \
         "0.044391, 0.047499, 0.054898, 0.078059, 0.132710, 0.272350, 0.635137", \
         "0.049708, 0.053416, 0.063184, 0.092085, 0.145470, 0.285732, 0.648468", \
         "0.045426, 0.056882, 0.060390, 0.088694, 0.143235, 0.283228, 0.645737", \
         "0.018255, 0.028350, 0.044241, 0.071304, 0.128103, 0.268653, 0.631163", \
         "-0.052419, -0.046682, -0.027945, 0.003120, 0.064856, 0.209287, 0.573993");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.041295, 0.045777, 0.053788, 0.068302, 0.098840, 0.172741, 0.363042", \
         "0.047445, 0.049177, 0.056896, 0.072178, 0.102545, 0.176353, 0.367035", \
         "0.055178, 0.059204, 0.066506, 0.081689, 0.113829, 0.186954, 0.377588", \
         "0.073790, 0.079250, 0.086250, 0.108513, 0.139519, 0.214285, 0.404922", \
         "0.116273, 0.117583, 0.124589, 0.150332, 0.181330, 0.256339, 0.446648", \
         "0.176212, 0.186994, 0.199197, 0.216534, 0.256824, 0.333580, 0.524232", \
         "0.309467, 0.318070, 0.335391, 0.358562, 0.406316, 0.491200, 0.682392");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.012928, 0.015931, 0.026756, 0.057483, 0.137850, 0.344666, 0.877696", \
         "0.013244, 0.016589, 0.026900, 0.057805, 0.137014, 0.343907, 0.878008", \
         "0.016278, 0.018715, 0.028330, 0.058088, 0.137438, 0.344871, 0.878007", \
         "0.031502, 0.036841, 0.041974, 0.067284, 0.138253, 0.344842, 0.878018", \
         "0.060680, 0.041050, 0.048076, 0.072218, 0.140449, 0.345025, 0.877913", \
         "0.049528, 0.057690, 0.055487, 0.080162, 0.149034, 0.346270, 0.878262", \
         "0.046577, 0.054784, 0.073826, 0.098149, 0.161129, 0.356662, 0.882386");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.017708, 0.018745, 0.024605, 0.037377, 0.068870, 0.163540, 0.410642", \
         "0.015901, 0.016760, 0.020622, 0.035234, 0.068124, 0.163698, 0.410342", \
         "0.014077, 0.014305, 0.020928, 0.035480, 0.070447, 0.163456, 0.410717", \
         "0.047015, 0.044396, 0.035053, 0.043174, 0.070423, 0.164970, 0.409978", \
         "0.032962, 0.034397, 0.047163, 0.062500, 0.079832, 0.166868, 0.410173", \
         "0.058327, 0.059671, 0.054565, 0.061536, 0.090751, 0.169531, 0.411770", \
         "0.055846, 0.058381, 0.065028, 0.077165, 0.107538, 0.180116, 0.414059");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.030694, 0.038085, 0.054945, 0.095636, 0.201772, 0.476280, 1.181442", \
         "0.030816, 0.036169, 0.054069, 0.094391, 0.200928, 0.475537, 1.180682", \
         "0.038145, 0.038241, 0.052955, 0.093352, 0.199970, 0.475041, 1.180448", \
         "0.034636, 0.037294, 0.053451, 0.088870, 0.193015, 0.465991, 1.170776", \
         "0.046664, 0.047882, 0.058521, 0.099948, 0.205269, 0.478818, 1.184387", \
         "0.058786, 0.064550, 0.080047, 0.125993, 0.233518, 0.498242, 1.202912", \
         "0.124706, 0.127905, 0.145238, 0.174860, 0.281915, 0.549849, 1.252617");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.045165, 0.037158, 0.024861, -0.018036, -0.120090, -0.393379, -1.097552", \
         "0.041626, 0.036906, 0.021303, -0.018201, -0.122576, -0.396969, -1.099258", \
         "0.042505, 0.038896, 0.021501, -0.017089, -0.122719, -0.395486, -1.099328", \
         "0.048091, 0.041242, 0.027166, -0.011247, -0.118050, -0.391627, -1.095882", \
         "0.055335, 0.049223, 0.033118, -0.007840, -0.113022, -0.385405, -1.089424", \
         "0.076710, 0.069190, 0.051539, 0.009058, -0.095107, -0.366853, -1.070496", \
         "0.143609, 0.129736, 0.110443, 0.063807, -0.043794, -0.316715, -1.020640");
        }
      }
    }
  }
  cell ("urow333__conb_1") {
    area : 7.992000;
    cell_leakage_power : 0.067757;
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
    cell_leakage_power : 0.047236;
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
    cell_leakage_power : 0.003802;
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
    cell_leakage_power : 0.003802;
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
    cell_leakage_power : 0.096303;
    leakage_power () {
      value : 0.034711;
      when : "!A";
    }
    leakage_power () {
      value : 0.157896;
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
      capacitance : 0.003335;
      rise_capacitance : 0.003260;
      fall_capacitance : 0.003409;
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
          values("0.015451, 0.018962, 0.027531, 0.050447, 0.104486, 0.245642, 0.608425", \
         "0.019996, 0.023142, 0.031574, 0.053763, 0.108606, 0.250005, 0.612808", \
         "0.023990, 0.032365, 0.042523, 0.064195, 0.119246, 0.260183, 0.623072", \
         "0.044963, 0.049337, 0.062840, 0.092175, 0.145727, 0.285056, 0.647546", \
         "0.073753, 0.083160, 0.102712, 0.138650, 0.207911, 0.346805, 0.706726", \
         "0.142102, 0.151041, 0.173280, 0.220700, 0.316575, 0.492823, 0.848918", \
         "0.286358, 0.298327, 0.327227, 0.387141, 0.508773, 0.751104, 1.188050");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.007406, 0.008798, 0.011720, 0.019089, 0.037654, 0.085571, 0.209219", \
         "0.008333, 0.010256, 0.014037, 0.022419, 0.041045, 0.089055, 0.212608", \
         "0.011510, 0.008084, 0.016869, 0.028608, 0.049429, 0.097203, 0.220717", \
         "-0.000842, -0.000341, 0.011514, 0.033672, 0.061264, 0.116419, 0.239798", \
         "-0.024608, -0.016649, -0.000467, 0.022536, 0.070141, 0.150409, 0.285423", \
         "-0.078752, -0.068372, -0.050065, -0.011451, 0.056027, 0.174096, 0.370696", \
         "-0.216582, -0.205186, -0.178226, -0.124281, -0.025509, 0.145548, 0.435949");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.013709, 0.017243, 0.030743, 0.061527, 0.140180, 0.347093, 0.880981", \
         "0.016312, 0.020259, 0.029475, 0.060601, 0.140167, 0.347301, 0.881102", \
         "0.036022, 0.029653, 0.037211, 0.064020, 0.140407, 0.347332, 0.880721", \
         "0.048981, 0.048322, 0.061032, 0.078515, 0.144421, 0.347644, 0.881136", \
         "0.064763, 0.071784, 0.080225, 0.109651, 0.171063, 0.351475, 0.880584", \
         "0.087556, 0.100709, 0.115304, 0.154616, 0.242468, 0.408079, 0.887096", \
         "0.168224, 0.175989, 0.191310, 0.240701, 0.354103, 0.579228, 1.004420");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.005221, 0.006430, 0.009959, 0.019097, 0.043672, 0.109318, 0.268079", \
         "0.015226, 0.010705, 0.013122, 0.020608, 0.043102, 0.108006, 0.267161", \
         "0.026059, 0.023281, 0.030299, 0.033545, 0.048440, 0.107141, 0.266822", \
         "0.034211, 0.034343, 0.049873, 0.062370, 0.068006, 0.115927, 0.267880", \
         "0.059561, 0.062052, 0.066503, 0.078449, 0.107588, 0.157362, 0.281771", \
         "0.085288, 0.085511, 0.100925, 0.122357, 0.160918, 0.236058, 0.368866", \
         "0.163048, 0.167221, 0.180320, 0.212122, 0.270618, 0.376185, 0.566659");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.011531, 0.013021, 0.017600, 0.027425, 0.054926, 0.123144, 0.299366", \
         "0.011093, 0.012599, 0.016405, 0.027293, 0.054134, 0.122302, 0.298859", \
         "0.010813, 0.012571, 0.016442, 0.027099, 0.053716, 0.122066, 0.298666", \
         "0.014653, 0.015648, 0.018677, 0.029049, 0.054556, 0.122427, 0.298619", \
         "0.019141, 0.020276, 0.023283, 0.032160, 0.056843, 0.123579, 0.298732", \
         "0.031402, 0.032105, 0.034544, 0.042514, 0.066176, 0.130777, 0.303277", \
         "0.062268, 0.062662, 0.064148, 0.069782, 0.090369, 0.151864, 0.319178");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("-0.002396, -0.003674, -0.007593, -0.017924, -0.044143, -0.112583, -0.288421", \
         "-0.002876, -0.004122, -0.007921, -0.017985, -0.044242, -0.112414, -0.288410", \
         "-0.002385, -0.003852, -0.007867, -0.018032, -0.044327, -0.112495, -0.288466", \
         "-0.000898, -0.002581, -0.007064, -0.017362, -0.044247, -0.112540, -0.288527", \
         "0.002885, 0.001637, -0.003561, -0.015610, -0.043404, -0.112141, -0.288359", \
         "0.016957, 0.014425, 0.008306, -0.005579, -0.037353, -0.109529, -0.287156", \
         "0.047920, 0.045155, 0.038228, 0.021985, -0.014466, -0.095954, -0.281219");
        }
      }
    }
  }
  cell ("urow333__inv_4") {
    area : 9.590400;
    cell_leakage_power : 0.368103;
    leakage_power () {
      value : 0.116030;
      when : "!A";
    }
    leakage_power () {
      value : 0.620176;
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
      capacitance : 0.012947;
      rise_capacitance : 0.012636;
      fall_capacitance : 0.013259;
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
          values("0.013539, 0.016773, 0.025750, 0.048574, 0.102761, 0.243871, 0.606597", \
         "0.017560, 0.021272, 0.029793, 0.051920, 0.106692, 0.248194, 0.610987", \
         "0.019670, 0.030244, 0.040135, 0.062452, 0.117501, 0.258374, 0.621273", \
         "0.042204, 0.046811, 0.059559, 0.090241, 0.143918, 0.283199, 0.645727", \
         "0.068557, 0.077699, 0.099404, 0.135577, 0.205966, 0.345045, 0.704934", \
         "0.136385, 0.145952, 0.168446, 0.216929, 0.313726, 0.490908, 0.847130", \
         "0.278980, 0.291527, 0.321184, 0.382555, 0.505091, 0.748385, 1.186220");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.006578, 0.008060, 0.011050, 0.018448, 0.037025, 0.084947, 0.208592", \
         "0.005525, 0.009670, 0.013322, 0.021784, 0.040400, 0.088419, 0.211967", \
         "0.011057, 0.005995, 0.014750, 0.027904, 0.048796, 0.096578, 0.220074", \
         "-0.001525, -0.002275, 0.008658, 0.032332, 0.060265, 0.115777, 0.239163", \
         "-0.029079, -0.021345, -0.002952, 0.020446, 0.068761, 0.149576, 0.284790", \
         "-0.084873, -0.074445, -0.053780, -0.014133, 0.054087, 0.172738, 0.369845", \
         "-0.223880, -0.211701, -0.184045, -0.128598, -0.028507, 0.143676, 0.434729");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.010546, 0.015180, 0.028913, 0.059278, 0.137560, 0.344467, 0.878263", \
         "0.014984, 0.018494, 0.028037, 0.058532, 0.137584, 0.344741, 0.878422", \
         "0.034256, 0.030618, 0.035476, 0.061623, 0.137693, 0.344792, 0.878177", \
         "0.052553, 0.046790, 0.059231, 0.077146, 0.141934, 0.344999, 0.878474", \
         "0.055679, 0.068473, 0.078468, 0.108231, 0.169036, 0.349123, 0.878024", \
         "0.084452, 0.093114, 0.112852, 0.151149, 0.239507, 0.405680, 0.884610", \
         "0.165422, 0.171043, 0.187176, 0.236874, 0.350552, 0.576790, 1.002200");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.004527, 0.005578, 0.009158, 0.018348, 0.042737, 0.108353, 0.267318", \
         "0.014825, 0.010396, 0.012664, 0.019662, 0.041824, 0.107413, 0.266220", \
         "0.025885, 0.020465, 0.029910, 0.033595, 0.047637, 0.105973, 0.266105", \
         "0.033709, 0.032079, 0.048633, 0.062504, 0.067513, 0.114845, 0.266998", \
         "0.051104, 0.060087, 0.066664, 0.078033, 0.107076, 0.156935, 0.281021", \
         "0.086365, 0.084315, 0.097243, 0.119795, 0.159984, 0.235243, 0.368362", \
         "0.160769, 0.164942, 0.178630, 0.210091, 0.269177, 0.375019, 0.565855");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.041605, 0.047501, 0.065793, 0.105494, 0.215492, 0.488369, 1.193263", \
         "0.040315, 0.046012, 0.061375, 0.104906, 0.212354, 0.485194, 1.191293", \
         "0.038961, 0.045998, 0.061719, 0.104194, 0.210736, 0.484143, 1.190552", \
         "0.055705, 0.059416, 0.070747, 0.112251, 0.214174, 0.485588, 1.190357", \
         "0.073789, 0.078270, 0.089866, 0.124840, 0.223424, 0.490241, 1.190825", \
         "0.123696, 0.126134, 0.135188, 0.166553, 0.260878, 0.519107, 1.209019", \
         "0.247776, 0.249081, 0.254531, 0.276283, 0.357869, 0.603593, 1.272706");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("-0.013041, -0.018207, -0.033519, -0.074835, -0.179619, -0.453349, -1.156730", \
         "-0.015155, -0.019798, -0.034942, -0.075060, -0.180024, -0.452678, -1.156674", \
         "-0.012291, -0.018329, -0.034545, -0.075211, -0.180346, -0.452943, -1.156876", \
         "-0.005883, -0.012546, -0.030862, -0.072911, -0.180085, -0.453134, -1.157100", \
         "0.010993, 0.005239, -0.016232, -0.064885, -0.176502, -0.451568, -1.156436", \
         "0.067269, 0.056833, 0.031881, -0.024266, -0.151904, -0.441061, -1.151613", \
         "0.191926, 0.180541, 0.152425, 0.086775, -0.059805, -0.386376, -1.127813");
        }
      }
    }
  }
  cell ("urow333__tap_1") {
    area : 1.598400;
    is_tap_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.003802;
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
