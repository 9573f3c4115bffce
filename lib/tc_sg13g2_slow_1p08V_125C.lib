/* tc_sg13g2_slow_1p08V_125C: thresh-capture cells at ss, 1.08 V, 125 C.
   Written by thresh.characterize from ngspice runs on the netlists that signoff extract
   writes, with the kit's models (cornerMOSlv.lib, section mos_ss).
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
library (tc_sg13g2_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (tc_sg13g2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : tc_sg13g2_slow_1p08V_125C;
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
    cell_leakage_power : 1399.36;
    leakage_power () {
      value : 1126.76;
      when : "!A";
    }
    leakage_power () {
      value : 1671.97;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00956085;
      rise_capacitance : 0.00967826;
      fall_capacitance : 0.00944344;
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
            "0.174273, 0.273744, 0.341224, 0.452628, 1.46718", \
            "0.207198, 0.306825, 0.374265, 0.485575, 1.4998", \
            "0.329421, 0.429446, 0.496865, 0.607894, 1.62128", \
            "0.720344, 0.820899, 0.888366, 0.999435, 2.01226", \
            "1.13392, 1.23408, 1.30162, 1.41297, 2.42741" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0248571, 0.160747, 0.256893, 0.416047, 1.86879", \
            "0.0248382, 0.16075, 0.256852, 0.416048, 1.86879", \
            "0.0249668, 0.16069, 0.256886, 0.416017, 1.86879", \
            "0.0267538, 0.160993, 0.257063, 0.41611, 1.86879", \
            "0.0282364, 0.161094, 0.257081, 0.41611, 1.86883" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.142808, 0.22907, 0.286463, 0.381161, 1.24323", \
            "0.179338, 0.265612, 0.322987, 0.417682, 1.27976", \
            "0.297849, 0.384196, 0.441584, 0.536287, 1.39841", \
            "0.658952, 0.746, 0.803393, 0.898087, 1.76021", \
            "1.04943, 1.13695, 1.19434, 1.289, 2.15113" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0225535, 0.130085, 0.206677, 0.333604, 1.49138", \
            "0.0225692, 0.130141, 0.206715, 0.333599, 1.49137", \
            "0.0228696, 0.130122, 0.206687, 0.333606, 1.49138", \
            "0.0242214, 0.130403, 0.20679, 0.333665, 1.49138", \
            "0.0255016, 0.130679, 0.206935, 0.333662, 1.49143" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.01891, 0.0190959, 0.0191577, 0.0192273, 0.0194186", \
            "0.0182163, 0.0184228, 0.0184782, 0.0185313, 0.0186755", \
            "0.0199903, 0.0202507, 0.0203011, 0.0203155, 0.0203459", \
            "0.0281807, 0.0284245, 0.0284762, 0.0285067, 0.0285529", \
            "0.0369022, 0.0370988, 0.0371541, 0.0372075, 0.0373706" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0077608, 0.00795395, 0.00798265, 0.00802725, 0.00813888", \
            "0.00728507, 0.00747405, 0.00750201, 0.00754676, 0.00766122", \
            "0.00895263, 0.00913802, 0.00916663, 0.00921202, 0.00933155", \
            "0.0171913, 0.0173869, 0.017416, 0.0174581, 0.0175814", \
            "0.0262886, 0.0264932, 0.0265261, 0.0265667, 0.0266727" \
          );
        }
      }
    }
  }
  cell (tc_schdfrbp_1) {
    area : 112.493;
    cell_leakage_power : 3247.41;
    leakage_power () {
      value : 2813.99;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2898.38;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3470.18;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 3058.97;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3544.84;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3823.11;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2688.98;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2804.58;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3543.32;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2933.96;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3471.66;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3916.9;
      when : "CLK&D&RESET_B&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00283985;
      rise_capacitance : 0.0028403;
      fall_capacitance : 0.00283941;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.323813, 1.4151");
        }
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.339671, 0.851075");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00956037;
      rise_capacitance : 0.00968145;
      fall_capacitance : 0.00943928;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.433509, 0.122286", \
            "1.34493, 1.01825" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.429868, 0.377521", \
            "1.39402, 1.33319" \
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
            "-0.0388332, 0.0685884", \
            "-0.959247, -0.84538" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.112449, 0.402178", \
            "-1.08887, -0.554238" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00689839;
      rise_capacitance : 0.00689432;
      fall_capacitance : 0.00690246;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.355263, 0.0143037", \
            "1.08431, 0.692397" \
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
            "-0.199535, 0.101276", \
            "-0.845826, -0.548787" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.217185, 1.52905");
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
            "0.410822, 0.498743, 0.565368, 0.676205, 1.68975", \
            "0.44638, 0.534321, 0.600944, 0.711726, 1.72534", \
            "0.546832, 0.634764, 0.701383, 0.812216, 1.82576", \
            "0.797226, 0.885187, 0.951762, 1.06255, 2.07613", \
            "1.01006, 1.09784, 1.16438, 1.27518, 2.28868" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0409277, 0.163169, 0.258718, 0.417461, 1.86931", \
            "0.0408772, 0.163157, 0.258716, 0.417461, 1.86931", \
            "0.0409453, 0.163143, 0.258717, 0.417461, 1.86931", \
            "0.0408949, 0.163153, 0.258656, 0.417434, 1.86931", \
            "0.0412913, 0.163258, 0.258693, 0.417375, 1.86931" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.362275, 0.443842, 0.500953, 0.595405, 1.45677", \
            "0.39793, 0.479505, 0.536613, 0.63103, 1.49243", \
            "0.498663, 0.580217, 0.637335, 0.731748, 1.5932", \
            "0.73946, 0.821012, 0.878105, 0.972593, 1.83404", \
            "0.930634, 1.01213, 1.06923, 1.16367, 2.02521" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0310776, 0.132626, 0.208473, 0.33494, 1.49217", \
            "0.0310744, 0.132604, 0.208509, 0.334919, 1.49217", \
            "0.0310747, 0.132611, 0.208505, 0.334905, 1.49217", \
            "0.0310446, 0.13261, 0.20845, 0.334889, 1.49217", \
            "0.0310568, 0.13262, 0.208472, 0.334857, 1.49216" \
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
            "0.434784, 0.516131, 0.573283, 0.667783, 1.52961", \
            "0.469986, 0.551354, 0.608466, 0.702981, 1.56483", \
            "0.575778, 0.657157, 0.714271, 0.808756, 1.67066", \
            "0.87414, 0.95535, 1.01239, 1.10693, 1.96929", \
            "1.11849, 1.19956, 1.2566, 1.35111, 2.21354" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0301506, 0.132218, 0.208167, 0.334735, 1.49217", \
            "0.0301417, 0.132218, 0.208183, 0.334735, 1.49217", \
            "0.0301321, 0.132249, 0.208169, 0.334735, 1.49217", \
            "0.030215, 0.132228, 0.208085, 0.334692, 1.49217", \
            "0.030374, 0.132279, 0.208195, 0.334652, 1.49217" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0219231, 0.0222453, 0.0223563, 0.0224478, 0.0225822", \
            "0.0217292, 0.0220501, 0.0221627, 0.0222496, 0.0223824", \
            "0.021549, 0.0218613, 0.0219741, 0.0220662, 0.0221767", \
            "0.022102, 0.0223724, 0.0224747, 0.022567, 0.0226759", \
            "0.0233434, 0.0235504, 0.0236521, 0.0237474, 0.023849" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0220267, 0.0224341, 0.0225472, 0.0226495, 0.0229288", \
            "0.0218653, 0.0222719, 0.0223851, 0.0224885, 0.0227683", \
            "0.0218024, 0.0222067, 0.0223169, 0.0224123, 0.022704", \
            "0.0225843, 0.0229848, 0.0230762, 0.0231756, 0.0235285", \
            "0.023921, 0.024326, 0.0244164, 0.0245111, 0.025281" \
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
            "0.0274997, 0.0279402, 0.0280639, 0.028187, 0.028582", \
            "0.0273405, 0.027778, 0.0279009, 0.0280199, 0.0284122", \
            "0.0271008, 0.0275312, 0.0276515, 0.0277666, 0.0281442", \
            "0.0274109, 0.0278013, 0.0279035, 0.0280111, 0.0283609", \
            "0.0285317, 0.0288935, 0.0289877, 0.0290829, 0.0294146" \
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
            "0.297868, 0.446868, 0.519872, 0.633178, 1.64864", \
            "0.333525, 0.482525, 0.555537, 0.668848, 1.68429", \
            "0.434258, 0.583255, 0.656266, 0.769559, 1.78502", \
            "0.675003, 0.824105, 0.897101, 1.0104, 2.02587", \
            "0.866083, 1.01529, 1.08831, 1.20163, 2.21711" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0570658, 0.191027, 0.276687, 0.426771, 1.87255", \
            "0.0570857, 0.191017, 0.276646, 0.426789, 1.87255", \
            "0.0570763, 0.191004, 0.276654, 0.426796, 1.87255", \
            "0.0573044, 0.191067, 0.276685, 0.426737, 1.87255", \
            "0.0575204, 0.191178, 0.276747, 0.426773, 1.87255" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.330577, 0.511809, 0.586259, 0.691155, 1.55973", \
            "0.366161, 0.54739, 0.621821, 0.726718, 1.59524", \
            "0.466577, 0.647811, 0.722248, 0.827153, 1.69558", \
            "0.716886, 0.89806, 0.972528, 1.07748, 1.94586", \
            "0.929071, 1.11082, 1.18529, 1.29028, 2.15869" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0787539, 0.203672, 0.26508, 0.373614, 1.50215", \
            "0.078809, 0.203688, 0.265087, 0.373624, 1.50216", \
            "0.0788965, 0.203701, 0.265109, 0.373618, 1.50216", \
            "0.0794786, 0.2041, 0.265295, 0.37371, 1.50217", \
            "0.0816183, 0.204677, 0.265643, 0.37379, 1.50218" \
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
            "0.372203, 0.51241, 0.58335, 0.696214, 1.71281", \
            "0.407404, 0.54761, 0.618542, 0.731382, 1.74793", \
            "0.513197, 0.653367, 0.724298, 0.837129, 1.85356", \
            "0.81159, 0.951631, 1.02239, 1.13515, 2.15169", \
            "1.05541, 1.19599, 1.26681, 1.37955, 2.39562" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0553535, 0.182712, 0.270388, 0.423632, 1.87254", \
            "0.055451, 0.182711, 0.270386, 0.423635, 1.87254", \
            "0.0554032, 0.182702, 0.270401, 0.423631, 1.87252", \
            "0.0561704, 0.182744, 0.270209, 0.42347, 1.87251", \
            "0.0571822, 0.183293, 0.270544, 0.423526, 1.87214" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0220267, 0.0224341, 0.0225472, 0.0226495, 0.0229288", \
            "0.0218653, 0.0222719, 0.0223851, 0.0224885, 0.0227683", \
            "0.0218024, 0.0222067, 0.0223169, 0.0224123, 0.022704", \
            "0.0225843, 0.0229848, 0.0230762, 0.0231756, 0.0235285", \
            "0.023921, 0.024326, 0.0244164, 0.0245111, 0.025281" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0219231, 0.0222453, 0.0223563, 0.0224478, 0.0225822", \
            "0.0217292, 0.0220501, 0.0221627, 0.0222496, 0.0223824", \
            "0.021549, 0.0218613, 0.0219741, 0.0220662, 0.0221767", \
            "0.022102, 0.0223724, 0.0224747, 0.022567, 0.0226759", \
            "0.0233434, 0.0235504, 0.0236521, 0.0237474, 0.023849" \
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
            "0.0274997, 0.0279402, 0.0280639, 0.028187, 0.028582", \
            "0.0273405, 0.027778, 0.0279009, 0.0280199, 0.0284122", \
            "0.0271008, 0.0275312, 0.0276515, 0.0277666, 0.0281442", \
            "0.0274109, 0.0278013, 0.0279035, 0.0280111, 0.0283609", \
            "0.0285317, 0.0288935, 0.0289877, 0.0290829, 0.0294146" \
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
    cell_leakage_power : 3450.76;
    leakage_power () {
      value : 2882.59;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 2992.12;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 2885.55;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3029.95;
      when : "!CLK&!D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 2975.82;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3547.63;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 3086.4;
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 3658.21;
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 3010.21;
      when : "!CLK&!D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3582.01;
      when : "!CLK&!D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 3789.29;
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 4067.55;
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
    }
    leakage_power () {
      value : 3123.93;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3198.37;
      when : "!CLK&D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 3124.12;
      when : "!CLK&D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3232.32;
      when : "!CLK&D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 3776.08;
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 4054.35;
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 3324.87;
      when : "!CLK&D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 3896.67;
      when : "!CLK&D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 3776.26;
      when : "!CLK&D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 4054.53;
      when : "!CLK&D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 3985.71;
      when : "!CLK&D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 4263.98;
      when : "!CLK&D&RESET_B&SCD&SCE&Q";
    }
    leakage_power () {
      value : 2757.58;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 2867.11;
      when : "CLK&!D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 2760.54;
      when : "CLK&!D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 2904.94;
      when : "CLK&!D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 2882.02;
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3620.76;
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 2992.6;
      when : "CLK&!D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 3731.34;
      when : "CLK&!D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 2916.4;
      when : "CLK&!D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3655.14;
      when : "CLK&!D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 3716.1;
      when : "CLK&!D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 4161.34;
      when : "CLK&!D&RESET_B&SCD&SCE&Q";
    }
    leakage_power () {
      value : 2998.92;
      when : "CLK&D&!RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3073.35;
      when : "CLK&D&!RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 2999.11;
      when : "CLK&D&!RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 3107.31;
      when : "CLK&D&!RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 3702.89;
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 4148.14;
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
    }
    leakage_power () {
      value : 3231.07;
      when : "CLK&D&RESET_B&!SCD&SCE&!Q";
    }
    leakage_power () {
      value : 3969.8;
      when : "CLK&D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 3703.07;
      when : "CLK&D&RESET_B&SCD&!SCE&!Q";
    }
    leakage_power () {
      value : 4148.31;
      when : "CLK&D&RESET_B&SCD&!SCE&Q";
    }
    leakage_power () {
      value : 3912.53;
      when : "CLK&D&RESET_B&SCD&SCE&!Q";
    }
    leakage_power () {
      value : 4357.77;
      when : "CLK&D&RESET_B&SCD&SCE&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00299893;
      rise_capacitance : 0.00299917;
      fall_capacitance : 0.00299869;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.323716, 1.37957");
        }
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.41543, 0.853844");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00944867;
      rise_capacitance : 0.00956939;
      fall_capacitance : 0.00932795;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.602201, 0.239", \
            "1.50529, 1.1438" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.576848, 0.456217", \
            "1.54013, 1.41654" \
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
            "-0.107705, -0.015927", \
            "-1.02224, -0.94092" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.15786, 0.307855", \
            "-1.11377, -0.648058" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.006063;
      rise_capacitance : 0.00605434;
      fall_capacitance : 0.00607166;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.493059, 0.129424", \
            "1.27241, 0.878988" \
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
            "-0.2631, 0.0237574", \
            "-0.936592, -0.653846" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.225391, 1.5327");
        }
      }
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
      capacitance : 0.00146504;
      rise_capacitance : 0.00143913;
      fall_capacitance : 0.00149095;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.492707, 0.139884", \
            "1.2508, 0.82967" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.455861, 0.329033", \
            "1.253, 0.926835" \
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
            "0.014005, 0.0861791", \
            "-0.280641, -0.461848" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0240607, 0.437985", \
            "-0.278173, -0.0705644" \
          );
        }
      }
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
      capacitance : 0.00326273;
      rise_capacitance : 0.00330399;
      fall_capacitance : 0.00322148;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.61211, 0.427559", \
            "1.14897, 0.836571" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.572356, 0.348203", \
            "1.2555, 0.895975" \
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
            "0.0515894, 0.345272", \
            "-0.249429, -0.0470097" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.00634268, 0.442472", \
            "-0.236056, -0.00686848" \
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
            "0.406372, 0.494306, 0.560941, 0.671753, 1.6853", \
            "0.441954, 0.529875, 0.596484, 0.70731, 1.72085", \
            "0.541788, 0.629744, 0.696358, 0.807155, 1.82072", \
            "0.787056, 0.87502, 0.941586, 1.05237, 2.06593", \
            "0.994137, 1.08197, 1.14847, 1.25926, 2.27278" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0409923, 0.163259, 0.258756, 0.417535, 1.86938", \
            "0.0409816, 0.163279, 0.258786, 0.417535, 1.86938", \
            "0.0408524, 0.163198, 0.258789, 0.417533, 1.86938", \
            "0.0410461, 0.163205, 0.258731, 0.417547, 1.86938", \
            "0.0412316, 0.163285, 0.258809, 0.41749, 1.86938" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.356135, 0.437714, 0.494854, 0.589295, 1.45067", \
            "0.391744, 0.473321, 0.530454, 0.624906, 1.4863", \
            "0.491822, 0.573407, 0.630492, 0.724941, 1.5864", \
            "0.727434, 0.808987, 0.866099, 0.960548, 1.82207", \
            "0.913319, 0.994876, 1.05195, 1.14642, 2.00795" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0311424, 0.132716, 0.208565, 0.335004, 1.49226", \
            "0.0311185, 0.132653, 0.208579, 0.335028, 1.49226", \
            "0.0311433, 0.132601, 0.208598, 0.334986, 1.49226", \
            "0.0311225, 0.132673, 0.20855, 0.334968, 1.49226", \
            "0.0311208, 0.132711, 0.208553, 0.334945, 1.49226" \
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
            "0.434464, 0.515883, 0.572995, 0.667482, 1.52938", \
            "0.469711, 0.551101, 0.608248, 0.70271, 1.56457", \
            "0.575464, 0.656849, 0.713968, 0.808413, 1.67035", \
            "0.87351, 0.954753, 1.0118, 1.10631, 1.96867", \
            "1.11755, 1.19865, 1.2557, 1.35021, 2.21259" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0302139, 0.132293, 0.208296, 0.334822, 1.49226", \
            "0.0301918, 0.132304, 0.208281, 0.334823, 1.49226", \
            "0.0301862, 0.132316, 0.208237, 0.33482, 1.49226", \
            "0.0302347, 0.132317, 0.208235, 0.334768, 1.49225", \
            "0.0304068, 0.132386, 0.208291, 0.334742, 1.49225" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0216205, 0.0219459, 0.0220607, 0.0221549, 0.0223117", \
            "0.0214352, 0.0217589, 0.0218731, 0.0219682, 0.0221178", \
            "0.0212778, 0.0215934, 0.021709, 0.0218026, 0.0219389", \
            "0.0218586, 0.0221344, 0.022238, 0.0223321, 0.0224632", \
            "0.0231145, 0.0233342, 0.023432, 0.023528, 0.0236513" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0216354, 0.0220527, 0.022162, 0.0222537, 0.022493", \
            "0.0214722, 0.0218888, 0.0219966, 0.0220879, 0.02233", \
            "0.0214196, 0.0218363, 0.0219408, 0.0220306, 0.0222789", \
            "0.0221994, 0.0226131, 0.0227023, 0.0227882, 0.0230962", \
            "0.0235297, 0.0239444, 0.0240326, 0.0241151, 0.0247639" \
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
            "0.0268157, 0.0272719, 0.0273822, 0.0274855, 0.0277793", \
            "0.0266476, 0.0271035, 0.0272131, 0.0273161, 0.0276039", \
            "0.0263912, 0.0268417, 0.0269515, 0.0270494, 0.0273289", \
            "0.0266635, 0.0270803, 0.0271808, 0.027275, 0.0275347", \
            "0.0277541, 0.0281335, 0.028226, 0.0283143, 0.0285781" \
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
            "0.291822, 0.440725, 0.513727, 0.627032, 1.64243", \
            "0.327433, 0.476315, 0.54932, 0.662602, 1.67803", \
            "0.427532, 0.576413, 0.649374, 0.762654, 1.77809", \
            "0.663115, 0.812034, 0.884989, 0.998275, 2.01373", \
            "0.848935, 0.997913, 1.0709, 1.18421, 2.19968" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0573286, 0.191021, 0.276703, 0.426837, 1.87263", \
            "0.0573067, 0.19098, 0.27669, 0.426809, 1.87263", \
            "0.0572764, 0.190919, 0.276653, 0.426838, 1.87263", \
            "0.0571915, 0.190998, 0.276683, 0.426789, 1.87263", \
            "0.0574854, 0.191146, 0.27673, 0.426803, 1.87263" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.326302, 0.507291, 0.581637, 0.686481, 1.55496", \
            "0.361896, 0.542843, 0.617198, 0.722039, 1.59048", \
            "0.461735, 0.642694, 0.717041, 0.82189, 1.69025", \
            "0.706896, 0.887794, 0.962178, 1.06708, 1.9354", \
            "0.913411, 1.09483, 1.16923, 1.27416, 2.14251" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0789934, 0.203513, 0.264944, 0.373524, 1.50219", \
            "0.0788954, 0.20351, 0.26496, 0.373523, 1.50219", \
            "0.078997, 0.20355, 0.264975, 0.373539, 1.5022", \
            "0.0794205, 0.203919, 0.265142, 0.373644, 1.50221", \
            "0.0816572, 0.204544, 0.265485, 0.373692, 1.50222" \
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
            "0.371991, 0.512065, 0.582989, 0.695822, 1.71251", \
            "0.407252, 0.547279, 0.618195, 0.731032, 1.74762", \
            "0.513014, 0.652995, 0.723899, 0.836714, 1.85319", \
            "0.811148, 0.95098, 1.02174, 1.13449, 2.15102", \
            "1.05464, 1.19502, 1.26584, 1.37857, 2.39468" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0556468, 0.182698, 0.270392, 0.423689, 1.87262", \
            "0.0555517, 0.182707, 0.270411, 0.423691, 1.87262", \
            "0.0554197, 0.182692, 0.27043, 0.423693, 1.8726", \
            "0.0559853, 0.182767, 0.270231, 0.423542, 1.87258", \
            "0.0571987, 0.183275, 0.270604, 0.423621, 1.87227" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0216354, 0.0220527, 0.022162, 0.0222537, 0.022493", \
            "0.0214722, 0.0218888, 0.0219966, 0.0220879, 0.02233", \
            "0.0214196, 0.0218363, 0.0219408, 0.0220306, 0.0222789", \
            "0.0221994, 0.0226131, 0.0227023, 0.0227882, 0.0230962", \
            "0.0235297, 0.0239444, 0.0240326, 0.0241151, 0.0247639" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.3");
          values ( \
            "0.0216205, 0.0219459, 0.0220607, 0.0221549, 0.0223117", \
            "0.0214352, 0.0217589, 0.0218731, 0.0219682, 0.0221178", \
            "0.0212778, 0.0215934, 0.021709, 0.0218026, 0.0219389", \
            "0.0218586, 0.0221344, 0.022238, 0.0223321, 0.0224632", \
            "0.0231145, 0.0233342, 0.023432, 0.023528, 0.0236513" \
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
            "0.0268157, 0.0272719, 0.0273822, 0.0274855, 0.0277793", \
            "0.0266476, 0.0271035, 0.0272131, 0.0273161, 0.0276039", \
            "0.0263912, 0.0268417, 0.0269515, 0.0270494, 0.0273289", \
            "0.0266635, 0.0270803, 0.0271808, 0.027275, 0.0275347", \
            "0.0277541, 0.0281335, 0.028226, 0.0283143, 0.0285781" \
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
