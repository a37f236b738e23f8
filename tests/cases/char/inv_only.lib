/*
 * inv_only.lib    Liberty with one cell and 3 by 3 tables, for specify tests
 */
library (usted_tt_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (usted_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.021, 0.031", "0.041, 0.0567, 0.061", "0.071, 0.081, 0.091");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.012, 0.022, 0.032", "0.042, 0.0432, 0.062", "0.072, 0.082, 0.092");
        }
      }
    }
  }
}
