/* Y = !(A*B). A has a when group and a default group: the first has the larger
   rise, the second the larger fall. */
library (alder_test) {
  cell (alder_test_nand2) {
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.090");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.070");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.060");
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
}
