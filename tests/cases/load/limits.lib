/* ---------------------------------------------------------------------- */
/* limits.lib  Rail inverter with stated pin limits                       */
/* ---------------------------------------------------------------------- */
library (limits) {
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
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.9");
    index_2 ("0.01, 0.1");
  }
  cell (dais_inv_1) {
    area : 108.864;
    pin (AL) {
      direction : "input";
      capacitance : 0.002;
      max_transition : 0.5;
    }
    pin (AH) {
      direction : "input";
      capacitance : 0.002;
      max_transition : 0.6;
    }
    pin (YL) {
      direction : "output";
      function : "!(AL)";
      max_capacitance : 0.05;
    }
    pin (YH) {
      direction : "output";
      function : "!(AH)";
      max_capacitance : 0.04;
    }
    pin (Y) {
      direction : "output";
      function : "!(AL)";
      max_capacitance : 0.07;
      timing () {
        related_pin : "AL";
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
  }
}
