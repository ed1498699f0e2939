/* ---------------------------------------------------------------------------
   header_units.lib   header in picoseconds and femtofarads, in kit forms
   --------------------------------------------------------------------------- */
/* The forms of the kit's files: comments, defines, continuations and lost semicolons. */
library (units_ps_ff) {
  define (sim_opt, timing, string) ;
  technology ("cmos") ;
  delay_model : table_lookup
  time_unit : "10ps" ;
  voltage_unit : "1mV" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1ohm" ;   // bare unit, no prefix
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 40 ;
  input_threshold_pct_fall : 60 ;
  output_threshold_pct_rise : 45
  output_threshold_pct_fall : 55 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_lower_threshold_pct_fall : 30 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_upper_threshold_pct_fall : 70 ;
  slew_derate_from_library : 0.5 ;
  default_max_transition : 150 ;
  nom_process : 1 ;
  nom_temperature : -40.0 ;
  nom_voltage : 1600 ;
  operating_conditions (corner_a) {
    voltage : 1600 ;
    temperature : -40 ;
  }
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("3, \
4") ;
  }

  cell (and_or) {
    area : 4.5 ;
    pg_pin (VPWR) { pg_type : primary_power ; }
    pin (A, B) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "((A & B))" ;
    }
    pin (Z) {
      direction : output
      function : "(A) | (B)"
      three_state : "(A')"
    }
  }
  cell ("with_bus") {
    bus (D) { bus_type : word ; }
  }
}
