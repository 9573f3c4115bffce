/* tc_sg13g2_slow_1p08V_125C: thresh-capture cells at ss, 1.08 V, 125 C.
   Written by thresh.characterize from ngspice runs on the netlists that signoff extract
   writes, with the kit's models (cornerMOSlv.lib, section mos_ss).
   Delays are taken at 50 % of VDD and slews from 20 to 80 %, with straight input
   ramps whose 20 to 80 % time is the index value and a time step of at most 10 ps.
   Internal power is the energy drawn from VDD over the event, less leakage and
   the charge put on the output loads. A clear or preset arc is timed in the side
   state named by its when, the slowest one at slew 0.174 ns and load 0.039 pF.
   Setup, hold, recovery, removal and pulse widths are not characterised yet. */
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
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (tc_schinv_1) {
    area : 29.0304;
    cell_leakage_power : 1399.34;
    leakage_power () {
      value : 1126.76;
      when : "!A";
    }
    leakage_power () {
      value : 1671.92;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00956428;
      rise_capacitance : 0.0096861;
      fall_capacitance : 0.00944246;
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.174165, 0.273728, 0.341217, 0.452625, 0.63905, 0.94965, 1.46724", \
            "0.207142, 0.30658, 0.374015, 0.485364, 0.671702, 0.982225, 1.49975", \
            "0.247527, 0.346887, 0.414282, 0.52557, 0.711853, 1.0223, 1.53974", \
            "0.329463, 0.428689, 0.496023, 0.607224, 0.793389, 1.1037, 1.62099", \
            "0.473893, 0.573025, 0.640275, 0.751342, 0.937268, 1.24733, 1.76431", \
            "0.720173, 0.819624, 0.886942, 0.998062, 1.1841, 1.4942, 2.01123", \
            "1.13383, 1.23392, 1.30141, 1.41275, 1.59912, 1.90967, 2.42719" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247239, 0.160762, 0.256865, 0.416027, 0.682848, 1.12759, 1.86878", \
            "0.024735, 0.16075, 0.256856, 0.41603, 0.682853, 1.12758, 1.86878", \
            "0.0247363, 0.160761, 0.256852, 0.416043, 0.682845, 1.12759, 1.86879", \
            "0.0248265, 0.160774, 0.256859, 0.416014, 0.682853, 1.12758, 1.86879", \
            "0.025583, 0.160762, 0.256973, 0.416035, 0.682858, 1.12759, 1.86879", \
            "0.0265546, 0.160929, 0.257051, 0.41608, 0.682887, 1.1276, 1.86878", \
            "0.0279959, 0.161186, 0.257063, 0.416088, 0.682929, 1.12765, 1.86883" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142733, 0.229048, 0.286438, 0.381138, 0.539537, 0.803433, 1.2432", \
            "0.179312, 0.265625, 0.323002, 0.417695, 0.576098, 0.840001, 1.27977", \
            "0.220133, 0.306424, 0.363802, 0.458502, 0.616909, 0.880814, 1.32059", \
            "0.298064, 0.384458, 0.441841, 0.53653, 0.694941, 0.958857, 1.39864", \
            "0.430187, 0.516878, 0.574286, 0.668973, 0.827378, 1.09129, 1.53108", \
            "0.658833, 0.745878, 0.803275, 0.89797, 1.05639, 1.32031, 1.76009", \
            "1.04933, 1.13689, 1.19429, 1.28897, 1.44738, 1.7113, 2.1511" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224631, 0.130098, 0.206688, 0.333604, 0.546142, 0.900609, 1.49137", \
            "0.0224717, 0.130167, 0.206677, 0.333609, 0.546139, 0.900612, 1.49137", \
            "0.0224852, 0.130094, 0.2067, 0.333597, 0.546152, 0.900604, 1.49137", \
            "0.0227308, 0.13021, 0.206731, 0.333568, 0.546163, 0.900608, 1.49138", \
            "0.0232932, 0.130303, 0.206788, 0.33362, 0.546146, 0.900612, 1.49138", \
            "0.0240882, 0.130457, 0.206823, 0.333683, 0.546217, 0.900636, 1.49138", \
            "0.0252463, 0.130701, 0.206941, 0.33366, 0.546212, 0.900671, 1.49142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188365, 0.0191296, 0.0191835, 0.0192347, 0.0192868, 0.0193392, 0.0193913", \
            "0.0181416, 0.0184181, 0.0184646, 0.0185077, 0.0185488, 0.0185898, 0.0186313", \
            "0.018634, 0.0189003, 0.0189398, 0.0189734, 0.0190057, 0.0190357, 0.0190643", \
            "0.0199201, 0.0201672, 0.0202018, 0.0202246, 0.0202425, 0.0202542, 0.0202652", \
            "0.0227121, 0.0229469, 0.0229785, 0.022996, 0.0230011, 0.0229972, 0.0229875", \
            "0.0280441, 0.028301, 0.0283451, 0.0283779, 0.0283978, 0.0284097, 0.0284144", \
            "0.0367251, 0.0370061, 0.0370717, 0.0371308, 0.0371846, 0.0372326, 0.0372764" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00775474, 0.00801532, 0.00804904, 0.00808102, 0.00811188, 0.00814278, 0.00817306", \
            "0.00728183, 0.00753884, 0.00757145, 0.00760322, 0.00763465, 0.00766634, 0.00769685", \
            "0.00777281, 0.00802783, 0.00805974, 0.00809117, 0.00812274, 0.00815506, 0.0081868", \
            "0.0089913, 0.00924931, 0.00928257, 0.00931419, 0.00934616, 0.00937935, 0.00941227", \
            "0.0117416, 0.012004, 0.0120397, 0.012072, 0.0121042, 0.0121371, 0.0121707", \
            "0.0171891, 0.0174532, 0.0174919, 0.0175255, 0.0175576, 0.0175898, 0.0176231", \
            "0.0262859, 0.0265487, 0.0265906, 0.0266262, 0.0266586, 0.0266903, 0.0267222" \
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
      capacitance : 0.00284158;
      rise_capacitance : 0.00284217;
      fall_capacitance : 0.002841;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00956714;
      rise_capacitance : 0.00968969;
      fall_capacitance : 0.00944459;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00689941;
      rise_capacitance : 0.00689597;
      fall_capacitance : 0.00690285;
      max_transition : 2.5074;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.410796, 0.498626, 0.565248, 0.676059, 0.862037, 1.17229, 1.68965", \
            "0.446444, 0.534254, 0.600895, 0.7117, 0.897678, 1.20793, 1.7253", \
            "0.482103, 0.569931, 0.636551, 0.747356, 0.933312, 1.24359, 1.76095", \
            "0.546736, 0.634544, 0.701173, 0.811976, 0.997947, 1.30821, 1.82558", \
            "0.648452, 0.736247, 0.802879, 0.913687, 1.09965, 1.40992, 1.92728", \
            "0.797102, 0.884892, 0.951521, 1.06232, 1.24828, 1.55854, 2.0759", \
            "1.00998, 1.09762, 1.16422, 1.27499, 1.46091, 1.77118, 2.28853" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406619, 0.163175, 0.258692, 0.417453, 0.683791, 1.12823, 1.86931", \
            "0.0406621, 0.163206, 0.25871, 0.417452, 0.683807, 1.12822, 1.86931", \
            "0.0406657, 0.163209, 0.258707, 0.417453, 0.683793, 1.12824, 1.86931", \
            "0.040669, 0.163203, 0.258706, 0.417455, 0.683808, 1.12823, 1.8693", \
            "0.0407171, 0.163206, 0.258674, 0.417456, 0.683808, 1.12822, 1.8693", \
            "0.0407561, 0.163218, 0.258652, 0.417434, 0.683799, 1.12824, 1.8693", \
            "0.0410493, 0.163247, 0.258684, 0.417378, 0.683721, 1.12822, 1.86931" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.36212, 0.443704, 0.500852, 0.595292, 0.753468, 1.01721, 1.45688", \
            "0.397783, 0.479379, 0.536511, 0.630946, 0.789131, 1.05288, 1.49254", \
            "0.433551, 0.515134, 0.572278, 0.666741, 0.824894, 1.08865, 1.52831", \
            "0.498341, 0.579925, 0.637053, 0.73152, 0.889695, 1.15344, 1.5931", \
            "0.597808, 0.679387, 0.736542, 0.830987, 0.98918, 1.25293, 1.69259", \
            "0.739141, 0.820692, 0.877843, 0.972284, 1.13046, 1.39421, 1.8339", \
            "0.930423, 1.01191, 1.06906, 1.16349, 1.32167, 1.58543, 2.02512" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030829, 0.132511, 0.208454, 0.334918, 0.547218, 0.901473, 1.49217", \
            "0.030804, 0.132568, 0.208507, 0.3349, 0.547218, 0.901478, 1.49217", \
            "0.0308367, 0.132589, 0.208498, 0.334912, 0.547219, 0.901484, 1.49217", \
            "0.0308379, 0.132506, 0.208458, 0.334925, 0.547219, 0.901481, 1.49217", \
            "0.030836, 0.132588, 0.208455, 0.334939, 0.547216, 0.901484, 1.49217", \
            "0.0308319, 0.132531, 0.208478, 0.334888, 0.547203, 0.901483, 1.49217", \
            "0.0308959, 0.132594, 0.208417, 0.334837, 0.547125, 0.901434, 1.49217" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.434784, 0.516305, 0.573427, 0.667934, 0.826241, 1.09013, 1.52996", \
            "0.470058, 0.551585, 0.608699, 0.703191, 0.861515, 1.1254, 1.56523", \
            "0.505583, 0.587097, 0.644211, 0.738717, 0.897022, 1.1609, 1.60073", \
            "0.575619, 0.657123, 0.714237, 0.808747, 0.967045, 1.23093, 1.67076", \
            "0.696281, 0.777803, 0.834931, 0.929431, 1.08776, 1.35169, 1.79155", \
            "0.873998, 0.955541, 1.01267, 1.10722, 1.26559, 1.52958, 1.96951", \
            "1.11835, 1.19979, 1.25693, 1.35149, 1.50989, 1.77392, 2.21393" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298826, 0.132257, 0.208212, 0.334733, 0.547128, 0.901469, 1.49217", \
            "0.0298827, 0.13225, 0.208208, 0.334736, 0.547117, 0.901458, 1.49217", \
            "0.0298811, 0.132264, 0.208202, 0.334737, 0.547115, 0.901464, 1.49217", \
            "0.0298916, 0.132269, 0.2082, 0.334738, 0.547127, 0.901464, 1.49217", \
            "0.0298953, 0.132269, 0.208217, 0.334739, 0.547117, 0.901464, 1.49217", \
            "0.0299648, 0.132272, 0.208108, 0.334715, 0.547129, 0.901462, 1.49217", \
            "0.0301248, 0.132292, 0.208171, 0.334647, 0.547039, 0.90144, 1.49216" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219092, 0.0222365, 0.0223409, 0.0224361, 0.0225948, 0.0229327, 0.0234374", \
            "0.0217184, 0.0220451, 0.0221496, 0.0222446, 0.0224051, 0.0227455, 0.0232516", \
            "0.0215984, 0.0219232, 0.0220285, 0.0221238, 0.0222857, 0.02263, 0.0231362", \
            "0.0215345, 0.0218545, 0.0219589, 0.0220559, 0.0222231, 0.0225744, 0.0230841", \
            "0.0216268, 0.0219313, 0.022036, 0.0221365, 0.022316, 0.0226863, 0.0232032", \
            "0.0220739, 0.0223511, 0.0224514, 0.0225559, 0.0227604, 0.0231691, 0.0237096", \
            "0.0233072, 0.0235193, 0.0236154, 0.0237242, 0.0239727, 0.0244644, 0.0250594" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214156, 0.0216905, 0.0216508, 0.0215155, 0.0212147, 0.0206449, 0.0196243", \
            "0.021205, 0.0214785, 0.0214377, 0.0213011, 0.0209999, 0.0204296, 0.019408", \
            "0.0210835, 0.0213566, 0.0213153, 0.0211783, 0.0208752, 0.020305, 0.019281", \
            "0.0210156, 0.0212879, 0.0212447, 0.0211051, 0.0208005, 0.0202288, 0.0192033", \
            "0.0210573, 0.0213219, 0.0212768, 0.0211347, 0.0208263, 0.0202513, 0.019224", \
            "0.0213133, 0.021572, 0.0215232, 0.0213752, 0.0210633, 0.0204831, 0.0194518", \
            "0.0220223, 0.0222644, 0.0222121, 0.0220611, 0.0217439, 0.021158, 0.0201197" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271399, 0.0275157, 0.0275435, 0.0275194, 0.0273973, 0.0271098, 0.0265338", \
            "0.0269524, 0.0273262, 0.0273534, 0.0273245, 0.0271989, 0.0269081, 0.0263325", \
            "0.0268187, 0.0271903, 0.027216, 0.0271856, 0.0270555, 0.0267615, 0.026186", \
            "0.0266213, 0.0269884, 0.0270128, 0.0269814, 0.0268459, 0.0265468, 0.0259677", \
            "0.0264713, 0.0268328, 0.0268571, 0.0268236, 0.0266833, 0.0263764, 0.0257909", \
            "0.0266246, 0.0269509, 0.0269679, 0.026928, 0.0267808, 0.0264646, 0.0258697", \
            "0.0273464, 0.0276258, 0.027633, 0.0275865, 0.0274346, 0.0271133, 0.0265135" \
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.297755, 0.446782, 0.519787, 0.633108, 0.820027, 1.13082, 1.64856", \
            "0.333414, 0.482454, 0.555446, 0.66877, 0.85569, 1.16649, 1.68422", \
            "0.369188, 0.518212, 0.591219, 0.704564, 0.89146, 1.20227, 1.71999", \
            "0.433975, 0.58302, 0.656007, 0.769343, 0.956255, 1.26706, 1.78478", \
            "0.533427, 0.682479, 0.755483, 0.868802, 1.05573, 1.36653, 1.88425", \
            "0.674695, 0.823843, 0.896826, 1.01014, 1.19707, 1.50789, 2.02564", \
            "0.865886, 1.01511, 1.08813, 1.20145, 1.38838, 1.69922, 2.21697" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0567752, 0.19087, 0.276657, 0.426779, 0.688347, 1.13157, 1.87255", \
            "0.0567783, 0.190921, 0.276599, 0.426773, 0.688344, 1.13157, 1.87255", \
            "0.0567646, 0.190939, 0.276624, 0.426768, 0.688347, 1.13155, 1.87255", \
            "0.0567687, 0.190855, 0.276647, 0.426764, 0.688347, 1.13156, 1.87255", \
            "0.0568164, 0.190957, 0.276659, 0.42677, 0.68835, 1.13156, 1.87255", \
            "0.0569912, 0.190945, 0.276599, 0.426719, 0.688316, 1.13156, 1.87255", \
            "0.0571806, 0.191111, 0.276732, 0.426788, 0.688269, 1.13155, 1.87255" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.330537, 0.511805, 0.586235, 0.69114, 0.854016, 1.11925, 1.5596", \
            "0.366182, 0.547446, 0.621874, 0.726782, 0.889654, 1.15487, 1.5952", \
            "0.401832, 0.583125, 0.65753, 0.762442, 0.925304, 1.19052, 1.63083", \
            "0.466461, 0.647716, 0.722142, 0.82705, 0.989928, 1.25512, 1.69541", \
            "0.568137, 0.749346, 0.823788, 0.928716, 1.0916, 1.3568, 1.79705", \
            "0.71672, 0.897934, 0.972398, 1.07735, 1.24029, 1.50549, 1.94572", \
            "0.929004, 1.11077, 1.18524, 1.29022, 1.45316, 1.7184, 2.15862" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786774, 0.203617, 0.265002, 0.37361, 0.570091, 0.915008, 1.50216", \
            "0.0786854, 0.20358, 0.265065, 0.373609, 0.570085, 0.915012, 1.50216", \
            "0.0786897, 0.203595, 0.26507, 0.373613, 0.570094, 0.915017, 1.50216", \
            "0.078716, 0.203619, 0.265085, 0.373621, 0.570085, 0.915018, 1.50216", \
            "0.078874, 0.203702, 0.265085, 0.373632, 0.570085, 0.915015, 1.50217", \
            "0.0792882, 0.203978, 0.265263, 0.373684, 0.570148, 0.915047, 1.50217", \
            "0.0815775, 0.204618, 0.265591, 0.373729, 0.570086, 0.915024, 1.50218" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.372224, 0.512606, 0.583533, 0.696418, 0.883613, 1.19484, 1.71297", \
            "0.407497, 0.547876, 0.618796, 0.731647, 0.918829, 1.23003, 1.74818", \
            "0.443025, 0.583378, 0.654303, 0.767156, 0.954296, 1.26548, 1.78362", \
            "0.513056, 0.653393, 0.724318, 0.837172, 1.02429, 1.33544, 1.85356", \
            "0.633711, 0.774106, 0.845056, 0.95791, 1.14503, 1.45617, 1.97428", \
            "0.811525, 0.951858, 1.02268, 1.13545, 1.32259, 1.63374, 2.15187", \
            "1.05534, 1.19625, 1.26714, 1.37995, 1.567, 1.87803, 2.39602" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0551727, 0.182656, 0.270332, 0.423645, 0.687552, 1.13148, 1.87254", \
            "0.0551757, 0.182656, 0.270344, 0.423643, 0.687546, 1.13148, 1.87254", \
            "0.0551721, 0.182652, 0.270353, 0.423638, 0.687544, 1.13147, 1.87254", \
            "0.0551906, 0.182661, 0.270357, 0.423634, 0.687537, 1.13146, 1.87253", \
            "0.0552835, 0.182675, 0.270321, 0.423625, 0.687534, 1.13146, 1.87251", \
            "0.0557153, 0.182721, 0.270176, 0.423458, 0.687431, 1.13144, 1.8725", \
            "0.0569012, 0.183225, 0.270558, 0.423519, 0.687175, 1.13101, 1.87214" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214156, 0.0216905, 0.0216508, 0.0215155, 0.0212147, 0.0206449, 0.0196243", \
            "0.021205, 0.0214785, 0.0214377, 0.0213011, 0.0209999, 0.0204296, 0.019408", \
            "0.0210835, 0.0213566, 0.0213153, 0.0211783, 0.0208752, 0.020305, 0.019281", \
            "0.0210156, 0.0212879, 0.0212447, 0.0211051, 0.0208005, 0.0202288, 0.0192033", \
            "0.0210573, 0.0213219, 0.0212768, 0.0211347, 0.0208263, 0.0202513, 0.019224", \
            "0.0213133, 0.021572, 0.0215232, 0.0213752, 0.0210633, 0.0204831, 0.0194518", \
            "0.0220223, 0.0222644, 0.0222121, 0.0220611, 0.0217439, 0.021158, 0.0201197" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219092, 0.0222365, 0.0223409, 0.0224361, 0.0225948, 0.0229327, 0.0234374", \
            "0.0217184, 0.0220451, 0.0221496, 0.0222446, 0.0224051, 0.0227455, 0.0232516", \
            "0.0215984, 0.0219232, 0.0220285, 0.0221238, 0.0222857, 0.02263, 0.0231362", \
            "0.0215345, 0.0218545, 0.0219589, 0.0220559, 0.0222231, 0.0225744, 0.0230841", \
            "0.0216268, 0.0219313, 0.022036, 0.0221365, 0.022316, 0.0226863, 0.0232032", \
            "0.0220739, 0.0223511, 0.0224514, 0.0225559, 0.0227604, 0.0231691, 0.0237096", \
            "0.0233072, 0.0235193, 0.0236154, 0.0237242, 0.0239727, 0.0244644, 0.0250594" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271399, 0.0275157, 0.0275435, 0.0275194, 0.0273973, 0.0271098, 0.0265338", \
            "0.0269524, 0.0273262, 0.0273534, 0.0273245, 0.0271989, 0.0269081, 0.0263325", \
            "0.0268187, 0.0271903, 0.027216, 0.0271856, 0.0270555, 0.0267615, 0.026186", \
            "0.0266213, 0.0269884, 0.0270128, 0.0269814, 0.0268459, 0.0265468, 0.0259677", \
            "0.0264713, 0.0268328, 0.0268571, 0.0268236, 0.0266833, 0.0263764, 0.0257909", \
            "0.0266246, 0.0269509, 0.0269679, 0.026928, 0.0267808, 0.0264646, 0.0258697", \
            "0.0273464, 0.0276258, 0.027633, 0.0275865, 0.0274346, 0.0271133, 0.0265135" \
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
      value : 3198.36;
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
      capacitance : 0.00300084;
      rise_capacitance : 0.00300087;
      fall_capacitance : 0.00300081;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00945179;
      rise_capacitance : 0.00957479;
      fall_capacitance : 0.00932879;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00606261;
      rise_capacitance : 0.0060563;
      fall_capacitance : 0.00606892;
      max_transition : 2.5074;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.00146455;
      rise_capacitance : 0.00143923;
      fall_capacitance : 0.00148986;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00326349;
      rise_capacitance : 0.00330481;
      fall_capacitance : 0.00322216;
      max_transition : 2.5074;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.406389, 0.494208, 0.560834, 0.67164, 0.857603, 1.16788, 1.68524", \
            "0.442, 0.529813, 0.59644, 0.707245, 0.893207, 1.20349, 1.72085", \
            "0.477612, 0.565424, 0.632031, 0.742859, 0.928821, 1.23908, 1.75644", \
            "0.541711, 0.629531, 0.69614, 0.806964, 0.992927, 1.30318, 1.82055", \
            "0.641682, 0.729486, 0.796104, 0.906915, 1.0929, 1.40315, 1.92051", \
            "0.786902, 0.874707, 0.941325, 1.05213, 1.23809, 1.54835, 2.0657", \
            "0.994065, 1.08172, 1.14831, 1.25908, 1.44501, 1.75527, 2.27262" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0407018, 0.163288, 0.258792, 0.417519, 0.683882, 1.12831, 1.86938", \
            "0.0407043, 0.163288, 0.258791, 0.417521, 0.683872, 1.12831, 1.86938", \
            "0.040707, 0.163249, 0.258795, 0.417514, 0.683863, 1.1283, 1.86938", \
            "0.0407124, 0.163258, 0.258794, 0.417518, 0.683862, 1.1283, 1.86938", \
            "0.0407615, 0.163272, 0.258791, 0.417513, 0.683865, 1.12831, 1.86938", \
            "0.0408231, 0.163279, 0.258727, 0.417525, 0.683877, 1.12831, 1.86938", \
            "0.0410747, 0.163319, 0.258775, 0.417488, 0.683785, 1.12828, 1.86939" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.355911, 0.437515, 0.494641, 0.589097, 0.747269, 1.01101, 1.45069", \
            "0.39158, 0.473177, 0.530327, 0.624762, 0.782941, 1.04668, 1.48635", \
            "0.42732, 0.508927, 0.566058, 0.66052, 0.818679, 1.08244, 1.52212", \
            "0.491526, 0.573127, 0.630271, 0.724703, 0.882888, 1.14664, 1.58631", \
            "0.58912, 0.67073, 0.727884, 0.82232, 0.980502, 1.24424, 1.68393", \
            "0.727116, 0.808673, 0.865821, 0.960273, 1.11847, 1.38221, 1.8219", \
            "0.913089, 0.994591, 1.05174, 1.14618, 1.30439, 1.56814, 2.00781" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030856, 0.132669, 0.208597, 0.335008, 0.547307, 0.901572, 1.49226", \
            "0.0308921, 0.132668, 0.208589, 0.33501, 0.547294, 0.901572, 1.49226", \
            "0.03086, 0.13267, 0.208582, 0.334995, 0.547306, 0.901571, 1.49226", \
            "0.0308615, 0.13267, 0.208583, 0.334994, 0.547303, 0.901569, 1.49226", \
            "0.0308746, 0.132658, 0.208586, 0.335008, 0.547295, 0.901576, 1.49226", \
            "0.0308935, 0.132664, 0.208564, 0.334963, 0.547285, 0.901575, 1.49226", \
            "0.0309038, 0.132666, 0.208553, 0.334927, 0.547202, 0.901522, 1.49226" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&SCE";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.434467, 0.516009, 0.573115, 0.667629, 0.825935, 1.08983, 1.52966", \
            "0.469748, 0.551295, 0.608418, 0.702917, 0.861224, 1.1251, 1.56493", \
            "0.505249, 0.586785, 0.643902, 0.738404, 0.896708, 1.16059, 1.60041", \
            "0.575254, 0.656787, 0.713895, 0.808399, 0.966706, 1.23059, 1.67041", \
            "0.695807, 0.777346, 0.834465, 0.928985, 1.0873, 1.35122, 1.79109", \
            "0.873328, 0.954869, 1.012, 1.10655, 1.26493, 1.5289, 1.96884", \
            "1.11737, 1.19882, 1.25597, 1.35053, 1.50891, 1.77296, 2.21298" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299554, 0.132354, 0.208293, 0.334796, 0.54723, 0.901567, 1.49226", \
            "0.0299554, 0.132353, 0.208302, 0.334822, 0.547219, 0.90156, 1.49226", \
            "0.0299346, 0.132355, 0.208272, 0.334813, 0.547222, 0.90156, 1.49226", \
            "0.029958, 0.132352, 0.20825, 0.334811, 0.547218, 0.901565, 1.49226", \
            "0.0299559, 0.132353, 0.20827, 0.334822, 0.54723, 0.90156, 1.49226", \
            "0.0299939, 0.132349, 0.208256, 0.334795, 0.547219, 0.901555, 1.49226", \
            "0.0301558, 0.132388, 0.208266, 0.334734, 0.547133, 0.901533, 1.49225" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215266, 0.0218296, 0.0219124, 0.0219714, 0.0220814, 0.0223548, 0.0227428", \
            "0.0213356, 0.0216376, 0.0217201, 0.0217793, 0.0218916, 0.0221674, 0.0225561", \
            "0.0212189, 0.0215206, 0.0216017, 0.0216622, 0.0217767, 0.0220546, 0.0224444", \
            "0.0211545, 0.0214518, 0.0215322, 0.0215937, 0.0217138, 0.0219997, 0.0223926", \
            "0.0212369, 0.0215196, 0.0215987, 0.0216623, 0.0217974, 0.0221024, 0.0225039", \
            "0.0216468, 0.0219014, 0.0219753, 0.0220429, 0.0222027, 0.0225523, 0.0229782", \
            "0.0227941, 0.022983, 0.0230521, 0.0231232, 0.0233326, 0.0237716, 0.0242567" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020058, 0.0199248, 0.0195969, 0.0189848, 0.0178863, 0.0159884, 0.0127539", \
            "0.0197748, 0.0196401, 0.0193119, 0.0186991, 0.0176006, 0.0157009, 0.0124653", \
            "0.0195859, 0.0194506, 0.0191215, 0.0185086, 0.0174085, 0.0155087, 0.0122728", \
            "0.0193712, 0.0192346, 0.0189041, 0.0182881, 0.0171867, 0.0152855, 0.0120477", \
            "0.0191037, 0.0189624, 0.0186295, 0.0180108, 0.0169066, 0.0150036, 0.0117625", \
            "0.0187346, 0.0185858, 0.0182501, 0.0176273, 0.0165196, 0.0146119, 0.0113649", \
            "0.0181897, 0.0180237, 0.0176849, 0.0170583, 0.0159441, 0.0140297, 0.0107756" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&SCE";
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264089, 0.0268266, 0.0268867, 0.0269182, 0.0268976, 0.0267909, 0.0265289", \
            "0.026226, 0.0266435, 0.0267027, 0.0267314, 0.0267067, 0.0265972, 0.0263358", \
            "0.0260989, 0.026514, 0.0265732, 0.0265999, 0.0265714, 0.0264592, 0.0261989", \
            "0.0259182, 0.026331, 0.02639, 0.0264158, 0.0263835, 0.0262665, 0.0260031", \
            "0.0258035, 0.0262147, 0.0262749, 0.0263015, 0.0262662, 0.0261415, 0.0258725", \
            "0.026037, 0.0264197, 0.0264715, 0.0264943, 0.026455, 0.0263238, 0.0260481", \
            "0.0269281, 0.0272666, 0.0273131, 0.0273318, 0.0272921, 0.0271598, 0.0268828" \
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.291641, 0.440561, 0.513521, 0.626843, 0.813741, 1.12454, 1.64228", \
            "0.327322, 0.47622, 0.549194, 0.662507, 0.849413, 1.1602, 1.67794", \
            "0.363061, 0.511969, 0.584936, 0.698262, 0.885155, 1.19596, 1.71369", \
            "0.427265, 0.576172, 0.649139, 0.762446, 0.949354, 1.26015, 1.77789", \
            "0.52487, 0.67377, 0.74674, 0.860038, 1.04695, 1.35774, 1.87548", \
            "0.662819, 0.811766, 0.884722, 0.998026, 1.18495, 1.49576, 2.0135", \
            "0.848716, 0.997708, 1.0707, 1.18401, 1.37095, 1.68178, 2.19951" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0569183, 0.190944, 0.276605, 0.426807, 0.688416, 1.13165, 1.87263", \
            "0.0568678, 0.190937, 0.276635, 0.426805, 0.688391, 1.13165, 1.87263", \
            "0.0569049, 0.190931, 0.276643, 0.426821, 0.688415, 1.13165, 1.87262", \
            "0.0568695, 0.190924, 0.276637, 0.426821, 0.688415, 1.13165, 1.87263", \
            "0.0568589, 0.19092, 0.276639, 0.426828, 0.688394, 1.13165, 1.87263", \
            "0.0569595, 0.190962, 0.276618, 0.426759, 0.688382, 1.13164, 1.87263", \
            "0.0571856, 0.191053, 0.276706, 0.426822, 0.688329, 1.13162, 1.87263" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.326303, 0.507313, 0.581657, 0.686494, 0.849341, 1.11459, 1.55494", \
            "0.36191, 0.542918, 0.617263, 0.722102, 0.884946, 1.15017, 1.59051", \
            "0.397516, 0.578513, 0.652863, 0.757712, 0.920551, 1.18576, 1.62608", \
            "0.461619, 0.642592, 0.716946, 0.821802, 0.984643, 1.24984, 1.69013", \
            "0.561529, 0.742495, 0.816847, 0.921713, 1.08458, 1.34976, 1.79002", \
            "0.706709, 0.887653, 0.962038, 1.06695, 1.22985, 1.49503, 1.93526", \
            "0.913316, 1.09476, 1.16915, 1.27408, 1.437, 1.70221, 2.14244" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0787823, 0.203411, 0.264929, 0.373501, 0.570046, 0.915026, 1.5022", \
            "0.0787895, 0.203415, 0.264931, 0.373505, 0.570059, 0.915028, 1.5022", \
            "0.0787951, 0.20348, 0.264934, 0.373497, 0.570053, 0.915023, 1.5022", \
            "0.0787744, 0.203502, 0.26495, 0.373507, 0.570055, 0.915024, 1.5022", \
            "0.0789815, 0.203568, 0.264988, 0.37351, 0.570065, 0.915035, 1.5022", \
            "0.079347, 0.20385, 0.265103, 0.373588, 0.570117, 0.915062, 1.50221", \
            "0.0814688, 0.204444, 0.265457, 0.37367, 0.570069, 0.915038, 1.50222" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&SCE";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.372032, 0.512225, 0.583127, 0.696027, 0.883237, 1.19448, 1.71265", \
            "0.407313, 0.547503, 0.618419, 0.731274, 0.918459, 1.22969, 1.74786", \
            "0.442811, 0.582988, 0.653893, 0.766743, 0.953902, 1.26511, 1.78327", \
            "0.512821, 0.652977, 0.723886, 0.836726, 1.02386, 1.33503, 1.85318", \
            "0.633369, 0.773585, 0.84451, 0.957367, 1.1445, 1.45565, 1.97377", \
            "0.810995, 0.951147, 1.02197, 1.13475, 1.32188, 1.63303, 2.15118", \
            "1.05449, 1.19522, 1.26611, 1.37891, 1.56597, 1.87704, 2.39506" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0552497, 0.18265, 0.270374, 0.42371, 0.687633, 1.13155, 1.87262", \
            "0.0552548, 0.182653, 0.270357, 0.423701, 0.687627, 1.13156, 1.87262", \
            "0.0552032, 0.182653, 0.270394, 0.42371, 0.687628, 1.13155, 1.87261", \
            "0.0552102, 0.18267, 0.2704, 0.423708, 0.687619, 1.13155, 1.8726", \
            "0.0553567, 0.182673, 0.270399, 0.423697, 0.68762, 1.13154, 1.87259", \
            "0.0557562, 0.182735, 0.270188, 0.423544, 0.687503, 1.13152, 1.87258", \
            "0.0569821, 0.183232, 0.270613, 0.423618, 0.687322, 1.13116, 1.87227" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020058, 0.0199248, 0.0195969, 0.0189848, 0.0178863, 0.0159884, 0.0127539", \
            "0.0197748, 0.0196401, 0.0193119, 0.0186991, 0.0176006, 0.0157009, 0.0124653", \
            "0.0195859, 0.0194506, 0.0191215, 0.0185086, 0.0174085, 0.0155087, 0.0122728", \
            "0.0193712, 0.0192346, 0.0189041, 0.0182881, 0.0171867, 0.0152855, 0.0120477", \
            "0.0191037, 0.0189624, 0.0186295, 0.0180108, 0.0169066, 0.0150036, 0.0117625", \
            "0.0187346, 0.0185858, 0.0182501, 0.0176273, 0.0165196, 0.0146119, 0.0113649", \
            "0.0181897, 0.0180237, 0.0176849, 0.0170583, 0.0159441, 0.0140297, 0.0107756" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215266, 0.0218296, 0.0219124, 0.0219714, 0.0220814, 0.0223548, 0.0227428", \
            "0.0213356, 0.0216376, 0.0217201, 0.0217793, 0.0218916, 0.0221674, 0.0225561", \
            "0.0212189, 0.0215206, 0.0216017, 0.0216622, 0.0217767, 0.0220546, 0.0224444", \
            "0.0211545, 0.0214518, 0.0215322, 0.0215937, 0.0217138, 0.0219997, 0.0223926", \
            "0.0212369, 0.0215196, 0.0215987, 0.0216623, 0.0217974, 0.0221024, 0.0225039", \
            "0.0216468, 0.0219014, 0.0219753, 0.0220429, 0.0222027, 0.0225523, 0.0229782", \
            "0.0227941, 0.022983, 0.0230521, 0.0231232, 0.0233326, 0.0237716, 0.0242567" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&SCE";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264089, 0.0268266, 0.0268867, 0.0269182, 0.0268976, 0.0267909, 0.0265289", \
            "0.026226, 0.0266435, 0.0267027, 0.0267314, 0.0267067, 0.0265972, 0.0263358", \
            "0.0260989, 0.026514, 0.0265732, 0.0265999, 0.0265714, 0.0264592, 0.0261989", \
            "0.0259182, 0.026331, 0.02639, 0.0264158, 0.0263835, 0.0262665, 0.0260031", \
            "0.0258035, 0.0262147, 0.0262749, 0.0263015, 0.0262662, 0.0261415, 0.0258725", \
            "0.026037, 0.0264197, 0.0264715, 0.0264943, 0.026455, 0.0263238, 0.0260481", \
            "0.0269281, 0.0272666, 0.0273131, 0.0273318, 0.0272921, 0.0271598, 0.0268828" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SCE&SCD)|(!SCE&D)";
      clear : "!RESET_B";
    }
  }
}
