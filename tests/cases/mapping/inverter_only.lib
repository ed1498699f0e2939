/* ---------------------------------------------------------------------------
   inverter_only.lib   a library of one made-up inverter
   --------------------------------------------------------------------------- */
/* A test input of this project, not a kit file. The cell nokit_inv and all its numbers are
   made up. abc needs at least three cell classes, so it cannot map any design with it. */
library (inverter_only) {
  delay_model          : table_lookup ;
  time_unit            : "1ns" ;
  voltage_unit         : "1V" ;
  current_unit         : "1mA" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage          : 1.8 ;

  cell (nokit_inv) {
    area : 3.0 ;
    pin (A) {
      direction   : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function  : "!A" ;
    }
  }
}
