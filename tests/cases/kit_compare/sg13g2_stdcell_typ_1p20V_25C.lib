/* Stand-in for the kit's typical Liberty, in ps, fF and nW: sg13g2_dfrbp_1 with 3 by 3 tables and made-up numbers */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 174");
    index_2 ("1, 23.4, 39");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 174");
    index_2 ("1, 23.4, 39");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 0.8;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 4;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 4;
    }
    pin (CLK) {
      direction : input;
      capacitance : 2.5;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "400, 401, 402", \
            "410, 411, 412", \
            "420, 421, 422" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "50, 51, 52", \
            "60, 61, 62", \
            "70, 71, 72" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "250, 251, 252", \
            "260, 261, 262", \
            "270, 271, 272" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "60, 61, 62", \
            "70, 71, 72", \
            "80, 81, 82" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "300, 301, 302", \
            "310, 311, 312", \
            "320, 321, 322" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "60, 61, 62", \
            "70, 71, 72", \
            "80, 81, 82" \
          );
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
          values ( \
            "350, 351, 352", \
            "360, 361, 362", \
            "370, 371, 372" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "50, 51, 52", \
            "60, 61, 62", \
            "70, 71, 72" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "300, 301, 302", \
            "310, 311, 312", \
            "320, 321, 322" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "60, 61, 62", \
            "70, 71, 72", \
            "80, 81, 82" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "300, 301, 302", \
            "310, 311, 312", \
            "320, 321, 322" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "50, 51, 52", \
            "60, 61, 62", \
            "70, 71, 72" \
          );
        }
      }
    }
  }
}
