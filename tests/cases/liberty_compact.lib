/* Liberty case in the compact layout of the draft: tc_schinv_1 and tc_schdfrbp_1 with 3 by 3 tables and made-up numbers */
library (tc_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (tc_schinv_1) {
    area : 29.0304;
    cell_leakage_power : 100;
    leakage_power () { value : 90; when : "A"; }
    leakage_power () { value : 110; when : "!A"; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.101, 0.102", "0.11, 0.111, 0.112", "0.12, 0.121, 0.122");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.051, 0.052", "0.06, 0.061, 0.062", "0.07, 0.071, 0.072");
        }
        cell_fall (delay_3x3) {
          values ("0.2, 0.201, 0.202", "0.21, 0.211, 0.212", "0.22, 0.221, 0.222");
        }
        fall_transition (delay_3x3) {
          values ("0.06, 0.061, 0.062", "0.07, 0.071, 0.072", "0.08, 0.081, 0.082");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.01, 0.011, 0.012", "0.02, 0.021, 0.022", "0.03, 0.031, 0.032");
        }
        fall_power (power_3x3) {
          values ("0.02, 0.021, 0.022", "0.03, 0.031, 0.032", "0.04, 0.041, 0.042");
        }
      }
    }
  }
  cell (tc_schdfrbp_1) {
    area : 112.4928;
    cell_leakage_power : 500;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.004; }
    pin (CLK) { direction : input; capacitance : 0.005; clock : true; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.3, 0.301, 0.302", "0.31, 0.311, 0.312", "0.32, 0.321, 0.322");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.051, 0.052", "0.06, 0.061, 0.062", "0.07, 0.071, 0.072");
        }
        cell_fall (delay_3x3) {
          values ("0.4, 0.401, 0.402", "0.41, 0.411, 0.412", "0.42, 0.421, 0.422");
        }
        fall_transition (delay_3x3) {
          values ("0.06, 0.061, 0.062", "0.07, 0.071, 0.072", "0.08, 0.081, 0.082");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.5, 0.501, 0.502", "0.51, 0.511, 0.512", "0.52, 0.521, 0.522");
        }
        fall_transition (delay_3x3) {
          values ("0.06, 0.061, 0.062", "0.07, 0.071, 0.072", "0.08, 0.081, 0.082");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.6, 0.601, 0.602", "0.61, 0.611, 0.612", "0.62, 0.621, 0.622");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.051, 0.052", "0.06, 0.061, 0.062", "0.07, 0.071, 0.072");
        }
        cell_fall (delay_3x3) {
          values ("0.7, 0.701, 0.702", "0.71, 0.711, 0.712", "0.72, 0.721, 0.722");
        }
        fall_transition (delay_3x3) {
          values ("0.06, 0.061, 0.062", "0.07, 0.071, 0.072", "0.08, 0.081, 0.082");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ("0.8, 0.801, 0.802", "0.81, 0.811, 0.812", "0.82, 0.821, 0.822");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.051, 0.052", "0.06, 0.061, 0.062", "0.07, 0.071, 0.072");
        }
      }
    }
  }
}
