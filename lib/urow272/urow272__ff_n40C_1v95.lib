library ("urow272__ff_n40C_1v95") {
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
  cell ("urow272__buf_2") {
    area : 7.507200;
    cell_leakage_power : 0.207426;
    leakage_power () {
      value : 0.299432;
      when : "!A";
    }
    leakage_power () {
      value : 0.115420;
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
      capacitance : 0.001794;
      rise_capacitance : 0.001749;
      fall_capacitance : 0.001838;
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
          values("0.040986, 0.045216, 0.056772, 0.084566, 0.155116, 0.335760, 0.800719", \
         "0.044083, 0.049288, 0.060295, 0.087912, 0.158447, 0.339014, 0.803965", \
         "0.051828, 0.056771, 0.067785, 0.095013, 0.165031, 0.345824, 0.811058", \
         "0.055711, 0.068503, 0.079157, 0.108736, 0.178630, 0.359140, 0.824056", \
         "0.069985, 0.071299, 0.087809, 0.117579, 0.187275, 0.366427, 0.830815", \
         "0.052317, 0.058794, 0.078307, 0.108726, 0.176603, 0.355739, 0.819826", \
         "-0.019914, -0.012338, 0.004785, 0.043210, 0.116478, 0.298093, 0.762652");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.051943, 0.056526, 0.065273, 0.082439, 0.116360, 0.189395, 0.373902", \
         "0.055707, 0.060632, 0.069962, 0.086430, 0.119946, 0.193387, 0.377847", \
         "0.066464, 0.071974, 0.080852, 0.098615, 0.131803, 0.204668, 0.389224", \
         "0.091910, 0.098334, 0.108330, 0.125389, 0.158089, 0.230905, 0.415044", \
         "0.132664, 0.143005, 0.154094, 0.172284, 0.211366, 0.285809, 0.470172", \
         "0.212380, 0.219304, 0.236481, 0.257471, 0.299515, 0.377324, 0.562321", \
         "0.370632, 0.379433, 0.392513, 0.420864, 0.468339, 0.552258, 0.738081");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.016967, 0.019641, 0.034064, 0.074427, 0.175573, 0.439885, 1.122400", \
         "0.016800, 0.020589, 0.034175, 0.074567, 0.176853, 0.440199, 1.122070", \
         "0.016334, 0.020544, 0.034514, 0.074414, 0.176406, 0.439321, 1.122180", \
         "0.034639, 0.034116, 0.041553, 0.077660, 0.175990, 0.439866, 1.122070", \
         "0.037674, 0.048261, 0.047930, 0.077524, 0.175852, 0.440302, 1.122240", \
         "0.036728, 0.047886, 0.059061, 0.092232, 0.179857, 0.440271, 1.122330", \
         "0.060495, 0.059997, 0.075192, 0.106758, 0.189086, 0.446101, 1.124260");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.014673, 0.018696, 0.024357, 0.040683, 0.074493, 0.161880, 0.398910", \
         "0.019184, 0.017257, 0.024248, 0.037557, 0.073331, 0.160490, 0.398627", \
         "0.015800, 0.017380, 0.023430, 0.039470, 0.072294, 0.160741, 0.399193", \
         "0.022781, 0.025152, 0.029624, 0.038949, 0.071430, 0.161825, 0.398264", \
         "0.052365, 0.051509, 0.047665, 0.054314, 0.082467, 0.164401, 0.399368", \
         "0.038469, 0.051221, 0.052844, 0.061031, 0.092035, 0.169741, 0.400142", \
         "0.060084, 0.051715, 0.062825, 0.071301, 0.103850, 0.179829, 0.403334");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.014857, 0.017740, 0.026100, 0.045720, 0.100280, 0.237259, 0.589980", \
         "0.014774, 0.017791, 0.026162, 0.045908, 0.100014, 0.237440, 0.589889", \
         "0.016015, 0.018000, 0.026694, 0.045746, 0.099736, 0.237344, 0.589682", \
         "0.014731, 0.019299, 0.026217, 0.041458, 0.094931, 0.232290, 0.584862", \
         "0.020600, 0.020752, 0.029645, 0.049887, 0.101603, 0.239016, 0.591355", \
         "0.024540, 0.027287, 0.034670, 0.053169, 0.107527, 0.242955, 0.595296", \
         "0.038735, 0.040469, 0.046833, 0.066700, 0.118632, 0.253923, 0.605580");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.001000, 0.002600, 0.006800, 0.017600, 0.045400, 0.117200, 0.302400");
          values("0.018691, 0.014948, 0.007750, -0.013011, -0.065192, -0.201586, -0.553690", \
         "0.018402, 0.014806, 0.006800, -0.013151, -0.065690, -0.202542, -0.554221", \
         "0.017799, 0.014364, 0.005966, -0.013412, -0.065763, -0.202197, -0.554043", \
         "0.020461, 0.016422, 0.008760, -0.012595, -0.065213, -0.201442, -0.553411", \
         "0.020964, 0.017389, 0.009016, -0.011403, -0.063827, -0.199915, -0.551934", \
         "0.029722, 0.025306, 0.015670, -0.005693, -0.058686, -0.195151, -0.547061", \
         "0.045571, 0.041839, 0.030861, 0.008160, -0.045727, -0.182647, -0.534663");
        }
      }
    }
  }
  cell ("urow272__buf_8") {
    area : 17.516800;
    cell_leakage_power : 0.884322;
    leakage_power () {
      value : 1.148638;
      when : "!A";
    }
    leakage_power () {
      value : 0.620006;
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
      capacitance : 0.007301;
      rise_capacitance : 0.007140;
      fall_capacitance : 0.007461;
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
          values("0.036296, 0.040849, 0.052037, 0.079929, 0.150299, 0.330816, 0.795677", \
         "0.039623, 0.044278, 0.055448, 0.082881, 0.153239, 0.333848, 0.798731", \
         "0.047892, 0.051953, 0.061762, 0.090190, 0.160339, 0.340015, 0.805128", \
         "0.051871, 0.059447, 0.069706, 0.103646, 0.173097, 0.353437, 0.818268", \
         "0.057950, 0.063869, 0.073108, 0.103543, 0.173233, 0.352685, 0.817202", \
         "0.024152, 0.036889, 0.051304, 0.085767, 0.155618, 0.334776, 0.799328", \
         "-0.054890, -0.048491, -0.027888, 0.008330, 0.082823, 0.264978, 0.730163");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.051331, 0.055524, 0.063993, 0.080908, 0.114029, 0.186578, 0.370981", \
         "0.054432, 0.059232, 0.068553, 0.084336, 0.117233, 0.189972, 0.374414", \
         "0.064770, 0.070200, 0.078663, 0.096085, 0.128382, 0.200585, 0.385089", \
         "0.089524, 0.094103, 0.105174, 0.122241, 0.153975, 0.225748, 0.409880", \
         "0.124731, 0.133548, 0.149617, 0.166826, 0.205171, 0.278551, 0.462779", \
         "0.208203, 0.211682, 0.226422, 0.249514, 0.290605, 0.366890, 0.551420", \
         "0.359136, 0.371148, 0.383568, 0.409728, 0.458470, 0.543176, 0.728505");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.015512, 0.019588, 0.034185, 0.074649, 0.174730, 0.439747, 1.122360", \
         "0.014735, 0.019417, 0.034310, 0.074679, 0.176392, 0.440114, 1.122210", \
         "0.017588, 0.021204, 0.034631, 0.074504, 0.175944, 0.439804, 1.122310", \
         "0.033192, 0.034668, 0.043674, 0.077802, 0.176329, 0.440047, 1.122220", \
         "0.052578, 0.043478, 0.050077, 0.082603, 0.175922, 0.439435, 1.121970", \
         "0.054324, 0.059209, 0.059083, 0.089050, 0.179838, 0.440590, 1.122620", \
         "0.055004, 0.056421, 0.077510, 0.107553, 0.192931, 0.447483, 1.124860");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.013884, 0.018453, 0.024018, 0.040261, 0.073286, 0.160944, 0.398708", \
         "0.018583, 0.017082, 0.023378, 0.037862, 0.072375, 0.159253, 0.398500", \
         "0.015604, 0.017483, 0.023324, 0.038188, 0.070072, 0.159507, 0.398842", \
         "0.021644, 0.024661, 0.030173, 0.038252, 0.070580, 0.161293, 0.398297", \
         "0.045338, 0.051236, 0.052228, 0.051160, 0.081422, 0.161813, 0.398887", \
         "0.036353, 0.040233, 0.054047, 0.062920, 0.089113, 0.167914, 0.399387", \
         "0.055444, 0.056730, 0.061471, 0.073754, 0.107346, 0.179113, 0.402723");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.057074, 0.070423, 0.104620, 0.184278, 0.399263, 0.947601, 2.358031", \
         "0.057134, 0.067434, 0.103319, 0.183254, 0.398388, 0.947625, 2.357231", \
         "0.068271, 0.071838, 0.102712, 0.180895, 0.396719, 0.947093, 2.357075", \
         "0.060854, 0.069948, 0.102352, 0.169169, 0.381499, 0.929948, 2.339662", \
         "0.085680, 0.091175, 0.113058, 0.195073, 0.404201, 0.951615, 2.361658", \
         "0.094375, 0.105895, 0.137079, 0.223157, 0.439465, 0.973845, 2.383868", \
         "0.185060, 0.192021, 0.225023, 0.290777, 0.501931, 1.040905, 2.446775");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.004000, 0.010400, 0.027200, 0.070400, 0.181600, 0.468800, 1.209600");
          values("0.073628, 0.058277, 0.030762, -0.052849, -0.261008, -0.806939, -2.215390", \
         "0.072402, 0.057731, 0.026174, -0.053413, -0.263626, -0.811504, -2.217636", \
         "0.071556, 0.057312, 0.024870, -0.054237, -0.263581, -0.809308, -2.216228", \
         "0.083703, 0.067665, 0.036958, -0.048461, -0.260059, -0.805052, -2.212921", \
         "0.084278, 0.069886, 0.036569, -0.044717, -0.253751, -0.797465, -2.205257", \
         "0.126685, 0.110212, 0.071341, -0.013992, -0.226968, -0.772425, -2.180207", \
         "0.207549, 0.188728, 0.147813, 0.054898, -0.161093, -0.708401, -2.116238");
        }
      }
    }
  }
  cell ("urow272__clkbuf_4") {
    area : 11.260800;
    cell_leakage_power : 0.485392;
    leakage_power () {
      value : 0.591259;
      when : "!A";
    }
    leakage_power () {
      value : 0.379525;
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
      capacitance : 0.004209;
      rise_capacitance : 0.004108;
      fall_capacitance : 0.004309;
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
          values("0.036302, 0.041154, 0.052592, 0.080266, 0.150278, 0.330594, 0.795359", \
         "0.039569, 0.044555, 0.055906, 0.083156, 0.153236, 0.333625, 0.798387", \
         "0.047628, 0.052167, 0.062327, 0.090581, 0.160447, 0.339996, 0.805046", \
         "0.051573, 0.060420, 0.070905, 0.104539, 0.173947, 0.354104, 0.818774", \
         "0.064890, 0.065823, 0.079931, 0.109205, 0.178607, 0.358075, 0.822296", \
         "0.042015, 0.049675, 0.069407, 0.101193, 0.170679, 0.350451, 0.814564", \
         "-0.020447, -0.011959, 0.006685, 0.046810, 0.122932, 0.308222, 0.774065");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.044510, 0.048967, 0.058494, 0.078914, 0.122796, 0.233619, 0.519614", \
         "0.049051, 0.052977, 0.062065, 0.082231, 0.126501, 0.237566, 0.523652", \
         "0.057831, 0.062261, 0.071855, 0.092422, 0.137334, 0.247967, 0.534116", \
         "0.075948, 0.081963, 0.091906, 0.118381, 0.162707, 0.274570, 0.561190", \
         "0.116782, 0.118952, 0.131959, 0.159341, 0.204767, 0.315144, 0.601120", \
         "0.172029, 0.185859, 0.201230, 0.226531, 0.276968, 0.388652, 0.675019", \
         "0.300654, 0.308252, 0.330950, 0.360871, 0.419540, 0.534618, 0.820693");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.015271, 0.019255, 0.033553, 0.073832, 0.173699, 0.438806, 1.121450", \
         "0.014533, 0.018983, 0.033708, 0.073853, 0.175443, 0.439204, 1.121330", \
         "0.017268, 0.020659, 0.034103, 0.073713, 0.174968, 0.438919, 1.121420", \
         "0.032890, 0.033339, 0.042364, 0.076404, 0.175378, 0.439152, 1.121320", \
         "0.039473, 0.044276, 0.047345, 0.081143, 0.175282, 0.438921, 1.121140", \
         "0.053943, 0.052735, 0.060958, 0.093341, 0.179529, 0.440002, 1.121620", \
         "0.061033, 0.060602, 0.076561, 0.109049, 0.192574, 0.449098, 1.124560");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.018114, 0.018514, 0.026130, 0.046443, 0.097682, 0.240357, 0.613801", \
         "0.014674, 0.017397, 0.024110, 0.045224, 0.097508, 0.240809, 0.613989", \
         "0.014213, 0.016918, 0.024045, 0.044590, 0.096990, 0.240941, 0.614391", \
         "0.046419, 0.041743, 0.032882, 0.049977, 0.098341, 0.241482, 0.614278", \
         "0.033683, 0.036108, 0.053979, 0.063369, 0.103168, 0.241457, 0.614438", \
         "0.055686, 0.059997, 0.054785, 0.069357, 0.109753, 0.243299, 0.615050", \
         "0.041005, 0.054424, 0.068563, 0.085317, 0.124303, 0.249852, 0.616272");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.024866, 0.031321, 0.048335, 0.087626, 0.195143, 0.468630, 1.173916", \
         "0.024608, 0.030193, 0.047700, 0.087386, 0.194509, 0.468794, 1.173428", \
         "0.028782, 0.031468, 0.047263, 0.086146, 0.193676, 0.468373, 1.173038", \
         "0.025284, 0.030530, 0.046820, 0.079410, 0.185531, 0.459510, 1.164127", \
         "0.040465, 0.039478, 0.054904, 0.095069, 0.198475, 0.472216, 1.176704", \
         "0.044824, 0.050333, 0.067669, 0.104920, 0.214931, 0.485106, 1.189789", \
         "0.086295, 0.090124, 0.103010, 0.143852, 0.247826, 0.519147, 1.222627");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.033155, 0.025655, 0.012644, -0.029659, -0.132473, -0.405836, -1.110062", \
         "0.030641, 0.025529, 0.009925, -0.029641, -0.134592, -0.408621, -1.111309", \
         "0.030630, 0.026047, 0.011335, -0.029482, -0.134646, -0.407588, -1.111545", \
         "0.034609, 0.028025, 0.013620, -0.025168, -0.131624, -0.404891, -1.109038", \
         "0.040413, 0.034331, 0.018408, -0.022470, -0.127688, -0.400237, -1.104202", \
         "0.055128, 0.047882, 0.031047, -0.010377, -0.114864, -0.386873, -1.090426", \
         "0.102446, 0.090816, 0.071061, 0.027958, -0.078301, -0.350821, -1.054328");
        }
      }
    }
  }
  cell ("urow272__conb_1") {
    area : 6.256000;
    cell_leakage_power : 0.067754;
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
    cell_leakage_power : 0.047264;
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
  cell ("urow272__fill_2") {
    area : 2.502400;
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
  cell ("urow272__inv_1") {
    area : 3.753600;
    cell_leakage_power : 0.085405;
    leakage_power () {
      value : 0.034443;
      when : "!A";
    }
    leakage_power () {
      value : 0.136367;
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
      capacitance : 0.002497;
      rise_capacitance : 0.002441;
      fall_capacitance : 0.002553;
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
          values("0.015666, 0.020282, 0.031627, 0.059426, 0.129228, 0.309351, 0.774225", \
         "0.020141, 0.024177, 0.035164, 0.062800, 0.133052, 0.313741, 0.778590", \
         "0.024331, 0.033462, 0.046096, 0.073801, 0.143466, 0.323953, 0.788897", \
         "0.044598, 0.050367, 0.068430, 0.101673, 0.169290, 0.348510, 0.813193", \
         "0.072382, 0.084289, 0.107173, 0.151201, 0.232472, 0.408937, 0.871773", \
         "0.138369, 0.149991, 0.178334, 0.236280, 0.350060, 0.554660, 1.011040", \
         "0.274759, 0.290764, 0.327778, 0.401697, 0.549465, 0.836068, 1.344800");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.008557, 0.010227, 0.014572, 0.025478, 0.053270, 0.125001, 0.309694", \
         "0.010325, 0.012025, 0.017739, 0.028855, 0.056676, 0.128731, 0.313131", \
         "0.012246, 0.012997, 0.022606, 0.035982, 0.065089, 0.136962, 0.321419", \
         "0.000463, 0.005202, 0.022494, 0.043648, 0.082962, 0.156263, 0.340734", \
         "-0.016976, -0.005621, 0.009371, 0.044211, 0.101919, 0.200253, 0.386906", \
         "-0.064689, -0.053989, -0.029257, 0.018833, 0.103775, 0.249772, 0.491809", \
         "-0.193371, -0.176793, -0.142172, -0.073113, 0.049332, 0.261561, 0.621348");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.014163, 0.020217, 0.035178, 0.074647, 0.176677, 0.441449, 1.124350", \
         "0.016648, 0.021271, 0.035597, 0.074371, 0.176637, 0.442173, 1.124390", \
         "0.036211, 0.030345, 0.041757, 0.074939, 0.176530, 0.442129, 1.123940", \
         "0.050809, 0.050989, 0.064036, 0.087420, 0.178842, 0.442044, 1.124360", \
         "0.064748, 0.073737, 0.088017, 0.119616, 0.199225, 0.443626, 1.124050", \
         "0.087857, 0.102788, 0.121994, 0.172930, 0.276785, 0.487259, 1.124660", \
         "0.164953, 0.173712, 0.198761, 0.261448, 0.401865, 0.661121, 1.211140");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.005617, 0.007651, 0.012515, 0.027168, 0.064364, 0.159151, 0.396657", \
         "0.014656, 0.011859, 0.015852, 0.027982, 0.063876, 0.158175, 0.397602", \
         "0.026161, 0.024948, 0.029916, 0.034430, 0.066632, 0.159291, 0.397572", \
         "0.034673, 0.043346, 0.050736, 0.059254, 0.081605, 0.161633, 0.397552", \
         "0.063683, 0.062351, 0.064987, 0.082034, 0.121259, 0.189201, 0.400359", \
         "0.081436, 0.088639, 0.103875, 0.131389, 0.184924, 0.281695, 0.461758", \
         "0.153060, 0.165116, 0.186386, 0.225871, 0.300864, 0.436924, 0.678927");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("0.009105, 0.010619, 0.015055, 0.024881, 0.052060, 0.120317, 0.296474", \
         "0.008720, 0.010245, 0.014112, 0.024877, 0.051541, 0.119685, 0.296090", \
         "0.008519, 0.010206, 0.014139, 0.024676, 0.051210, 0.119556, 0.295967", \
         "0.011367, 0.012424, 0.015746, 0.025944, 0.051640, 0.119773, 0.295945", \
         "0.014774, 0.015950, 0.019059, 0.028161, 0.053091, 0.120354, 0.295891", \
         "0.023917, 0.024750, 0.027498, 0.035836, 0.059922, 0.125264, 0.298699", \
         "0.046813, 0.047348, 0.049295, 0.055996, 0.078003, 0.140452, 0.309044");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.000500, 0.001300, 0.003400, 0.008800, 0.022700, 0.058600, 0.151200");
          values("-0.002100, -0.003444, -0.007335, -0.017664, -0.043950, -0.112314, -0.288244", \
         "-0.002443, -0.003745, -0.007588, -0.017696, -0.044013, -0.112195, -0.288233", \
         "-0.002276, -0.003712, -0.007660, -0.017803, -0.044099, -0.112255, -0.288279", \
         "-0.001257, -0.002982, -0.007313, -0.017595, -0.044117, -0.112307, -0.288339", \
         "0.001598, 0.000015, -0.004977, -0.016581, -0.043669, -0.112143, -0.288256", \
         "0.011869, 0.009307, 0.003394, -0.010125, -0.040394, -0.110719, -0.287602", \
         "0.034730, 0.031970, 0.025078, 0.009283, -0.025740, -0.103444, -0.284231");
        }
      }
    }
  }
  cell ("urow272__inv_4") {
    area : 7.507200;
    cell_leakage_power : 0.324510;
    leakage_power () {
      value : 0.114959;
      when : "!A";
    }
    leakage_power () {
      value : 0.534062;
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
      capacitance : 0.009640;
      rise_capacitance : 0.009409;
      fall_capacitance : 0.009871;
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
          values("0.013824, 0.017999, 0.029364, 0.057717, 0.127486, 0.307569, 0.772451", \
         "0.017829, 0.022383, 0.033098, 0.061089, 0.131326, 0.311992, 0.776820", \
         "0.020108, 0.031407, 0.044381, 0.071961, 0.141670, 0.322204, 0.787108", \
         "0.041732, 0.047817, 0.065135, 0.099749, 0.167471, 0.346747, 0.811423", \
         "0.067357, 0.078963, 0.104131, 0.148724, 0.230640, 0.407213, 0.869984", \
         "0.132104, 0.144975, 0.173608, 0.232893, 0.347513, 0.552937, 1.009280", \
         "0.266490, 0.283903, 0.321970, 0.397328, 0.546053, 0.833631, 1.343070");
        }
        cell_fall ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.007537, 0.009478, 0.013807, 0.024715, 0.052547, 0.124283, 0.308968", \
         "0.008341, 0.011026, 0.016723, 0.028126, 0.055943, 0.128002, 0.312394", \
         "0.011766, 0.010178, 0.021474, 0.035110, 0.064369, 0.136242, 0.320681", \
         "-0.000403, 0.002040, 0.020376, 0.042717, 0.082141, 0.155537, 0.340001", \
         "-0.022803, -0.009912, 0.007182, 0.042407, 0.100695, 0.199452, 0.386176", \
         "-0.071676, -0.058584, -0.033480, 0.015900, 0.101915, 0.248540, 0.491031", \
         "-0.201191, -0.184209, -0.147775, -0.077183, 0.046605, 0.259724, 0.620149");
        }
        rise_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.011365, 0.016357, 0.032438, 0.072119, 0.174079, 0.439008, 1.121700", \
         "0.015420, 0.019897, 0.032451, 0.072122, 0.174093, 0.439571, 1.121780", \
         "0.034580, 0.030739, 0.039168, 0.072587, 0.173941, 0.439550, 1.121370", \
         "0.054108, 0.048041, 0.062658, 0.085920, 0.176372, 0.439384, 1.121760", \
         "0.055069, 0.070810, 0.083238, 0.118338, 0.197389, 0.441171, 1.121340", \
         "0.084896, 0.095040, 0.119135, 0.169674, 0.274614, 0.485084, 1.122130", \
         "0.159941, 0.168128, 0.194403, 0.257487, 0.398638, 0.659111, 1.208800");
        }
        fall_transition ("delay_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.005020, 0.006637, 0.011348, 0.026320, 0.063520, 0.158302, 0.395753", \
         "0.015118, 0.011057, 0.014735, 0.027170, 0.062816, 0.157049, 0.396672", \
         "0.025827, 0.024235, 0.030110, 0.034081, 0.065908, 0.158340, 0.396625", \
         "0.033827, 0.039276, 0.050779, 0.059543, 0.080844, 0.160707, 0.396651", \
         "0.060053, 0.062160, 0.064583, 0.081086, 0.120692, 0.188508, 0.399509", \
         "0.079956, 0.084434, 0.102724, 0.129890, 0.183275, 0.280952, 0.461087", \
         "0.150932, 0.161094, 0.182859, 0.223627, 0.298779, 0.435864, 0.678186");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("0.033019, 0.039204, 0.056969, 0.096493, 0.205165, 0.478165, 1.182811", \
         "0.031900, 0.037784, 0.053340, 0.096407, 0.203107, 0.475786, 1.181309", \
         "0.030926, 0.037645, 0.053441, 0.095644, 0.201815, 0.475199, 1.180861", \
         "0.043283, 0.047282, 0.060047, 0.100856, 0.203570, 0.476057, 1.180744", \
         "0.056981, 0.061681, 0.073722, 0.109830, 0.209416, 0.478395, 1.180529", \
         "0.094093, 0.097116, 0.107636, 0.140717, 0.236848, 0.498092, 1.191781", \
         "0.186125, 0.188016, 0.195401, 0.221638, 0.309287, 0.558949, 1.233238");
        }
        fall_power ("energy_7x7") {
          index_1("0.010000, 0.023000, 0.053000, 0.122000, 0.282000, 0.651000, 1.500000");
          index_2("0.002000, 0.005200, 0.013600, 0.035200, 0.090800, 0.234400, 0.604800");
          values("-0.011214, -0.016343, -0.031913, -0.073214, -0.178295, -0.451767, -1.155471", \
         "-0.012737, -0.017687, -0.032984, -0.073317, -0.178549, -0.451281, -1.155413", \
         "-0.011456, -0.017328, -0.033189, -0.073731, -0.178882, -0.451495, -1.155580", \
         "-0.006999, -0.013863, -0.031566, -0.073018, -0.178966, -0.451708, -1.155804", \
         "0.005323, -0.001298, -0.021658, -0.068527, -0.177088, -0.451033, -1.155485", \
         "0.046943, 0.036512, 0.012313, -0.042277, -0.163849, -0.445313, -1.152865", \
         "0.138978, 0.127621, 0.099633, 0.035925, -0.104746, -0.416037, -1.139360");
        }
      }
    }
  }
  cell ("urow272__tap_1") {
    area : 1.251200;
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
