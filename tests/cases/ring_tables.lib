/* Hand-written test input for wunoise/tcl/ring_period.tcl: delays linear in the input slew
   and independent of the load, constant output slews, so a ring's period and its loop-
   consistent slews can be worked out by hand (tests/test_ring.py). sg13g2_dlhq_1 is a latch
   here as in our Liberty, so its D->Q arc is OpenSTA's "Latch D to Q". */
library (ring_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  cell (sg13g2_dlhq_1) {
    latch ("IQ", "IQN") {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (t2x2) { values ("0.205, 0.205", "0.255, 0.255"); }
        cell_fall (t2x2) { values ("0.185, 0.185", "0.235, 0.235"); }
        rise_transition (t2x2) { values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (t2x2) { values ("0.02, 0.02", "0.02, 0.02"); }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (t2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
        cell_fall (t2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition (t2x2) { values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (t2x2) { values ("0.02, 0.02", "0.02, 0.02"); }
      }
    }
  }
  cell (sg13g2_inv_1) {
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
        cell_fall (t2x2) { values ("0.021, 0.021", "0.031, 0.031"); }
        cell_rise (t2x2) { values ("0.031, 0.031", "0.041, 0.041"); }
        fall_transition (t2x2) { values ("0.04, 0.04", "0.04, 0.04"); }
        rise_transition (t2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
}
