/* A buffer and a latch: the writer refuses the latch and so writes neither. */
library (alder_test) {
  cell (alder_test_buf) {
    pin (Y) {
      direction : output;
      function : "A";
    }
    pin (A) {
      direction : input;
    }
  }
  cell (alder_test_latch) {
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (G) {
      direction : input;
    }
  }
}
