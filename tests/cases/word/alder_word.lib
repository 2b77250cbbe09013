library (alder_word) {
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
  cell (alder_gcdec_1) {
    area : 10;
    pin (SIN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GC) {
      direction : input;
      capacitance : 0.004;
    }
    pin (S0) {
      direction : output;
      function : "!(SIN|GC)";
      timing () {
        related_pin : "SIN";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.08"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "GC";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.10"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.09"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
    pin (S0B) {
      direction : output;
      function : "SIN|GC";
      timing () {
        related_pin : "SIN";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.2"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "GC";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.2"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
    pin (S1) {
      direction : output;
      function : "SIN&!GC";
      timing () {
        related_pin : "SIN";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.14"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.15"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "GC";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.12"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.105"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
    pin (S1B) {
      direction : output;
      function : "!SIN|GC";
      timing () {
        related_pin : "SIN";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.2"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "GC";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.2"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
    pin (GCB) {
      direction : output;
      function : "!GC";
      timing () {
        related_pin : "GC";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell (alder_slice2f0_1) {
    area : 20;
    pin (S0) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (S0B) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (S1B) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (GC) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (OP0) {
      direction : input;
      capacitance : 0.006;
    }
    pin (OP1) {
      direction : input;
      capacitance : 0.006;
    }
    pin (OUT) {
      direction : output;
      function : "!GC&((S0&OP0)|(S1&OP1))";
      timing () {
        related_pin : "OP0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.15"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.13"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "OP1";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.15"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.13"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "S0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.21"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.19"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "S1";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.2"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.18"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "GC";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.25"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell (alder_slice2f1_1) {
    area : 20;
    pin (S0) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (S0B) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (S1B) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (GCB) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (OP0) {
      direction : input;
      capacitance : 0.006;
    }
    pin (OP1) {
      direction : input;
      capacitance : 0.006;
    }
    pin (OUT) {
      direction : output;
      function : "!GCB|(S0&OP0)|(S1&OP1)";
      timing () {
        related_pin : "OP0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.15"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.13"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "OP1";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.15"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.13"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "S0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.22"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "S1";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.21"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.19"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "GCB";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.16"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.27"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
}
