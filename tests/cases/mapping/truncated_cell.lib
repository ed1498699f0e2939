/* ---------------------------------------------------------------------------
   truncated_cell.lib   a cell group cut off inside its output pin
   --------------------------------------------------------------------------- */
/* A test input of this project, not a kit file. The cell nokit_nand2 is made up. */
library (truncated_cell) {
  delay_model          : table_lookup ;
  time_unit            : "1ns" ;
  voltage_unit         : "1V" ;
  capacitive_load_unit (1, pf) ;

  cell (nokit_nand2) {
    area : 4.0 ;
    pin (A) {
      direction   : input ;
      capacitance : 0.002 ;
    }
    pin (B) {
      direction   : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
