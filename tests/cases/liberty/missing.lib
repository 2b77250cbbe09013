/* Inverters each missing, doubling or garbling one thing that the writer reads. */
library (alder_test) {
  cell (alder_test_no_direction) {
    pin (Y) {
      function : "!A";
    }
    pin (A) {
      direction : input;
    }
  }
  cell (alder_test_no_function) {
    pin (Y) {
      direction : output;
    }
    pin (A) {
      direction : input;
    }
  }
  cell (alder_test_direction_twice) {
    pin (Y) {
      direction : output;
      direction : input;
      function : "!A";
    }
    pin (A) {
      direction : input;
    }
  }
  cell (alder_test_no_related_pin) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        timing_sense : negative_unate;
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (alder_test_no_cell_fall) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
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
  cell (alder_test_no_values) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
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
  cell (alder_test_word_in_values) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.04O");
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
  cell (alder_test_bad_function) {
    pin (Y) {
      direction : output;
      function : "!A ~ B";
    }
    pin (A) {
      direction : input;
    }
  }
}
