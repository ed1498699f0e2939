/* Written by degray cells from the Magic extractions of the kit cells, */
/* simulated with ngspice at tt_025C_1v80. Do not edit. */
library ("degray_cells_tt_025C_1v80") {
  technology ("cmos") ;
  delay_model : table_lookup ;

  time_unit               : "1ns" ;
  voltage_unit            : "1V" ;
  current_unit            : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit      : "1nW" ;
  capacitive_load_unit (1, pf) ;

  input_threshold_pct_rise      : 50.000000 ;
  input_threshold_pct_fall      : 50.000000 ;
  output_threshold_pct_rise     : 50.000000 ;
  output_threshold_pct_fall     : 50.000000 ;
  slew_lower_threshold_pct_rise : 20.000000 ;
  slew_lower_threshold_pct_fall : 20.000000 ;
  slew_upper_threshold_pct_rise : 80.000000 ;
  slew_upper_threshold_pct_fall : 80.000000 ;
  slew_derate_from_library      : 1.000000 ;
  default_max_transition        : 1.500000 ;

  nom_process     : 1.000000 ;
  nom_voltage     : 1.800000 ;
  nom_temperature : 25.000000 ;
  operating_conditions ("tt_025C_1v80") {
    process     : 1.000000 ;
    voltage     : 1.800000 ;
    temperature : 25.000000 ;
  }
  default_operating_conditions : "tt_025C_1v80" ;

  voltage_map ("VPWR", 1.800000) ;
  voltage_map ("VGND", 0.000000) ;
  voltage_map ("VPB", 1.800000) ;
  voltage_map ("VNB", 0.000000) ;

  lu_table_template ("delay_template_12x12_1") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.060037, 0.086603, 0.155336, 0.224070, 0.401908, 0.579746, 0.809809, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0008897, 0.0012795, 0.0022767, 0.0032740, 0.0058259, 0.0083778, 0.0149079, 0.0214380, 0.0381479, 0.0548577, 0.1403755") ;
  }
  lu_table_template ("delay_template_11x11_2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.060037, 0.086603, 0.155336, 0.224070, 0.401908, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0012795, 0.0022767, 0.0032740, 0.0058259, 0.0083778, 0.0149079, 0.0214380, 0.0381479, 0.0548577, 0.1403755") ;
  }
  lu_table_template ("delay_template_11x12_3") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.155336, 0.224070, 0.401908, 0.579746, 0.809809, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0012795, 0.0022767, 0.0032740, 0.0058259, 0.0083778, 0.0149079, 0.0214380, 0.0381479, 0.0548577, 0.0976166, 0.1403755") ;
  }
  lu_table_template ("delay_template_9x7_4") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.401908, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0012327, 0.0030393, 0.0074932, 0.0184743, 0.0455479, 0.1122969") ;
  }
  lu_table_template ("delay_template_9x8_5") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.401908, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0014380, 0.0041355, 0.0080144, 0.0118934, 0.0342044, 0.0983695, 0.2829038") ;
  }
  lu_table_template ("delay_template_8x7_6") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.401908, 0.579746, 1.500000") ;
    index_2 ("0.0005000, 0.0014380, 0.0041355, 0.0118934, 0.0342044, 0.0983695, 0.2829038") ;
  }
  lu_table_template ("delay_template_8x7_7") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0012327, 0.0030393, 0.0074932, 0.0184743, 0.0455479, 0.1122969") ;
  }
  lu_table_template ("delay_template_8x7_8") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0014380, 0.0041355, 0.0118934, 0.0342044, 0.0983695, 0.2829038") ;
  }
  lu_table_template ("delay_template_7x7_9") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.500000") ;
    index_2 ("0.0005000, 0.0014380, 0.0041355, 0.0118934, 0.0342044, 0.0983695, 0.2829038") ;
  }

  cell ("sky130_fd_sc_hd__a2bb2o_2") {
    area : 11.260800 ;
    pg_pin ("VPWR") {
      pg_type             : primary_power ;
      voltage_name        : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type             : primary_ground ;
      voltage_name        : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type             : nwell ;
      physical_connection : device_layer ;
      voltage_name        : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type             : pwell ;
      physical_connection : device_layer ;
      voltage_name        : "VNB" ;
    }
    pin ("A1_N") {
      direction          : input ;
      capacitance        : 0.0015940 ;
      rise_capacitance   : 0.0016212 ;
      fall_capacitance   : 0.0015668 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("A2_N") {
      direction          : input ;
      capacitance        : 0.0015604 ;
      rise_capacitance   : 0.0017017 ;
      fall_capacitance   : 0.0014192 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B1") {
      direction          : input ;
      capacitance        : 0.0016892 ;
      rise_capacitance   : 0.0017161 ;
      fall_capacitance   : 0.0016622 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B2") {
      direction          : input ;
      capacitance        : 0.0017106 ;
      rise_capacitance   : 0.0017159 ;
      fall_capacitance   : 0.0017053 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("X") {
      direction          : output ;
      function           : "(B1&B2) | (!A1_N&!A2_N)" ;
      max_capacitance    : 0.2829038 ;
      max_transition     : 1.500000 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin  : "A1_N" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_9") {
          values ("0.219519, 0.225200, 0.238654, 0.270549, 0.354545, 0.591728, 1.271183", \
                  "0.221767, 0.227443, 0.240884, 0.272801, 0.356787, 0.593967, 1.273421", \
                  "0.229501, 0.235180, 0.248633, 0.280505, 0.364525, 0.601698, 1.281144", \
                  "0.250159, 0.255841, 0.269302, 0.301223, 0.385169, 0.622322, 1.301755", \
                  "0.300987, 0.306672, 0.320136, 0.352067, 0.436186, 0.673387, 1.352829", \
                  "0.411287, 0.417102, 0.430746, 0.462785, 0.546873, 0.784084, 1.463589", \
                  "0.613660, 0.619921, 0.634207, 0.666754, 0.750922, 0.988136, 1.667675") ;
        }
        cell_fall ("delay_template_7x7_9") {
          values ("0.247880, 0.255108, 0.271040, 0.302081, 0.360799, 0.482589, 0.785208", \
                  "0.250877, 0.258101, 0.274037, 0.305098, 0.363833, 0.485625, 0.788243", \
                  "0.258306, 0.265525, 0.281441, 0.312467, 0.371189, 0.493010, 0.795616", \
                  "0.275853, 0.283063, 0.298966, 0.329990, 0.388691, 0.510520, 0.813145", \
                  "0.305796, 0.313002, 0.328897, 0.359913, 0.418630, 0.540448, 0.843061", \
                  "0.344372, 0.351560, 0.367413, 0.398333, 0.456895, 0.578522, 0.881080", \
                  "0.373028, 0.380243, 0.396151, 0.427159, 0.485869, 0.607690, 0.909990") ;
        }
        rise_transition ("delay_template_7x7_9") {
          values ("0.024190, 0.028570, 0.041022, 0.078307, 0.192555, 0.528450, 1.496134", \
                  "0.024189, 0.028572, 0.041045, 0.078327, 0.192559, 0.528452, 1.496135", \
                  "0.024185, 0.028568, 0.041045, 0.078357, 0.192594, 0.528464, 1.496142", \
                  "0.024187, 0.028573, 0.041044, 0.078357, 0.192617, 0.528518, 1.496157", \
                  "0.024209, 0.028594, 0.041068, 0.078364, 0.192619, 0.528517, 1.496160", \
                  "0.025207, 0.029505, 0.041782, 0.078733, 0.192684, 0.528534, 1.496160", \
                  "0.028181, 0.032319, 0.044089, 0.080108, 0.193121, 0.528495, 1.496100") ;
        }
        fall_transition ("delay_template_7x7_9") {
          values ("0.039091, 0.043061, 0.052075, 0.071767, 0.118235, 0.242647, 0.617045", \
                  "0.039094, 0.043068, 0.052085, 0.071797, 0.118257, 0.242659, 0.617048", \
                  "0.039094, 0.043067, 0.052086, 0.071795, 0.118311, 0.242740, 0.617063", \
                  "0.039094, 0.043065, 0.052086, 0.071796, 0.118311, 0.242855, 0.617088", \
                  "0.039099, 0.043068, 0.052088, 0.071796, 0.118306, 0.242849, 0.617085", \
                  "0.038989, 0.042947, 0.051940, 0.071588, 0.117992, 0.242609, 0.617052", \
                  "0.039207, 0.043180, 0.052202, 0.071908, 0.118370, 0.242720, 0.616375") ;
        }
      }
      timing () {
        related_pin  : "A2_N" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_9") {
          values ("0.211450, 0.217131, 0.230583, 0.262476, 0.346482, 0.583680, 1.263124", \
                  "0.212081, 0.217757, 0.231215, 0.263139, 0.347133, 0.584329, 1.263772", \
                  "0.217459, 0.223137, 0.236584, 0.268447, 0.352577, 0.589757, 1.269176", \
                  "0.237558, 0.243238, 0.256694, 0.288599, 0.372665, 0.609880, 1.289307", \
                  "0.295104, 0.300788, 0.314251, 0.346177, 0.430244, 0.667435, 1.346881", \
                  "0.419212, 0.425051, 0.438731, 0.470804, 0.554913, 0.792127, 1.471669", \
                  "0.636330, 0.642659, 0.657037, 0.689638, 0.773798, 1.011081, 1.690743") ;
        }
        cell_fall ("delay_template_7x7_9") {
          values ("0.245739, 0.252971, 0.268911, 0.299966, 0.358695, 0.480483, 0.783094", \
                  "0.248820, 0.256046, 0.271972, 0.303025, 0.361758, 0.483547, 0.786157", \
                  "0.255899, 0.263118, 0.279039, 0.310062, 0.368763, 0.490570, 0.793169", \
                  "0.271977, 0.279186, 0.295090, 0.326122, 0.384837, 0.506649, 0.809263", \
                  "0.297210, 0.304413, 0.320301, 0.351310, 0.410029, 0.531829, 0.834458", \
                  "0.326662, 0.333874, 0.349775, 0.380791, 0.439525, 0.561355, 0.863950", \
                  "0.340882, 0.348107, 0.364035, 0.395077, 0.453851, 0.575828, 0.878447") ;
        }
        rise_transition ("delay_template_7x7_9") {
          values ("0.024171, 0.028551, 0.041011, 0.078302, 0.192553, 0.528450, 1.496134", \
                  "0.024177, 0.028560, 0.041043, 0.078326, 0.192557, 0.528451, 1.496135", \
                  "0.024172, 0.028559, 0.041039, 0.078352, 0.192581, 0.528469, 1.496142", \
                  "0.024180, 0.028558, 0.041036, 0.078351, 0.192607, 0.528519, 1.496155", \
                  "0.024209, 0.028593, 0.041067, 0.078364, 0.192607, 0.528518, 1.496159", \
                  "0.025371, 0.029666, 0.041922, 0.078859, 0.192748, 0.528533, 1.496161", \
                  "0.028717, 0.032809, 0.044469, 0.080306, 0.193173, 0.528597, 1.496169") ;
        }
        fall_transition ("delay_template_7x7_9") {
          values ("0.039067, 0.043037, 0.052051, 0.071745, 0.118213, 0.242632, 0.617035", \
                  "0.039073, 0.043043, 0.052061, 0.071775, 0.118236, 0.242644, 0.617037", \
                  "0.039071, 0.043043, 0.052063, 0.071777, 0.118309, 0.242724, 0.617049", \
                  "0.039072, 0.043042, 0.052060, 0.071775, 0.118286, 0.242826, 0.617080", \
                  "0.039073, 0.043043, 0.052062, 0.071780, 0.118286, 0.242837, 0.617097", \
                  "0.039167, 0.043141, 0.052158, 0.071866, 0.118336, 0.242878, 0.617104", \
                  "0.039284, 0.043263, 0.052293, 0.072026, 0.118531, 0.242997, 0.617032") ;
        }
      }
      timing () {
        related_pin  : "B1" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_8x7_8") {
          values ("0.117993, 0.124452, 0.139684, 0.174470, 0.260687, 0.498761, 1.178879", \
                  "0.120733, 0.127190, 0.142411, 0.177217, 0.263432, 0.501502, 1.181614", \
                  "0.127079, 0.133544, 0.148785, 0.183561, 0.269828, 0.507878, 1.187974", \
                  "0.142640, 0.149103, 0.164343, 0.199138, 0.285417, 0.523501, 1.203625", \
                  "0.181036, 0.187599, 0.202956, 0.237758, 0.323907, 0.562017, 1.242267", \
                  "0.249998, 0.257398, 0.274239, 0.310821, 0.397919, 0.636188, 1.316596", \
                  "0.302410, 0.311027, 0.329987, 0.368968, 0.457410, 0.695728, 1.376214", \
                  "0.334239, 0.343957, 0.365125, 0.406788, 0.496768, 0.735011, 1.415537") ;
        }
        cell_fall ("delay_template_8x7_6") {
          values ("0.234577, 0.241778, 0.257659, 0.288643, 0.347329, 0.469109, 0.771723", \
                  "0.237580, 0.244776, 0.260659, 0.291654, 0.350344, 0.472126, 0.774740", \
                  "0.246472, 0.253673, 0.269553, 0.300530, 0.359187, 0.481015, 0.783618", \
                  "0.269319, 0.276519, 0.292400, 0.323384, 0.382061, 0.503763, 0.806376", \
                  "0.322592, 0.329791, 0.345669, 0.376638, 0.435322, 0.557159, 0.859755", \
                  "0.388526, 0.395720, 0.411583, 0.442526, 0.501214, 0.623140, 0.925825", \
                  "0.450105, 0.457578, 0.473975, 0.505612, 0.564793, 0.686961, 0.989685", \
                  "0.698276, 0.707264, 0.726995, 0.764477, 0.831820, 0.962074, 1.268430") ;
        }
        rise_transition ("delay_template_8x7_8") {
          values ("0.027350, 0.032581, 0.046378, 0.084268, 0.196777, 0.531389, 1.498958", \
                  "0.027351, 0.032587, 0.046398, 0.084295, 0.196778, 0.531390, 1.498958", \
                  "0.027349, 0.032584, 0.046398, 0.084320, 0.196811, 0.531394, 1.498964", \
                  "0.027343, 0.032580, 0.046395, 0.084320, 0.196838, 0.531431, 1.498979", \
                  "0.028187, 0.033352, 0.046988, 0.084631, 0.196928, 0.531442, 1.498981", \
                  "0.033668, 0.038844, 0.052249, 0.088800, 0.198898, 0.531841, 1.499019", \
                  "0.041226, 0.046532, 0.059555, 0.094441, 0.201536, 0.532641, 1.499343", \
                  "0.047894, 0.053665, 0.066953, 0.100475, 0.204488, 0.533292, 1.499720") ;
        }
        fall_transition ("delay_template_8x7_6") {
          values ("0.039069, 0.043038, 0.052051, 0.071746, 0.118215, 0.242628, 0.617033", \
                  "0.039073, 0.043041, 0.052060, 0.071776, 0.118238, 0.242640, 0.617036", \
                  "0.039071, 0.043042, 0.052060, 0.071774, 0.118285, 0.242721, 0.617051", \
                  "0.039073, 0.043044, 0.052062, 0.071775, 0.118286, 0.242806, 0.617072", \
                  "0.039073, 0.043044, 0.052066, 0.071799, 0.118327, 0.242785, 0.617080", \
                  "0.039228, 0.043195, 0.052217, 0.071946, 0.118427, 0.242866, 0.617074", \
                  "0.041850, 0.045790, 0.054672, 0.073891, 0.119518, 0.243271, 0.617174", \
                  "0.056149, 0.060576, 0.070459, 0.090869, 0.136493, 0.256139, 0.621898") ;
        }
      }
      timing () {
        related_pin  : "B2" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_9x8_5") {
          values ("0.115349, 0.121812, 0.137046, 0.155318, 0.171829, 0.258044, 0.496117, 1.176235", \
                  "0.117717, 0.124174, 0.139408, 0.157688, 0.174205, 0.260419, 0.498490, 1.178602", \
                  "0.124501, 0.130962, 0.146193, 0.164458, 0.180975, 0.267224, 0.505273, 1.185367", \
                  "0.142888, 0.149349, 0.164584, 0.182848, 0.199345, 0.285533, 0.523591, 1.203736", \
                  "0.190572, 0.197095, 0.212350, 0.230579, 0.247033, 0.333021, 0.571132, 1.251462", \
                  "0.235498, 0.242559, 0.258694, 0.277541, 0.294338, 0.381050, 0.619063, 1.299462", \
                  "0.267533, 0.275269, 0.292414, 0.311880, 0.328964, 0.416007, 0.654489, 1.334846", \
                  "0.320841, 0.330186, 0.350351, 0.371884, 0.389958, 0.478004, 0.716393, 1.397203", \
                  "0.351894, 0.362449, 0.385273, 0.409171, 0.428521, 0.518174, 0.756027, 1.437219") ;
        }
        cell_fall ("delay_template_8x7_6") {
          values ("0.218695, 0.225646, 0.241107, 0.271574, 0.329675, 0.450840, 0.752966", \
                  "0.221827, 0.228776, 0.244232, 0.274728, 0.332843, 0.454016, 0.756142", \
                  "0.229779, 0.236718, 0.252171, 0.282641, 0.340735, 0.461954, 0.764071", \
                  "0.250966, 0.257900, 0.273335, 0.303781, 0.361879, 0.482988, 0.785100", \
                  "0.302824, 0.309757, 0.325188, 0.355607, 0.413695, 0.534916, 0.837016", \
                  "0.367961, 0.374903, 0.390344, 0.420765, 0.478891, 0.600235, 0.902436", \
                  "0.426986, 0.434291, 0.450476, 0.482031, 0.541144, 0.662923, 0.965193", \
                  "0.663112, 0.671894, 0.691385, 0.728960, 0.796867, 0.927803, 1.234506") ;
        }
        rise_transition ("delay_template_9x8_5") {
          values ("0.027352, 0.032583, 0.046381, 0.065343, 0.084270, 0.196778, 0.531389, 1.498958", \
                  "0.027350, 0.032579, 0.046401, 0.065380, 0.084297, 0.196781, 0.531390, 1.498959", \
                  "0.027350, 0.032585, 0.046397, 0.065374, 0.084321, 0.196793, 0.531397, 1.498965", \
                  "0.027340, 0.032572, 0.046390, 0.065375, 0.084315, 0.196835, 0.531444, 1.498980", \
                  "0.028327, 0.033439, 0.046994, 0.065781, 0.084612, 0.196881, 0.531427, 1.498976", \
                  "0.032605, 0.037483, 0.050536, 0.068803, 0.087273, 0.198113, 0.531519, 1.498982", \
                  "0.037052, 0.041838, 0.054284, 0.071809, 0.089685, 0.199558, 0.532189, 1.499017", \
                  "0.046904, 0.052226, 0.064488, 0.080543, 0.096980, 0.202207, 0.533552, 1.499707", \
                  "0.054754, 0.060767, 0.073944, 0.089582, 0.104999, 0.205607, 0.534037, 1.500572") ;
        }
        fall_transition ("delay_template_8x7_6") {
          values ("0.037186, 0.041168, 0.050299, 0.070239, 0.116990, 0.241679, 0.616376", \
                  "0.037190, 0.041172, 0.050306, 0.070269, 0.117015, 0.241689, 0.616379", \
                  "0.037190, 0.041173, 0.050308, 0.070269, 0.117069, 0.241757, 0.616394", \
                  "0.037189, 0.041173, 0.050311, 0.070273, 0.117079, 0.241890, 0.616445", \
                  "0.037190, 0.041175, 0.050319, 0.070307, 0.117113, 0.241889, 0.616437", \
                  "0.037742, 0.041673, 0.050732, 0.070629, 0.117307, 0.241902, 0.616449", \
                  "0.040923, 0.044921, 0.054048, 0.073638, 0.119215, 0.242664, 0.616576", \
                  "0.055886, 0.060304, 0.070455, 0.091567, 0.137729, 0.257230, 0.622299") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.753600 ;
    pg_pin ("VPWR") {
      pg_type             : primary_power ;
      voltage_name        : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type             : primary_ground ;
      voltage_name        : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type             : nwell ;
      physical_connection : device_layer ;
      voltage_name        : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type             : pwell ;
      physical_connection : device_layer ;
      voltage_name        : "VNB" ;
    }
    pin ("A") {
      direction          : input ;
      capacitance        : 0.0019590 ;
      rise_capacitance   : 0.0020750 ;
      fall_capacitance   : 0.0018431 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("X") {
      direction          : output ;
      function           : "A" ;
      max_capacitance    : 0.1122969 ;
      max_transition     : 1.500000 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin  : "A" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_9x7_4") {
          values ("0.051966, 0.059668, 0.077623, 0.119907, 0.222107, 0.472946, 1.090943", \
                  "0.054679, 0.062364, 0.080338, 0.122655, 0.224863, 0.475666, 1.093644", \
                  "0.061956, 0.069554, 0.087417, 0.129818, 0.232198, 0.483099, 1.101105", \
                  "0.079079, 0.086599, 0.104316, 0.146741, 0.249450, 0.500608, 1.118705", \
                  "0.103880, 0.111610, 0.129464, 0.172071, 0.275004, 0.526410, 1.144750", \
                  "0.121094, 0.129229, 0.147293, 0.189689, 0.292797, 0.544461, 1.162894", \
                  "0.130760, 0.139452, 0.157951, 0.200303, 0.303204, 0.555184, 1.173656", \
                  "0.138630, 0.149048, 0.169388, 0.212185, 0.314673, 0.566560, 1.185576", \
                  "0.133631, 0.145610, 0.168292, 0.212303, 0.314653, 0.566264, 1.185482") ;
        }
        cell_fall ("delay_template_8x7_7") {
          values ("0.066833, 0.071904, 0.082273, 0.103411, 0.150182, 0.262657, 0.539446", \
                  "0.069363, 0.074431, 0.084786, 0.105905, 0.152675, 0.265150, 0.541941", \
                  "0.077622, 0.082668, 0.093019, 0.114153, 0.160916, 0.273385, 0.550120", \
                  "0.101518, 0.106533, 0.116885, 0.138113, 0.184996, 0.297549, 0.574349", \
                  "0.156798, 0.162396, 0.173613, 0.195893, 0.243196, 0.355762, 0.632502", \
                  "0.252708, 0.260154, 0.274215, 0.299491, 0.349242, 0.463094, 0.739828", \
                  "0.343232, 0.352324, 0.369379, 0.398710, 0.451331, 0.565547, 0.843373", \
                  "0.419234, 0.429509, 0.448790, 0.481627, 0.537440, 0.652504, 0.929874") ;
        }
        rise_transition ("delay_template_9x7_4") {
          values ("0.023869, 0.033292, 0.056906, 0.115625, 0.260601, 0.618038, 1.499278", \
                  "0.023873, 0.033299, 0.056919, 0.115637, 0.260606, 0.618040, 1.499278", \
                  "0.023889, 0.033315, 0.056929, 0.115662, 0.260643, 0.618057, 1.499284", \
                  "0.024521, 0.033730, 0.057044, 0.115682, 0.260725, 0.618092, 1.499303", \
                  "0.026812, 0.035573, 0.058318, 0.116485, 0.261009, 0.618100, 1.499303", \
                  "0.030191, 0.038228, 0.059756, 0.116969, 0.261662, 0.618409, 1.499302", \
                  "0.033762, 0.041275, 0.061610, 0.117542, 0.261945, 0.618846, 1.499302", \
                  "0.042382, 0.049513, 0.067617, 0.119940, 0.262337, 0.619535, 1.499970", \
                  "0.049785, 0.057293, 0.074450, 0.123393, 0.263073, 0.619742, 1.500430") ;
        }
        fall_transition ("delay_template_8x7_7") {
          values ("0.016442, 0.020540, 0.030092, 0.053007, 0.110943, 0.258231, 0.624036", \
                  "0.016445, 0.020538, 0.030098, 0.053043, 0.110958, 0.258238, 0.624039", \
                  "0.016463, 0.020564, 0.030120, 0.053050, 0.111006, 0.258284, 0.624061", \
                  "0.016592, 0.020695, 0.030224, 0.053090, 0.110991, 0.258381, 0.624113", \
                  "0.020342, 0.024209, 0.033315, 0.055231, 0.111737, 0.258441, 0.624107", \
                  "0.030163, 0.034301, 0.042919, 0.063048, 0.116801, 0.260802, 0.624623", \
                  "0.039259, 0.044111, 0.053582, 0.072882, 0.122749, 0.263013, 0.626361", \
                  "0.046250, 0.051680, 0.062084, 0.081825, 0.129106, 0.265171, 0.627503") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.753600 ;
    pg_pin ("VPWR") {
      pg_type             : primary_power ;
      voltage_name        : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type             : primary_ground ;
      voltage_name        : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type             : nwell ;
      physical_connection : device_layer ;
      voltage_name        : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type             : pwell ;
      physical_connection : device_layer ;
      voltage_name        : "VNB" ;
    }
    pin ("A") {
      direction          : input ;
      capacitance        : 0.0022088 ;
      rise_capacitance   : 0.0022537 ;
      fall_capacitance   : 0.0021639 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction          : input ;
      capacitance        : 0.0022256 ;
      rise_capacitance   : 0.0023113 ;
      fall_capacitance   : 0.0021399 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction          : output ;
      function           : "(!A) | (!B)" ;
      max_capacitance    : 0.1403755 ;
      max_transition     : 1.500000 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin  : "A" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_11x11_2") {
          values ("0.027226, 0.033486, 0.041202, 0.048774, 0.067866, 0.086803, 0.135039, 0.183173, 0.306220, 0.429216, 1.058561", \
                  "0.029816, 0.036203, 0.044096, 0.051805, 0.071124, 0.090191, 0.138586, 0.186818, 0.309959, 0.432997, 1.062398", \
                  "0.038254, 0.044499, 0.052369, 0.060130, 0.079639, 0.098875, 0.147569, 0.195904, 0.319244, 0.442357, 1.071912", \
                  "0.050332, 0.056367, 0.064073, 0.071752, 0.091217, 0.110478, 0.159302, 0.207810, 0.331300, 0.454502, 1.084164", \
                  "0.060814, 0.068247, 0.076251, 0.083825, 0.103163, 0.122398, 0.171220, 0.219793, 0.343405, 0.466679, 1.096468", \
                  "0.083084, 0.093309, 0.104426, 0.114113, 0.134899, 0.153951, 0.202630, 0.251168, 0.374909, 0.498263, 1.128328", \
                  "0.101488, 0.114088, 0.127745, 0.139595, 0.164950, 0.186017, 0.234482, 0.282921, 0.406609, 0.530059, 1.160307", \
                  "0.140458, 0.158027, 0.177098, 0.193623, 0.228789, 0.257717, 0.317014, 0.366026, 0.489370, 0.612725, 1.243127", \
                  "0.173090, 0.194545, 0.217962, 0.238313, 0.281659, 0.317253, 0.389777, 0.447796, 0.572706, 0.695848, 1.326075", \
                  "0.244844, 0.273687, 0.305565, 0.333541, 0.393675, 0.443302, 0.544292, 0.624464, 0.784388, 0.912216, 1.541323", \
                  "0.307885, 0.342154, 0.380297, 0.414001, 0.487076, 0.547864, 0.672164, 0.770909, 0.966945, 1.120865, 1.757326") ;
        }
        cell_fall ("delay_template_12x12_1") {
          values ("0.021042, 0.023231, 0.025394, 0.030861, 0.036274, 0.050031, 0.063733, 0.098726, 0.133685, 0.223101, 0.312502, 0.769995", \
                  "0.023197, 0.025442, 0.027653, 0.033213, 0.038695, 0.052553, 0.066305, 0.101356, 0.136341, 0.225784, 0.315197, 0.772709", \
                  "0.029695, 0.031951, 0.034188, 0.039827, 0.045377, 0.059359, 0.073195, 0.108372, 0.143415, 0.232920, 0.322361, 0.779911", \
                  "0.036654, 0.039648, 0.042427, 0.048812, 0.054416, 0.068436, 0.082312, 0.117545, 0.152640, 0.242227, 0.331687, 0.789276", \
                  "0.041468, 0.045083, 0.048436, 0.056129, 0.062908, 0.077694, 0.091568, 0.126814, 0.161920, 0.251531, 0.341014, 0.798638", \
                  "0.049419, 0.054326, 0.058873, 0.069290, 0.078445, 0.098307, 0.114990, 0.151108, 0.186174, 0.275732, 0.365226, 0.822888", \
                  "0.053928, 0.059888, 0.065409, 0.078045, 0.089137, 0.113150, 0.133261, 0.175259, 0.210684, 0.300131, 0.389607, 0.847258", \
                  "0.058111, 0.066236, 0.073763, 0.090990, 0.106105, 0.138761, 0.166028, 0.222621, 0.268629, 0.363878, 0.453123, 0.910492", \
                  "0.056785, 0.066617, 0.075733, 0.096622, 0.114967, 0.154616, 0.187697, 0.256212, 0.311719, 0.424864, 0.517134, 0.973899", \
                  "0.050808, 0.062468, 0.073289, 0.098122, 0.119965, 0.167248, 0.206725, 0.288427, 0.354487, 0.488587, 0.596247, 1.056224", \
                  "0.041900, 0.055117, 0.067392, 0.095595, 0.120437, 0.174303, 0.219337, 0.312579, 0.387910, 0.540510, 0.662576, 1.138875", \
                  "0.018776, 0.034606, 0.049324, 0.083193, 0.113089, 0.178095, 0.232597, 0.345680, 0.437080, 0.621889, 0.769183, 1.305089") ;
        }
        rise_transition ("delay_template_11x11_2") {
          values ("0.023945, 0.032120, 0.042579, 0.053038, 0.079807, 0.106573, 0.175064, 0.243554, 0.418812, 0.594070, 1.491003", \
                  "0.023941, 0.032123, 0.042582, 0.053056, 0.079820, 0.106585, 0.175069, 0.243560, 0.418815, 0.594072, 1.491004", \
                  "0.023950, 0.032126, 0.042593, 0.053054, 0.079842, 0.106622, 0.175132, 0.243589, 0.418831, 0.594080, 1.491011", \
                  "0.027451, 0.034095, 0.043381, 0.053207, 0.079841, 0.106619, 0.175111, 0.243657, 0.418893, 0.594131, 1.491026", \
                  "0.032969, 0.038535, 0.046693, 0.055585, 0.080234, 0.106619, 0.175135, 0.243672, 0.418874, 0.594105, 1.491021", \
                  "0.046363, 0.053081, 0.060449, 0.067328, 0.087816, 0.110775, 0.175326, 0.243622, 0.418890, 0.594130, 1.491028", \
                  "0.057751, 0.065660, 0.074452, 0.082311, 0.100297, 0.120484, 0.179541, 0.244324, 0.418899, 0.594105, 1.491026", \
                  "0.082499, 0.093431, 0.105223, 0.115489, 0.137823, 0.157028, 0.204955, 0.260665, 0.421014, 0.594137, 1.491028", \
                  "0.102945, 0.116627, 0.131275, 0.143870, 0.170704, 0.193163, 0.241229, 0.289621, 0.435353, 0.597848, 1.491024", \
                  "0.145981, 0.165326, 0.186266, 0.204262, 0.242025, 0.272689, 0.335487, 0.387073, 0.507361, 0.645944, 1.491021", \
                  "0.182172, 0.205621, 0.231414, 0.253823, 0.301132, 0.339398, 0.416263, 0.477620, 0.604842, 0.725194, 1.503620") ;
        }
        fall_transition ("delay_template_12x12_1") {
          values ("0.017238, 0.020035, 0.022833, 0.029976, 0.037116, 0.055379, 0.073636, 0.120350, 0.167061, 0.286584, 0.406105, 1.017788", \
                  "0.017236, 0.020034, 0.022828, 0.029977, 0.037122, 0.055406, 0.073661, 0.120366, 0.167069, 0.286588, 0.406109, 1.017789", \
                  "0.018452, 0.020885, 0.023395, 0.030091, 0.037114, 0.055395, 0.073668, 0.120412, 0.167140, 0.286621, 0.406143, 1.017802", \
                  "0.023963, 0.026083, 0.028082, 0.033611, 0.039599, 0.056135, 0.073721, 0.120409, 0.167158, 0.286697, 0.406218, 1.017835", \
                  "0.028509, 0.031158, 0.033668, 0.039408, 0.044598, 0.059399, 0.075621, 0.120399, 0.167159, 0.286704, 0.406218, 1.017836", \
                  "0.039430, 0.042676, 0.045713, 0.052812, 0.059244, 0.073797, 0.087177, 0.126071, 0.168980, 0.286762, 0.406231, 1.017836", \
                  "0.049097, 0.052919, 0.056466, 0.064666, 0.071995, 0.088455, 0.102999, 0.137801, 0.176816, 0.287762, 0.406208, 1.017825", \
                  "0.070365, 0.075513, 0.080255, 0.091063, 0.100551, 0.121315, 0.139129, 0.178054, 0.212102, 0.307185, 0.413938, 1.017829", \
                  "0.088520, 0.094773, 0.100529, 0.113604, 0.125016, 0.149690, 0.170529, 0.215138, 0.253238, 0.340976, 0.437515, 1.017835", \
                  "0.109459, 0.116914, 0.123781, 0.139388, 0.152986, 0.182219, 0.206653, 0.258089, 0.301204, 0.394549, 0.481574, 1.023130", \
                  "0.128609, 0.137092, 0.144914, 0.162716, 0.178237, 0.211565, 0.239290, 0.297104, 0.344926, 0.446787, 0.534295, 1.041975", \
                  "0.163621, 0.173829, 0.183262, 0.204785, 0.223599, 0.264040, 0.297617, 0.367028, 0.423583, 0.541440, 0.640232, 1.106794") ;
        }
      }
      timing () {
        related_pin  : "B" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_11x11_2") {
          values ("0.035929, 0.041928, 0.049493, 0.056990, 0.076022, 0.094951, 0.143210, 0.191370, 0.314467, 0.437494, 1.066899", \
                  "0.038891, 0.044956, 0.052587, 0.060132, 0.079254, 0.098232, 0.146565, 0.194759, 0.317894, 0.440936, 1.070364", \
                  "0.047588, 0.053709, 0.061407, 0.069006, 0.088224, 0.107293, 0.155765, 0.204026, 0.327238, 0.450313, 1.079794", \
                  "0.059592, 0.065673, 0.073350, 0.080952, 0.100200, 0.119286, 0.167826, 0.216158, 0.339448, 0.462562, 1.092104", \
                  "0.071945, 0.077952, 0.085577, 0.093150, 0.112373, 0.131453, 0.180008, 0.228367, 0.351704, 0.474843, 1.104457", \
                  "0.099014, 0.107214, 0.116567, 0.125012, 0.144336, 0.163345, 0.211813, 0.260166, 0.383562, 0.506753, 1.136462", \
                  "0.121499, 0.131532, 0.142948, 0.153214, 0.175992, 0.195563, 0.243901, 0.292178, 0.415540, 0.538737, 1.168519", \
                  "0.169081, 0.183031, 0.198893, 0.213131, 0.244539, 0.271202, 0.327310, 0.375616, 0.498716, 0.621843, 1.251615", \
                  "0.208563, 0.225678, 0.245189, 0.262714, 0.301374, 0.334116, 0.402599, 0.458465, 0.582290, 0.705246, 1.334810", \
                  "0.293631, 0.316984, 0.343808, 0.368040, 0.421768, 0.467387, 0.562582, 0.639637, 0.795538, 0.921972, 1.550523", \
                  "0.366680, 0.394682, 0.427025, 0.456394, 0.521930, 0.577890, 0.695055, 0.789884, 0.980833, 1.132229, 1.766819") ;
        }
        cell_fall ("delay_template_11x12_3") {
          values ("0.024626, 0.028924, 0.034346, 0.039731, 0.053454, 0.067141, 0.102114, 0.137064, 0.226474, 0.315871, 0.544619, 0.773361", \
                  "0.027260, 0.031637, 0.037131, 0.042560, 0.056353, 0.070075, 0.105093, 0.140062, 0.229489, 0.318896, 0.547651, 0.776396", \
                  "0.033375, 0.037836, 0.043423, 0.048931, 0.062840, 0.076621, 0.111736, 0.146764, 0.236249, 0.325676, 0.554451, 0.783204", \
                  "0.045092, 0.050861, 0.057561, 0.063792, 0.078447, 0.092382, 0.127709, 0.162843, 0.252480, 0.341954, 0.570772, 0.799555", \
                  "0.054517, 0.062155, 0.070741, 0.078455, 0.095913, 0.111585, 0.148036, 0.183347, 0.273225, 0.362789, 0.591716, 0.820536", \
                  "0.060451, 0.069810, 0.080239, 0.089498, 0.109940, 0.127675, 0.167532, 0.203661, 0.293788, 0.383475, 0.612542, 0.841426", \
                  "0.067601, 0.080768, 0.095322, 0.108130, 0.135928, 0.159303, 0.208832, 0.251099, 0.346520, 0.436646, 0.666186, 0.895261", \
                  "0.068406, 0.084796, 0.102853, 0.118693, 0.152888, 0.181419, 0.240783, 0.289726, 0.395471, 0.489334, 0.719557, 0.948914", \
                  "0.064393, 0.084406, 0.106408, 0.125671, 0.167131, 0.201572, 0.272654, 0.330281, 0.450188, 0.552657, 0.788178, 1.018027", \
                  "0.056929, 0.080120, 0.105596, 0.127885, 0.175800, 0.215527, 0.297211, 0.362996, 0.497405, 0.608864, 0.856251, 1.086802", \
                  "0.036043, 0.064626, 0.096045, 0.123545, 0.182664, 0.231645, 0.332085, 0.412539, 0.574651, 0.704983, 0.980855, 1.223142") ;
        }
        rise_transition ("delay_template_11x11_2") {
          values ("0.031652, 0.039868, 0.050369, 0.060864, 0.087703, 0.114529, 0.183134, 0.251707, 0.427107, 0.602458, 1.499635", \
                  "0.031653, 0.039874, 0.050385, 0.060880, 0.087722, 0.114541, 0.183142, 0.251712, 0.427111, 0.602461, 1.499636", \
                  "0.031649, 0.039876, 0.050385, 0.060874, 0.087734, 0.114569, 0.183199, 0.251751, 0.427123, 0.602472, 1.499642", \
                  "0.032851, 0.040424, 0.050460, 0.060883, 0.087724, 0.114580, 0.183213, 0.251827, 0.427175, 0.602524, 1.499658", \
                  "0.036455, 0.043281, 0.052476, 0.062062, 0.087769, 0.114572, 0.183217, 0.251814, 0.427177, 0.602519, 1.499660", \
                  "0.049410, 0.055859, 0.063280, 0.071250, 0.093448, 0.117440, 0.183230, 0.251826, 0.427190, 0.602521, 1.499658", \
                  "0.061002, 0.068593, 0.077195, 0.084864, 0.104241, 0.125755, 0.186585, 0.252127, 0.427173, 0.602520, 1.499652", \
                  "0.086799, 0.097012, 0.108322, 0.118341, 0.140439, 0.159473, 0.209770, 0.266854, 0.428887, 0.602522, 1.499659", \
                  "0.108482, 0.121142, 0.135023, 0.147175, 0.173497, 0.195795, 0.244177, 0.294278, 0.442202, 0.605721, 1.499652", \
                  "0.153869, 0.171998, 0.191826, 0.209049, 0.245689, 0.275845, 0.338188, 0.389701, 0.511889, 0.652035, 1.499652", \
                  "0.190836, 0.213403, 0.238212, 0.259825, 0.305751, 0.343240, 0.419274, 0.480401, 0.607508, 0.729660, 1.511659") ;
        }
        fall_transition ("delay_template_11x12_3") {
          values ("0.017243, 0.022832, 0.029974, 0.037113, 0.055377, 0.073635, 0.120350, 0.167061, 0.286584, 0.406105, 0.711947, 1.017788", \
                  "0.017243, 0.022831, 0.029981, 0.037129, 0.055405, 0.073663, 0.120366, 0.167069, 0.286591, 0.406110, 0.711950, 1.017790", \
                  "0.017706, 0.023020, 0.030028, 0.037136, 0.055402, 0.073666, 0.120420, 0.167152, 0.286624, 0.406132, 0.711968, 1.017802", \
                  "0.024043, 0.028951, 0.035019, 0.041067, 0.057590, 0.074838, 0.120449, 0.167153, 0.286709, 0.406230, 0.712016, 1.017838", \
                  "0.032825, 0.038117, 0.044519, 0.050699, 0.066122, 0.081390, 0.123840, 0.168468, 0.286752, 0.406229, 0.712016, 1.017837", \
                  "0.041067, 0.046938, 0.053862, 0.060382, 0.076159, 0.091410, 0.130659, 0.173023, 0.287701, 0.406229, 0.711993, 1.017823", \
                  "0.060178, 0.067515, 0.075948, 0.083664, 0.101477, 0.117768, 0.156891, 0.194917, 0.299343, 0.411556, 0.712000, 1.017837", \
                  "0.077304, 0.085883, 0.095690, 0.104575, 0.124704, 0.142619, 0.183908, 0.222622, 0.320240, 0.425610, 0.715673, 1.017844", \
                  "0.097715, 0.107627, 0.118971, 0.129220, 0.152203, 0.172304, 0.217208, 0.257763, 0.355568, 0.453083, 0.728839, 1.022533", \
                  "0.116792, 0.127819, 0.140493, 0.151958, 0.177576, 0.199781, 0.248517, 0.291461, 0.391772, 0.487974, 0.749421, 1.034096", \
                  "0.152062, 0.164959, 0.179918, 0.193501, 0.223845, 0.249960, 0.306218, 0.354344, 0.461964, 0.560755, 0.807463, 1.073409") ;
        }
      }
    }
  }

}
