/* ---------------------------------------------------------------------------
   two_outputs.lib     a two-state and a three-state output with limits
   --------------------------------------------------------------------------- */
/* Written by hand for Degray's playback tests. Every number is made up, and no kit or
   characterisation tool produced any of them. Times are in ps and loads in fF. X has its own
   max_transition, while Z takes the header's default_max_transition. */
library (nokit_limits) {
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

  lu_table_template ("grid_2x2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10, 300") ;
    index_2 ("3, 40") ;
  }

  cell ("nokit_limits") {
    area : 12 ;
    pin ("A") {
      direction   : input ;
      capacitance : 1.5 ;
    }
    pin ("B") {
      direction   : input ;
      capacitance : 1.5 ;
    }
    pin ("OE_B") {
      direction   : input ;
      capacitance : 2.5 ;
    }
    pin ("X") {
      direction       : output ;
      function        : "(A&B)" ;
      max_capacitance : 50 ;
      max_transition  : 1200 ;
      timing () {
        related_pin  : "A B" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("grid_2x2") {
          values ("20, 200", "60, 260") ;
        }
        cell_fall ("grid_2x2") {
          values ("18, 180", "55, 240") ;
        }
        rise_transition ("grid_2x2") {
          values ("10, 900", "40, 950") ;
        }
        fall_transition ("grid_2x2") {
          values ("8, 700", "35, 760") ;
        }
      }
    }
    pin ("Z") {
      direction       : output ;
      capacitance     : 2.0 ;
      max_capacitance : 40 ;
      function        : "(A)" ;
      three_state     : "(OE_B)" ;
      timing () {
        related_pin  : "A" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("grid_2x2") {
          values ("25, 250", "70, 300") ;
        }
        cell_fall ("grid_2x2") {
          values ("22, 220", "65, 280") ;
        }
        rise_transition ("grid_2x2") {
          values ("12, 1100", "45, 1150") ;
        }
        fall_transition ("grid_2x2") {
          values ("10, 900", "40, 960") ;
        }
      }
      timing () {
        related_pin  : "OE_B" ;
        timing_sense : negative_unate ;
        timing_type  : three_state_enable ;
        cell_rise ("grid_2x2") {
          values ("40, 270", "85, 320") ;
        }
        cell_fall ("grid_2x2") {
          values ("38, 240", "80, 300") ;
        }
        rise_transition ("grid_2x2") {
          values ("12, 1100", "45, 1150") ;
        }
        fall_transition ("grid_2x2") {
          values ("10, 900", "40, 960") ;
        }
      }
    }
  }
}
