/* two-by-three tables whose values are easy to interpolate by hand */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03, 0.07");
  }
  cell (inv) {
    pin (A) { direction : input; capacitance : 0.005; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03, 0.07");
          values ("0.10, 0.20, 0.40", \
                  "0.14, 0.26, 0.50");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03, 0.07");
          values ("0.08, 0.16, 0.32", \
                  "0.12, 0.22, 0.42");
        }
      }
    }
  }
}
