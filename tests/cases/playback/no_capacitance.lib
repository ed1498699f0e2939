/* ---------------------------------------------------------------------------
   no_capacitance.lib     three-state output without its capacitance
   --------------------------------------------------------------------------- */
/* Written by hand for Degray's playback tests. Every number is made up, and no kit or
   characterisation tool produced any of them. Output Z lacks its capacitance, which the
   playback needs as the offset of its load index. */
library (nokit_playback) {
  technology ("cmos") ;
  delay_model : table_lookup ;

  time_unit               : "1ps" ;
  voltage_unit            : "1V" ;
  current_unit            : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit      : "1nW" ;
  capacitive_load_unit (1, ff) ;

  input_threshold_pct_rise      : 50 ;
  input_threshold_pct_fall      : 50 ;
  output_threshold_pct_rise     : 50 ;
  output_threshold_pct_fall     : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library      : 1.0 ;
  default_max_transition        : 1500 ;

  nom_process     : 1 ;
  nom_voltage     : 1.8 ;
  nom_temperature : 25 ;
  operating_conditions ("tt_025C_1v80") {
    process     : 1 ;
    voltage     : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : "tt_025C_1v80" ;

  lu_table_template ("grid_4x3") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10, 40, 100, 300") ;
    index_2 ("3, 6, 12") ;
  }

  cell ("nokit_ebuf") {
    area : 10 ;
    pin ("A") {
      direction   : input ;
      capacitance : 1.5 ;
    }
    pin ("TE_B") {
      direction   : input ;
      capacitance : 2.5 ;
    }
    pin ("Z") {
      direction   : output ;
      function    : "(A)" ;
      three_state : "(TE_B)" ;
      timing () {
        related_pin  : "A" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("grid_4x3") {
          values ("11, 21, 31", \
                  "22, 32, 42", \
                  "33, 50, 70", \
                  "44, 90, 130") ;
        }
        cell_fall ("grid_4x3") {
          values ("12, 22, 32", \
                  "23, 33, 43", \
                  "34, 51, 71", \
                  "45, 91, 131") ;
        }
        rise_transition ("grid_4x3") {
          values ("5, 9, 17", \
                  "6, 10, 18", \
                  "8, 12, 20", \
                  "15, 19, 27") ;
        }
        fall_transition ("grid_4x3") {
          values ("4, 8, 16", \
                  "5, 9, 17", \
                  "7, 11, 19", \
                  "14, 18, 26") ;
        }
      }
    }
  }
}
