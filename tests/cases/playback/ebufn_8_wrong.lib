/* ---------------------------------------------------------------------------
   ebufn_8_wrong.lib     ebufn_8 output Z with every table value 1 ns
   --------------------------------------------------------------------------- */
/* Written by hand for Degray's playback tests, in the form that degray cells writes. The
   tables are deliberately wrong: every delay and transition is 1 ns, far above the cell's own,
   so that each played-back point must miss. The capacitance of Z is a made-up round value
   near the cell's off-state capacitance. Its max_capacitance is the one that degray cells
   wrote for ebufn_8, so that the row of that limit alone lies within. */
library ("ebufn_8_wrong") {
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

  lu_table_template ("grid_3x3") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.010000, 0.100000, 0.500000") ;
    index_2 ("0.0120000, 0.0200000, 0.0500000") ;
  }

  cell ("sky130_fd_sc_hd__ebufn_8") {
    area : 26.275200 ;
    pin ("A") {
      direction          : input ;
      capacitance        : 0.0020000 ;
    }
    pin ("TE_B") {
      direction          : input ;
      capacitance        : 0.0040000 ;
    }
    pin ("Z") {
      direction          : output ;
      capacitance        : 0.0097000 ;
      function           : "(A)" ;
      three_state        : "(TE_B)" ;
      max_capacitance    : 0.5622346 ;
      timing () {
        related_pin  : "A" ;
        timing_sense : positive_unate ;
        timing_type  : combinational ;
        cell_rise ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        cell_fall ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        rise_transition ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        fall_transition ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
      }
      timing () {
        related_pin  : "TE_B" ;
        timing_sense : negative_unate ;
        timing_type  : three_state_enable ;
        cell_rise ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        cell_fall ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        rise_transition ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        fall_transition ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
      }
      timing () {
        related_pin  : "TE_B" ;
        timing_sense : positive_unate ;
        timing_type  : three_state_disable ;
        cell_rise ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        cell_fall ("grid_3x3") {
          values ("1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0", \
                  "1.0, 1.0, 1.0") ;
        }
        rise_transition ("scalar") {
          values ("0.000000") ;
        }
        fall_transition ("scalar") {
          values ("0.000000") ;
        }
      }
    }
  }
}
