/* Internal energy of ug_inv_1 at the fast corner for the energy bench's tests, every entry different */
library (energy_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  cell (ug_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.00492292, 0.0051367", "0.033239, 0.0135843");
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("-0.00107961, -0.0004147", "0.0268338, 0.00651001");
        }
      }
    }
  }
}
