/* ---------------------------------------------------------------------- */
/* leakage.lib  Kit NAND2 leakage states in the kit's when forms          */
/* ---------------------------------------------------------------------- */
library (leakage) {
  delay_model : table_lookup;
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    leakage_power () {
      value : 49.0589;
      when : "!A&!B";
    }
    leakage_power () {
      value : 67.7793;
      when : "!A&B";
    }
    leakage_power () {
      value : 43.355;
      when : "A*!B";
    }
    leakage_power () {
      value : 164.789;
      when : "A*B&!Y";
    }
  }
}
