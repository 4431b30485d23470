library ("urow272__ss_100C_1v60") {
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1.0;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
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
    cell_leakage_power : 3.603947;
    leakage_power () {
      value : 5.700432;
      when : "!A";
    }
    leakage_power () {
      value : 1.507462;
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
      capacitance : 0.001734;
      rise_capacitance : 0.001705;
      fall_capacitance : 0.001764;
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
          values("0.083883, 0.090916, 0.109486, 0.150544, 0.248987, 0.502144, 1.153680", \
         "0.086385, 0.095542, 0.113791, 0.154429, 0.253393, 0.506266, 1.157850", \
         "0.097831, 0.106988, 0.125878, 0.164884, 0.263378, 0.516955, 1.168740", \
         "0.123610, 0.131675, 0.150649, 0.191018, 0.289613, 0.542689, 1.194280", \
         "0.170751, 0.181065, 0.202843, 0.244114, 0.343610, 0.596413, 1.248020", \
         "0.238005, 0.250002, 0.271659, 0.318544, 0.417937, 0.670377, 1.321960", \
         "0.314997, 0.333459, 0.362195, 0.416689, 0.520561, 0.773281, 1.425070");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.105617, 0.113296, 0.129220, 0.161160, 0.225414, 0.375136, 0.756477", \
         "0.109070, 0.117561, 0.133658, 0.165833, 0.230306, 0.379718, 0.760878", \
         "0.119958, 0.127466, 0.145006, 0.177710, 0.241889, 0.391462, 0.772784", \
         "0.149411, 0.157821, 0.174006, 0.205900, 0.269876, 0.419449, 0.800754", \
         "0.212448, 0.219342, 0.239047, 0.270450, 0.335152, 0.484760, 0.865858", \
         "0.305418, 0.314000, 0.336605, 0.375162, 0.445120, 0.597004, 0.977839", \
         "0.432606, 0.443144, 0.469867, 0.516050, 0.595888, 0.753813, 1.135660");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.032067, 0.037573, 0.055696, 0.108645, 0.249793, 0.623153, 1.585860", \
         "0.030363, 0.038217, 0.054907, 0.109785, 0.250063, 0.623178, 1.585870", \
         "0.030932, 0.038426, 0.057600, 0.110248, 0.250601, 0.622886, 1.585630", \
         "0.031233, 0.038681, 0.055672, 0.106876, 0.250795, 0.622924, 1.585700", \
         "0.051059, 0.062412, 0.063680, 0.113688, 0.251049, 0.622521, 1.585640", \
         "0.066805, 0.067850, 0.081699, 0.123011, 0.253929, 0.623506, 1.585840", \
         "0.075358, 0.081811, 0.102448, 0.142806, 0.263275, 0.625721, 1.586860");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.035435, 0.035228, 0.048719, 0.076605, 0.146231, 0.336311, 0.845319", \
         "0.033710, 0.034291, 0.047805, 0.075954, 0.147497, 0.336055, 0.845164", \
         "0.031888, 0.034330, 0.045768, 0.074949, 0.146122, 0.336396, 0.845347", \
         "0.028264, 0.031794, 0.044199, 0.074566, 0.145426, 0.336709, 0.845566", \
         "0.037913, 0.040395, 0.055467, 0.075564, 0.145239, 0.336309, 0.845499", \
         "0.045529, 0.057574, 0.066594, 0.091117, 0.157857, 0.339906, 0.845729", \
         "0.070481, 0.077444, 0.085508, 0.115270, 0.176475, 0.350562, 0.849192");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.010498, 0.012682, 0.018324, 0.031996, 0.068195, 0.160425, 0.396787", \
         "0.010496, 0.012631, 0.018266, 0.032075, 0.068155, 0.160379, 0.396724", \
         "0.010283, 0.012486, 0.017840, 0.031686, 0.067942, 0.160190, 0.396515", \
         "0.010130, 0.012238, 0.017702, 0.031466, 0.067621, 0.159918, 0.396145", \
         "0.010146, 0.012177, 0.017855, 0.031019, 0.067130, 0.159454, 0.395439", \
         "0.011389, 0.013506, 0.019166, 0.032114, 0.067679, 0.159867, 0.395023", \
         "0.012838, 0.014693, 0.020509, 0.033867, 0.069437, 0.161479, 0.392230");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.012493, 0.010445, 0.005146, -0.008206, -0.044058, -0.135834, -0.372370", \
         "0.011602, 0.010021, 0.004853, -0.008507, -0.044013, -0.135763, -0.372673", \
         "0.011401, 0.009804, 0.004769, -0.008803, -0.044176, -0.135907, -0.372818", \
         "0.011463, 0.009543, 0.004642, -0.009063, -0.044396, -0.136136, -0.372895", \
         "0.011847, 0.009791, 0.004546, -0.009065, -0.044363, -0.136035, -0.372478", \
         "0.012736, 0.010496, 0.004834, -0.008680, -0.044019, -0.135645, -0.371188", \
         "0.014911, 0.012654, 0.006780, -0.007109, -0.042627, -0.134311, -0.365456");
        }
      }
    }
  }
  cell ("urow272__buf_8") {
    area : 17.516800;
    cell_leakage_power : 15.804344;
    leakage_power () {
      value : 22.791520;
      when : "!A";
    }
    leakage_power () {
      value : 8.817168;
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
      capacitance : 0.007089;
      rise_capacitance : 0.006948;
      fall_capacitance : 0.007231;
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
          values("0.069323, 0.075611, 0.093326, 0.132599, 0.231218, 0.483832, 1.135430", \
         "0.071951, 0.080241, 0.097683, 0.136541, 0.235117, 0.488001, 1.139570", \
         "0.082637, 0.091615, 0.108832, 0.146551, 0.245418, 0.498628, 1.150390", \
         "0.108102, 0.115683, 0.133730, 0.172116, 0.270195, 0.523017, 1.174590", \
         "0.147841, 0.158080, 0.177159, 0.215662, 0.314191, 0.566901, 1.218540", \
         "0.198154, 0.207381, 0.230313, 0.274521, 0.372977, 0.625759, 1.277270", \
         "0.250721, 0.265890, 0.296085, 0.347674, 0.449681, 0.702541, 1.354340");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.090562, 0.095792, 0.110912, 0.142062, 0.202577, 0.351054, 0.732222", \
         "0.095542, 0.100303, 0.115479, 0.146579, 0.207156, 0.355785, 0.737004", \
         "0.102252, 0.110323, 0.126895, 0.158170, 0.219059, 0.367511, 0.748569", \
         "0.132714, 0.140479, 0.154680, 0.184733, 0.246066, 0.394498, 0.775548", \
         "0.188130, 0.199060, 0.213520, 0.245541, 0.307710, 0.456684, 0.837926", \
         "0.266400, 0.278836, 0.298268, 0.335460, 0.402802, 0.553452, 0.934313", \
         "0.378357, 0.389434, 0.413919, 0.456815, 0.534165, 0.689073, 1.070560");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.027611, 0.032062, 0.053981, 0.106485, 0.249819, 0.622394, 1.585480", \
         "0.027146, 0.033875, 0.053724, 0.105734, 0.250336, 0.622190, 1.585440", \
         "0.027808, 0.033906, 0.053493, 0.105579, 0.248878, 0.622784, 1.585530", \
         "0.032918, 0.035362, 0.055192, 0.107542, 0.248869, 0.622715, 1.585530", \
         "0.061467, 0.059288, 0.065627, 0.112464, 0.249381, 0.622733, 1.585520", \
         "0.062398, 0.062901, 0.079620, 0.120542, 0.253499, 0.623393, 1.585540", \
         "0.069832, 0.079531, 0.099660, 0.135168, 0.260969, 0.625644, 1.586470");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.026308, 0.031696, 0.043487, 0.071810, 0.140176, 0.334697, 0.844886", \
         "0.031479, 0.029710, 0.041912, 0.073298, 0.141694, 0.334982, 0.844913", \
         "0.031165, 0.030428, 0.041313, 0.073163, 0.139985, 0.334579, 0.844876", \
         "0.026369, 0.029051, 0.040137, 0.071263, 0.140918, 0.333862, 0.844612", \
         "0.055980, 0.052755, 0.050526, 0.076451, 0.144418, 0.335535, 0.844829", \
         "0.055864, 0.065131, 0.067509, 0.088304, 0.152261, 0.338782, 0.845185", \
         "0.069618, 0.071226, 0.081593, 0.112737, 0.171424, 0.345649, 0.847969");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.040806, 0.049518, 0.072415, 0.127410, 0.271510, 0.640636, 1.585895", \
         "0.040083, 0.049438, 0.072090, 0.127570, 0.271342, 0.640223, 1.585623", \
         "0.039718, 0.048846, 0.070859, 0.125676, 0.270206, 0.639242, 1.584583", \
         "0.040333, 0.048491, 0.070064, 0.124622, 0.268455, 0.637274, 1.582119", \
         "0.037358, 0.044966, 0.069737, 0.120566, 0.264561, 0.633785, 1.577911", \
         "0.045986, 0.056285, 0.069250, 0.128561, 0.273036, 0.641204, 1.582359", \
         "0.055350, 0.062420, 0.080029, 0.136959, 0.279134, 0.647630, 1.573127");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.047186, 0.040181, 0.020088, -0.033445, -0.177057, -0.544197, -1.490256", \
         "0.048797, 0.038977, 0.019061, -0.035021, -0.176441, -0.544086, -1.491926", \
         "0.045095, 0.037125, 0.018325, -0.035783, -0.177651, -0.544308, -1.491974", \
         "0.046025, 0.038289, 0.016811, -0.036399, -0.178027, -0.544938, -1.492070", \
         "0.045575, 0.037801, 0.016966, -0.036916, -0.177659, -0.544281, -1.490152", \
         "0.054010, 0.044632, 0.021461, -0.033282, -0.174561, -0.541081, -1.483808", \
         "0.064500, 0.054778, 0.031557, -0.024446, -0.166007, -0.532571, -1.459608");
        }
      }
    }
  }
  cell ("urow272__clkbuf_4") {
    area : 11.260800;
    cell_leakage_power : 8.586968;
    leakage_power () {
      value : 11.393600;
      when : "!A";
    }
    leakage_power () {
      value : 5.780336;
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
      capacitance : 0.004111;
      rise_capacitance : 0.004026;
      fall_capacitance : 0.004196;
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
          values("0.073396, 0.082387, 0.100202, 0.139421, 0.237941, 0.490467, 1.141990", \
         "0.077908, 0.085657, 0.104157, 0.143690, 0.241871, 0.494264, 1.145840", \
         "0.086794, 0.096686, 0.114705, 0.153103, 0.251215, 0.504521, 1.156220", \
         "0.112263, 0.121665, 0.140070, 0.178957, 0.277024, 0.529953, 1.181400", \
         "0.158101, 0.166402, 0.188114, 0.228590, 0.327309, 0.580047, 1.231400", \
         "0.211872, 0.225770, 0.253119, 0.298963, 0.397292, 0.649853, 1.301100", \
         "0.295178, 0.310355, 0.343541, 0.397554, 0.501498, 0.754786, 1.406610");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.078646, 0.087590, 0.106060, 0.147856, 0.246444, 0.499888, 1.151870", \
         "0.080968, 0.091353, 0.110531, 0.152182, 0.250768, 0.504329, 1.156380", \
         "0.094833, 0.102200, 0.121682, 0.163659, 0.262381, 0.516045, 1.168110", \
         "0.120480, 0.128658, 0.147913, 0.189604, 0.288585, 0.542336, 1.194430", \
         "0.167862, 0.176321, 0.201886, 0.243189, 0.342737, 0.596326, 1.248340", \
         "0.225746, 0.242205, 0.263456, 0.311860, 0.413843, 0.668320, 1.320090", \
         "0.296133, 0.310793, 0.342781, 0.397549, 0.504284, 0.759207, 1.411800");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.029806, 0.033847, 0.054613, 0.105116, 0.248069, 0.621320, 1.584210", \
         "0.026829, 0.032498, 0.054269, 0.106613, 0.249031, 0.621153, 1.584190", \
         "0.029041, 0.032624, 0.053176, 0.104420, 0.247838, 0.621502, 1.584220", \
         "0.031336, 0.035494, 0.055699, 0.106666, 0.248398, 0.621512, 1.584230", \
         "0.056752, 0.053666, 0.066089, 0.109759, 0.249123, 0.621436, 1.584190", \
         "0.056191, 0.069754, 0.083901, 0.122278, 0.250854, 0.621964, 1.583960", \
         "0.068041, 0.080365, 0.100566, 0.136483, 0.261402, 0.624686, 1.585250");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.033821, 0.034895, 0.051696, 0.097066, 0.226578, 0.569075, 1.450490", \
         "0.028060, 0.033515, 0.052489, 0.098300, 0.227141, 0.568905, 1.450490", \
         "0.027386, 0.034702, 0.050324, 0.098402, 0.226477, 0.569127, 1.450480", \
         "0.025717, 0.032687, 0.049792, 0.098252, 0.227071, 0.569336, 1.450350", \
         "0.040639, 0.053561, 0.067188, 0.101376, 0.227874, 0.568687, 1.450490", \
         "0.061371, 0.065232, 0.073002, 0.114223, 0.233319, 0.570443, 1.450350", \
         "0.061102, 0.073787, 0.091234, 0.130180, 0.242345, 0.573275, 1.452640");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.017637, 0.022157, 0.033443, 0.060564, 0.132445, 0.316808, 0.789413", \
         "0.017440, 0.021960, 0.033177, 0.060615, 0.132300, 0.316581, 0.789215", \
         "0.016788, 0.021417, 0.032258, 0.059489, 0.131586, 0.315930, 0.788530", \
         "0.016746, 0.020754, 0.031728, 0.059001, 0.130882, 0.315199, 0.787560", \
         "0.015769, 0.019717, 0.031879, 0.057688, 0.129650, 0.314058, 0.785938", \
         "0.019051, 0.024357, 0.033079, 0.060427, 0.132292, 0.316311, 0.786551", \
         "0.023338, 0.026545, 0.037786, 0.065935, 0.136917, 0.321000, 0.782706");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.021894, 0.018495, 0.008927, -0.018225, -0.090517, -0.274264, -0.747147", \
         "0.020948, 0.017713, 0.008025, -0.019243, -0.090282, -0.274127, -0.748121", \
         "0.020972, 0.016890, 0.007396, -0.019482, -0.090723, -0.273871, -0.747679", \
         "0.020555, 0.016894, 0.007040, -0.020220, -0.090816, -0.274342, -0.747954", \
         "0.020707, 0.016866, 0.006643, -0.020325, -0.090789, -0.274110, -0.747134", \
         "0.023084, 0.019256, 0.008387, -0.018895, -0.089415, -0.272590, -0.743938", \
         "0.027936, 0.024061, 0.012867, -0.014541, -0.085042, -0.268201, -0.731128");
        }
      }
    }
  }
  cell ("urow272__conb_1") {
    area : 6.256000;
    cell_leakage_power : 0.046077;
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
    cell_leakage_power : 0.032731;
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
    cell_leakage_power : 0.002560;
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
    cell_leakage_power : 0.002560;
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
    cell_leakage_power : 1.441726;
    leakage_power () {
      value : 0.045196;
      when : "!A";
    }
    leakage_power () {
      value : 2.838256;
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
      capacitance : 0.002443;
      rise_capacitance : 0.002394;
      fall_capacitance : 0.002491;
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
          values("0.024002, 0.030128, 0.045391, 0.084098, 0.181802, 0.434389, 1.085830", \
         "0.027865, 0.034262, 0.049923, 0.088010, 0.186579, 0.439112, 1.090570", \
         "0.037146, 0.044185, 0.060915, 0.099511, 0.198065, 0.450926, 1.102520", \
         "0.053383, 0.064113, 0.087493, 0.127485, 0.225383, 0.478329, 1.130100", \
         "0.077445, 0.096249, 0.128944, 0.190249, 0.293503, 0.545684, 1.197260", \
         "0.109972, 0.135016, 0.186140, 0.280931, 0.437126, 0.700601, 1.350850", \
         "0.159449, 0.192361, 0.263987, 0.403432, 0.648703, 1.039420, 1.706830");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.016424, 0.020152, 0.029067, 0.051464, 0.108858, 0.257241, 0.639234", \
         "0.020579, 0.024015, 0.032982, 0.055574, 0.113076, 0.261558, 0.643558", \
         "0.023858, 0.033255, 0.044488, 0.065979, 0.123699, 0.272434, 0.654745", \
         "0.039958, 0.045919, 0.059529, 0.091882, 0.150683, 0.298937, 0.681042", \
         "0.052093, 0.061512, 0.088276, 0.134321, 0.212139, 0.362133, 0.744318", \
         "0.060470, 0.080824, 0.118294, 0.189580, 0.309259, 0.505177, 0.888364", \
         "0.063016, 0.090802, 0.148560, 0.255159, 0.437847, 0.738550, 1.220670");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.023853, 0.029847, 0.054017, 0.108512, 0.251894, 0.625426, 1.588100", \
         "0.020522, 0.031467, 0.054712, 0.109466, 0.251703, 0.625413, 1.588070", \
         "0.038228, 0.039835, 0.056493, 0.109549, 0.251909, 0.625412, 1.588100", \
         "0.054842, 0.061641, 0.074194, 0.113544, 0.251871, 0.625182, 1.588080", \
         "0.080520, 0.088823, 0.113519, 0.149900, 0.262481, 0.624823, 1.587890", \
         "0.118949, 0.137034, 0.172676, 0.236338, 0.342065, 0.643140, 1.587820", \
         "0.185772, 0.209280, 0.266387, 0.373927, 0.545829, 0.815098, 1.616860");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.012393, 0.016292, 0.027683, 0.057670, 0.135553, 0.332069, 0.843062", \
         "0.013400, 0.016857, 0.027717, 0.058148, 0.136627, 0.332142, 0.842968", \
         "0.032265, 0.024931, 0.034070, 0.058975, 0.134853, 0.333050, 0.843223", \
         "0.052940, 0.045060, 0.056220, 0.073668, 0.137294, 0.333017, 0.843215", \
         "0.065211, 0.064597, 0.077414, 0.107373, 0.161231, 0.336036, 0.843027", \
         "0.096898, 0.100589, 0.124679, 0.168222, 0.243280, 0.387601, 0.845538", \
         "0.154633, 0.172954, 0.207624, 0.270983, 0.383593, 0.577448, 0.951594");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.006784, 0.007776, 0.010490, 0.017527, 0.034885, 0.080868, 0.199470", \
         "0.006106, 0.007376, 0.010143, 0.017124, 0.035042, 0.081008, 0.199193", \
         "0.005914, 0.007010, 0.009835, 0.016940, 0.034869, 0.080904, 0.199086", \
         "0.006123, 0.007027, 0.009626, 0.016500, 0.034416, 0.080445, 0.198605", \
         "0.006658, 0.007561, 0.010059, 0.016815, 0.034544, 0.080562, 0.198600", \
         "0.007907, 0.008750, 0.011360, 0.017790, 0.035141, 0.080853, 0.198216", \
         "0.011554, 0.012283, 0.014447, 0.020499, 0.037318, 0.082194, 0.195089");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("-0.001052, -0.001993, -0.004627, -0.011494, -0.029262, -0.075197, -0.193730", \
         "-0.001149, -0.002099, -0.004700, -0.011543, -0.029279, -0.075207, -0.193724", \
         "-0.001602, -0.002389, -0.004938, -0.011730, -0.029389, -0.075266, -0.193765", \
         "-0.001149, -0.002308, -0.005009, -0.011773, -0.029431, -0.075301, -0.193789", \
         "-0.001062, -0.002124, -0.005005, -0.011895, -0.029553, -0.075370, -0.193823", \
         "0.000064, -0.001243, -0.004200, -0.011435, -0.029375, -0.075335, -0.193814", \
         "0.003613, 0.002173, -0.001214, -0.009201, -0.028044, -0.074660, -0.193494");
        }
      }
    }
  }
  cell ("urow272__inv_4") {
    area : 7.507200;
    cell_leakage_power : 5.748371;
    leakage_power () {
      value : 0.159653;
      when : "!A";
    }
    leakage_power () {
      value : 11.337088;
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
      capacitance : 0.009466;
      rise_capacitance : 0.009249;
      fall_capacitance : 0.009683;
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
          values("0.020710, 0.026493, 0.042508, 0.081242, 0.178554, 0.431275, 1.082750", \
         "0.024810, 0.030985, 0.046864, 0.084936, 0.183383, 0.436010, 1.087490", \
         "0.032903, 0.040323, 0.057615, 0.096324, 0.194806, 0.447806, 1.099430", \
         "0.048106, 0.057966, 0.083758, 0.124412, 0.222420, 0.475237, 1.127000", \
         "0.066685, 0.086497, 0.122325, 0.185804, 0.290451, 0.542623, 1.194190", \
         "0.095538, 0.121535, 0.176189, 0.274085, 0.433215, 0.697542, 1.347780", \
         "0.139325, 0.175459, 0.250129, 0.393572, 0.642352, 1.035640, 1.703760");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.014535, 0.018266, 0.026942, 0.049611, 0.106932, 0.255376, 0.637360", \
         "0.018215, 0.022094, 0.031130, 0.053664, 0.111247, 0.259687, 0.641687", \
         "0.019202, 0.031315, 0.041948, 0.064126, 0.121804, 0.270584, 0.652878", \
         "0.034266, 0.042839, 0.056124, 0.089743, 0.148796, 0.297086, 0.679174", \
         "0.043780, 0.056455, 0.082300, 0.130682, 0.210073, 0.360232, 0.742460", \
         "0.049018, 0.069348, 0.110601, 0.184814, 0.306035, 0.503183, 0.886499", \
         "0.044809, 0.076549, 0.137644, 0.247528, 0.433012, 0.735494, 1.218740");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.017142, 0.026986, 0.050645, 0.102633, 0.247252, 0.620809, 1.583560", \
         "0.018422, 0.026555, 0.050696, 0.104416, 0.246970, 0.620879, 1.583560", \
         "0.036996, 0.038136, 0.053275, 0.104642, 0.247267, 0.620776, 1.583560", \
         "0.048739, 0.058506, 0.071096, 0.108950, 0.247335, 0.620420, 1.583490", \
         "0.075455, 0.084913, 0.111035, 0.146779, 0.258209, 0.620521, 1.583290", \
         "0.105930, 0.124816, 0.165453, 0.231477, 0.338901, 0.639279, 1.583370", \
         "0.168358, 0.195267, 0.256024, 0.366160, 0.541327, 0.812206, 1.612770");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.009487, 0.013163, 0.025523, 0.054764, 0.133598, 0.329657, 0.840544", \
         "0.012004, 0.015336, 0.024833, 0.056105, 0.134525, 0.329991, 0.840428", \
         "0.030135, 0.024000, 0.031606, 0.056775, 0.132389, 0.330439, 0.840783", \
         "0.056871, 0.049752, 0.053821, 0.071658, 0.134700, 0.330398, 0.840761", \
         "0.065293, 0.064864, 0.075248, 0.106048, 0.159680, 0.333809, 0.840677", \
         "0.084900, 0.099765, 0.121738, 0.165396, 0.241716, 0.385645, 0.843170", \
         "0.146597, 0.165580, 0.198844, 0.267159, 0.381003, 0.575520, 0.949570");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.024297, 0.028426, 0.039305, 0.067574, 0.137084, 0.320986, 0.795436", \
         "0.021910, 0.026678, 0.037944, 0.065954, 0.137697, 0.321527, 0.794308", \
         "0.021136, 0.025327, 0.036675, 0.065201, 0.136991, 0.321132, 0.793892", \
         "0.022270, 0.025687, 0.035992, 0.063465, 0.135159, 0.319276, 0.791967", \
         "0.024494, 0.028107, 0.037820, 0.064786, 0.135669, 0.319749, 0.791965", \
         "0.029797, 0.032771, 0.043244, 0.068773, 0.138108, 0.320917, 0.790465", \
         "0.044617, 0.047189, 0.055739, 0.079701, 0.146847, 0.326306, 0.778213");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("-0.006605, -0.010228, -0.020651, -0.048083, -0.119170, -0.302853, -0.777005", \
         "-0.006933, -0.010665, -0.020970, -0.048281, -0.119202, -0.302910, -0.776978", \
         "-0.008892, -0.011905, -0.021968, -0.049046, -0.119638, -0.303137, -0.777131", \
         "-0.006633, -0.011321, -0.022140, -0.049159, -0.119778, -0.303257, -0.777215", \
         "-0.006565, -0.010771, -0.022095, -0.049694, -0.120296, -0.303554, -0.777361", \
         "-0.000988, -0.006508, -0.018663, -0.047751, -0.119582, -0.303415, -0.777325", \
         "0.013467, 0.007498, -0.006413, -0.038633, -0.114178, -0.300703, -0.776047");
        }
      }
    }
  }
  cell ("urow272__tap_1") {
    area : 1.251200;
    is_tap_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.002560;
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
