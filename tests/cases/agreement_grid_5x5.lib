/* Agreement case: 5 by 5 delays over the same range and constraints to 2.5074 ns */
library (tc_agreement_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3, 0.9, 1.7, 2.5074");
    index_2 ("0.001, 0.05, 0.1, 0.2, 0.3");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (tc_schdfrbp_1) {
    area : 112.493;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0029;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.20744, 1.20296");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0098;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.254278, -0.069266", \
            "1.15025, 0.826702" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.25838, 0.39558, 0.53558, 0.81558, 1.09558", \
            "0.3428, 0.48, 0.62, 0.9, 1.18", \
            "0.5228, 0.66, 0.8, 1.08, 1.36", \
            "0.7628, 0.9, 1.04, 1.32, 1.6", \
            "1.00502, 1.14222, 1.28222, 1.56222, 1.84222" \
          );
        }
      }
    }
  }
}
