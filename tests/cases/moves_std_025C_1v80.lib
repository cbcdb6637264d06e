/* idle-leakage-lib test case: one cell with one timing group of four 3 x 3 tables, written for
   tests/test_table_moves.py; the values (ns) are made up and all differ */
library (std_025C_1v80) {
  time_unit : "1ns";
  cell (ill_std__inv_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.005, 0.05, 0.5");
          index_2 ("0.001, 0.002, 0.004");
          values ( "0.011, 0.21, 0.31", \
                   "0.22, 0.32, 0.42", \
                   "0.33, 0.43, 0.53");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.005, 0.05, 0.5");
          index_2 ("0.001, 0.002, 0.004");
          values ( "0.011, 0.021, 0.031", \
                   "0.021, 0.031, 0.041", \
                   "0.031, 0.041, 0.051");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.005, 0.05, 0.5");
          index_2 ("0.001, 0.002, 0.004");
          values ( "0.012, 0.022, 0.032", \
                   "0.022, 0.032, 0.042", \
                   "0.032, 0.042, 0.052");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.005, 0.05, 0.5");
          index_2 ("0.001, 0.002, 0.004");
          values ( "0.013, 0.023, 0.033", \
                   "0.023, 0.033, 0.043", \
                   "0.033, 0.043, 0.053");
        }
      }
    }
  }
}
