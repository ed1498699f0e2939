/* Written by degray block: each test block as one gray box of its worst */
/* port-to-port arcs, simulated with ngspice on its core netlist at tt_025C_1v80. Do not edit. */
library ("degray_blocks_main_tt_025C_1v80") {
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

  lu_table_template ("delay_template_11x10_1") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.155336, 0.224070, 0.401908, 0.579746, 0.809809, 1.039873, 1.500000") ;
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0497443, 0.0680270, 0.0973737, 0.1267203, 0.1854137, 0.5622624") ;
  }
  lu_table_template ("delay_template_9x7_2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.401908, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0012807, 0.0032805, 0.0084027, 0.0215231, 0.0551300, 0.1412121") ;
  }
  lu_table_template ("delay_template_9x9_3") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.401908, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0497443, 0.0680270, 0.1267203, 0.1854137, 0.5622624") ;
  }
  lu_table_template ("delay_template_9x7_4") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 0.809809, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0012807, 0.0032805, 0.0084027, 0.0215231, 0.0551300, 0.1412121") ;
  }
  lu_table_template ("delay_template_9x8_5") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.269936, 1.500000") ;
    index_2 ("0.0005000, 0.0006773, 0.0009174, 0.0012426, 0.0016831, 0.0022798, 0.0026840, 0.0030881") ;
  }
  lu_table_template ("delay_template_8x10_6") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0010381, 0.0021553, 0.0044748, 0.0092906, 0.0192891, 0.0296686, 0.0348583, 0.0374531, 0.0400480") ;
  }
  lu_table_template ("delay_template_8x7_7") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0005000, 0.0012807, 0.0032805, 0.0084027, 0.0215231, 0.0551300, 0.1412121") ;
  }
  lu_table_template ("delay_template_8x9_8") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0497443, 0.0680270, 0.1267203, 0.1854137, 0.5622624") ;
  }
  lu_table_template ("delay_template_8x7_9") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0680270, 0.1854137, 0.5622624") ;
  }
  lu_table_template ("delay_template_7x7_10") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.500000") ;
    index_2 ("0.0005000, 0.0012807, 0.0032805, 0.0084027, 0.0215231, 0.0551300, 0.1412121") ;
  }
  lu_table_template ("delay_template_7x7_11") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.500000") ;
    index_2 ("0.0005000, 0.0012809, 0.0032814, 0.0084062, 0.0215349, 0.0551678, 0.1413282") ;
  }
  lu_table_template ("delay_template_7x7_12") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.500000") ;
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0680270, 0.1854137, 0.5622624") ;
  }

  cell ("ci_block") {
    area : 10800.000000 ;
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
      capacitance        : 0.0068473 ;
      rise_capacitance   : 0.0069332 ;
      fall_capacitance   : 0.0067614 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction          : input ;
      capacitance        : 0.0062184 ;
      rise_capacitance   : 0.0062772 ;
      fall_capacitance   : 0.0061596 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("CI") {
      direction          : input ;
      capacitance        : 0.0046690 ;
      rise_capacitance   : 0.0047121 ;
      fall_capacitance   : 0.0046258 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("CO") {
      direction          : output ;
      function           : "(((A&B)|(A&CI))|(B&CI))" ;
      max_capacitance    : 0.1412121 ;
      max_transition     : 1.500000 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin  : "A" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_8x7_7") {
          values ("0.136179, 0.145049, 0.164502, 0.207048, 0.307106, 0.557537, 1.192637", \
                  "0.139029, 0.147904, 0.167346, 0.209889, 0.309941, 0.560361, 1.195409", \
                  "0.146144, 0.155016, 0.174396, 0.216795, 0.316620, 0.567053, 1.201870", \
                  "0.162106, 0.170978, 0.190352, 0.232738, 0.332520, 0.582998, 1.217856", \
                  "0.200357, 0.209333, 0.228783, 0.271125, 0.370790, 0.621366, 1.256391", \
                  "0.267535, 0.277549, 0.298660, 0.342884, 0.444098, 0.695472, 1.330678", \
                  "0.318574, 0.330022, 0.353243, 0.399521, 0.501384, 0.753753, 1.389819", \
                  "0.349283, 0.361925, 0.386993, 0.435578, 0.538555, 0.790659, 1.427965") ;
        }
        cell_fall ("delay_template_7x7_10") {
          values ("0.405608, 0.418190, 0.443077, 0.487890, 0.565923, 0.708596, 1.002367", \
                  "0.405839, 0.418421, 0.443321, 0.488136, 0.566156, 0.708812, 1.002518", \
                  "0.409416, 0.422005, 0.446909, 0.491726, 0.569719, 0.712375, 1.006090", \
                  "0.422841, 0.435414, 0.460292, 0.505090, 0.583114, 0.725782, 1.019514", \
                  "0.466780, 0.479350, 0.504221, 0.548992, 0.626965, 0.769598, 1.063330", \
                  "0.594069, 0.606617, 0.631445, 0.676142, 0.754053, 0.896719, 1.190501", \
                  "0.881332, 0.895758, 0.924094, 0.974159, 1.058737, 1.208146, 1.505750") ;
        }
        rise_transition ("delay_template_8x7_7") {
          values ("0.033411, 0.041429, 0.061101, 0.111623, 0.246312, 0.598537, 1.499868", \
                  "0.033405, 0.041424, 0.061092, 0.111605, 0.246286, 0.598479, 1.499790", \
                  "0.033401, 0.041419, 0.061089, 0.111598, 0.246271, 0.598458, 1.499746", \
                  "0.033391, 0.041409, 0.061081, 0.111603, 0.246273, 0.598454, 1.499739", \
                  "0.034405, 0.042253, 0.061600, 0.111818, 0.246303, 0.598426, 1.499717", \
                  "0.039514, 0.047472, 0.066706, 0.116010, 0.249292, 0.599399, 1.499701", \
                  "0.047158, 0.055026, 0.073495, 0.120643, 0.251015, 0.601518, 1.500763", \
                  "0.054364, 0.062570, 0.080784, 0.126035, 0.253215, 0.602266, 1.502131") ;
        }
        fall_transition ("delay_template_7x7_10") {
          values ("0.058799, 0.065912, 0.080420, 0.108775, 0.167580, 0.297756, 0.632651", \
                  "0.058771, 0.065889, 0.080392, 0.108734, 0.167588, 0.297761, 0.632648", \
                  "0.058769, 0.065887, 0.080392, 0.108734, 0.167578, 0.297762, 0.632652", \
                  "0.058768, 0.065886, 0.080392, 0.108734, 0.167595, 0.297760, 0.632647", \
                  "0.058761, 0.065880, 0.080387, 0.108734, 0.167616, 0.297770, 0.632650", \
                  "0.058746, 0.065886, 0.080439, 0.108846, 0.167733, 0.297812, 0.632646", \
                  "0.071881, 0.079570, 0.094917, 0.123845, 0.182848, 0.310166, 0.638227") ;
        }
      }
      timing () {
        related_pin  : "B" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_9x7_2") {
          values ("0.126083, 0.135004, 0.154461, 0.197000, 0.297016, 0.547483, 1.182624", \
                  "0.128975, 0.137889, 0.157330, 0.199866, 0.299878, 0.550316, 1.185407", \
                  "0.136281, 0.145197, 0.164644, 0.207154, 0.307174, 0.557613, 1.192670", \
                  "0.154936, 0.163852, 0.183293, 0.225767, 0.325705, 0.576190, 1.211287", \
                  "0.202848, 0.211774, 0.231172, 0.273505, 0.373295, 0.623831, 1.259129", \
                  "0.248404, 0.257915, 0.278158, 0.321383, 0.421612, 0.672161, 1.307573", \
                  "0.280858, 0.291004, 0.312081, 0.355943, 0.456671, 0.707585, 1.343017", \
                  "0.334349, 0.346369, 0.370103, 0.416202, 0.517410, 0.768901, 1.404810", \
                  "0.364341, 0.378020, 0.404620, 0.453553, 0.555766, 0.806874, 1.443534") ;
        }
        cell_fall ("delay_template_9x7_4") {
          values ("0.371141, 0.383725, 0.408635, 0.453458, 0.531597, 0.674250, 0.968077", \
                  "0.372885, 0.385471, 0.410380, 0.455195, 0.533309, 0.675911, 0.969631", \
                  "0.377181, 0.389764, 0.414661, 0.459475, 0.537546, 0.680138, 0.973829", \
                  "0.392246, 0.404814, 0.429686, 0.474477, 0.552559, 0.695093, 0.988765", \
                  "0.443726, 0.456292, 0.481156, 0.525921, 0.603965, 0.746519, 1.040101", \
                  "0.595040, 0.607589, 0.632416, 0.677103, 0.755078, 0.897669, 1.191400", \
                  "0.694609, 0.707269, 0.732237, 0.777061, 0.855156, 0.997842, 1.291636", \
                  "0.786164, 0.799771, 0.826352, 0.873115, 0.952545, 1.095872, 1.389870", \
                  "0.946010, 0.961232, 0.990965, 1.042621, 1.127651, 1.275707, 1.571394") ;
        }
        rise_transition ("delay_template_9x7_2") {
          values ("0.035007, 0.043144, 0.062880, 0.112875, 0.246348, 0.598548, 1.499862", \
                  "0.035008, 0.043146, 0.062880, 0.112878, 0.246319, 0.598496, 1.499793", \
                  "0.034998, 0.043136, 0.062871, 0.112875, 0.246313, 0.598465, 1.499736", \
                  "0.034947, 0.043097, 0.062854, 0.112874, 0.246318, 0.598453, 1.499720", \
                  "0.036679, 0.044766, 0.064170, 0.113528, 0.246493, 0.598429, 1.499699", \
                  "0.038743, 0.047321, 0.067348, 0.117053, 0.248495, 0.598457, 1.499688", \
                  "0.041691, 0.049695, 0.069824, 0.118991, 0.250550, 0.599567, 1.499695", \
                  "0.051407, 0.058838, 0.076490, 0.124525, 0.253170, 0.601981, 1.500650", \
                  "0.059612, 0.067680, 0.084866, 0.130306, 0.256266, 0.602861, 1.502078") ;
        }
        fall_transition ("delay_template_9x7_4") {
          values ("0.058809, 0.065933, 0.080454, 0.110553, 0.174566, 0.307282, 0.639669", \
                  "0.058764, 0.065885, 0.080399, 0.110547, 0.174573, 0.307311, 0.639680", \
                  "0.058752, 0.065875, 0.080387, 0.110531, 0.174554, 0.307309, 0.639681", \
                  "0.058750, 0.065870, 0.080384, 0.110491, 0.174525, 0.307283, 0.639673", \
                  "0.058743, 0.065863, 0.080376, 0.110366, 0.174424, 0.307230, 0.639653", \
                  "0.058725, 0.065865, 0.080421, 0.110059, 0.174122, 0.307009, 0.639559", \
                  "0.060679, 0.067543, 0.081672, 0.113224, 0.176438, 0.308073, 0.639884", \
                  "0.066915, 0.073965, 0.088005, 0.116084, 0.181254, 0.312243, 0.641189", \
                  "0.078037, 0.085816, 0.100971, 0.128396, 0.187960, 0.322074, 0.647942") ;
        }
      }
      timing () {
        related_pin  : "CI" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_9x7_2") {
          values ("0.120400, 0.129271, 0.148798, 0.192331, 0.292517, 0.542623, 1.177606", \
                  "0.123218, 0.132085, 0.151575, 0.195111, 0.295302, 0.545413, 1.180392", \
                  "0.130491, 0.139361, 0.158824, 0.202327, 0.302521, 0.552646, 1.187621", \
                  "0.149245, 0.158115, 0.177514, 0.220945, 0.321053, 0.571247, 1.206274", \
                  "0.196653, 0.205596, 0.224984, 0.267839, 0.367901, 0.618241, 1.253437", \
                  "0.240064, 0.249605, 0.269895, 0.313342, 0.414200, 0.664623, 1.299924", \
                  "0.270784, 0.280994, 0.302152, 0.346115, 0.447640, 0.698659, 1.333923", \
                  "0.320520, 0.332688, 0.356646, 0.402909, 0.505552, 0.757154, 1.392920", \
                  "0.347315, 0.361188, 0.388129, 0.437394, 0.541808, 0.793156, 1.429682") ;
        }
        cell_fall ("delay_template_7x7_10") {
          values ("0.339947, 0.352308, 0.376794, 0.421020, 0.499181, 0.642133, 0.936096", \
                  "0.341807, 0.354174, 0.378669, 0.422912, 0.501083, 0.644040, 0.938004", \
                  "0.346504, 0.358861, 0.383344, 0.427574, 0.505730, 0.648709, 0.942672", \
                  "0.362994, 0.375338, 0.399800, 0.444014, 0.522162, 0.665043, 0.958983", \
                  "0.416693, 0.429035, 0.453491, 0.497677, 0.575792, 0.718712, 1.012567", \
                  "0.569817, 0.582124, 0.606516, 0.650603, 0.728658, 0.871595, 1.165609", \
                  "0.911198, 0.926438, 0.956274, 1.008265, 1.094628, 1.243851, 1.540385") ;
        }
        rise_transition ("delay_template_9x7_2") {
          values ("0.035490, 0.043516, 0.063118, 0.112988, 0.246344, 0.598350, 1.499555", \
                  "0.035493, 0.043518, 0.063118, 0.112992, 0.246346, 0.598348, 1.499557", \
                  "0.035494, 0.043519, 0.063117, 0.112995, 0.246342, 0.598335, 1.499558", \
                  "0.035486, 0.043521, 0.063132, 0.113019, 0.246361, 0.598334, 1.499542", \
                  "0.037133, 0.044939, 0.064127, 0.113539, 0.246513, 0.598278, 1.499473", \
                  "0.042001, 0.049515, 0.068196, 0.116750, 0.247929, 0.598281, 1.499422", \
                  "0.047061, 0.054316, 0.072173, 0.119278, 0.249755, 0.599066, 1.499392", \
                  "0.058690, 0.066311, 0.083318, 0.126891, 0.252878, 0.600942, 1.500152", \
                  "0.068030, 0.076575, 0.094157, 0.135565, 0.256594, 0.601800, 1.501192") ;
        }
        fall_transition ("delay_template_7x7_10") {
          values ("0.057168, 0.064262, 0.079202, 0.113305, 0.177879, 0.308925, 0.640170", \
                  "0.057166, 0.064262, 0.079201, 0.113309, 0.177883, 0.308926, 0.640169", \
                  "0.057164, 0.064259, 0.079202, 0.113308, 0.177872, 0.308923, 0.640167", \
                  "0.057161, 0.064253, 0.079200, 0.113308, 0.177881, 0.308926, 0.640167", \
                  "0.057148, 0.064245, 0.079198, 0.113334, 0.177930, 0.308927, 0.640168", \
                  "0.057092, 0.064224, 0.079513, 0.113686, 0.178229, 0.309022, 0.640172", \
                  "0.078785, 0.087293, 0.105103, 0.140683, 0.203123, 0.325421, 0.646553") ;
        }
      }
    }
    pin ("D") {
      direction          : input ;
      capacitance        : 0.0056874 ;
      rise_capacitance   : 0.0058558 ;
      fall_capacitance   : 0.0055191 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("OE_B") {
      direction          : input ;
      capacitance        : 0.0108437 ;
      rise_capacitance   : 0.0110816 ;
      fall_capacitance   : 0.0106058 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("S") {
      direction          : input ;
      capacitance        : 0.0040827 ;
      rise_capacitance   : 0.0042623 ;
      fall_capacitance   : 0.0039031 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Z") {
      direction          : output ;
      capacitance        : 0.0149186 ;
      function           : "!((!((!(((((A&!B)&!CI)|((!A&B)&!CI))|((!A&!B)&CI))|((A&B)&CI))&!D)|((((((A&!B)&!CI)|((!A&B)&!CI))|((!A&!B)&CI))|((A&B)&CI))&D))&!S)|S)" ;
      three_state        : "OE_B" ;
      max_capacitance    : 0.5622624 ;
      max_transition     : 1.500000 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin  : "A" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("2.166127, 2.168826, 2.177037, 2.201494, 2.276609, 2.511018, 3.251377", \
                  "2.165918, 2.168617, 2.176817, 2.201242, 2.276339, 2.510780, 3.251103", \
                  "2.169903, 2.172605, 2.180811, 2.205264, 2.280273, 2.514710, 3.255018", \
                  "2.185268, 2.187969, 2.196176, 2.220629, 2.295791, 2.530051, 3.270409", \
                  "2.229087, 2.231789, 2.239997, 2.264459, 2.339556, 2.573937, 3.314147", \
                  "2.338511, 2.341212, 2.349419, 2.373871, 2.448973, 2.683450, 3.423760", \
                  "2.614128, 2.616830, 2.625038, 2.649497, 2.724628, 2.958955, 3.699259") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.854836, 1.856892, 1.862758, 1.877511, 1.911287, 1.995457, 2.248715", \
                  "1.855124, 1.857179, 1.863048, 1.877800, 1.911547, 1.995761, 2.248963", \
                  "1.858671, 1.860726, 1.866596, 1.881350, 1.915123, 1.999223, 2.252498", \
                  "1.872079, 1.874134, 1.880004, 1.894758, 1.928538, 2.012720, 2.265869", \
                  "1.915963, 1.918018, 1.923889, 1.938644, 1.972421, 2.056610, 2.309799", \
                  "2.042760, 2.044815, 2.050686, 2.065442, 2.099223, 2.183403, 2.436652", \
                  "2.346787, 2.348841, 2.354712, 2.369467, 2.403244, 2.487440, 2.740553") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034088, 0.036892, 0.045923, 0.075559, 0.173447, 0.488693, 1.499884", \
                  "0.034082, 0.036892, 0.045924, 0.075559, 0.173446, 0.488703, 1.499885", \
                  "0.034081, 0.036893, 0.045924, 0.075559, 0.173447, 0.488710, 1.499886", \
                  "0.034082, 0.036892, 0.045924, 0.075559, 0.173448, 0.488707, 1.499885", \
                  "0.034082, 0.036893, 0.045924, 0.075559, 0.173449, 0.488707, 1.499885", \
                  "0.034082, 0.036893, 0.045924, 0.075559, 0.173447, 0.488707, 1.499886", \
                  "0.034082, 0.036892, 0.045924, 0.075559, 0.173448, 0.488710, 1.499885") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027190, 0.028380, 0.031890, 0.041868, 0.072001, 0.171214, 0.505590", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171212, 0.505582", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.071998, 0.171211, 0.505583", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072001, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171213, 0.505584", \
                  "0.027188, 0.028381, 0.031892, 0.041870, 0.072001, 0.171211, 0.505591", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171211, 0.505591") ;
        }
      }
      timing () {
        related_pin  : "B" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("2.148278, 2.150978, 2.159181, 2.183639, 2.258743, 2.493167, 3.233506", \
                  "2.148264, 2.150964, 2.159165, 2.183556, 2.258644, 2.493113, 3.233421", \
                  "2.152648, 2.155349, 2.163554, 2.187999, 2.263016, 2.497484, 3.237800", \
                  "2.169190, 2.171891, 2.180098, 2.204551, 2.279578, 2.513897, 3.254269", \
                  "2.216455, 2.219157, 2.227363, 2.251815, 2.326928, 2.561251, 3.301610", \
                  "2.343666, 2.346368, 2.354575, 2.379031, 2.454139, 2.688568, 3.428890", \
                  "2.681804, 2.684506, 2.692712, 2.717163, 2.792272, 3.026613, 3.766918") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.818122, 1.820172, 1.826045, 1.840797, 1.874579, 1.958762, 2.211966", \
                  "1.819791, 1.821847, 1.827717, 1.842471, 1.876235, 1.960423, 2.213601", \
                  "1.824048, 1.826103, 1.831974, 1.846728, 1.880499, 1.964640, 2.217808", \
                  "1.839067, 1.841122, 1.846993, 1.861745, 1.895524, 1.979677, 2.232885", \
                  "1.890424, 1.892479, 1.898350, 1.913104, 1.946880, 2.031048, 2.284157", \
                  "2.041212, 2.043268, 2.049138, 2.063894, 2.097676, 2.181862, 2.435087", \
                  "2.414465, 2.416520, 2.422390, 2.437146, 2.470925, 2.555085, 2.808287") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034082, 0.036892, 0.045923, 0.075560, 0.173447, 0.488706, 1.499885", \
                  "0.034082, 0.036893, 0.045924, 0.075559, 0.173448, 0.488708, 1.499885", \
                  "0.034082, 0.036893, 0.045924, 0.075559, 0.173446, 0.488709, 1.499886", \
                  "0.034082, 0.036893, 0.045923, 0.075560, 0.173446, 0.488708, 1.499883", \
                  "0.034082, 0.036893, 0.045924, 0.075559, 0.173446, 0.488707, 1.499885", \
                  "0.034082, 0.036893, 0.045924, 0.075560, 0.173447, 0.488711, 1.499886", \
                  "0.034082, 0.036893, 0.045923, 0.075560, 0.173447, 0.488710, 1.499885") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027188, 0.028381, 0.031892, 0.041868, 0.072000, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072000, 0.171211, 0.505583", \
                  "0.027188, 0.028381, 0.031892, 0.041870, 0.072001, 0.171212, 0.505582", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072001, 0.171212, 0.505583", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171214, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171212, 0.505584") ;
        }
      }
      timing () {
        related_pin  : "CI" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("2.142685, 2.145388, 2.153586, 2.178049, 2.253161, 2.487620, 3.227926", \
                  "2.141874, 2.144576, 2.152786, 2.177216, 2.252322, 2.486797, 3.227068", \
                  "2.141528, 2.144229, 2.152437, 2.176893, 2.251996, 2.486386, 3.226744", \
                  "2.150244, 2.152946, 2.161152, 2.185605, 2.260723, 2.495033, 3.235362", \
                  "2.195416, 2.198117, 2.206324, 2.230777, 2.305895, 2.540212, 3.280475", \
                  "2.337352, 2.340053, 2.348259, 2.372710, 2.447812, 2.682224, 3.422506", \
                  "2.693431, 2.696133, 2.704341, 2.728802, 2.803917, 3.038322, 3.778624") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.786463, 1.788518, 1.794388, 1.809142, 1.842924, 1.927124, 2.180297", \
                  "1.788325, 1.790380, 1.796250, 1.811001, 1.844770, 1.928969, 2.182203", \
                  "1.792983, 1.795039, 1.800909, 1.815662, 1.849435, 1.933572, 2.186820", \
                  "1.809434, 1.811489, 1.817359, 1.832112, 1.865888, 1.950043, 2.203128", \
                  "1.862978, 1.865033, 1.870904, 1.885659, 1.919437, 2.003594, 2.256702", \
                  "2.014755, 2.016810, 2.022680, 2.037435, 2.071213, 2.155417, 2.408582", \
                  "2.378867, 2.380922, 2.386792, 2.401547, 2.435326, 2.519501, 2.772621") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034082, 0.036892, 0.045923, 0.075559, 0.173448, 0.488707, 1.499885", \
                  "0.034082, 0.036893, 0.045923, 0.075559, 0.173447, 0.488708, 1.499885", \
                  "0.034082, 0.036893, 0.045924, 0.075558, 0.173445, 0.488710, 1.499886", \
                  "0.034082, 0.036891, 0.045924, 0.075559, 0.173446, 0.488710, 1.499886", \
                  "0.034082, 0.036892, 0.045924, 0.075560, 0.173447, 0.488704, 1.499885", \
                  "0.034082, 0.036892, 0.045924, 0.075559, 0.173448, 0.488708, 1.499885", \
                  "0.034082, 0.036893, 0.045924, 0.075559, 0.173445, 0.488708, 1.499886") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027188, 0.028380, 0.031892, 0.041868, 0.072001, 0.171209, 0.505591", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171212, 0.505586", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171212, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.071999, 0.171212, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171212, 0.505584", \
                  "0.027188, 0.028381, 0.031891, 0.041868, 0.072001, 0.171212, 0.505591", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171211, 0.505587") ;
        }
      }
      timing () {
        related_pin  : "D" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("1.534257, 1.536954, 1.545164, 1.569612, 1.644711, 1.878966, 2.619267", \
                  "1.536914, 1.539613, 1.547812, 1.572236, 1.647330, 1.881609, 2.621870", \
                  "1.545357, 1.548058, 1.556261, 1.580696, 1.655759, 1.890040, 2.630285", \
                  "1.569854, 1.572556, 1.580761, 1.605207, 1.680275, 1.914503, 2.654861", \
                  "1.632495, 1.635196, 1.643403, 1.667854, 1.742946, 1.977180, 2.717503", \
                  "1.751156, 1.753858, 1.762064, 1.786518, 1.861578, 2.095916, 2.836198", \
                  "1.957678, 1.960380, 1.968585, 1.993034, 2.068105, 2.302385, 3.042699") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.162682, 1.164736, 1.170603, 1.185357, 1.219134, 1.303231, 1.556367", \
                  "1.165194, 1.167248, 1.173116, 1.187864, 1.221615, 1.305727, 1.558835", \
                  "1.172879, 1.174934, 1.180803, 1.195555, 1.229315, 1.313416, 1.566471", \
                  "1.195148, 1.197203, 1.203073, 1.217824, 1.251588, 1.335693, 1.588775", \
                  "1.255324, 1.257379, 1.263249, 1.278003, 1.311775, 1.395893, 1.648969", \
                  "1.403069, 1.405124, 1.410994, 1.425748, 1.459518, 1.543663, 1.796708", \
                  "1.704245, 1.706300, 1.712170, 1.726923, 1.760695, 1.844821, 2.097765") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034082, 0.036892, 0.045923, 0.075558, 0.173445, 0.488706, 1.499884", \
                  "0.034082, 0.036892, 0.045923, 0.075557, 0.173439, 0.488707, 1.499884", \
                  "0.034081, 0.036892, 0.045923, 0.075557, 0.173446, 0.488708, 1.499884", \
                  "0.034082, 0.036892, 0.045923, 0.075558, 0.173446, 0.488710, 1.499882", \
                  "0.034081, 0.036892, 0.045924, 0.075558, 0.173444, 0.488695, 1.499885", \
                  "0.034082, 0.036891, 0.045923, 0.075559, 0.173447, 0.488710, 1.499883", \
                  "0.034082, 0.036892, 0.045923, 0.075559, 0.173447, 0.488706, 1.499880") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027188, 0.028381, 0.031891, 0.041867, 0.072002, 0.171212, 0.505580", \
                  "0.027187, 0.028381, 0.031892, 0.041869, 0.071999, 0.171211, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171211, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.071999, 0.171211, 0.505571", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171212, 0.505577", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171211, 0.505578", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072000, 0.171213, 0.505573") ;
        }
      }
      timing () {
        related_pin  : "OE_B" ;
        timing_sense : positive_unate ;
        timing_type  : three_state_disable ;
        cell_rise ("delay_template_8x7_9") {
          values ("0.082917, 0.084454, 0.089252, 0.103777, 0.146780, 0.277208, 0.689642", \
                  "0.085701, 0.087233, 0.092021, 0.106534, 0.149648, 0.280320, 0.693198", \
                  "0.093107, 0.094633, 0.099396, 0.113833, 0.156902, 0.287911, 0.701057", \
                  "0.112293, 0.113766, 0.118364, 0.132340, 0.174779, 0.305780, 0.719291", \
                  "0.144641, 0.146231, 0.151131, 0.165316, 0.206452, 0.335773, 0.749040", \
                  "0.185746, 0.187016, 0.191107, 0.204535, 0.247044, 0.372657, 0.782966", \
                  "0.210563, 0.211732, 0.215437, 0.227205, 0.266886, 0.391918, 0.797650", \
                  "0.219372, 0.220536, 0.224194, 0.235509, 0.272457, 0.396610, 0.798507") ;
        }
        cell_fall ("delay_template_11x10_1") {
          values ("0.056780, 0.058305, 0.063149, 0.078487, 0.102186, 0.124957, 0.160690, 0.196020, 0.266238, 0.714443", \
                  "0.053068, 0.054569, 0.059246, 0.074017, 0.097619, 0.120452, 0.156213, 0.191549, 0.261769, 0.709975", \
                  "0.045679, 0.047234, 0.052058, 0.066218, 0.088658, 0.111584, 0.147510, 0.182902, 0.253155, 0.701394", \
                  "0.027339, 0.029051, 0.034372, 0.050237, 0.073494, 0.094057, 0.129464, 0.165042, 0.235370, 0.683569", \
                  "0.005691, 0.007369, 0.012626, 0.028546, 0.052371, 0.075002, 0.109574, 0.144062, 0.214454, 0.662413", \
                  "-0.013908, -0.012202, -0.006893, 0.008980, 0.032613, 0.055281, 0.090596, 0.124777, 0.194427, 0.641821", \
                  "-0.065041, -0.063145, -0.057258, -0.039896, -0.015025, 0.007888, 0.042943, 0.077296, 0.145234, 0.590015", \
                  "-0.117667, -0.115607, -0.109201, -0.090276, -0.063298, -0.038847, -0.002538, 0.031948, 0.099346, 0.539777", \
                  "-0.187088, -0.184862, -0.177926, -0.157351, -0.127953, -0.101396, -0.062447, -0.026297, 0.041929, 0.475285", \
                  "-0.257408, -0.255053, -0.247699, -0.225793, -0.194373, -0.165965, -0.124416, -0.086160, -0.015346, 0.413016", \
                  "-0.399547, -0.397000, -0.389020, -0.365081, -0.330470, -0.299046, -0.253051, -0.210848, -0.133723, 0.294915") ;
        }
        rise_transition ("scalar") {
          values ("0.000000") ;
        }
        fall_transition ("scalar") {
          values ("0.000000") ;
        }
      }
      timing () {
        related_pin  : "OE_B" ;
        timing_sense : negative_unate ;
        timing_type  : three_state_enable ;
        cell_rise ("delay_template_9x9_3") {
          values ("0.042215, 0.044615, 0.052042, 0.074937, 0.110715, 0.146423, 0.261256, 0.376176, 1.113851", \
                  "0.046014, 0.048412, 0.055836, 0.078713, 0.114477, 0.150194, 0.265029, 0.379947, 1.117625", \
                  "0.055692, 0.058094, 0.065530, 0.088446, 0.124161, 0.159854, 0.274713, 0.389626, 1.127308", \
                  "0.077833, 0.080339, 0.087966, 0.111057, 0.146855, 0.182566, 0.297377, 0.412302, 1.149995", \
                  "0.118494, 0.121948, 0.132244, 0.160817, 0.199924, 0.235956, 0.351034, 0.466018, 1.203829", \
                  "0.156759, 0.161480, 0.175373, 0.212272, 0.260140, 0.301544, 0.419504, 0.534783, 1.272983", \
                  "0.186408, 0.192361, 0.209781, 0.255100, 0.311710, 0.359073, 0.487279, 0.603164, 1.342001", \
                  "0.241716, 0.250599, 0.276405, 0.342029, 0.420808, 0.483663, 0.642779, 0.774840, 1.519971", \
                  "0.279142, 0.290737, 0.324250, 0.408418, 0.507714, 0.585538, 0.775440, 0.926607, 1.697166") ;
        }
        cell_fall ("delay_template_8x9_8") {
          values ("0.123633, 0.125528, 0.131000, 0.145173, 0.163379, 0.179289, 0.224496, 0.266216, 0.521119", \
                  "0.126330, 0.128224, 0.133701, 0.147872, 0.166076, 0.181990, 0.227200, 0.268919, 0.523823", \
                  "0.134340, 0.136236, 0.141718, 0.155899, 0.174106, 0.190010, 0.235186, 0.276905, 0.531818", \
                  "0.157734, 0.159632, 0.165114, 0.179298, 0.197510, 0.213420, 0.258619, 0.300322, 0.555207", \
                  "0.221593, 0.223500, 0.229008, 0.243231, 0.261468, 0.277390, 0.322616, 0.364339, 0.619192", \
                  "0.356363, 0.358864, 0.365963, 0.383508, 0.404476, 0.421820, 0.469120, 0.511699, 0.767326", \
                  "0.483760, 0.486887, 0.495723, 0.517278, 0.542376, 0.562349, 0.613737, 0.658132, 0.916282", \
                  "0.588368, 0.591990, 0.602202, 0.626962, 0.655498, 0.677901, 0.733597, 0.779950, 1.040664") ;
        }
        rise_transition ("delay_template_9x9_3") {
          values ("0.031102, 0.034121, 0.043922, 0.074058, 0.123143, 0.172420, 0.330593, 0.488434, 1.499877", \
                  "0.031130, 0.034157, 0.043956, 0.074060, 0.123152, 0.172418, 0.330605, 0.488443, 1.499874", \
                  "0.031152, 0.034198, 0.043986, 0.074053, 0.123159, 0.172418, 0.330601, 0.488450, 1.499877", \
                  "0.032861, 0.035726, 0.045082, 0.074406, 0.123224, 0.172428, 0.330610, 0.488421, 1.499876", \
                  "0.044980, 0.048003, 0.057596, 0.085205, 0.129464, 0.175726, 0.330593, 0.488398, 1.499874", \
                  "0.061823, 0.065258, 0.075946, 0.106547, 0.149823, 0.191594, 0.336523, 0.489382, 1.499876", \
                  "0.078952, 0.082777, 0.094574, 0.127698, 0.172937, 0.214993, 0.350648, 0.497105, 1.499876", \
                  "0.121843, 0.126623, 0.141103, 0.180552, 0.231430, 0.276701, 0.409095, 0.539947, 1.500229", \
                  "0.162730, 0.168328, 0.185132, 0.230423, 0.287150, 0.336069, 0.474340, 0.603011, 1.513784") ;
        }
        fall_transition ("delay_template_8x9_8") {
          values ("0.023914, 0.025224, 0.029217, 0.040755, 0.057567, 0.073612, 0.123917, 0.174301, 0.506350", \
                  "0.023916, 0.025225, 0.029218, 0.040756, 0.057565, 0.073612, 0.123915, 0.174293, 0.506359", \
                  "0.023917, 0.025227, 0.029220, 0.040755, 0.057565, 0.073611, 0.123922, 0.174304, 0.506360", \
                  "0.023915, 0.025224, 0.029218, 0.040755, 0.057568, 0.073614, 0.123918, 0.174301, 0.506362", \
                  "0.024136, 0.025433, 0.029391, 0.040867, 0.057639, 0.073663, 0.123942, 0.174319, 0.506362", \
                  "0.034364, 0.035563, 0.039249, 0.049860, 0.065318, 0.080249, 0.128193, 0.177230, 0.506721", \
                  "0.046242, 0.047425, 0.051157, 0.062007, 0.077310, 0.091682, 0.137198, 0.184190, 0.508526", \
                  "0.056272, 0.057422, 0.061156, 0.072328, 0.087980, 0.102327, 0.146587, 0.191837, 0.510768") ;
        }
      }
      timing () {
        related_pin  : "S" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("0.968731, 0.971430, 0.979632, 1.004059, 1.079027, 1.313066, 2.053389", \
                  "0.971035, 0.973733, 0.981928, 1.006337, 1.081293, 1.315342, 2.055671", \
                  "0.977442, 0.980142, 0.988340, 1.012755, 1.087658, 1.321689, 2.062010", \
                  "0.996764, 0.999463, 1.007663, 1.032085, 1.107016, 1.341031, 2.081328", \
                  "1.052826, 1.055526, 1.063726, 1.088152, 1.163105, 1.397053, 2.137373", \
                  "1.206793, 1.209493, 1.217694, 1.242121, 1.317083, 1.551104, 2.291412", \
                  "1.574706, 1.577406, 1.585607, 1.610034, 1.684996, 1.919061, 2.659363") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("0.573596, 0.575650, 0.581517, 0.596265, 0.630020, 0.714110, 0.967279", \
                  "0.576410, 0.578464, 0.584331, 0.599073, 0.632806, 0.716895, 0.970067", \
                  "0.583625, 0.585679, 0.591548, 0.606294, 0.640036, 0.724093, 0.977283", \
                  "0.601771, 0.603825, 0.609694, 0.624442, 0.658191, 0.742255, 0.995417", \
                  "0.645238, 0.647292, 0.653161, 0.667910, 0.701662, 0.785750, 1.038879", \
                  "0.729283, 0.731338, 0.737206, 0.751955, 0.785706, 0.869794, 1.123002", \
                  "0.841311, 0.843366, 0.849234, 0.863983, 0.897733, 0.981819, 1.235004") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034082, 0.036892, 0.045923, 0.075559, 0.173447, 0.488693, 1.499886", \
                  "0.034081, 0.036892, 0.045923, 0.075556, 0.173446, 0.488708, 1.499875", \
                  "0.034082, 0.036893, 0.045924, 0.075557, 0.173441, 0.488699, 1.499873", \
                  "0.034082, 0.036890, 0.045921, 0.075556, 0.173441, 0.488704, 1.499885", \
                  "0.034082, 0.036891, 0.045924, 0.075558, 0.173447, 0.488713, 1.499885", \
                  "0.034080, 0.036893, 0.045920, 0.075558, 0.173442, 0.488689, 1.499886", \
                  "0.034080, 0.036891, 0.045923, 0.075556, 0.173448, 0.488711, 1.499886") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027188, 0.028379, 0.031892, 0.041867, 0.071999, 0.171204, 0.505559", \
                  "0.027187, 0.028381, 0.031892, 0.041868, 0.072000, 0.171209, 0.505583", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.071998, 0.171211, 0.505584", \
                  "0.027188, 0.028379, 0.031892, 0.041868, 0.071999, 0.171204, 0.505582", \
                  "0.027187, 0.028381, 0.031892, 0.041866, 0.071998, 0.171204, 0.505583", \
                  "0.027187, 0.028381, 0.031891, 0.041868, 0.072000, 0.171204, 0.505562", \
                  "0.027188, 0.028382, 0.031893, 0.041867, 0.072000, 0.171213, 0.505579") ;
        }
      }
    }
  }

  cell ("pulse_block") {
    area : 1200.000000 ;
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
    pin ("P") {
      direction          : input ;
      capacitance        : 0.0111816 ;
      rise_capacitance   : 0.0113649 ;
      fall_capacitance   : 0.0109982 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Q") {
      direction          : input ;
      capacitance        : 0.0061524 ;
      rise_capacitance   : 0.0061453 ;
      fall_capacitance   : 0.0061595 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("X") {
      direction          : output ;
      function           : "((!P&!((P&!Q)|(!P&Q)))|(P&((P&!Q)|(!P&Q))))" ;
      max_capacitance    : 0.1413282 ;
      max_transition     : 1.500000 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin  : "P" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_9x8_5") {
          values ("1.345319, 1.347658, 1.350693, 1.354624, 1.359676, 1.366128, 1.370294, 1.374323", \
                  "1.344877, 1.347214, 1.350255, 1.354184, 1.359230, 1.365671, 1.369833, 1.373861", \
                  "1.348433, 1.350770, 1.353813, 1.357744, 1.362792, 1.369237, 1.373404, 1.377440", \
                  "1.363542, 1.365880, 1.368923, 1.372854, 1.377903, 1.384351, 1.388518, 1.392556", \
                  "1.407728, 1.410066, 1.413109, 1.417041, 1.422089, 1.428536, 1.432703, 1.436741", \
                  "1.517298, 1.519636, 1.522678, 1.526610, 1.531657, 1.538103, 1.542270, 1.546307", \
                  "1.649252, 1.651590, 1.654631, 1.658562, 1.663609, 1.670055, 1.674221, 1.678260", \
                  "1.709527, 1.711864, 1.714905, 1.718837, 1.723884, 1.730331, 1.734498, 1.738536", \
                  "1.767023, 1.769361, 1.772402, 1.776334, 1.781382, 1.787829, 1.791997, 1.796036") ;
        }
        cell_fall ("delay_template_8x10_6") {
          values ("1.256334, 1.265252, 1.280108, 1.303096, 1.337847, 1.391731, 1.436448, 1.454720, 1.462583, 1.469425", \
                  "1.259215, 1.268131, 1.282988, 1.305980, 1.340730, 1.394608, 1.439342, 1.457633, 1.465437, 1.472317", \
                  "1.265536, 1.274453, 1.289310, 1.312302, 1.347054, 1.400935, 1.445652, 1.463902, 1.471673, 1.478560", \
                  "1.280549, 1.289466, 1.304322, 1.327313, 1.362067, 1.415957, 1.460636, 1.478749, 1.486554, 1.493356", \
                  "1.315872, 1.324790, 1.339644, 1.362639, 1.397397, 1.451266, 1.495786, 1.513774, 1.521388, 1.528036", \
                  "1.387147, 1.396064, 1.410920, 1.433915, 1.468670, 1.522523, 1.566844, 1.584538, 1.591946, 1.598331", \
                  "1.446004, 1.454922, 1.469779, 1.492783, 1.527544, 1.581376, 1.625451, 1.642834, 1.650043, 1.656155", \
                  "1.585687, 1.594015, 1.607923, 1.629561, 1.662498, 1.712759, 1.743158, 1.747329, 1.746684, 1.744385") ;
        }
        rise_transition ("delay_template_9x8_5") {
          values ("0.036556, 0.038603, 0.041314, 0.044895, 0.049615, 0.055844, 0.059987, 0.064082", \
                  "0.036556, 0.038600, 0.041314, 0.044894, 0.049616, 0.055845, 0.059985, 0.064081", \
                  "0.036554, 0.038601, 0.041311, 0.044894, 0.049618, 0.055845, 0.059984, 0.064079", \
                  "0.036557, 0.038603, 0.041314, 0.044894, 0.049615, 0.055843, 0.059988, 0.064078", \
                  "0.036554, 0.038604, 0.041315, 0.044894, 0.049615, 0.055847, 0.059989, 0.065776", \
                  "0.036558, 0.038602, 0.041314, 0.044896, 0.049615, 0.056085, 0.062375, 0.069879", \
                  "0.036555, 0.038602, 0.041315, 0.044894, 0.050197, 0.058781, 0.066068, 0.075163", \
                  "0.036969, 0.039123, 0.042001, 0.045903, 0.051501, 0.060756, 0.068709, 0.079189", \
                  "0.037807, 0.040014, 0.042963, 0.046991, 0.052901, 0.062972, 0.071759, 0.084823") ;
        }
        fall_transition ("delay_template_8x10_6") {
          values ("0.062046, 0.065098, 0.070456, 0.080544, 0.101119, 0.142712, 0.184855, 0.214378, 0.232369, 0.254515", \
                  "0.062047, 0.065100, 0.070458, 0.080550, 0.101124, 0.142712, 0.184892, 0.214778, 0.233002, 0.255600", \
                  "0.062046, 0.065097, 0.070456, 0.080549, 0.101126, 0.142718, 0.185199, 0.215507, 0.234170, 0.257711", \
                  "0.062047, 0.065098, 0.070459, 0.080548, 0.101120, 0.142714, 0.185730, 0.216780, 0.236238, 0.261609", \
                  "0.062048, 0.065097, 0.070458, 0.080549, 0.101127, 0.142718, 0.186939, 0.219815, 0.241326, 0.272175", \
                  "0.062047, 0.065099, 0.070458, 0.080548, 0.101127, 0.142725, 0.188695, 0.224313, 0.249630, 0.295574", \
                  "0.062047, 0.065098, 0.070457, 0.080550, 0.101124, 0.142730, 0.187374, 0.220907, 0.243262, 0.276826", \
                  "0.062047, 0.065100, 0.070459, 0.080549, 0.101126, 0.142724, 0.185848, 0.217097, 0.236756, 0.262567") ;
        }
      }
      timing () {
        related_pin  : "Q" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_11") {
          values ("1.327413, 1.337170, 1.358309, 1.403225, 1.504540, 1.753717, 2.388524", \
                  "1.327416, 1.337175, 1.358287, 1.403171, 1.504470, 1.753642, 2.388466", \
                  "1.331826, 1.341588, 1.362727, 1.407623, 1.508884, 1.758072, 2.392873", \
                  "1.348360, 1.358124, 1.379266, 1.424184, 1.525430, 1.774492, 2.409305", \
                  "1.395629, 1.405392, 1.426536, 1.471449, 1.572713, 1.821867, 2.456691", \
                  "1.522855, 1.532619, 1.553762, 1.598685, 1.699993, 1.949160, 2.583983", \
                  "1.826710, 1.836473, 1.857617, 1.902538, 2.003835, 2.252940, 2.887770") ;
        }
        cell_fall ("delay_template_7x7_11") {
          values ("1.243790, 1.256286, 1.279633, 1.319638, 1.389818, 1.523999, 1.814027", \
                  "1.246672, 1.259167, 1.282520, 1.322523, 1.392711, 1.526892, 1.816895", \
                  "1.253995, 1.266491, 1.289834, 1.329827, 1.400014, 1.534185, 1.824202", \
                  "1.272362, 1.284856, 1.308202, 1.348199, 1.418389, 1.552523, 1.842510", \
                  "1.318057, 1.330554, 1.353901, 1.393904, 1.464093, 1.598240, 1.888205", \
                  "1.400160, 1.412657, 1.436003, 1.476009, 1.546195, 1.680343, 1.970296", \
                  "1.503494, 1.515990, 1.539337, 1.579337, 1.649516, 1.783626, 2.073615") ;
        }
        rise_transition ("delay_template_7x7_11") {
          values ("0.036566, 0.045308, 0.066025, 0.116527, 0.248063, 0.596888, 1.499991", \
                  "0.036553, 0.045311, 0.066023, 0.116530, 0.248060, 0.596903, 1.499989", \
                  "0.036555, 0.045310, 0.066023, 0.116534, 0.248062, 0.596893, 1.499991", \
                  "0.036556, 0.045310, 0.066023, 0.116527, 0.248068, 0.596901, 1.499990", \
                  "0.036553, 0.045309, 0.066027, 0.116532, 0.248066, 0.596897, 1.499982", \
                  "0.036556, 0.045309, 0.066026, 0.116535, 0.248065, 0.596883, 1.499981", \
                  "0.036555, 0.045309, 0.066026, 0.116536, 0.248064, 0.596893, 1.499987") ;
        }
        fall_transition ("delay_template_7x7_11") {
          values ("0.062045, 0.066338, 0.075411, 0.097356, 0.151788, 0.283601, 0.625934", \
                  "0.062046, 0.066340, 0.075413, 0.097360, 0.151792, 0.283605, 0.625917", \
                  "0.062047, 0.066339, 0.075416, 0.097358, 0.151793, 0.283605, 0.625915", \
                  "0.062047, 0.066340, 0.075414, 0.097357, 0.151787, 0.283604, 0.625945", \
                  "0.062048, 0.066339, 0.075416, 0.097359, 0.151782, 0.283607, 0.625946", \
                  "0.062046, 0.066341, 0.075416, 0.097360, 0.151794, 0.283605, 0.625928", \
                  "0.062048, 0.066341, 0.075414, 0.097359, 0.151790, 0.283607, 0.625910") ;
        }
      }
    }
  }

}
