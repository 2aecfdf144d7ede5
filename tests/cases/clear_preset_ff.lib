/* Hand-written test cases: a flip-flop whose clear and preset may act together */
library (clear_preset) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.9");
    index_2 ("0.01, 0.2");
  }
  cell (ff_clear_preset) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.15", "0.1, 0.2");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.15", "0.1, 0.2");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (R_N) {
      direction : input;
    }
    pin (S_N) {
      direction : input;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!R_N";
      preset : "!S_N";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
    }
  }
}
