library (alder_test) {
  cell (alder_test_inv) {
    pin (Y) {
      direction : output;
      function : "!A";
    }
    pin (A) {
      direction : input;
    }
  }
}
}
