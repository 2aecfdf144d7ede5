/* Hand-written library with CCS vectors and receiver tables for the reader tests; the currents are triangles */
library (ccs_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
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
  operating_conditions (nominal) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);
  define_group (receiver_capacitance3_rise, receiver_capacitance);
  define_group (receiver_capacitance3_fall, receiver_capacitance);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (receiver_template_3) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  output_current_template (ccs_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell (inv) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.0039;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_template_3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.003, 0.0032, 0.0034");
        }
        receiver_capacitance1_fall (receiver_template_3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.003, 0.0032, 0.0034");
        }
        receiver_capacitance2_rise (receiver_template_3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.005, 0.0055, 0.006");
        }
        receiver_capacitance2_fall (receiver_template_3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.005, 0.0055, 0.006");
        }
        receiver_capacitance3_rise (receiver_template_3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.0045, 0.003, 0.0028");
        }
        receiver_capacitance3_fall (receiver_template_3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.0045, 0.003, 0.0028");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.05, 0.15", "0.09, 0.2");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.16", "0.08, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.04, 0.12", "0.08, 0.17");
        }
        fall_transition (delay_2x2) {
          values ("0.03, 0.12", "0.07, 0.16");
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 0.08333;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.07333, 0.12333, 0.27333");
            values ("1, 120, 1");
          }
          vector (ccs_template) {
            reference_time : 0.08333;
            index_1 ("0.1");
            index_2 ("0.05");
            index_3 ("0.07333, 0.18514, 0.52055");
            values ("1, 268.33, 1");
          }
          vector (ccs_template) {
            reference_time : 0.33333;
            index_1 ("0.4");
            index_2 ("0.01");
            index_3 ("0.32333, 0.37333, 0.52333");
            values ("1, 120, 1");
          }
          vector (ccs_template) {
            reference_time : 0.33333;
            index_1 ("0.4");
            index_2 ("0.05");
            index_3 ("0.32333, 0.43514, 0.77055");
            values ("1, 268.33, 1");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 0.08333;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.07333, 0.12333, 0.27333");
            values ("-1, -120, -1");
          }
          vector (ccs_template) {
            reference_time : 0.08333;
            index_1 ("0.1");
            index_2 ("0.05");
            index_3 ("0.07333, 0.18514, 0.52055");
            values ("-1, -268.33, -1");
          }
          vector (ccs_template) {
            reference_time : 0.33333;
            index_1 ("0.4");
            index_2 ("0.01");
            index_3 ("0.32333, 0.37333, 0.52333");
            values ("-1, -120, -1");
          }
          vector (ccs_template) {
            reference_time : 0.33333;
            index_1 ("0.4");
            index_2 ("0.05");
            index_3 ("0.32333, 0.43514, 0.77055");
            values ("-1, -268.33, -1");
          }
        }
      }
    }
  }
}
