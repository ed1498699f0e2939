/* ---------------------------------------------------------------------------
   inv_1_doubled.lib     inv_1 output Y with twice its max_capacitance
   --------------------------------------------------------------------------- */
/* Written by hand for Degray's playback tests, in the form that degray cells writes. The
   tables hold the corners of the tables that degray cells wrote for inv_1 in
   runs/cells/degray_cells.lib. Its max_capacitance there is 0.1415459 pF, and Y here carries
   twice that, so that the slew at the limit lies far above max_transition. */
library ("inv_1_doubled") {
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

  lu_table_template ("corners_2x2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.005000, 1.500000") ;
    index_2 ("0.0005000, 0.1415459") ;
  }

  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.753600 ;
    pin ("A") {
      direction          : input ;
      capacitance        : 0.0022803 ;
    }
    pin ("Y") {
      direction          : output ;
      function           : "!A" ;
      max_capacitance    : 0.2830918 ;
      max_transition     : 1.500000 ;
      timing () {
        related_pin  : "A" ;
        timing_sense : negative_unate ;
        timing_type  : combinational ;
        cell_rise ("corners_2x2") {
          values ("0.023336, 1.063265", \
                  "0.293584, 1.762422") ;
        }
        cell_fall ("corners_2x2") {
          values ("0.012044, 0.465447", \
                  "-0.022391, 1.021987") ;
        }
        rise_transition ("corners_2x2") {
          values ("0.020195, 1.499571", \
                  "0.167675, 1.511907") ;
        }
        fall_transition ("corners_2x2") {
          values ("0.008079, 0.603938", \
                  "0.142297, 0.777181") ;
        }
      }
    }
  }
}
