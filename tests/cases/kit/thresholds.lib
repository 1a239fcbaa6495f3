/* ---------------------------------------------------------------------- */
/* thresholds.lib  Kit inverter arc under unequal slew thresholds         */
/* ---------------------------------------------------------------------- */
library (thresholds) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3");
    index_2 ("0.01, 0.1");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.05", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.4, 0.4", "0.4, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("1.05, 1.05", "1.3, 1.3");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
