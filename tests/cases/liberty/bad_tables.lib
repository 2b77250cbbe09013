/* Three inverters whose cell_rise tables the writer must refuse. */
library (alder_test) {
  cell (alder_test_missing_row) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (alder_test_short_row) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (alder_test_single_load) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x1) {
          index_1 ("0.01, 0.05");
          index_2 ("0.01");
          values ("0.010", "0.030");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
