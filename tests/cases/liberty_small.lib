/* Reader case: one inverter, with comments, continuations and both attribute forms */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  comment : "a /* in a string */ is text";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (small_inv) {
    area : 4.8384;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () { /* no name */
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, \
                    0.02, 0.03");
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
      }
    }
    pin (A) { direction : input; capacitance : 0.003; }
  }
}
