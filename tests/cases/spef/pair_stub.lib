/* ---------------------------------------------------------------------------
   pair_stub.lib     gray-box pins of the read-back pair, no arcs
   --------------------------------------------------------------------------- */
library (pair_stub) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  cell (pair) {
    pin (A) {
      direction : input;
      capacitance : 0;
    }
    pin (Y) {
      direction : output;
    }
  }
}
