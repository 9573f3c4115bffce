/* tc_sg13g2_typ_1p20V_25C: thresh-capture cells at tt, 1.2 V, 25 C.
   Written by thresh.characterize from ngspice runs on the netlists that signoff extract
   writes, with the kit's models (cornerMOSlv.lib, section mos_tt).
   Delays are taken at 50 % of VDD and slews from 20 to 80 %, with straight input
   ramps whose 20 to 80 % time is the index value and a time step of at most 10 ps.
   The tables hold 5 x 5 of the kit's 7 x 7 index points over the same range.
   Interpolated between them, the delays and slews of the 7 x 7 library of this
   method were off by 18.3 ps (4.1 %) at worst against the 7 x 7 tables, and 21.7 ps
   at most.
   Internal power is the energy drawn from VDD over the event, less the static
   power of the operating points and the charge put on the output loads. A clear
   or preset arc is timed in the side state named by its when, the first within
   0.5 ps of the slowest at slew 0.174 ns and load 0.039 pF.
   Setup, hold, recovery, removal and pulse widths are the least values at which the
   cell stores the right value with every output at half swing within 1% of its
   undisturbed delay and no output moving back or off its rail by more than 10% of
   VDD, at a load of 0.001 pF. Each search takes at most 6 transients and ends with
   a bracket at most 20 ps wide, whose passing end is given. Recovery and removal
   are the greatest over every state of the data pins that loads a 1. */
library (tc_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tc_sg13g2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tc_sg13g2_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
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
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
  }
  cell (tc_schinv_1) {
    area : 29.0304;
    cell_leakage_power : 249.77;
    leakage_power () {
      value : 231.494;
      when : "!A";
    }
    leakage_power () {
      value : 268.046;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0099745;
      rise_capacitance : 0.0100883;
      fall_capacitance : 0.00986072;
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
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.111182, 0.17491, 0.217988, 0.289072, 0.936413", \
            "0.146948, 0.21078, 0.253935, 0.324921, 0.972032", \
            "0.259394, 0.323663, 0.366918, 0.437741, 1.08429", \
            "0.592069, 0.656128, 0.69924, 0.770276, 1.41771", \
            "0.944911, 1.00923, 1.0523, 1.12336, 1.7708" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0156565, 0.103695, 0.165769, 0.268764, 1.20857", \
            "0.0156618, 0.103633, 0.165776, 0.268779, 1.20856", \
            "0.0161461, 0.103757, 0.165754, 0.268765, 1.20857", \
            "0.0174289, 0.103887, 0.165897, 0.268812, 1.20859", \
            "0.0184076, 0.104062, 0.165967, 0.26884, 1.20862" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0900895, 0.142281, 0.176612, 0.233232, 0.748581", \
            "0.12822, 0.180396, 0.214729, 0.27135, 0.78671", \
            "0.230968, 0.283354, 0.317734, 0.374335, 0.889724", \
            "0.536932, 0.589869, 0.624212, 0.680822, 1.19621", \
            "0.865937, 0.919281, 0.953616, 1.01023, 1.52558" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0137595, 0.0786972, 0.124695, 0.201114, 0.898955", \
            "0.0137731, 0.0786941, 0.124695, 0.201114, 0.898956", \
            "0.014212, 0.078743, 0.124672, 0.20109, 0.898962", \
            "0.0152258, 0.078988, 0.124821, 0.201149, 0.898979", \
            "0.0160423, 0.0791476, 0.124897, 0.20117, 0.898999" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0233085, 0.0235607, 0.0235953, 0.0236757, 0.0238753", \
            "0.0233222, 0.0236096, 0.0236627, 0.0237162, 0.0238454", \
            "0.0277845, 0.0281197, 0.0282094, 0.0282317, 0.0282639", \
            "0.0440025, 0.0442492, 0.0443052, 0.0443734, 0.0445868", \
            "0.0607707, 0.0610189, 0.0610751, 0.0611414, 0.061302" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.00913555, 0.00941356, 0.00942362, 0.00946907, 0.00957536", \
            "0.00945609, 0.00972844, 0.0097368, 0.00978257, 0.00989359", \
            "0.0138473, 0.0141184, 0.014129, 0.0141781, 0.0142983", \
            "0.0310786, 0.0313598, 0.0313827, 0.0314273, 0.0315372", \
            "0.0489198, 0.0492072, 0.049237, 0.0492809, 0.0493818" \
          );
        }
      }
    }
  }
  cell (tc_schdfrbp_1) {
    area : 112.493;
    cell_leakage_power : 628.083;
    leakage_power () {
      value : 567.9;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 585.807;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 676.851;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 575.326;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 669.332;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 706.048;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 555.134;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 578.202;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 690.061;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 562.561;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 656.121;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 713.654;
      when : "CLK&D&RESET_B&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00292198;
      rise_capacitance : 0.00292327;
      fall_capacitance : 0.0029207;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.201873, 1.00885");
        }
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.204902, 0.566113");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00997707;
      rise_capacitance : 0.0100947;
      fall_capacitance : 0.00985947;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.259407, 0.0271474", \
            "1.03662, 0.806887" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.259407, 0.287683", \
            "1.10244, 1.11728" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0317733, 0.0641467", \
            "-0.809324, -0.715593" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0801668, 0.318293", \
            "-0.913328, -0.517955" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00702416;
      rise_capacitance : 0.00701857;
      fall_capacitance : 0.00702975;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.198845, -0.0167946", \
            "0.783152, 0.477081" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.101124, 0.101276", \
            "-0.580834, -0.395924" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.141311, 1.05074");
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
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.254659, 0.310872, 0.353425, 0.424199, 1.07103", \
            "0.289034, 0.345251, 0.387787, 0.458561, 1.10541", \
            "0.369488, 0.425678, 0.468251, 0.539009, 1.18585", \
            "0.544888, 0.601079, 0.643549, 0.714314, 1.36116", \
            "0.690787, 0.746592, 0.789053, 0.859754, 1.50654" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0261118, 0.105197, 0.166997, 0.269679, 1.20899", \
            "0.0261215, 0.105191, 0.16701, 0.269692, 1.20899", \
            "0.0261109, 0.105103, 0.167003, 0.269707, 1.20899", \
            "0.0262134, 0.105217, 0.167018, 0.26969, 1.20898", \
            "0.0267516, 0.105281, 0.167014, 0.26972, 1.20896" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.221468, 0.271148, 0.305403, 0.361874, 0.876794", \
            "0.255991, 0.305671, 0.339883, 0.396389, 0.911357", \
            "0.335512, 0.385169, 0.419394, 0.47592, 0.990875", \
            "0.49898, 0.548589, 0.582816, 0.639343, 1.15434", \
            "0.623145, 0.672694, 0.706912, 0.763408, 1.2785" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0189937, 0.0802217, 0.125931, 0.202037, 0.899508", \
            "0.0190494, 0.0802402, 0.125916, 0.202031, 0.899507", \
            "0.0189879, 0.0802335, 0.1259, 0.202034, 0.899519", \
            "0.0190147, 0.0801648, 0.125872, 0.201988, 0.899517", \
            "0.0190689, 0.0802216, 0.125931, 0.201982, 0.899512" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.266275, 0.315823, 0.349982, 0.406489, 0.921665", \
            "0.299919, 0.349434, 0.383628, 0.44012, 0.955343", \
            "0.392153, 0.441706, 0.47587, 0.532358, 1.0476", \
            "0.601641, 0.651032, 0.685193, 0.741662, 1.25716", \
            "0.764419, 0.813728, 0.847853, 0.904354, 1.41981" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0184921, 0.0801233, 0.125688, 0.201901, 0.899511", \
            "0.0184823, 0.0801232, 0.125709, 0.201901, 0.899508", \
            "0.0184871, 0.0801142, 0.125754, 0.201901, 0.899512", \
            "0.0185693, 0.0799908, 0.125752, 0.201854, 0.899521", \
            "0.018729, 0.0801752, 0.125677, 0.201853, 0.899509" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0272781, 0.0275638, 0.0276962, 0.0278112, 0.0279779", \
            "0.0269576, 0.0272408, 0.0273708, 0.0274874, 0.0276439", \
            "0.0269992, 0.0272585, 0.02739, 0.0275088, 0.0276466", \
            "0.0289857, 0.0291621, 0.0292804, 0.0294064, 0.0295404", \
            "0.032545, 0.0325736, 0.0326831, 0.0327992, 0.0329463" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0272035, 0.0277015, 0.0278, 0.0279173, 0.0282322", \
            "0.026941, 0.027437, 0.0275377, 0.027655, 0.0279706", \
            "0.027145, 0.0276373, 0.0277363, 0.0278532, 0.0281926", \
            "0.0293516, 0.0298452, 0.0299387, 0.0300532, 0.0306833", \
            "0.0328581, 0.0333463, 0.0334443, 0.0335446, 0.0346466" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0341392, 0.0346877, 0.0348018, 0.034952, 0.0353928", \
            "0.0338755, 0.0344205, 0.0345341, 0.0346754, 0.0351148", \
            "0.0336975, 0.0342393, 0.034353, 0.034492, 0.0349139", \
            "0.0356213, 0.0360905, 0.0361883, 0.0363112, 0.0367099", \
            "0.03897, 0.0393826, 0.0394727, 0.0395857, 0.0398985" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.182263, 0.275732, 0.322221, 0.394505, 1.04252", \
            "0.216763, 0.310259, 0.356723, 0.429034, 1.07704", \
            "0.296283, 0.389783, 0.436261, 0.508573, 1.15656", \
            "0.459651, 0.55324, 0.599736, 0.672057, 1.32008", \
            "0.583782, 0.677326, 0.723829, 0.796109, 1.44417" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0348645, 0.121745, 0.177698, 0.275218, 1.21085", \
            "0.0348945, 0.121767, 0.177746, 0.275202, 1.21085", \
            "0.0348252, 0.121804, 0.177764, 0.275211, 1.21084", \
            "0.0350097, 0.121937, 0.177835, 0.275193, 1.21085", \
            "0.0352488, 0.121965, 0.177802, 0.275211, 1.21085" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.205059, 0.318591, 0.364597, 0.42872, 0.949474", \
            "0.239436, 0.352968, 0.398979, 0.463099, 0.983823", \
            "0.319892, 0.433361, 0.479354, 0.543486, 1.06417", \
            "0.49511, 0.608644, 0.654667, 0.718839, 1.23953", \
            "0.639853, 0.75492, 0.801, 0.865225, 1.38594" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.048467, 0.126844, 0.163949, 0.228894, 0.906232", \
            "0.0485036, 0.126863, 0.163928, 0.228878, 0.906223", \
            "0.0485783, 0.126998, 0.163978, 0.228912, 0.90623", \
            "0.0495574, 0.127328, 0.164144, 0.228976, 0.906245", \
            "0.0532561, 0.128542, 0.164887, 0.229347, 0.906203" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.228071, 0.31645, 0.361697, 0.433698, 1.08234", \
            "0.261731, 0.350065, 0.395325, 0.467296, 1.11593", \
            "0.353956, 0.442324, 0.487545, 0.559543, 1.20807", \
            "0.563246, 0.651733, 0.696918, 0.768789, 1.41717", \
            "0.725594, 0.814618, 0.859807, 0.931701, 1.58004" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.033912, 0.117149, 0.174069, 0.273439, 1.21084", \
            "0.0339269, 0.117133, 0.174087, 0.27344, 1.21084", \
            "0.033979, 0.117163, 0.174156, 0.27344, 1.21083", \
            "0.0346938, 0.117333, 0.174239, 0.273351, 1.21069", \
            "0.0358971, 0.117852, 0.174404, 0.273472, 1.21056" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0272035, 0.0277015, 0.0278, 0.0279173, 0.0282322", \
            "0.026941, 0.027437, 0.0275377, 0.027655, 0.0279706", \
            "0.027145, 0.0276373, 0.0277363, 0.0278532, 0.0281926", \
            "0.0293516, 0.0298452, 0.0299387, 0.0300532, 0.0306833", \
            "0.0328581, 0.0333463, 0.0334443, 0.0335446, 0.0346466" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0272781, 0.0275638, 0.0276962, 0.0278112, 0.0279779", \
            "0.0269576, 0.0272408, 0.0273708, 0.0274874, 0.0276439", \
            "0.0269992, 0.0272585, 0.02739, 0.0275088, 0.0276466", \
            "0.0289857, 0.0291621, 0.0292804, 0.0294064, 0.0295404", \
            "0.032545, 0.0325736, 0.0326831, 0.0327992, 0.0329463" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0341392, 0.0346877, 0.0348018, 0.034952, 0.0353928", \
            "0.0338755, 0.0344205, 0.0345341, 0.0346754, 0.0351148", \
            "0.0336975, 0.0342393, 0.034353, 0.034492, 0.0349139", \
            "0.0356213, 0.0360905, 0.0361883, 0.0363112, 0.0367099", \
            "0.03897, 0.0393826, 0.0394727, 0.0395857, 0.0398985" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
  cell (tc_schsdfrbp_1) {
    area : 127.008;
    cell_leakage_power : 680.714;
    leakage_power () {
      value : 596.48;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 625.255;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 592.94;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 636.461;
      when : "!CLK&!D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 614.051;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 705.094;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 644.588;
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 735.631;
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 614.171;
      when : "!CLK&!D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 705.214;
      when : "!CLK&!D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 735.614;
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 772.33;
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
    }
    leakage_power () {
      value : 612.309;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 626.402;
      when : "!CLK&D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 617.369;
      when : "!CLK&D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 637.043;
      when : "!CLK&D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 730.174;
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 766.891;
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 651.022;
      when : "!CLK&D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 742.065;
      when : "!CLK&D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 735.234;
      when : "!CLK&D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 771.95;
      when : "!CLK&D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 741.595;
      when : "!CLK&D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 778.311;
      when : "!CLK&D&RESET_B&SCD&SCE&Q";
    }
    leakage_power () {
      value : 583.714;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 612.489;
      when : "CLK&!D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 580.174;
      when : "CLK&!D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 623.695;
      when : "CLK&!D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 606.445;
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 718.304;
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 636.982;
      when : "CLK&!D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 748.841;
      when : "CLK&!D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 606.565;
      when : "CLK&!D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 718.424;
      when : "CLK&!D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 722.403;
      when : "CLK&!D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 779.935;
      when : "CLK&!D&RESET_B&SCD&SCE&Q";
    }
    leakage_power () {
      value : 599.544;
      when : "CLK&D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 613.637;
      when : "CLK&D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 604.604;
      when : "CLK&D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 624.278;
      when : "CLK&D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 716.963;
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 774.495;
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 643.416;
      when : "CLK&D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 755.275;
      when : "CLK&D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 722.023;
      when : "CLK&D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 779.555;
      when : "CLK&D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 728.383;
      when : "CLK&D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 785.916;
      when : "CLK&D&RESET_B&SCD&SCE&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00308314;
      rise_capacitance : 0.00308338;
      fall_capacitance : 0.00308291;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.201836, 0.983597");
        }
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.257866, 0.568012");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00985953;
      rise_capacitance : 0.00997618;
      fall_capacitance : 0.00974287;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.34768, 0.11542", \
            "1.13841, 0.87854" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.348016, 0.358799", \
            "1.18016, 1.18175" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0635782, 0.00248179", \
            "-0.844575, -0.780638" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.090826, 0.264864", \
            "-0.927074, -0.571384" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00618707;
      rise_capacitance : 0.00618158;
      fall_capacitance : 0.00619256;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.284345, 0.0414697", \
            "0.90606, 0.602645" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.151377, 0.0642633", \
            "-0.663165, -0.466177" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.134888, 1.05488");
        }
      }
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
      capacitance : 0.00148884;
      rise_capacitance : 0.00146325;
      fall_capacitance : 0.00151442;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.297253, 0.0483733", \
            "0.865534, 0.542249" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.278318, 0.277859", \
            "0.914487, 0.779701" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.00260616, 0.0686662", \
            "-0.132212, -0.348814" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.00589594, 0.344714", \
            "-0.147087, -0.0524248" \
          );
        }
      }
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
      capacitance : 0.00337103;
      rise_capacitance : 0.00341463;
      fall_capacitance : 0.00332743;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.380184, 0.336305", \
            "0.780355, 0.606612" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.350933, 0.305441", \
            "0.919674, 0.730261" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.027063, 0.282959", \
            "-0.0936292, 0.0385283" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0106345, 0.345005", \
            "-0.122865, -0.0109766" \
          );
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
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.251856, 0.308059, 0.350635, 0.421387, 1.06823", \
            "0.286217, 0.34242, 0.384956, 0.455739, 1.1026", \
            "0.365633, 0.421827, 0.46438, 0.535156, 1.18198", \
            "0.536723, 0.592924, 0.635454, 0.70618, 1.35301", \
            "0.678503, 0.734304, 0.776743, 0.847458, 1.49427" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0261297, 0.105211, 0.167043, 0.269744, 1.20904", \
            "0.0261389, 0.105253, 0.16706, 0.26972, 1.20904", \
            "0.0261366, 0.1052, 0.167046, 0.26973, 1.20904", \
            "0.0262234, 0.105183, 0.166996, 0.269738, 1.20904", \
            "0.0267887, 0.105269, 0.167092, 0.269768, 1.209" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.217618, 0.267285, 0.301475, 0.358009, 0.872951", \
            "0.25215, 0.301806, 0.336021, 0.392554, 0.907501", \
            "0.330548, 0.380228, 0.414457, 0.470968, 0.985929", \
            "0.489936, 0.539552, 0.573797, 0.630282, 1.14532", \
            "0.610466, 0.660027, 0.694257, 0.750739, 1.26586" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0190713, 0.0802919, 0.125985, 0.202092, 0.899564", \
            "0.0190113, 0.080264, 0.125975, 0.202093, 0.899563", \
            "0.0190267, 0.0802823, 0.125971, 0.202093, 0.899578", \
            "0.0191139, 0.0802137, 0.125984, 0.20201, 0.899571", \
            "0.01909, 0.0802904, 0.125987, 0.202031, 0.899562" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.266096, 0.315647, 0.349864, 0.406329, 0.921535", \
            "0.299768, 0.349281, 0.38348, 0.439956, 0.955115", \
            "0.391923, 0.441475, 0.475625, 0.532132, 1.04738", \
            "0.601142, 0.650547, 0.684694, 0.741177, 1.25666", \
            "0.763727, 0.813043, 0.847166, 0.90365, 1.41911" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.018505, 0.0801805, 0.125762, 0.201956, 0.899566", \
            "0.0184979, 0.0801501, 0.125768, 0.201956, 0.899565", \
            "0.0184777, 0.0801591, 0.125808, 0.201955, 0.899573", \
            "0.0186107, 0.0801915, 0.125799, 0.201915, 0.89957", \
            "0.0188082, 0.0802188, 0.125722, 0.20191, 0.899562" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0269005, 0.027192, 0.0273255, 0.027442, 0.0276266", \
            "0.0265937, 0.0268838, 0.0270145, 0.0271336, 0.0273088", \
            "0.0266646, 0.0269323, 0.0270639, 0.027184, 0.0273425", \
            "0.0286826, 0.0288673, 0.0289925, 0.0291147, 0.0292658", \
            "0.0322518, 0.0322953, 0.0324059, 0.0325234, 0.0326848" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0266365, 0.027157, 0.0272594, 0.0273619, 0.0276267", \
            "0.026384, 0.026905, 0.0270027, 0.0271096, 0.0273778", \
            "0.0266087, 0.0271247, 0.0272228, 0.0273286, 0.0276142", \
            "0.0288187, 0.0293279, 0.029427, 0.029528, 0.0300737", \
            "0.0323155, 0.0328222, 0.0329186, 0.0330133, 0.0339559" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0333298, 0.0339139, 0.0340316, 0.0341621, 0.0345191", \
            "0.0330582, 0.0336372, 0.0337555, 0.0338799, 0.0342338", \
            "0.0328667, 0.0334444, 0.0335604, 0.0336859, 0.034026", \
            "0.0347649, 0.0352588, 0.0353621, 0.0354787, 0.0358078", \
            "0.0380871, 0.0385161, 0.0386091, 0.0387179, 0.0389916" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.178476, 0.271852, 0.318301, 0.390592, 1.0386", \
            "0.213004, 0.306373, 0.352825, 0.425132, 1.07313", \
            "0.291384, 0.384822, 0.43126, 0.503563, 1.15153", \
            "0.450718, 0.544161, 0.590653, 0.662922, 1.31096", \
            "0.571229, 0.664592, 0.711073, 0.783343, 1.43143" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0348836, 0.121795, 0.177725, 0.275251, 1.21091", \
            "0.0348624, 0.121772, 0.177737, 0.275275, 1.21091", \
            "0.0347863, 0.121734, 0.177756, 0.27528, 1.2109", \
            "0.0350784, 0.121916, 0.177773, 0.27525, 1.21092", \
            "0.0351846, 0.121903, 0.177771, 0.275234, 1.2109" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.202373, 0.315773, 0.361692, 0.425778, 0.94648", \
            "0.236722, 0.350102, 0.396048, 0.46013, 0.980819", \
            "0.316129, 0.429471, 0.475384, 0.539486, 1.06012", \
            "0.487074, 0.600441, 0.646403, 0.710547, 1.2312", \
            "0.627708, 0.742565, 0.788613, 0.852801, 1.37349" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0486736, 0.126844, 0.163868, 0.228806, 0.906259", \
            "0.0485939, 0.126814, 0.163835, 0.228836, 0.90625", \
            "0.0486426, 0.126894, 0.163896, 0.228839, 0.906261", \
            "0.0496609, 0.127271, 0.164132, 0.228935, 0.906269", \
            "0.0530775, 0.128411, 0.164704, 0.229242, 0.90623" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.227989, 0.316242, 0.361508, 0.433482, 1.08218", \
            "0.261654, 0.349857, 0.395123, 0.467089, 1.11571", \
            "0.353799, 0.442052, 0.487252, 0.559263, 1.20781", \
            "0.562831, 0.651218, 0.696392, 0.768273, 1.41667", \
            "0.724966, 0.813887, 0.85907, 0.930958, 1.57933" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.033975, 0.117138, 0.174102, 0.273475, 1.2109", \
            "0.0339086, 0.117102, 0.17411, 0.273477, 1.21089", \
            "0.0340255, 0.11716, 0.174175, 0.273476, 1.21089", \
            "0.0347513, 0.117462, 0.174268, 0.273429, 1.21076", \
            "0.0359641, 0.117851, 0.174425, 0.273528, 1.21067" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0266365, 0.027157, 0.0272594, 0.0273619, 0.0276267", \
            "0.026384, 0.026905, 0.0270027, 0.0271096, 0.0273778", \
            "0.0266087, 0.0271247, 0.0272228, 0.0273286, 0.0276142", \
            "0.0288187, 0.0293279, 0.029427, 0.029528, 0.0300737", \
            "0.0323155, 0.0328222, 0.0329186, 0.0330133, 0.0339559" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0269005, 0.027192, 0.0273255, 0.027442, 0.0276266", \
            "0.0265937, 0.0268838, 0.0270145, 0.0271336, 0.0273088", \
            "0.0266646, 0.0269323, 0.0270639, 0.027184, 0.0273425", \
            "0.0286826, 0.0288673, 0.0289925, 0.0291147, 0.0292658", \
            "0.0322518, 0.0322953, 0.0324059, 0.0325234, 0.0326848" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0333298, 0.0339139, 0.0340316, 0.0341621, 0.0345191", \
            "0.0330582, 0.0336372, 0.0337555, 0.0338799, 0.0342338", \
            "0.0328667, 0.0334444, 0.0335604, 0.0336859, 0.034026", \
            "0.0347649, 0.0352588, 0.0353621, 0.0354787, 0.0358078", \
            "0.0380871, 0.0385161, 0.0386091, 0.0387179, 0.0389916" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SCE&SCD)|(!SCE&D)";
      clear : "!RESET_B";
    }
    test_cell () {
      pin (CLK) {
        direction : input;
      }
      pin (D) {
        direction : input;
      }
      pin (RESET_B) {
        direction : input;
      }
      pin (SCD) {
        direction : input;
        signal_type : test_scan_in;
      }
      pin (SCE) {
        direction : input;
        signal_type : test_scan_enable;
      }
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
      pin (Q_N) {
        direction : output;
        function : "IQN";
        signal_type : test_scan_out_inverted;
      }
      ff (IQ, IQN) {
        clocked_on : "CLK";
        next_state : "D";
        clear : "!RESET_B";
      }
    }
  }
}
