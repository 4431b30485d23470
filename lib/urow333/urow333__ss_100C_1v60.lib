library ("urow333__ss_100C_1v60") {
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
  cell ("urow333__buf_2") {
    area : 9.590400;
    cell_leakage_power : 3.988744;
    leakage_power () {
      value : 5.756736;
      when : "!A";
    }
    leakage_power () {
      value : 2.220752;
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
      capacitance : 0.002301;
      rise_capacitance : 0.002262;
      fall_capacitance : 0.002339;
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
          values("0.071951, 0.077937, 0.092698, 0.124771, 0.203562, 0.404731, 0.922102", \
         "0.076282, 0.082241, 0.097104, 0.128761, 0.207649, 0.408917, 0.926361", \
         "0.086187, 0.093791, 0.108412, 0.139100, 0.217917, 0.419595, 0.937148", \
         "0.111548, 0.118524, 0.133636, 0.164793, 0.243086, 0.444472, 0.961852", \
         "0.155335, 0.161983, 0.179360, 0.210982, 0.289533, 0.490672, 1.008150", \
         "0.205169, 0.212616, 0.235070, 0.271638, 0.351517, 0.551833, 1.069430", \
         "0.262085, 0.277038, 0.300155, 0.345325, 0.429168, 0.629952, 1.147770");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.102268, 0.109413, 0.121323, 0.145637, 0.190755, 0.287457, 0.528200", \
         "0.106435, 0.113316, 0.125221, 0.149871, 0.195058, 0.291694, 0.532353", \
         "0.117457, 0.122810, 0.136269, 0.161190, 0.206644, 0.303214, 0.543946", \
         "0.146362, 0.152492, 0.164677, 0.188931, 0.234371, 0.330782, 0.571706", \
         "0.210089, 0.213091, 0.227464, 0.252858, 0.298282, 0.396078, 0.636990", \
         "0.302987, 0.308293, 0.326372, 0.354873, 0.407291, 0.509555, 0.750827", \
         "0.433501, 0.440931, 0.462120, 0.497352, 0.559638, 0.670998, 0.915196");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.029047, 0.030936, 0.047702, 0.087898, 0.201819, 0.495652, 1.257650", \
         "0.027069, 0.032370, 0.047907, 0.088919, 0.202001, 0.495428, 1.257610", \
         "0.028748, 0.031970, 0.048724, 0.089053, 0.200977, 0.496087, 1.257700", \
         "0.031533, 0.032581, 0.049238, 0.087563, 0.200616, 0.496035, 1.257700", \
         "0.058952, 0.053900, 0.061522, 0.095392, 0.201903, 0.496176, 1.257700", \
         "0.054000, 0.061785, 0.076802, 0.106175, 0.207427, 0.497072, 1.257830", \
         "0.072072, 0.078382, 0.095203, 0.123986, 0.216436, 0.499465, 1.258850");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.034534, 0.032826, 0.041539, 0.064131, 0.106618, 0.219127, 0.533589", \
         "0.029603, 0.029546, 0.040201, 0.063910, 0.107353, 0.218996, 0.533359", \
         "0.032961, 0.030465, 0.039875, 0.063510, 0.106373, 0.219127, 0.533670", \
         "0.026853, 0.028451, 0.038685, 0.060985, 0.104982, 0.218926, 0.534130", \
         "0.037873, 0.037524, 0.047358, 0.065557, 0.105436, 0.218743, 0.534179", \
         "0.049546, 0.047973, 0.058268, 0.080731, 0.121184, 0.226437, 0.535526", \
         "0.069644, 0.074305, 0.076789, 0.102279, 0.139797, 0.243744, 0.542065");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.013348, 0.015558, 0.021315, 0.035159, 0.071341, 0.163861, 0.400975", \
         "0.013194, 0.015525, 0.021200, 0.035258, 0.071287, 0.163788, 0.400929", \
         "0.013073, 0.015369, 0.020919, 0.034662, 0.070949, 0.163522, 0.400700", \
         "0.013165, 0.015226, 0.020746, 0.034480, 0.070612, 0.163031, 0.400181", \
         "0.012330, 0.014263, 0.020697, 0.033242, 0.069346, 0.161873, 0.399119", \
         "0.014822, 0.017584, 0.020498, 0.035074, 0.071599, 0.163522, 0.400692", \
         "0.017585, 0.019167, 0.023500, 0.037843, 0.073247, 0.165399, 0.401644");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.017529, 0.015378, 0.009939, -0.003129, -0.039061, -0.130845, -0.367267", \
         "0.016131, 0.014815, 0.009550, -0.003464, -0.039011, -0.130785, -0.367714", \
         "0.015913, 0.014486, 0.009277, -0.004171, -0.039315, -0.131014, -0.368009", \
         "0.016144, 0.014153, 0.009170, -0.004355, -0.039625, -0.131311, -0.368215", \
         "0.016665, 0.014609, 0.009366, -0.004286, -0.039454, -0.131115, -0.367919", \
         "0.018240, 0.015903, 0.010005, -0.003495, -0.038808, -0.130410, -0.367006", \
         "0.021721, 0.019434, 0.013336, -0.000863, -0.036401, -0.128165, -0.363876");
        }
      }
    }
  }
  cell ("urow333__buf_8") {
    area : 22.377600;
    cell_leakage_power : 16.029432;
    leakage_power () {
      value : 23.028000;
      when : "!A";
    }
    leakage_power () {
      value : 9.030864;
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
      capacitance : 0.009508;
      rise_capacitance : 0.009328;
      fall_capacitance : 0.009688;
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
          values("0.063184, 0.067665, 0.080508, 0.112252, 0.190890, 0.391963, 0.909477", \
         "0.066025, 0.071379, 0.084817, 0.116666, 0.195326, 0.396087, 0.913696", \
         "0.076989, 0.083296, 0.096077, 0.126338, 0.205294, 0.406730, 0.924266", \
         "0.100264, 0.106280, 0.119562, 0.150527, 0.228578, 0.429503, 0.946899", \
         "0.131796, 0.143737, 0.156372, 0.191642, 0.268472, 0.469572, 0.987156", \
         "0.172323, 0.184745, 0.203210, 0.238545, 0.316345, 0.517003, 1.034460", \
         "0.210798, 0.225096, 0.247850, 0.291092, 0.372862, 0.573958, 1.091950");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.089803, 0.093001, 0.103977, 0.125762, 0.169029, 0.264357, 0.505107", \
         "0.094359, 0.097612, 0.108952, 0.130624, 0.173653, 0.268863, 0.509673", \
         "0.100605, 0.107547, 0.119460, 0.142696, 0.185275, 0.280495, 0.521113", \
         "0.131631, 0.137769, 0.148059, 0.169747, 0.212595, 0.307976, 0.548538", \
         "0.188022, 0.196948, 0.208737, 0.231675, 0.275779, 0.371588, 0.611994", \
         "0.271841, 0.282416, 0.296322, 0.323926, 0.374382, 0.474296, 0.715179", \
         "0.394022, 0.401986, 0.423172, 0.456583, 0.516145, 0.623558, 0.866130");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.026269, 0.029812, 0.044903, 0.087354, 0.201833, 0.495584, 1.257070", \
         "0.024291, 0.028222, 0.044860, 0.087450, 0.200507, 0.495714, 1.257150", \
         "0.023629, 0.028315, 0.043401, 0.086317, 0.201682, 0.495238, 1.257320", \
         "0.031085, 0.037293, 0.049011, 0.088332, 0.201658, 0.495194, 1.257210", \
         "0.057222, 0.061227, 0.058556, 0.092063, 0.202065, 0.495464, 1.257090", \
         "0.061669, 0.067054, 0.074435, 0.102904, 0.203368, 0.496607, 1.257370", \
         "0.069949, 0.076726, 0.091721, 0.120227, 0.213453, 0.499369, 1.258700");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.025785, 0.026954, 0.036363, 0.060140, 0.100200, 0.215714, 0.533154", \
         "0.031307, 0.026817, 0.037580, 0.061406, 0.097374, 0.215870, 0.533165", \
         "0.028419, 0.028849, 0.035674, 0.060586, 0.099767, 0.215505, 0.533139", \
         "0.025115, 0.027308, 0.035841, 0.056585, 0.101239, 0.215208, 0.532801", \
         "0.055856, 0.052612, 0.050631, 0.061366, 0.105271, 0.217209, 0.532857", \
         "0.060036, 0.064044, 0.060453, 0.076052, 0.115468, 0.223129, 0.534259", \
         "0.062568, 0.067461, 0.072774, 0.099695, 0.135474, 0.237726, 0.539431");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.051792, 0.060822, 0.083431, 0.139635, 0.283580, 0.654315, 1.602246", \
         "0.051280, 0.060493, 0.083423, 0.140110, 0.283937, 0.653518, 1.601974", \
         "0.050879, 0.060682, 0.083250, 0.137571, 0.281883, 0.652102, 1.600710", \
         "0.051220, 0.059472, 0.080772, 0.135369, 0.278923, 0.648073, 1.596470", \
         "0.049915, 0.056948, 0.081217, 0.131123, 0.274449, 0.643911, 1.592630", \
         "0.059543, 0.067538, 0.079649, 0.144769, 0.288907, 0.656715, 1.605446", \
         "0.069975, 0.079653, 0.102448, 0.152323, 0.296011, 0.664321, 1.609766");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.066266, 0.058894, 0.039088, -0.014840, -0.157528, -0.524558, -1.470075", \
         "0.068174, 0.057101, 0.037450, -0.016660, -0.157197, -0.524555, -1.472485", \
         "0.062886, 0.054551, 0.037203, -0.017240, -0.158635, -0.525119, -1.473084", \
         "0.064425, 0.056608, 0.035363, -0.018088, -0.158983, -0.525927, -1.473622", \
         "0.064002, 0.056171, 0.035316, -0.018434, -0.158712, -0.524994, -1.472110", \
         "0.075561, 0.065953, 0.041481, -0.013151, -0.154114, -0.520642, -1.467198", \
         "0.089725, 0.080542, 0.056102, -0.000364, -0.142213, -0.508836, -1.452180");
        }
      }
    }
  }
  cell ("urow333__clkbuf_4") {
    area : 14.385600;
    cell_leakage_power : 8.686896;
    leakage_power () {
      value : 11.505584;
      when : "!A";
    }
    leakage_power () {
      value : 5.868208;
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
      capacitance : 0.005394;
      rise_capacitance : 0.005290;
      fall_capacitance : 0.005499;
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
          values("0.064966, 0.069419, 0.082962, 0.114666, 0.193008, 0.393762, 0.911112", \
         "0.066800, 0.073640, 0.087055, 0.118876, 0.196963, 0.397598, 0.915058", \
         "0.077744, 0.084939, 0.097947, 0.128387, 0.206860, 0.408068, 0.925482", \
         "0.102143, 0.108145, 0.121977, 0.153303, 0.231288, 0.431997, 0.949212", \
         "0.134197, 0.147657, 0.161722, 0.196725, 0.273837, 0.474620, 0.991866", \
         "0.185259, 0.196687, 0.213141, 0.252354, 0.330099, 0.531017, 1.048410", \
         "0.241389, 0.251553, 0.279110, 0.322849, 0.407338, 0.608782, 1.126530");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.072111, 0.080479, 0.094923, 0.121715, 0.181988, 0.335777, 0.732114", \
         "0.077280, 0.082957, 0.098445, 0.125293, 0.186429, 0.340199, 0.736602", \
         "0.091439, 0.093470, 0.109860, 0.136652, 0.197759, 0.351822, 0.748280", \
         "0.115218, 0.122301, 0.135149, 0.162914, 0.224044, 0.378087, 0.774665", \
         "0.166092, 0.170411, 0.188316, 0.217843, 0.280719, 0.434605, 0.831010", \
         "0.226739, 0.240023, 0.255616, 0.291211, 0.357115, 0.512444, 0.908802", \
         "0.310715, 0.325063, 0.346144, 0.387991, 0.461339, 0.618938, 1.016240");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.025149, 0.029711, 0.044046, 0.085692, 0.200059, 0.493881, 1.255380", \
         "0.024278, 0.027621, 0.043982, 0.086496, 0.198953, 0.494022, 1.255460", \
         "0.023656, 0.028124, 0.043017, 0.084903, 0.199918, 0.493554, 1.255630", \
         "0.030279, 0.036660, 0.046375, 0.087072, 0.199855, 0.493369, 1.255560", \
         "0.058726, 0.061322, 0.059332, 0.092283, 0.200151, 0.493509, 1.255530", \
         "0.064325, 0.064977, 0.072370, 0.107079, 0.204180, 0.494443, 1.255570", \
         "0.067004, 0.074971, 0.087021, 0.119782, 0.212662, 0.498266, 1.257330");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.031649, 0.034152, 0.043766, 0.068437, 0.144333, 0.345174, 0.875821", \
         "0.021096, 0.030150, 0.043137, 0.069012, 0.143370, 0.345592, 0.875719", \
         "0.028429, 0.031646, 0.039936, 0.068809, 0.144373, 0.345238, 0.875845", \
         "0.024472, 0.026721, 0.037597, 0.068265, 0.144941, 0.346000, 0.875953", \
         "0.038754, 0.043946, 0.061999, 0.075402, 0.145466, 0.346295, 0.875553", \
         "0.060683, 0.063049, 0.062297, 0.086594, 0.151397, 0.349129, 0.876289", \
         "0.064311, 0.070783, 0.079455, 0.104852, 0.166693, 0.354483, 0.879083");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.022218, 0.026589, 0.038017, 0.065639, 0.137206, 0.322182, 0.796096", \
         "0.021695, 0.026448, 0.037803, 0.065753, 0.137169, 0.321763, 0.795870", \
         "0.021163, 0.025927, 0.037158, 0.064194, 0.136054, 0.320864, 0.795033", \
         "0.021374, 0.025555, 0.036147, 0.063356, 0.134955, 0.319304, 0.793358", \
         "0.020185, 0.023771, 0.036259, 0.061155, 0.132800, 0.317297, 0.791414", \
         "0.025522, 0.030169, 0.035591, 0.067290, 0.139694, 0.323237, 0.797251", \
         "0.031805, 0.036302, 0.044941, 0.071797, 0.143705, 0.327931, 0.800270");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.029585, 0.026442, 0.017243, -0.010139, -0.082391, -0.266074, -0.738685", \
         "0.028250, 0.025482, 0.015946, -0.011456, -0.081994, -0.265969, -0.740058", \
         "0.028605, 0.024362, 0.015280, -0.011518, -0.082785, -0.265730, -0.739590", \
         "0.028058, 0.024428, 0.014651, -0.012567, -0.082882, -0.266266, -0.740124", \
         "0.028637, 0.024779, 0.014545, -0.012403, -0.082639, -0.265863, -0.739508", \
         "0.032122, 0.028277, 0.017329, -0.010082, -0.080532, -0.263573, -0.736808", \
         "0.039710, 0.035637, 0.023903, -0.003696, -0.074151, -0.257252, -0.728732");
        }
      }
    }
  }
  cell ("urow333__conb_1") {
    area : 7.992000;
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
  cell ("urow333__decap_8") {
    area : 12.787200;
    is_decap_cell : true;
    dont_touch : true;
    cell_leakage_power : 0.032749;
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
  cell ("urow333__fill_2") {
    area : 3.196800;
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
  cell ("urow333__inv_1") {
    area : 4.795200;
    cell_leakage_power : 1.462585;
    leakage_power () {
      value : 0.063858;
      when : "!A";
    }
    leakage_power () {
      value : 2.861312;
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
      fall_capacitance : 0.003323;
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
          values("0.024180, 0.028806, 0.041847, 0.073439, 0.150906, 0.351093, 0.868224", \
         "0.028016, 0.033264, 0.045990, 0.076935, 0.155310, 0.355688, 0.872937", \
         "0.037312, 0.042909, 0.056595, 0.088041, 0.166901, 0.367541, 0.884922", \
         "0.054057, 0.062619, 0.083021, 0.115780, 0.194390, 0.395055, 0.912677", \
         "0.080548, 0.095807, 0.122194, 0.174444, 0.262280, 0.462355, 0.980061", \
         "0.119070, 0.138616, 0.180041, 0.259478, 0.396688, 0.618910, 1.134710", \
         "0.183790, 0.208914, 0.266228, 0.381435, 0.591551, 0.937280, 1.494600");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.014019, 0.016033, 0.021951, 0.036075, 0.072170, 0.165782, 0.406149", \
         "0.017524, 0.020265, 0.025916, 0.040201, 0.076545, 0.170085, 0.410448", \
         "0.018879, 0.029382, 0.035294, 0.050632, 0.086850, 0.180747, 0.421469", \
         "0.032657, 0.039238, 0.048385, 0.073254, 0.113652, 0.206997, 0.447505", \
         "0.039707, 0.050095, 0.065922, 0.103824, 0.165384, 0.269692, 0.510030", \
         "0.041758, 0.054291, 0.085486, 0.140491, 0.236216, 0.392622, 0.653005", \
         "0.023588, 0.043625, 0.088720, 0.173830, 0.319603, 0.560417, 0.947166");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.023540, 0.028488, 0.048890, 0.092476, 0.204086, 0.498766, 1.260370", \
         "0.020176, 0.029498, 0.048582, 0.091133, 0.203543, 0.498842, 1.260350", \
         "0.037820, 0.038824, 0.051373, 0.090700, 0.204181, 0.498738, 1.260370", \
         "0.054364, 0.060078, 0.069557, 0.097351, 0.204758, 0.498407, 1.260320", \
         "0.079545, 0.085730, 0.107980, 0.136215, 0.221991, 0.498708, 1.260120", \
         "0.114074, 0.128592, 0.159331, 0.214815, 0.305605, 0.530206, 1.260190", \
         "0.176222, 0.198547, 0.241703, 0.334817, 0.488177, 0.723928, 1.318760");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.009388, 0.012267, 0.020743, 0.038136, 0.087846, 0.210967, 0.530194", \
         "0.012216, 0.014415, 0.020565, 0.038325, 0.088132, 0.211340, 0.529995", \
         "0.030045, 0.025223, 0.027120, 0.040207, 0.087478, 0.211186, 0.530613", \
         "0.057673, 0.054240, 0.046604, 0.062636, 0.095391, 0.211061, 0.530570", \
         "0.066053, 0.066995, 0.072425, 0.092352, 0.130255, 0.225516, 0.530455", \
         "0.084599, 0.099113, 0.108499, 0.145444, 0.200249, 0.300959, 0.553008", \
         "0.151992, 0.162537, 0.186590, 0.235753, 0.322480, 0.471380, 0.723366");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.008677, 0.009684, 0.012430, 0.019560, 0.036909, 0.082818, 0.201889", \
         "0.007807, 0.009137, 0.011927, 0.018971, 0.037008, 0.082974, 0.201532", \
         "0.007547, 0.008637, 0.011504, 0.018654, 0.036786, 0.082815, 0.201403", \
         "0.007869, 0.008761, 0.011333, 0.018172, 0.036113, 0.082187, 0.200820", \
         "0.008596, 0.009496, 0.011963, 0.018675, 0.036280, 0.082316, 0.200944", \
         "0.010314, 0.011160, 0.013817, 0.020152, 0.037396, 0.082828, 0.201062", \
         "0.015303, 0.016038, 0.018134, 0.024036, 0.040570, 0.085100, 0.201323");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("-0.001161, -0.002095, -0.004712, -0.011568, -0.029356, -0.075218, -0.193772", \
         "-0.001273, -0.002234, -0.004818, -0.011634, -0.029342, -0.075257, -0.193767", \
         "-0.001915, -0.002628, -0.005139, -0.011912, -0.029504, -0.075342, -0.193822", \
         "-0.001014, -0.002258, -0.005121, -0.011939, -0.029545, -0.075381, -0.193851", \
         "-0.001181, -0.002196, -0.005096, -0.012045, -0.029701, -0.075483, -0.193899", \
         "0.000706, -0.000692, -0.003823, -0.011193, -0.029331, -0.075354, -0.193856", \
         "0.005444, 0.004024, 0.000457, -0.007750, -0.027078, -0.074158, -0.193263");
        }
      }
    }
  }
  cell ("urow333__inv_4") {
    area : 9.590400;
    cell_leakage_power : 5.830054;
    leakage_power () {
      value : 0.232299;
      when : "!A";
    }
    leakage_power () {
      value : 11.427808;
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
      capacitance : 0.012707;
      rise_capacitance : 0.012425;
      fall_capacitance : 0.012989;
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
          values("0.020733, 0.025450, 0.038779, 0.070412, 0.147717, 0.347912, 0.865058", \
         "0.024850, 0.029642, 0.042514, 0.073893, 0.152158, 0.352521, 0.869735", \
         "0.032961, 0.038911, 0.053391, 0.084911, 0.163694, 0.364351, 0.881755", \
         "0.048637, 0.056350, 0.078833, 0.112668, 0.191128, 0.391831, 0.909495", \
         "0.069057, 0.085240, 0.115331, 0.169769, 0.259123, 0.459116, 0.976857", \
         "0.104049, 0.125047, 0.169056, 0.252217, 0.392170, 0.615729, 1.131500", \
         "0.163371, 0.191187, 0.251557, 0.370668, 0.584390, 0.932897, 1.491410");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.012158, 0.014505, 0.020480, 0.034583, 0.070680, 0.164282, 0.404634", \
         "0.015435, 0.018433, 0.024350, 0.038604, 0.075032, 0.168578, 0.408930", \
         "0.016701, 0.027279, 0.033596, 0.049100, 0.085356, 0.179260, 0.419962", \
         "0.023112, 0.034831, 0.046240, 0.070268, 0.112138, 0.205506, 0.445997", \
         "0.028909, 0.043279, 0.061588, 0.100824, 0.163259, 0.268197, 0.508531", \
         "0.030119, 0.045256, 0.077502, 0.135676, 0.233059, 0.390604, 0.651501", \
         "0.005186, 0.029532, 0.077972, 0.165548, 0.314351, 0.557190, 0.945202");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.016394, 0.025266, 0.044507, 0.088803, 0.199984, 0.493908, 1.255690", \
         "0.017807, 0.023275, 0.042673, 0.087803, 0.199602, 0.494067, 1.255700", \
         "0.036750, 0.037315, 0.046451, 0.087360, 0.200086, 0.493857, 1.255680", \
         "0.047867, 0.056411, 0.067024, 0.095386, 0.200479, 0.493430, 1.255550", \
         "0.072372, 0.081725, 0.104316, 0.133321, 0.217768, 0.494266, 1.255570", \
         "0.105277, 0.116574, 0.149024, 0.209639, 0.302904, 0.526516, 1.255630", \
         "0.159931, 0.181455, 0.230568, 0.326069, 0.483678, 0.720867, 1.314790");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.007127, 0.010716, 0.018183, 0.036586, 0.085842, 0.209281, 0.528084", \
         "0.010646, 0.012359, 0.018193, 0.036348, 0.085808, 0.209621, 0.527853", \
         "0.027236, 0.027517, 0.025915, 0.039181, 0.085659, 0.208804, 0.528610", \
         "0.058216, 0.056969, 0.046165, 0.061749, 0.094220, 0.208657, 0.528546", \
         "0.061863, 0.066650, 0.068482, 0.088694, 0.129061, 0.223839, 0.528567", \
         "0.081085, 0.086939, 0.106915, 0.142327, 0.198908, 0.299947, 0.551211", \
         "0.137919, 0.156302, 0.180548, 0.231555, 0.319603, 0.469584, 0.722024");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.030812, 0.034987, 0.046010, 0.074691, 0.144285, 0.327879, 0.804173", \
         "0.027883, 0.032653, 0.044078, 0.072326, 0.144643, 0.328472, 0.802717", \
         "0.026772, 0.030874, 0.042450, 0.071130, 0.143752, 0.327861, 0.802215", \
         "0.028445, 0.031781, 0.041904, 0.069202, 0.140989, 0.325327, 0.799887", \
         "0.031446, 0.035069, 0.044607, 0.071335, 0.141682, 0.325848, 0.800381", \
         "0.038724, 0.041633, 0.052207, 0.077431, 0.146290, 0.327911, 0.800867", \
         "0.059018, 0.061492, 0.069815, 0.093085, 0.159008, 0.337055, 0.802024");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("-0.007415, -0.011149, -0.021461, -0.048820, -0.119959, -0.303385, -0.777615", \
         "-0.007945, -0.011763, -0.021943, -0.049107, -0.119900, -0.303551, -0.777588", \
         "-0.010636, -0.013415, -0.023291, -0.050249, -0.120550, -0.303881, -0.777798", \
         "-0.006677, -0.011699, -0.023084, -0.050289, -0.120668, -0.304010, -0.777896", \
         "-0.007395, -0.011555, -0.022864, -0.050740, -0.121340, -0.304439, -0.778100", \
         "0.000617, -0.004575, -0.017441, -0.047204, -0.119826, -0.303926, -0.777933", \
         "0.020497, 0.014687, 0.000158, -0.033061, -0.110665, -0.299111, -0.775557");
        }
      }
    }
  }
  cell ("urow333__tap_1") {
    area : 1.598400;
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
