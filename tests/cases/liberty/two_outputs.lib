/* S = A xor B, CO = A and B. Pins are out of the usual order, outputs among the inputs,
   and each table has its own entry at (1, 1), so a swapped port, output or axis shows in
   the model. */
library (alder_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (alder_test_ha) {
    area : 10.8864;
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (S) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0071, 0.0355, 0.0639, 0.0923", \
            "0.0142, 0.071, 0.1278, 0.1846", \
            "0.0213, 0.1065, 0.1917, 0.2769" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0052, 0.026, 0.0468, 0.0676", \
            "0.0104, 0.052, 0.0936, 0.1352", \
            "0.0156, 0.078, 0.1404, 0.2028" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0083, 0.0415, 0.0747, 0.1079", \
            "0.0166, 0.083, 0.1494, 0.2158", \
            "0.0249, 0.1245, 0.2241, 0.3237" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0064, 0.032, 0.0576, 0.0832", \
            "0.0128, 0.064, 0.1152, 0.1664", \
            "0.0192, 0.096, 0.1728, 0.2496" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (CO) {
      direction : output;
      function : "A * B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0045, 0.0225, 0.0405, 0.0585", \
            "0.009, 0.045, 0.081, 0.117", \
            "0.0135, 0.0675, 0.1215, 0.1755" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0036, 0.018, 0.0324, 0.0468", \
            "0.0072, 0.036, 0.0648, 0.0936", \
            "0.0108, 0.054, 0.0972, 0.1404" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0047, 0.0235, 0.0423, 0.0611", \
            "0.0094, 0.047, 0.0846, 0.1222", \
            "0.0141, 0.0705, 0.1269, 0.1833" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.05, 0.1");
          values ( \
            "0.0038, 0.019, 0.0342, 0.0494", \
            "0.0076, 0.038, 0.0684, 0.0988", \
            "0.0114, 0.057, 0.1026, 0.1482" \
          );
        }
      }
    }
  }
}
