/* Agreement case: tc_schinv_1 and tc_schdfrbp_1 with 3 by 3 delay tables and made-up numbers */
library (tc_agreement_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 2.5074");
    index_2 ("0.001, 0.039, 0.3");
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
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 2.5074");
    index_2 ("0.001, 0.039, 0.3");
  }
  cell (tc_schinv_1) {
    area : 29.0304;
    cell_leakage_power : 250;
    leakage_power () {
      value : 230;
      when : "!A";
    }
    leakage_power () {
      value : 270;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0040;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0039;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0200, 0.2172, 0.9365", \
            "0.1870, 0.2936, 1.0117", \
            "0.9448, 1.0522, 1.0000" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0156, 0.1658, 1.2086", \
            "0.0162, 0.1659, 1.2087", \
            "0.0183, 0.1660, 1.2088" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0900, 0.1766, 0.7486", \
            "0.1663, 0.2528, 0.8249", \
            "0.8659, 0.9536, 1.5255" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0137, 0.1247, 0.8990", \
            "0.0138, 0.1248, 0.8991", \
            "0.0159, 0.1249, 0.8992" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
            "0.0232, 0.0237, 0.0239", \
            "0.0247, 0.0250, 0.0251", \
            "0.0606, 0.0610, 0.0613" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.0091, 0.0095, 0.0096", \
            "0.0108, 0.0112, 0.0113", \
            "0.0489, 0.0493, 0.0494" \
          );
        }
      }
    }
  }
  cell (tc_schdfrbp_1) {
    area : 112.493;
    cell_leakage_power : 628;
    leakage_power () {
      value : 610;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 646;
      when : "CLK&D&RESET_B&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0029;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.1969, 0.7209");
        }
        fall_constraint (width_2) {
          values ("0.2059, 0.4476");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0098;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.2500, 0.0888", \
            "0.7051, 0.5357" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.2549, 0.2346", \
            "0.7374, 0.7141" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.0347, 0.0064", \
            "-0.4817, -0.4405" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.0808, 0.1723", \
            "-0.5637, -0.3068" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0070;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.1967, 0.0293", \
            "0.5539, 0.3610" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.1356, 0.7933");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.2546, 0.3533, 1.0710", \
            "0.3201, 0.4188, 1.1364", \
            "0.6907, 0.7889, 1.5064" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.2214, 0.3053, 0.8769", \
            "0.2870, 0.3709, 0.9425", \
            "0.6230, 0.7068, 1.2784" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "0.2663, 0.3501, 0.9219", \
            "0.3332, 0.4170, 0.9888", \
            "0.7645, 0.8482, 1.4204" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
            "0.0273, 0.0277, 0.0289", \
            "0.0269, 0.0273, 0.0285", \
            "0.0325, 0.0327, 0.0342" \
          );
        }
      }
    }
  }
}
