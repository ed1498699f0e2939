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
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0497443, 0.0680270, 0.0973736, 0.1267203, 0.1854135, 0.5622619") ;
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
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0497443, 0.0680270, 0.1267203, 0.1854135, 0.5622619") ;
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
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0497443, 0.0680270, 0.1267203, 0.1854135, 0.5622619") ;
  }
  lu_table_template ("delay_template_8x7_9") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 0.012937, 0.033472, 0.086603, 0.224070, 0.579746, 1.039873, 1.500000") ;
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0680270, 0.1854135, 0.5622619") ;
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
    index_2 ("0.0154186, 0.0165238, 0.0200717, 0.0314616, 0.0680270, 0.1854135, 0.5622619") ;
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
          values ("0.136179, 0.145049, 0.164502, 0.207048, 0.307108, 0.557537, 1.192637", \
                  "0.139029, 0.147905, 0.167347, 0.209890, 0.309941, 0.560361, 1.195409", \
                  "0.146144, 0.155016, 0.174396, 0.216796, 0.316620, 0.567053, 1.201870", \
                  "0.162106, 0.170978, 0.190352, 0.232738, 0.332519, 0.582998, 1.217856", \
                  "0.200357, 0.209333, 0.228783, 0.271125, 0.370790, 0.621366, 1.256390", \
                  "0.267535, 0.277549, 0.298660, 0.342884, 0.444098, 0.695472, 1.330678", \
                  "0.318574, 0.330022, 0.353243, 0.399521, 0.501384, 0.753753, 1.389819", \
                  "0.349283, 0.361925, 0.386993, 0.435578, 0.538555, 0.790659, 1.427965") ;
        }
        cell_fall ("delay_template_7x7_10") {
          values ("0.405605, 0.418190, 0.443077, 0.487889, 0.565922, 0.708595, 1.002367", \
                  "0.405838, 0.418421, 0.443322, 0.488136, 0.566157, 0.708811, 1.002518", \
                  "0.409417, 0.422004, 0.446909, 0.491727, 0.569719, 0.712374, 1.006090", \
                  "0.422842, 0.435414, 0.460291, 0.505091, 0.583114, 0.725782, 1.019514", \
                  "0.466780, 0.479350, 0.504220, 0.548992, 0.626965, 0.769600, 1.063330", \
                  "0.594070, 0.606617, 0.631445, 0.676142, 0.754054, 0.896718, 1.190501", \
                  "0.881332, 0.895758, 0.924094, 0.974159, 1.058737, 1.208146, 1.505750") ;
        }
        rise_transition ("delay_template_8x7_7") {
          values ("0.033411, 0.041431, 0.061103, 0.111618, 0.246314, 0.598536, 1.499867", \
                  "0.033403, 0.041423, 0.061092, 0.111605, 0.246286, 0.598479, 1.499788", \
                  "0.033401, 0.041418, 0.061087, 0.111600, 0.246275, 0.598458, 1.499746", \
                  "0.033389, 0.041410, 0.061081, 0.111601, 0.246279, 0.598450, 1.499739", \
                  "0.034405, 0.042254, 0.061600, 0.111819, 0.246304, 0.598425, 1.499716", \
                  "0.039514, 0.047472, 0.066706, 0.116010, 0.249292, 0.599399, 1.499700", \
                  "0.047158, 0.055026, 0.073495, 0.120643, 0.251015, 0.601518, 1.500763", \
                  "0.054364, 0.062570, 0.080784, 0.126035, 0.253215, 0.602266, 1.502131") ;
        }
        fall_transition ("delay_template_7x7_10") {
          values ("0.058801, 0.065911, 0.080419, 0.108772, 0.167584, 0.297761, 0.632648", \
                  "0.058770, 0.065887, 0.080392, 0.108732, 0.167584, 0.297757, 0.632648", \
                  "0.058770, 0.065887, 0.080393, 0.108732, 0.167584, 0.297764, 0.632649", \
                  "0.058769, 0.065887, 0.080390, 0.108735, 0.167589, 0.297761, 0.632648", \
                  "0.058763, 0.065879, 0.080387, 0.108740, 0.167610, 0.297776, 0.632649", \
                  "0.058746, 0.065886, 0.080439, 0.108845, 0.167728, 0.297803, 0.632646", \
                  "0.071881, 0.079570, 0.094917, 0.123845, 0.182847, 0.310166, 0.638227") ;
        }
      }
      timing () {
        related_pin  : "B" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_9x7_2") {
          values ("0.126083, 0.135004, 0.154461, 0.197001, 0.297016, 0.547483, 1.182623", \
                  "0.128975, 0.137890, 0.157330, 0.199867, 0.299877, 0.550316, 1.185407", \
                  "0.136281, 0.145198, 0.164644, 0.207154, 0.307174, 0.557613, 1.192670", \
                  "0.154936, 0.163852, 0.183293, 0.225768, 0.325704, 0.576190, 1.211287", \
                  "0.202848, 0.211774, 0.231172, 0.273505, 0.373295, 0.623831, 1.259129", \
                  "0.248404, 0.257915, 0.278158, 0.321383, 0.421612, 0.672161, 1.307573", \
                  "0.280858, 0.291004, 0.312081, 0.355943, 0.456671, 0.707585, 1.343017", \
                  "0.334349, 0.346369, 0.370103, 0.416202, 0.517410, 0.768901, 1.404810", \
                  "0.364341, 0.378020, 0.404620, 0.453553, 0.555766, 0.806874, 1.443534") ;
        }
        cell_fall ("delay_template_9x7_4") {
          values ("0.371141, 0.383725, 0.408635, 0.453459, 0.531598, 0.674249, 0.968078", \
                  "0.372886, 0.385471, 0.410380, 0.455196, 0.533309, 0.675908, 0.969631", \
                  "0.377182, 0.389764, 0.414661, 0.459476, 0.537546, 0.680138, 0.973829", \
                  "0.392245, 0.404814, 0.429686, 0.474477, 0.552560, 0.695094, 0.988766", \
                  "0.443726, 0.456291, 0.481156, 0.525921, 0.603966, 0.746521, 1.040101", \
                  "0.595040, 0.607590, 0.632417, 0.677103, 0.755079, 0.897669, 1.191400", \
                  "0.694609, 0.707269, 0.732237, 0.777061, 0.855157, 0.997843, 1.291636", \
                  "0.786164, 0.799771, 0.826352, 0.873115, 0.952545, 1.095873, 1.389870", \
                  "0.946010, 0.961232, 0.990965, 1.042621, 1.127651, 1.275706, 1.571394") ;
        }
        rise_transition ("delay_template_9x7_2") {
          values ("0.035008, 0.043145, 0.062880, 0.112878, 0.246352, 0.598550, 1.499861", \
                  "0.035008, 0.043144, 0.062879, 0.112876, 0.246319, 0.598495, 1.499792", \
                  "0.034996, 0.043137, 0.062873, 0.112866, 0.246313, 0.598464, 1.499736", \
                  "0.034947, 0.043097, 0.062853, 0.112875, 0.246319, 0.598454, 1.499720", \
                  "0.036679, 0.044766, 0.064170, 0.113527, 0.246492, 0.598428, 1.499699", \
                  "0.038743, 0.047321, 0.067348, 0.117053, 0.248495, 0.598453, 1.499687", \
                  "0.041691, 0.049695, 0.069824, 0.118991, 0.250550, 0.599573, 1.499694", \
                  "0.051407, 0.058838, 0.076490, 0.124525, 0.253170, 0.601981, 1.500650", \
                  "0.059612, 0.067680, 0.084866, 0.130306, 0.256266, 0.602861, 1.502078") ;
        }
        fall_transition ("delay_template_9x7_4") {
          values ("0.058811, 0.065933, 0.080454, 0.110551, 0.174562, 0.307286, 0.639672", \
                  "0.058764, 0.065884, 0.080399, 0.110547, 0.174574, 0.307307, 0.639680", \
                  "0.058753, 0.065875, 0.080386, 0.110533, 0.174550, 0.307302, 0.639681", \
                  "0.058750, 0.065870, 0.080384, 0.110491, 0.174519, 0.307288, 0.639673", \
                  "0.058743, 0.065862, 0.080378, 0.110366, 0.174418, 0.307228, 0.639653", \
                  "0.058725, 0.065865, 0.080423, 0.110059, 0.174121, 0.307012, 0.639559", \
                  "0.060679, 0.067543, 0.081672, 0.113224, 0.176445, 0.308081, 0.639884", \
                  "0.066915, 0.073965, 0.088005, 0.116083, 0.181254, 0.312247, 0.641189", \
                  "0.078038, 0.085817, 0.100971, 0.128396, 0.187960, 0.322074, 0.647942") ;
        }
      }
      timing () {
        related_pin  : "CI" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_9x7_2") {
          values ("0.120400, 0.129271, 0.148799, 0.192332, 0.292516, 0.542623, 1.177606", \
                  "0.123218, 0.132085, 0.151576, 0.195111, 0.295304, 0.545413, 1.180392", \
                  "0.130491, 0.139361, 0.158824, 0.202327, 0.302521, 0.552645, 1.187621", \
                  "0.149245, 0.158115, 0.177514, 0.220945, 0.321055, 0.571247, 1.206274", \
                  "0.196653, 0.205596, 0.224984, 0.267839, 0.367901, 0.618241, 1.253437", \
                  "0.240064, 0.249605, 0.269895, 0.313342, 0.414200, 0.664623, 1.299924", \
                  "0.270784, 0.280994, 0.302152, 0.346115, 0.447640, 0.698659, 1.333922", \
                  "0.320520, 0.332688, 0.356646, 0.402909, 0.505552, 0.757154, 1.392919", \
                  "0.347315, 0.361188, 0.388129, 0.437394, 0.541808, 0.793156, 1.429682") ;
        }
        cell_fall ("delay_template_7x7_10") {
          values ("0.339947, 0.352308, 0.376794, 0.421020, 0.499181, 0.642132, 0.936095", \
                  "0.341808, 0.354173, 0.378669, 0.422912, 0.501084, 0.644041, 0.938004", \
                  "0.346505, 0.358861, 0.383345, 0.427575, 0.505731, 0.648710, 0.942673", \
                  "0.362994, 0.375338, 0.399801, 0.444013, 0.522163, 0.665045, 0.958983", \
                  "0.416694, 0.429034, 0.453490, 0.497677, 0.575793, 0.718715, 1.012567", \
                  "0.569817, 0.582124, 0.606517, 0.650604, 0.728657, 0.871596, 1.165610", \
                  "0.911198, 0.926438, 0.956274, 1.008265, 1.094628, 1.243852, 1.540385") ;
        }
        rise_transition ("delay_template_9x7_2") {
          values ("0.035489, 0.043516, 0.063117, 0.112990, 0.246344, 0.598348, 1.499555", \
                  "0.035493, 0.043521, 0.063117, 0.112992, 0.246345, 0.598347, 1.499556", \
                  "0.035493, 0.043522, 0.063120, 0.112988, 0.246346, 0.598349, 1.499557", \
                  "0.035486, 0.043520, 0.063133, 0.113024, 0.246354, 0.598332, 1.499541", \
                  "0.037133, 0.044939, 0.064127, 0.113536, 0.246506, 0.598278, 1.499473", \
                  "0.042001, 0.049515, 0.068196, 0.116750, 0.247929, 0.598282, 1.499422", \
                  "0.047061, 0.054316, 0.072173, 0.119278, 0.249755, 0.599066, 1.499391", \
                  "0.058690, 0.066311, 0.083318, 0.126891, 0.252878, 0.600942, 1.500152", \
                  "0.068030, 0.076575, 0.094157, 0.135565, 0.256594, 0.601800, 1.501192") ;
        }
        fall_transition ("delay_template_7x7_10") {
          values ("0.057166, 0.064262, 0.079204, 0.113308, 0.177874, 0.308926, 0.640170", \
                  "0.057166, 0.064259, 0.079204, 0.113309, 0.177879, 0.308921, 0.640169", \
                  "0.057164, 0.064259, 0.079199, 0.113308, 0.177882, 0.308915, 0.640167", \
                  "0.057161, 0.064256, 0.079200, 0.113308, 0.177878, 0.308926, 0.640167", \
                  "0.057148, 0.064243, 0.079198, 0.113332, 0.177933, 0.308936, 0.640168", \
                  "0.057092, 0.064224, 0.079513, 0.113686, 0.178230, 0.309026, 0.640172", \
                  "0.078785, 0.087293, 0.105103, 0.140683, 0.203123, 0.325408, 0.646553") ;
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
      max_capacitance    : 0.5622619 ;
      max_transition     : 1.500000 ;
      related_power_pin  : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin  : "A" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("2.166129, 2.168826, 2.177038, 2.201495, 2.276599, 2.511031, 3.251365", \
                  "2.165919, 2.168618, 2.176819, 2.201250, 2.276364, 2.510801, 3.251079", \
                  "2.169903, 2.172604, 2.180810, 2.205257, 2.280295, 2.514704, 3.254992", \
                  "2.185268, 2.187970, 2.196178, 2.220633, 2.295764, 2.530073, 3.270407", \
                  "2.229087, 2.231788, 2.239995, 2.264453, 2.339578, 2.573941, 3.314161", \
                  "2.338511, 2.341213, 2.349421, 2.373878, 2.449001, 2.683465, 3.423767", \
                  "2.614128, 2.616830, 2.625037, 2.649495, 2.724624, 2.958970, 3.699258") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.854836, 1.856891, 1.862758, 1.877511, 1.911285, 1.995473, 2.248699", \
                  "1.855125, 1.857179, 1.863048, 1.877799, 1.911547, 1.995740, 2.248966", \
                  "1.858671, 1.860726, 1.866597, 1.881351, 1.915128, 1.999225, 2.252473", \
                  "1.872079, 1.874134, 1.880005, 1.894758, 1.928541, 2.012718, 2.265952", \
                  "1.915964, 1.918019, 1.923889, 1.938644, 1.972425, 2.056608, 2.309839", \
                  "2.042760, 2.044815, 2.050686, 2.065441, 2.099223, 2.183409, 2.436638", \
                  "2.346787, 2.348842, 2.354713, 2.369468, 2.403249, 2.487424, 2.740572") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034085, 0.036892, 0.045923, 0.075559, 0.173439, 0.488704, 1.499882", \
                  "0.034082, 0.036892, 0.045924, 0.075557, 0.173447, 0.488708, 1.499883", \
                  "0.034082, 0.036893, 0.045924, 0.075558, 0.173447, 0.488708, 1.499882", \
                  "0.034082, 0.036893, 0.045924, 0.075558, 0.173446, 0.488708, 1.499878", \
                  "0.034082, 0.036893, 0.045924, 0.075558, 0.173447, 0.488708, 1.499882", \
                  "0.034082, 0.036893, 0.045924, 0.075557, 0.173446, 0.488707, 1.499882", \
                  "0.034082, 0.036893, 0.045924, 0.075557, 0.173447, 0.488708, 1.499883") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027191, 0.028380, 0.031892, 0.041868, 0.072001, 0.171213, 0.505579", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171213, 0.505579", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171209, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072002, 0.171209, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171209, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171213, 0.505579") ;
        }
      }
      timing () {
        related_pin  : "B" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("2.148278, 2.150977, 2.159181, 2.183636, 2.258762, 2.493176, 3.233486", \
                  "2.148264, 2.150965, 2.159167, 2.183560, 2.258674, 2.493095, 3.233394", \
                  "2.152648, 2.155350, 2.163556, 2.188005, 2.263060, 2.497481, 3.237771", \
                  "2.169190, 2.171892, 2.180098, 2.204552, 2.279643, 2.513926, 3.254253", \
                  "2.216456, 2.219158, 2.227365, 2.251821, 2.326941, 2.561340, 3.301626", \
                  "2.343667, 2.346368, 2.354576, 2.379033, 2.454130, 2.688557, 3.428910", \
                  "2.681805, 2.684507, 2.692714, 2.717171, 2.792288, 3.026629, 3.766916") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.818121, 1.820173, 1.826045, 1.840797, 1.874580, 1.958778, 2.211994", \
                  "1.819792, 1.821847, 1.827717, 1.842472, 1.876237, 1.960428, 2.213658", \
                  "1.824049, 1.826104, 1.831974, 1.846729, 1.880505, 1.964637, 2.217870", \
                  "1.839067, 1.841122, 1.846992, 1.861745, 1.895525, 1.979690, 2.232858", \
                  "1.890425, 1.892480, 1.898350, 1.913106, 1.946884, 2.031053, 2.284190", \
                  "2.041212, 2.043268, 2.049138, 2.063894, 2.097673, 2.181854, 2.435067", \
                  "2.414465, 2.416520, 2.422390, 2.437145, 2.470925, 2.555094, 2.808295") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034082, 0.036892, 0.045923, 0.075559, 0.173441, 0.488707, 1.499883", \
                  "0.034081, 0.036892, 0.045924, 0.075558, 0.173446, 0.488708, 1.499882", \
                  "0.034082, 0.036893, 0.045924, 0.075558, 0.173446, 0.488708, 1.499882", \
                  "0.034082, 0.036893, 0.045924, 0.075557, 0.173447, 0.488708, 1.499882", \
                  "0.034082, 0.036893, 0.045924, 0.075556, 0.173447, 0.488708, 1.499882", \
                  "0.034081, 0.036893, 0.045924, 0.075557, 0.173446, 0.488708, 1.499883", \
                  "0.034082, 0.036893, 0.045924, 0.075556, 0.173446, 0.488708, 1.499882") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027188, 0.028380, 0.031892, 0.041868, 0.072001, 0.171209, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171209, 0.505580", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171209, 0.505578", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072001, 0.171213, 0.505579", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171209, 0.505581", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171209, 0.505578", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171213, 0.505585") ;
        }
      }
      timing () {
        related_pin  : "CI" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("2.142686, 2.145388, 2.153586, 2.178050, 2.253163, 2.487587, 3.227910", \
                  "2.141875, 2.144577, 2.152788, 2.177222, 2.252365, 2.486787, 3.227051", \
                  "2.141528, 2.144230, 2.152438, 2.176897, 2.251976, 2.486406, 3.226725", \
                  "2.150244, 2.152946, 2.161153, 2.185606, 2.260691, 2.495047, 3.235362", \
                  "2.195416, 2.198118, 2.206324, 2.230780, 2.305870, 2.540246, 3.280495", \
                  "2.337353, 2.340055, 2.348262, 2.372719, 2.447839, 2.682251, 3.422541", \
                  "2.693431, 2.696133, 2.704340, 2.728797, 2.803923, 3.038322, 3.778624") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.786463, 1.788519, 1.794388, 1.809143, 1.842927, 1.927110, 2.180331", \
                  "1.788326, 1.790380, 1.796250, 1.811001, 1.844771, 1.928964, 2.182177", \
                  "1.792984, 1.795039, 1.800909, 1.815662, 1.849436, 1.933575, 2.186804", \
                  "1.809435, 1.811490, 1.817360, 1.832113, 1.865892, 1.950039, 2.203132", \
                  "1.862979, 1.865034, 1.870904, 1.885660, 1.919440, 2.003608, 2.256691", \
                  "2.014755, 2.016810, 2.022681, 2.037436, 2.071217, 2.155395, 2.408572", \
                  "2.378867, 2.380922, 2.386793, 2.401548, 2.435329, 2.519504, 2.772659") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034082, 0.036892, 0.045923, 0.075556, 0.173440, 0.488707, 1.499883", \
                  "0.034081, 0.036893, 0.045924, 0.075558, 0.173447, 0.488708, 1.499882", \
                  "0.034082, 0.036893, 0.045924, 0.075558, 0.173446, 0.488708, 1.499881", \
                  "0.034082, 0.036893, 0.045924, 0.075556, 0.173447, 0.488708, 1.499883", \
                  "0.034082, 0.036893, 0.045924, 0.075558, 0.173447, 0.488708, 1.499881", \
                  "0.034082, 0.036893, 0.045924, 0.075556, 0.173447, 0.488705, 1.499882", \
                  "0.034082, 0.036892, 0.045924, 0.075557, 0.173447, 0.488708, 1.499883") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027188, 0.028380, 0.031892, 0.041868, 0.072001, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171213, 0.505578", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171209, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072001, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171209, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072002, 0.171211, 0.505579") ;
        }
      }
      timing () {
        related_pin  : "D" ;
        timing_sense : non_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("1.534258, 1.536956, 1.545165, 1.569616, 1.644710, 1.878985, 2.619291", \
                  "1.536914, 1.539614, 1.547813, 1.572240, 1.647320, 1.881620, 2.621930", \
                  "1.545358, 1.548058, 1.556261, 1.580698, 1.655768, 1.890034, 2.630343", \
                  "1.569855, 1.572556, 1.580761, 1.605208, 1.680253, 1.914534, 2.654872", \
                  "1.632495, 1.635197, 1.643403, 1.667855, 1.742933, 1.977190, 2.717501", \
                  "1.751156, 1.753857, 1.762063, 1.786514, 1.861596, 2.095932, 2.836198", \
                  "1.957678, 1.960380, 1.968586, 1.993036, 2.068125, 2.302412, 3.042698") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("1.162681, 1.164736, 1.170603, 1.185356, 1.219133, 1.303263, 1.556358", \
                  "1.165194, 1.167248, 1.173116, 1.187863, 1.221612, 1.305750, 1.558844", \
                  "1.172879, 1.174934, 1.180803, 1.195555, 1.229315, 1.313419, 1.566498", \
                  "1.195149, 1.197204, 1.203073, 1.217825, 1.251595, 1.335691, 1.588791", \
                  "1.255324, 1.257379, 1.263249, 1.278003, 1.311776, 1.395899, 1.648963", \
                  "1.403070, 1.405125, 1.410995, 1.425749, 1.459523, 1.543662, 1.796724", \
                  "1.704245, 1.706300, 1.712170, 1.726923, 1.760694, 1.844830, 2.097778") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034082, 0.036891, 0.045922, 0.075555, 0.173440, 0.488706, 1.499882", \
                  "0.034082, 0.036892, 0.045924, 0.075557, 0.173447, 0.488699, 1.499876", \
                  "0.034082, 0.036892, 0.045924, 0.075558, 0.173447, 0.488708, 1.499881", \
                  "0.034082, 0.036893, 0.045924, 0.075555, 0.173445, 0.488708, 1.499882", \
                  "0.034082, 0.036891, 0.045923, 0.075556, 0.173446, 0.488708, 1.499883", \
                  "0.034082, 0.036891, 0.045923, 0.075557, 0.173445, 0.488701, 1.499882", \
                  "0.034082, 0.036891, 0.045924, 0.075555, 0.173446, 0.488705, 1.499883") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027188, 0.028380, 0.031892, 0.041868, 0.072001, 0.171209, 0.505578", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072000, 0.171213, 0.505585", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072002, 0.171213, 0.505581", \
                  "0.027188, 0.028381, 0.031892, 0.041868, 0.072001, 0.171210, 0.505578", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.072001, 0.171213, 0.505585", \
                  "0.027187, 0.028381, 0.031892, 0.041869, 0.072001, 0.171210, 0.505578", \
                  "0.027188, 0.028381, 0.031892, 0.041869, 0.071998, 0.171209, 0.505585") ;
        }
      }
      timing () {
        related_pin  : "OE_B" ;
        timing_sense : positive_unate ;
        timing_type  : three_state_disable ;
        cell_rise ("delay_template_8x7_9") {
          values ("0.082917, 0.084454, 0.089252, 0.103777, 0.146780, 0.277208, 0.689642", \
                  "0.085701, 0.087233, 0.092021, 0.106534, 0.149648, 0.280320, 0.693198", \
                  "0.093107, 0.094633, 0.099396, 0.113833, 0.156902, 0.287910, 0.701056", \
                  "0.112293, 0.113766, 0.118364, 0.132340, 0.174779, 0.305779, 0.719290", \
                  "0.144641, 0.146231, 0.151131, 0.165316, 0.206452, 0.335773, 0.749039", \
                  "0.185746, 0.187016, 0.191107, 0.204535, 0.247044, 0.372657, 0.782966", \
                  "0.210563, 0.211732, 0.215437, 0.227205, 0.266886, 0.391918, 0.797649", \
                  "0.219373, 0.220536, 0.224194, 0.235509, 0.272457, 0.396610, 0.798507") ;
        }
        cell_fall ("delay_template_11x10_1") {
          values ("0.056780, 0.058305, 0.063149, 0.078486, 0.102185, 0.124957, 0.160690, 0.196020, 0.266238, 0.714444", \
                  "0.053068, 0.054569, 0.059246, 0.074017, 0.097619, 0.120451, 0.156213, 0.191549, 0.261769, 0.709975", \
                  "0.045679, 0.047234, 0.052058, 0.066218, 0.088658, 0.111584, 0.147510, 0.182902, 0.253155, 0.701392", \
                  "0.027339, 0.029051, 0.034372, 0.050237, 0.073494, 0.094057, 0.129464, 0.165042, 0.235370, 0.683569", \
                  "0.005691, 0.007369, 0.012626, 0.028546, 0.052371, 0.075002, 0.109574, 0.144062, 0.214454, 0.662413", \
                  "-0.013908, -0.012202, -0.006893, 0.008980, 0.032613, 0.055281, 0.090596, 0.124777, 0.194427, 0.641820", \
                  "-0.065041, -0.063145, -0.057258, -0.039896, -0.015025, 0.007888, 0.042943, 0.077296, 0.145234, 0.590014", \
                  "-0.117667, -0.115607, -0.109201, -0.090276, -0.063298, -0.038847, -0.002538, 0.031948, 0.099346, 0.539776", \
                  "-0.187088, -0.184862, -0.177926, -0.157351, -0.127953, -0.101396, -0.062448, -0.026297, 0.041929, 0.475285", \
                  "-0.257408, -0.255053, -0.247699, -0.225793, -0.194373, -0.165965, -0.124416, -0.086160, -0.015346, 0.413016", \
                  "-0.399547, -0.397000, -0.389020, -0.365081, -0.330470, -0.299046, -0.253051, -0.210848, -0.133724, 0.294914") ;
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
          values ("0.042215, 0.044615, 0.052042, 0.074937, 0.110715, 0.146423, 0.261256, 0.376176, 1.113850", \
                  "0.046014, 0.048412, 0.055836, 0.078713, 0.114477, 0.150193, 0.265029, 0.379946, 1.117624", \
                  "0.055692, 0.058094, 0.065530, 0.088446, 0.124160, 0.159854, 0.274713, 0.389626, 1.127307", \
                  "0.077833, 0.080339, 0.087966, 0.111057, 0.146855, 0.182566, 0.297377, 0.412301, 1.149994", \
                  "0.118494, 0.121948, 0.132244, 0.160817, 0.199924, 0.235956, 0.351034, 0.466018, 1.203828", \
                  "0.156759, 0.161480, 0.175373, 0.212272, 0.260140, 0.301544, 0.419504, 0.534783, 1.272982", \
                  "0.186408, 0.192361, 0.209781, 0.255100, 0.311710, 0.359073, 0.487279, 0.603165, 1.342000", \
                  "0.241716, 0.250599, 0.276405, 0.342029, 0.420808, 0.483663, 0.642779, 0.774840, 1.519970", \
                  "0.279142, 0.290737, 0.324250, 0.408418, 0.507714, 0.585538, 0.775440, 0.926607, 1.697165") ;
        }
        cell_fall ("delay_template_8x9_8") {
          values ("0.123633, 0.125528, 0.131000, 0.145173, 0.163379, 0.179290, 0.224497, 0.266217, 0.521119", \
                  "0.126330, 0.128224, 0.133701, 0.147872, 0.166076, 0.181990, 0.227202, 0.268920, 0.523826", \
                  "0.134340, 0.136237, 0.141718, 0.155899, 0.174106, 0.190011, 0.235188, 0.276906, 0.531817", \
                  "0.157734, 0.159632, 0.165114, 0.179298, 0.197511, 0.213420, 0.258620, 0.300323, 0.555207", \
                  "0.221593, 0.223500, 0.229008, 0.243231, 0.261468, 0.277390, 0.322616, 0.364340, 0.619192", \
                  "0.356363, 0.358864, 0.365963, 0.383508, 0.404476, 0.421820, 0.469120, 0.511699, 0.767326", \
                  "0.483760, 0.486887, 0.495723, 0.517278, 0.542376, 0.562349, 0.613737, 0.658132, 0.916282", \
                  "0.588368, 0.591990, 0.602202, 0.626962, 0.655498, 0.677901, 0.733597, 0.779950, 1.040664") ;
        }
        rise_transition ("delay_template_9x9_3") {
          values ("0.031102, 0.034122, 0.043923, 0.074055, 0.123149, 0.172416, 0.330598, 0.488438, 1.499871", \
                  "0.031129, 0.034156, 0.043956, 0.074060, 0.123153, 0.172421, 0.330604, 0.488433, 1.499875", \
                  "0.031152, 0.034198, 0.043986, 0.074055, 0.123161, 0.172415, 0.330618, 0.488430, 1.499872", \
                  "0.032861, 0.035726, 0.045082, 0.074406, 0.123224, 0.172425, 0.330611, 0.488429, 1.499873", \
                  "0.044980, 0.048003, 0.057596, 0.085205, 0.129464, 0.175726, 0.330596, 0.488403, 1.499873", \
                  "0.061823, 0.065258, 0.075946, 0.106547, 0.149823, 0.191593, 0.336522, 0.489381, 1.499872", \
                  "0.078952, 0.082777, 0.094574, 0.127698, 0.172937, 0.214993, 0.350647, 0.497109, 1.499874", \
                  "0.121843, 0.126623, 0.141103, 0.180552, 0.231430, 0.276701, 0.409095, 0.539946, 1.500227", \
                  "0.162730, 0.168328, 0.185132, 0.230423, 0.287150, 0.336069, 0.474340, 0.603011, 1.513782") ;
        }
        fall_transition ("delay_template_8x9_8") {
          values ("0.023913, 0.025224, 0.029217, 0.040754, 0.057566, 0.073610, 0.123920, 0.174305, 0.506340", \
                  "0.023916, 0.025225, 0.029219, 0.040756, 0.057569, 0.073614, 0.123923, 0.174301, 0.506365", \
                  "0.023916, 0.025227, 0.029220, 0.040756, 0.057567, 0.073609, 0.123921, 0.174305, 0.506365", \
                  "0.023915, 0.025225, 0.029218, 0.040755, 0.057569, 0.073612, 0.123922, 0.174305, 0.506349", \
                  "0.024136, 0.025433, 0.029391, 0.040867, 0.057640, 0.073663, 0.123948, 0.174316, 0.506367", \
                  "0.034364, 0.035563, 0.039249, 0.049860, 0.065318, 0.080249, 0.128193, 0.177230, 0.506721", \
                  "0.046242, 0.047425, 0.051157, 0.062007, 0.077310, 0.091682, 0.137198, 0.184190, 0.508525", \
                  "0.056272, 0.057422, 0.061156, 0.072328, 0.087980, 0.102327, 0.146587, 0.191837, 0.510768") ;
        }
      }
      timing () {
        related_pin  : "S" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_12") {
          values ("0.968732, 0.971430, 0.979632, 1.004060, 1.079028, 1.313068, 2.053387", \
                  "0.971035, 0.973733, 0.981929, 1.006338, 1.081306, 1.315359, 2.055672", \
                  "0.977442, 0.980142, 0.988340, 1.012756, 1.087657, 1.321696, 2.062011", \
                  "0.996764, 0.999464, 1.007664, 1.032087, 1.107021, 1.341039, 2.081327", \
                  "1.052826, 1.055526, 1.063727, 1.088153, 1.163109, 1.397071, 2.137369", \
                  "1.206793, 1.209493, 1.217694, 1.242122, 1.317077, 1.551104, 2.291409", \
                  "1.574706, 1.577406, 1.585608, 1.610035, 1.684997, 1.919058, 2.659362") ;
        }
        cell_fall ("delay_template_7x7_12") {
          values ("0.573596, 0.575650, 0.581517, 0.596265, 0.630021, 0.714111, 0.967271", \
                  "0.576410, 0.578464, 0.584331, 0.599073, 0.632807, 0.716897, 0.970069", \
                  "0.583625, 0.585680, 0.591547, 0.606294, 0.640036, 0.724093, 0.977273", \
                  "0.601771, 0.603825, 0.609694, 0.624442, 0.658192, 0.742263, 0.995425", \
                  "0.645238, 0.647292, 0.653161, 0.667910, 0.701661, 0.785754, 1.038896", \
                  "0.729283, 0.731338, 0.737206, 0.751955, 0.785706, 0.869795, 1.123003", \
                  "0.841311, 0.843366, 0.849234, 0.863983, 0.897733, 0.981819, 1.235003") ;
        }
        rise_transition ("delay_template_7x7_12") {
          values ("0.034081, 0.036892, 0.045922, 0.075556, 0.173441, 0.488687, 1.499878", \
                  "0.034082, 0.036890, 0.045921, 0.075555, 0.173446, 0.488682, 1.499883", \
                  "0.034079, 0.036890, 0.045924, 0.075555, 0.173445, 0.488708, 1.499881", \
                  "0.034080, 0.036890, 0.045924, 0.075556, 0.173443, 0.488697, 1.499881", \
                  "0.034082, 0.036891, 0.045922, 0.075559, 0.173446, 0.488703, 1.499875", \
                  "0.034082, 0.036890, 0.045924, 0.075557, 0.173440, 0.488682, 1.499873", \
                  "0.034082, 0.036891, 0.045923, 0.075555, 0.173445, 0.488701, 1.499875") ;
        }
        fall_transition ("delay_template_7x7_12") {
          values ("0.027187, 0.028379, 0.031892, 0.041868, 0.072000, 0.171213, 0.505579", \
                  "0.027187, 0.028381, 0.031892, 0.041868, 0.072002, 0.171212, 0.505576", \
                  "0.027187, 0.028381, 0.031892, 0.041868, 0.072001, 0.171202, 0.505576", \
                  "0.027187, 0.028381, 0.031892, 0.041868, 0.072001, 0.171213, 0.505576", \
                  "0.027187, 0.028381, 0.031892, 0.041869, 0.072001, 0.171213, 0.505571", \
                  "0.027187, 0.028380, 0.031892, 0.041870, 0.072002, 0.171212, 0.505577", \
                  "0.027189, 0.028382, 0.031893, 0.041870, 0.072002, 0.171213, 0.505578") ;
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
          values ("1.345319, 1.347659, 1.350693, 1.354625, 1.359675, 1.366129, 1.370295, 1.374324", \
                  "1.344877, 1.347215, 1.350255, 1.354185, 1.359230, 1.365671, 1.369834, 1.373862", \
                  "1.348433, 1.350771, 1.353813, 1.357745, 1.362792, 1.369238, 1.373404, 1.377441", \
                  "1.363542, 1.365880, 1.368923, 1.372855, 1.377904, 1.384351, 1.388519, 1.392557", \
                  "1.407728, 1.410066, 1.413109, 1.417041, 1.422090, 1.428537, 1.432704, 1.436742", \
                  "1.517299, 1.519636, 1.522678, 1.526610, 1.531658, 1.538104, 1.542270, 1.546308", \
                  "1.649252, 1.651590, 1.654631, 1.658563, 1.663610, 1.670056, 1.674222, 1.678261", \
                  "1.709527, 1.711864, 1.714906, 1.718837, 1.723884, 1.730331, 1.734498, 1.738537", \
                  "1.767024, 1.769361, 1.772403, 1.776334, 1.781382, 1.787830, 1.791998, 1.796036") ;
        }
        cell_fall ("delay_template_8x10_6") {
          values ("1.256334, 1.265252, 1.280108, 1.303097, 1.337850, 1.391729, 1.436455, 1.454724, 1.462556, 1.469431", \
                  "1.259215, 1.268131, 1.282989, 1.305981, 1.340730, 1.394616, 1.439343, 1.457611, 1.465448, 1.472316", \
                  "1.265535, 1.274454, 1.289310, 1.312302, 1.347054, 1.400942, 1.445655, 1.463896, 1.471726, 1.478568", \
                  "1.280551, 1.289468, 1.304324, 1.327315, 1.362075, 1.415960, 1.460611, 1.478786, 1.486561, 1.493344", \
                  "1.315873, 1.324790, 1.339645, 1.362640, 1.397396, 1.451263, 1.495791, 1.513771, 1.521409, 1.528042", \
                  "1.387149, 1.396065, 1.410922, 1.433919, 1.468679, 1.522526, 1.566847, 1.584535, 1.591965, 1.598339", \
                  "1.446005, 1.454921, 1.469779, 1.492782, 1.527544, 1.581374, 1.625454, 1.642831, 1.650049, 1.656161", \
                  "1.585687, 1.594015, 1.607923, 1.629561, 1.662498, 1.712766, 1.743156, 1.747326, 1.746673, 1.744377") ;
        }
        rise_transition ("delay_template_9x8_5") {
          values ("0.036557, 0.038603, 0.041313, 0.044894, 0.049616, 0.055845, 0.059987, 0.064080", \
                  "0.036556, 0.038604, 0.041314, 0.044894, 0.049617, 0.055845, 0.059984, 0.064082", \
                  "0.036557, 0.038604, 0.041315, 0.044894, 0.049618, 0.055847, 0.059988, 0.064081", \
                  "0.036555, 0.038602, 0.041313, 0.044895, 0.049618, 0.055847, 0.059986, 0.064082", \
                  "0.036556, 0.038604, 0.041315, 0.044892, 0.049614, 0.055846, 0.059987, 0.065774", \
                  "0.036558, 0.038604, 0.041312, 0.044895, 0.049618, 0.056086, 0.062374, 0.069879", \
                  "0.036558, 0.038606, 0.041313, 0.044893, 0.050201, 0.058781, 0.066068, 0.075163", \
                  "0.036969, 0.039124, 0.042001, 0.045903, 0.051501, 0.060758, 0.068709, 0.079189", \
                  "0.037811, 0.040014, 0.042961, 0.046993, 0.052901, 0.062972, 0.071759, 0.084827") ;
        }
        fall_transition ("delay_template_8x10_6") {
          values ("0.062046, 0.065097, 0.070457, 0.080547, 0.101119, 0.142710, 0.184845, 0.214377, 0.232365, 0.254522", \
                  "0.062047, 0.065098, 0.070457, 0.080551, 0.101124, 0.142710, 0.184891, 0.214778, 0.232982, 0.255623", \
                  "0.062048, 0.065099, 0.070457, 0.080547, 0.101120, 0.142709, 0.185200, 0.215496, 0.234168, 0.257715", \
                  "0.062048, 0.065099, 0.070457, 0.080547, 0.101120, 0.142713, 0.185726, 0.216787, 0.236242, 0.261607", \
                  "0.062046, 0.065099, 0.070460, 0.080551, 0.101122, 0.142721, 0.186952, 0.219810, 0.241340, 0.272178", \
                  "0.062047, 0.065098, 0.070460, 0.080547, 0.101121, 0.142720, 0.188684, 0.224314, 0.249637, 0.295523", \
                  "0.062046, 0.065099, 0.070458, 0.080546, 0.101122, 0.142730, 0.187380, 0.220910, 0.243290, 0.276818", \
                  "0.062048, 0.065099, 0.070457, 0.080551, 0.101124, 0.142731, 0.185854, 0.217102, 0.236750, 0.262584") ;
        }
      }
      timing () {
        related_pin  : "Q" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("delay_template_7x7_11") {
          values ("1.327414, 1.337171, 1.358310, 1.403232, 1.504528, 1.753715, 2.388525", \
                  "1.327417, 1.337175, 1.358288, 1.403176, 1.504455, 1.753655, 2.388465", \
                  "1.331826, 1.341589, 1.362727, 1.407626, 1.508869, 1.758065, 2.392875", \
                  "1.348360, 1.358124, 1.379267, 1.424183, 1.525420, 1.774495, 2.409304", \
                  "1.395629, 1.405393, 1.426537, 1.471457, 1.572743, 1.821879, 2.456689", \
                  "1.522855, 1.532619, 1.553764, 1.598685, 1.699985, 1.949171, 2.583981", \
                  "1.826710, 1.836474, 1.857618, 1.902538, 2.003844, 2.252958, 2.887769") ;
        }
        cell_fall ("delay_template_7x7_11") {
          values ("1.243790, 1.256286, 1.279633, 1.319638, 1.389828, 1.524000, 1.814006", \
                  "1.246673, 1.259167, 1.282519, 1.322522, 1.392718, 1.526893, 1.816893", \
                  "1.253996, 1.266492, 1.289835, 1.329831, 1.400016, 1.534186, 1.824209", \
                  "1.272362, 1.284858, 1.308204, 1.348204, 1.418386, 1.552528, 1.842517", \
                  "1.318058, 1.330555, 1.353903, 1.393905, 1.464092, 1.598222, 1.888196", \
                  "1.400160, 1.412657, 1.436003, 1.476006, 1.546193, 1.680340, 1.970294", \
                  "1.503494, 1.515989, 1.539336, 1.579338, 1.649515, 1.783629, 2.073615") ;
        }
        rise_transition ("delay_template_7x7_11") {
          values ("0.036561, 0.045310, 0.066023, 0.116527, 0.248062, 0.596899, 1.499989", \
                  "0.036554, 0.045307, 0.066023, 0.116528, 0.248063, 0.596899, 1.499989", \
                  "0.036556, 0.045309, 0.066025, 0.116526, 0.248062, 0.596899, 1.499989", \
                  "0.036556, 0.045307, 0.066025, 0.116526, 0.248064, 0.596898, 1.499990", \
                  "0.036556, 0.045309, 0.066024, 0.116526, 0.248064, 0.596899, 1.499989", \
                  "0.036556, 0.045307, 0.066023, 0.116534, 0.248051, 0.596899, 1.499989", \
                  "0.036556, 0.045307, 0.066024, 0.116527, 0.248066, 0.596899, 1.499989") ;
        }
        fall_transition ("delay_template_7x7_11") {
          values ("0.062045, 0.066339, 0.075411, 0.097355, 0.151782, 0.283589, 0.625938", \
                  "0.062046, 0.066340, 0.075415, 0.097356, 0.151787, 0.283605, 0.625938", \
                  "0.062046, 0.066340, 0.075415, 0.097356, 0.151790, 0.283604, 0.625940", \
                  "0.062046, 0.066339, 0.075416, 0.097355, 0.151783, 0.283604, 0.625938", \
                  "0.062047, 0.066341, 0.075412, 0.097362, 0.151783, 0.283606, 0.625934", \
                  "0.062048, 0.066339, 0.075415, 0.097356, 0.151788, 0.283605, 0.625938", \
                  "0.062046, 0.066338, 0.075415, 0.097362, 0.151791, 0.283602, 0.625937") ;
        }
      }
    }
  }

}
