/* Y = A and not B. Pins are out of the usual order and the tables are 3x4, with
   distinct entries at (1, 1), so a swapped port or axis shows in the model. */
library (alder_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (alder_test_andn2) {
    area : 7.2576;
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A * B'";  // postfix negation
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.011, 0.021, 0.061, 0.111", \
            "0.015, 0.042, 0.082, 0.132", \
            "0.030, 0.060, 0.100, 0.150" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.012, 0.022, 0.062, 0.112", \
            "0.016, 0.051, 0.083, 0.133", \
            "0.031, 0.061, 0.101, 0.151" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.013, 0.023, 0.063, 0.113", \
            "0.017, 0.063, 0.084, 0.134", \
            "0.032, 0.062, 0.102, 0.152" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.014, 0.024, 0.064, 0.114", \
            "0.018, 0.037, 0.085, 0.135", \
            "0.033, 0.063, 0.103, 0.153" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
