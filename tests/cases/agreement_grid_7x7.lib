/* Agreement case: the committed grids, 7 by 7 delays and constraints to 1.263 ns */
library (tc_agreement_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 1.263");
    index_2 ("0.0186, 1.263");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.263");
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
          values ("0.20744, 0.7052");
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
            "0.254278, 0.092506", \
            "0.702262, 0.54049" \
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
        cell_rise (delay_7x7) {
          values ( \
            "0.25838, 0.3211, 0.36478, 0.43702, 0.55798, 0.75958, 1.09558", \
            "0.28178, 0.3445, 0.38818, 0.46042, 0.58138, 0.78298, 1.11898", \
            "0.305, 0.36772, 0.4114, 0.48364, 0.6046, 0.8062, 1.1422", \
            "0.35162, 0.41434, 0.45802, 0.53026, 0.65122, 0.85282, 1.18882", \
            "0.44504, 0.50776, 0.55144, 0.62368, 0.74464, 0.94624, 1.28224", \
            "0.6317, 0.69442, 0.7381, 0.81034, 0.9313, 1.1329, 1.4689", \
            "1.00502, 1.06774, 1.11142, 1.18366, 1.30462, 1.50622, 1.84222" \
          );
        }
      }
    }
  }
}
