library (kit_word) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_nor4_1) {
    area : 9;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (C) {
      direction : input;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B|C|D)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell (sg13g2_nand4_1) {
    area : 9;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (C) {
      direction : input;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C&D)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.04"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.03"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
}
