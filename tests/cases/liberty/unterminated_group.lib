/* ---------------------------------------------------------------------------
   unterminated_group.lib operating_conditions lacks its closing brace
   --------------------------------------------------------------------------- */
library (unterminated_group) {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  operating_conditions (typical) {
    voltage : 1.8 ;
    temperature : 25 ;
  nom_voltage : 1.8 ;
}
