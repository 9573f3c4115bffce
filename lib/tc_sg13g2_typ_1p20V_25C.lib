/* tc_sg13g2_typ_1p20V_25C: thresh-capture cells at tt, 1.2 V, 25 C.
   Written by thresh.characterize from ngspice runs on the netlists that signoff extract
   writes, with the kit's models (cornerMOSlv.lib, section mos_tt).
   Delays are taken at 50 % of VDD and slews from 20 to 80 %, with straight input
   ramps whose 20 to 80 % time is the index value and a time step of at most 10 ps.
   Internal power is the energy drawn from VDD over the event, less leakage and
   the charge put on the output loads. A clear or preset arc is timed in the side
   state named by its when, the slowest one at slew 0.174 ns and load 0.039 pF.
   Setup, hold, recovery, removal and pulse widths are not characterised yet. */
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
    cell_leakage_power : 249.772;
    leakage_power () {
      value : 231.494;
      when : "!A";
    }
    leakage_power () {
      value : 268.05;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00997896;
      rise_capacitance : 0.0100962;
      fall_capacitance : 0.0098617;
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
            "0.11111, 0.174842, 0.217898, 0.289012, 0.407965, 0.606164, 0.936458", \
            "0.146959, 0.210614, 0.253642, 0.324688, 0.443583, 0.641715, 0.971936", \
            "0.186975, 0.250558, 0.293573, 0.364609, 0.483447, 0.681524, 1.01168", \
            "0.259614, 0.323185, 0.366191, 0.437157, 0.555928, 0.753914, 1.08397", \
            "0.383845, 0.447555, 0.490595, 0.561573, 0.680409, 0.878427, 1.20852", \
            "0.591968, 0.655972, 0.699088, 0.770137, 0.8891, 1.08729, 1.41755", \
            "0.944821, 1.00905, 1.0522, 1.12327, 1.24222, 1.44042, 1.77071" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155868, 0.103568, 0.165839, 0.268815, 0.441271, 0.729002, 1.20857", \
            "0.0155922, 0.103595, 0.165835, 0.268814, 0.441255, 0.729006, 1.20857", \
            "0.0156161, 0.103629, 0.165822, 0.268808, 0.441272, 0.728995, 1.20857", \
            "0.0160295, 0.103699, 0.165845, 0.268785, 0.441242, 0.729005, 1.20857", \
            "0.0165277, 0.103786, 0.165866, 0.268837, 0.441295, 0.729007, 1.20857", \
            "0.0172794, 0.103761, 0.165935, 0.268768, 0.441309, 0.729028, 1.20858", \
            "0.0182738, 0.10397, 0.165963, 0.26885, 0.441267, 0.72905, 1.20861" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0900389, 0.142219, 0.176569, 0.233187, 0.327898, 0.485654, 0.748554", \
            "0.128214, 0.180401, 0.214734, 0.271351, 0.366064, 0.523824, 0.786729", \
            "0.166285, 0.218551, 0.252845, 0.309487, 0.404184, 0.561947, 0.824862", \
            "0.231368, 0.283752, 0.318137, 0.374743, 0.469456, 0.627218, 0.890133", \
            "0.344203, 0.396811, 0.43117, 0.48779, 0.582506, 0.740272, 1.00318", \
            "0.536972, 0.589871, 0.624247, 0.680858, 0.775551, 0.933336, 1.19625", \
            "0.865867, 0.919181, 0.953564, 1.01017, 1.10485, 1.26262, 1.52553" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0136846, 0.0785809, 0.124673, 0.201062, 0.329197, 0.542773, 0.89896", \
            "0.0136943, 0.078581, 0.124621, 0.201069, 0.329197, 0.542774, 0.89896", \
            "0.0137882, 0.0784775, 0.124658, 0.201117, 0.329172, 0.542794, 0.898961", \
            "0.0141125, 0.0785964, 0.12474, 0.201083, 0.329195, 0.542785, 0.898962", \
            "0.0145153, 0.0787259, 0.124773, 0.201135, 0.329224, 0.542818, 0.898957", \
            "0.0150919, 0.0788052, 0.124801, 0.201157, 0.329219, 0.542843, 0.898993", \
            "0.0158809, 0.0790588, 0.124874, 0.201182, 0.329183, 0.542823, 0.898999" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232469, 0.0236034, 0.0236747, 0.0237352, 0.0237906, 0.0238451, 0.023897", \
            "0.0232696, 0.0236037, 0.023664, 0.0237087, 0.0237459, 0.0237809, 0.0238134", \
            "0.0246641, 0.0249799, 0.0250325, 0.0250715, 0.0250971, 0.0251189, 0.025133", \
            "0.0277605, 0.0280643, 0.0281179, 0.0281494, 0.0281675, 0.0281763, 0.0281796", \
            "0.0338473, 0.034172, 0.0342251, 0.034272, 0.0343033, 0.0343263, 0.0343423", \
            "0.0438875, 0.0442195, 0.0443042, 0.0443723, 0.0444276, 0.0444753, 0.0445219", \
            "0.0606119, 0.0609441, 0.0610351, 0.0611116, 0.0611772, 0.0612357, 0.0612864" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00912638, 0.0094651, 0.00950349, 0.00953715, 0.0095679, 0.00959629, 0.00962338", \
            "0.00946123, 0.00979487, 0.0098319, 0.00986533, 0.00989722, 0.00992722, 0.00995581", \
            "0.0108043, 0.0111418, 0.0111796, 0.011214, 0.0112466, 0.011278, 0.0113075", \
            "0.0139339, 0.0142739, 0.014314, 0.0143486, 0.014382, 0.014414, 0.0144453", \
            "0.0202634, 0.0206066, 0.0206506, 0.0206859, 0.0207196, 0.020751, 0.0207827", \
            "0.0310868, 0.0314298, 0.0314767, 0.0315155, 0.0315494, 0.0315804, 0.0316113", \
            "0.0489144, 0.0492542, 0.0493047, 0.0493461, 0.0493811, 0.0494124, 0.0494424" \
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
      value : 713.653;
      when : "CLK&D&RESET_B&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00292477;
      rise_capacitance : 0.00292529;
      fall_capacitance : 0.00292424;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00998183;
      rise_capacitance : 0.0101001;
      fall_capacitance : 0.00986359;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00702331;
      rise_capacitance : 0.00701936;
      fall_capacitance : 0.00702725;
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
            "0.254648, 0.310754, 0.353307, 0.42409, 0.542777, 0.740798, 1.07096", \
            "0.289109, 0.345204, 0.387782, 0.458551, 0.577237, 0.775253, 1.10542", \
            "0.32011, 0.376209, 0.418774, 0.489542, 0.608227, 0.80625, 1.13642", \
            "0.369419, 0.425514, 0.468086, 0.538832, 0.657548, 0.855547, 1.18571", \
            "0.441699, 0.497798, 0.540323, 0.61109, 0.729807, 0.927819, 1.25798", \
            "0.54481, 0.600895, 0.643419, 0.714165, 0.832839, 1.03085, 1.36101", \
            "0.690686, 0.746414, 0.788857, 0.859579, 0.978222, 1.17621, 1.50636" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259607, 0.105019, 0.166999, 0.269691, 0.441993, 0.729533, 1.20899", \
            "0.0259672, 0.105074, 0.166955, 0.269663, 0.441978, 0.729528, 1.20899", \
            "0.0259733, 0.105059, 0.166962, 0.269702, 0.441998, 0.729533, 1.20899", \
            "0.0259589, 0.105068, 0.166977, 0.269708, 0.441986, 0.729519, 1.20899", \
            "0.0260021, 0.105047, 0.166971, 0.269704, 0.44201, 0.729529, 1.20899", \
            "0.0260836, 0.10501, 0.166988, 0.269694, 0.441949, 0.729505, 1.209", \
            "0.0265924, 0.105154, 0.166927, 0.269666, 0.44195, 0.729448, 1.20896" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.221401, 0.271048, 0.305275, 0.361806, 0.456384, 0.61406, 0.876889", \
            "0.255957, 0.305601, 0.339825, 0.396354, 0.490925, 0.648607, 0.911446", \
            "0.287015, 0.336659, 0.370891, 0.42741, 0.521987, 0.67967, 0.942505", \
            "0.335336, 0.384979, 0.419199, 0.475733, 0.570302, 0.727981, 0.990817", \
            "0.404523, 0.454142, 0.488364, 0.544874, 0.639469, 0.797149, 1.05998", \
            "0.498849, 0.548444, 0.582667, 0.639192, 0.733768, 0.891454, 1.15431", \
            "0.622993, 0.672551, 0.706788, 0.763304, 0.857882, 1.01557, 1.27844" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188673, 0.0799986, 0.125886, 0.202035, 0.329942, 0.543455, 0.899519", \
            "0.0188743, 0.0800096, 0.125881, 0.202039, 0.329902, 0.543472, 0.899508", \
            "0.01886, 0.080007, 0.12588, 0.202034, 0.329896, 0.543472, 0.899521", \
            "0.0188663, 0.0799956, 0.125847, 0.202035, 0.329913, 0.543477, 0.899513", \
            "0.0188733, 0.0800056, 0.125743, 0.202017, 0.329912, 0.543471, 0.899509", \
            "0.0188962, 0.0800073, 0.125877, 0.202006, 0.329828, 0.543427, 0.89952", \
            "0.0189165, 0.08001, 0.125876, 0.202003, 0.329824, 0.543375, 0.89952" \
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
            "0.266286, 0.315874, 0.350079, 0.406609, 0.501233, 0.658999, 0.921907", \
            "0.300015, 0.349595, 0.383822, 0.440335, 0.534957, 0.69272, 0.955628", \
            "0.333235, 0.382811, 0.417038, 0.473552, 0.568179, 0.725933, 0.988843", \
            "0.392066, 0.44165, 0.475897, 0.532394, 0.627043, 0.784801, 1.04773", \
            "0.480094, 0.529693, 0.563921, 0.620462, 0.715142, 0.872928, 1.13588", \
            "0.601694, 0.651242, 0.685493, 0.742021, 0.836707, 0.994537, 1.25755", \
            "0.764536, 0.813994, 0.848244, 0.904774, 0.999479, 1.15733, 1.42038" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183345, 0.0798923, 0.125677, 0.201892, 0.329842, 0.543468, 0.89951", \
            "0.0183294, 0.0799725, 0.125646, 0.201836, 0.329852, 0.543468, 0.899514", \
            "0.0183245, 0.0799145, 0.125752, 0.201855, 0.329848, 0.543468, 0.899518", \
            "0.0183352, 0.0799193, 0.125757, 0.201847, 0.329851, 0.543468, 0.899522", \
            "0.0183431, 0.0799087, 0.125628, 0.201827, 0.329875, 0.543448, 0.89952", \
            "0.0184313, 0.0799257, 0.125657, 0.20186, 0.329756, 0.543419, 0.899513", \
            "0.0185775, 0.0799856, 0.125757, 0.201849, 0.329766, 0.543359, 0.899512" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027272, 0.0275635, 0.0276989, 0.0278054, 0.0279228, 0.0282102, 0.0288518", \
            "0.0269521, 0.027241, 0.0273778, 0.0274837, 0.0276023, 0.0278929, 0.0285371", \
            "0.026874, 0.0271596, 0.0272951, 0.0274039, 0.0275223, 0.0278158, 0.0284639", \
            "0.0269796, 0.0272501, 0.0273864, 0.0274938, 0.0276192, 0.0279202, 0.0285762", \
            "0.0275022, 0.0277426, 0.0278767, 0.0279893, 0.0281225, 0.0284443, 0.0291215", \
            "0.0289629, 0.0291459, 0.0292729, 0.0293891, 0.0295318, 0.0298906, 0.0306137", \
            "0.0325115, 0.032547, 0.032658, 0.0327679, 0.032932, 0.0333637, 0.0341847" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268174, 0.0272614, 0.0273033, 0.0272664, 0.0271293, 0.0268162, 0.0262256", \
            "0.0265222, 0.0269659, 0.027008, 0.0269691, 0.0268294, 0.026516, 0.0259236", \
            "0.0264896, 0.0269331, 0.0269743, 0.0269341, 0.0267925, 0.0264786, 0.0258859", \
            "0.0266412, 0.0270836, 0.0271216, 0.0270804, 0.0269366, 0.0266214, 0.0260287", \
            "0.0271865, 0.0276206, 0.0276514, 0.0276095, 0.0274639, 0.0271465, 0.0265511", \
            "0.0285468, 0.0289659, 0.0289994, 0.0289538, 0.0288038, 0.0284815, 0.0278831", \
            "0.0316531, 0.0320517, 0.0320832, 0.0320316, 0.0318774, 0.0315501, 0.0309486" \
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
            "0.0338081, 0.0343188, 0.0343885, 0.0343988, 0.0343353, 0.034128, 0.0336756", \
            "0.0335202, 0.0340283, 0.0340967, 0.0341032, 0.0340324, 0.0338192, 0.0333681", \
            "0.0333495, 0.0338521, 0.0339199, 0.0339251, 0.0338504, 0.0336327, 0.033179", \
            "0.0332624, 0.0337606, 0.0338294, 0.0338339, 0.0337548, 0.0335295, 0.0330688", \
            "0.0336353, 0.0340897, 0.0341559, 0.0341551, 0.03407, 0.0338339, 0.0333629", \
            "0.0349251, 0.0353374, 0.0353882, 0.035382, 0.0352898, 0.035049, 0.0345684", \
            "0.03793, 0.0382714, 0.0383108, 0.0382939, 0.0382003, 0.0379562, 0.0374721" \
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
            "0.182189, 0.275668, 0.322117, 0.394454, 0.513769, 0.712114, 1.04249", \
            "0.216748, 0.310227, 0.356678, 0.429011, 0.548315, 0.746668, 1.07704", \
            "0.247805, 0.341292, 0.387741, 0.460068, 0.579376, 0.77773, 1.1081", \
            "0.296114, 0.389622, 0.436072, 0.508395, 0.627697, 0.826056, 1.15643", \
            "0.365273, 0.458801, 0.505245, 0.577554, 0.696875, 0.895235, 1.22561", \
            "0.459541, 0.553133, 0.599588, 0.671917, 0.791213, 0.989589, 1.31999", \
            "0.58364, 0.677226, 0.723703, 0.79603, 0.915328, 1.1137, 1.44412" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0346835, 0.121678, 0.177705, 0.275244, 0.444688, 0.731475, 1.21084", \
            "0.0346588, 0.121643, 0.177711, 0.275237, 0.444657, 0.731485, 1.21085", \
            "0.034666, 0.121645, 0.177711, 0.275245, 0.444662, 0.73148, 1.21084", \
            "0.0346762, 0.12168, 0.17774, 0.275248, 0.444676, 0.731486, 1.21085", \
            "0.034766, 0.121684, 0.177716, 0.275233, 0.444651, 0.731481, 1.21085", \
            "0.0348964, 0.121753, 0.177753, 0.275244, 0.44463, 0.731452, 1.21085", \
            "0.0350786, 0.121797, 0.177783, 0.275228, 0.44463, 0.731397, 1.21085" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.205009, 0.318616, 0.364571, 0.428708, 0.527082, 0.686051, 0.949364", \
            "0.239463, 0.35307, 0.399028, 0.463165, 0.561541, 0.720509, 0.983812", \
            "0.270458, 0.384057, 0.430014, 0.494159, 0.592538, 0.751502, 1.0148", \
            "0.319779, 0.433305, 0.47927, 0.543417, 0.641797, 0.800767, 1.06405", \
            "0.392004, 0.505575, 0.55154, 0.615726, 0.714134, 0.873105, 1.13639", \
            "0.494976, 0.608596, 0.654576, 0.718759, 0.817182, 0.976164, 1.23945", \
            "0.639716, 0.754853, 0.800885, 0.865125, 0.963568, 1.12257, 1.38585" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0484124, 0.126777, 0.163843, 0.228839, 0.346369, 0.55311, 0.906231", \
            "0.0483768, 0.126691, 0.163931, 0.228867, 0.346366, 0.55312, 0.906231", \
            "0.0484265, 0.126729, 0.163935, 0.228837, 0.34637, 0.553111, 0.906234", \
            "0.0484355, 0.12676, 0.163945, 0.228861, 0.346392, 0.553119, 0.90623", \
            "0.0486534, 0.126853, 0.164023, 0.228897, 0.346415, 0.553116, 0.906236", \
            "0.0493302, 0.127185, 0.16416, 0.228946, 0.34634, 0.553122, 0.906254", \
            "0.0528864, 0.128398, 0.164843, 0.229302, 0.346507, 0.553088, 0.906208" \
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
            "0.228122, 0.316553, 0.361823, 0.433833, 0.553286, 0.751881, 1.08247", \
            "0.261847, 0.350257, 0.39555, 0.467561, 0.586964, 0.785544, 1.11614", \
            "0.295067, 0.383479, 0.428745, 0.500762, 0.620163, 0.818715, 1.14931", \
            "0.353889, 0.442321, 0.487611, 0.559627, 0.679029, 0.877566, 1.20816", \
            "0.442022, 0.530395, 0.575606, 0.647625, 0.76703, 0.965568, 1.29615", \
            "0.563319, 0.652002, 0.697269, 0.769182, 0.888539, 1.08699, 1.41759", \
            "0.725749, 0.814922, 0.860205, 0.932182, 1.05156, 1.25009, 1.58065" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337137, 0.116987, 0.174064, 0.27344, 0.444211, 0.731418, 1.21084", \
            "0.03368, 0.116986, 0.174016, 0.273425, 0.444208, 0.731416, 1.21084", \
            "0.0337033, 0.116983, 0.174114, 0.273432, 0.444207, 0.731415, 1.21084", \
            "0.0337449, 0.116995, 0.174128, 0.273429, 0.444207, 0.731412, 1.21084", \
            "0.0339852, 0.116868, 0.173964, 0.273365, 0.444188, 0.731422, 1.21083", \
            "0.0345997, 0.11729, 0.174127, 0.273355, 0.443945, 0.731186, 1.21069", \
            "0.0356192, 0.117696, 0.17444, 0.273432, 0.444079, 0.731174, 1.21055" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268174, 0.0272614, 0.0273033, 0.0272664, 0.0271293, 0.0268162, 0.0262256", \
            "0.0265222, 0.0269659, 0.027008, 0.0269691, 0.0268294, 0.026516, 0.0259236", \
            "0.0264896, 0.0269331, 0.0269743, 0.0269341, 0.0267925, 0.0264786, 0.0258859", \
            "0.0266412, 0.0270836, 0.0271216, 0.0270804, 0.0269366, 0.0266214, 0.0260287", \
            "0.0271865, 0.0276206, 0.0276514, 0.0276095, 0.0274639, 0.0271465, 0.0265511", \
            "0.0285468, 0.0289659, 0.0289994, 0.0289538, 0.0288038, 0.0284815, 0.0278831", \
            "0.0316531, 0.0320517, 0.0320832, 0.0320316, 0.0318774, 0.0315501, 0.0309486" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027272, 0.0275635, 0.0276989, 0.0278054, 0.0279228, 0.0282102, 0.0288518", \
            "0.0269521, 0.027241, 0.0273778, 0.0274837, 0.0276023, 0.0278929, 0.0285371", \
            "0.026874, 0.0271596, 0.0272951, 0.0274039, 0.0275223, 0.0278158, 0.0284639", \
            "0.0269796, 0.0272501, 0.0273864, 0.0274938, 0.0276192, 0.0279202, 0.0285762", \
            "0.0275022, 0.0277426, 0.0278767, 0.0279893, 0.0281225, 0.0284443, 0.0291215", \
            "0.0289629, 0.0291459, 0.0292729, 0.0293891, 0.0295318, 0.0298906, 0.0306137", \
            "0.0325115, 0.032547, 0.032658, 0.0327679, 0.032932, 0.0333637, 0.0341847" \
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
            "0.0338081, 0.0343188, 0.0343885, 0.0343988, 0.0343353, 0.034128, 0.0336756", \
            "0.0335202, 0.0340283, 0.0340967, 0.0341032, 0.0340324, 0.0338192, 0.0333681", \
            "0.0333495, 0.0338521, 0.0339199, 0.0339251, 0.0338504, 0.0336327, 0.033179", \
            "0.0332624, 0.0337606, 0.0338294, 0.0338339, 0.0337548, 0.0335295, 0.0330688", \
            "0.0336353, 0.0340897, 0.0341559, 0.0341551, 0.03407, 0.0338339, 0.0333629", \
            "0.0349251, 0.0353374, 0.0353882, 0.035382, 0.0352898, 0.035049, 0.0345684", \
            "0.03793, 0.0382714, 0.0383108, 0.0382939, 0.0382003, 0.0379562, 0.0374721" \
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
      value : 766.89;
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
      value : 722.402;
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
      value : 624.277;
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
      value : 755.276;
      when : "CLK&D&RESET_B&!SCD&SCE&Q";
    }
    leakage_power () {
      value : 722.022;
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
      capacitance : 0.00308427;
      rise_capacitance : 0.00308439;
      fall_capacitance : 0.00308416;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00986635;
      rise_capacitance : 0.00998472;
      fall_capacitance : 0.00974798;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00618914;
      rise_capacitance : 0.00618501;
      fall_capacitance : 0.00619327;
      max_transition : 2.5074;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.00148755;
      rise_capacitance : 0.00146195;
      fall_capacitance : 0.00151316;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00337193;
      rise_capacitance : 0.00341436;
      fall_capacitance : 0.00332951;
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
            "0.251874, 0.307975, 0.350541, 0.421329, 0.540009, 0.738027, 1.06818", \
            "0.286273, 0.342377, 0.384936, 0.455702, 0.574405, 0.772427, 1.10258", \
            "0.317049, 0.37314, 0.415709, 0.486487, 0.60517, 0.80319, 1.13335", \
            "0.365564, 0.421652, 0.464223, 0.534995, 0.653686, 0.851695, 1.18185", \
            "0.436239, 0.492333, 0.534882, 0.605663, 0.724341, 0.922348, 1.25251", \
            "0.536658, 0.592729, 0.635282, 0.706026, 0.824705, 1.02272, 1.35289", \
            "0.678391, 0.734101, 0.776574, 0.847291, 0.965949, 1.16393, 1.49408" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260003, 0.105093, 0.167034, 0.269762, 0.442019, 0.729578, 1.20904", \
            "0.0259976, 0.105132, 0.167038, 0.269766, 0.442018, 0.729574, 1.20903", \
            "0.025977, 0.105128, 0.167042, 0.26976, 0.442051, 0.729577, 1.20903", \
            "0.0259859, 0.105134, 0.167033, 0.269758, 0.442057, 0.729579, 1.20903", \
            "0.0260018, 0.105052, 0.166972, 0.269732, 0.442058, 0.729578, 1.20903", \
            "0.0260909, 0.105152, 0.167038, 0.269761, 0.441988, 0.729563, 1.20904", \
            "0.0266235, 0.105115, 0.167014, 0.269739, 0.441998, 0.729491, 1.209" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.217555, 0.267209, 0.301429, 0.357957, 0.452533, 0.610207, 0.873047", \
            "0.252128, 0.301783, 0.33601, 0.392533, 0.487108, 0.644782, 0.907623", \
            "0.28294, 0.332589, 0.366821, 0.423339, 0.517912, 0.6756, 0.938437", \
            "0.330386, 0.380032, 0.414258, 0.470792, 0.565362, 0.723045, 0.985879", \
            "0.398001, 0.447624, 0.48185, 0.538362, 0.632969, 0.790633, 1.05348", \
            "0.489823, 0.539423, 0.573652, 0.630178, 0.724745, 0.882426, 1.14528", \
            "0.610315, 0.6599, 0.694126, 0.750674, 0.84523, 1.00292, 1.26578" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188955, 0.0800482, 0.125944, 0.202091, 0.329993, 0.543531, 0.899575", \
            "0.0188951, 0.0800924, 0.12596, 0.202079, 0.329979, 0.543531, 0.899578", \
            "0.0188923, 0.0800475, 0.125959, 0.202091, 0.329956, 0.543514, 0.899577", \
            "0.0188998, 0.0800651, 0.125941, 0.20209, 0.329959, 0.543501, 0.899568", \
            "0.0189093, 0.0800924, 0.125794, 0.201996, 0.329993, 0.543526, 0.899579", \
            "0.0189262, 0.0800515, 0.125933, 0.202059, 0.329878, 0.543471, 0.899571", \
            "0.0189318, 0.0800916, 0.125953, 0.202059, 0.329874, 0.543429, 0.899574" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26612, 0.315718, 0.349931, 0.406464, 0.50108, 0.658838, 0.921744", \
            "0.299834, 0.349427, 0.38364, 0.44017, 0.534793, 0.692543, 0.955451", \
            "0.333018, 0.382603, 0.416856, 0.473351, 0.567993, 0.725741, 0.988655", \
            "0.391808, 0.441405, 0.475632, 0.53215, 0.62679, 0.784561, 1.04748", \
            "0.479733, 0.529344, 0.563562, 0.620118, 0.714783, 0.872556, 1.13552", \
            "0.601172, 0.650733, 0.684989, 0.741507, 0.836194, 0.994021, 1.25704", \
            "0.763815, 0.813286, 0.8475, 0.904055, 0.998752, 1.15661, 1.41967" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183517, 0.079967, 0.125699, 0.201944, 0.329903, 0.543522, 0.899576", \
            "0.0183597, 0.079961, 0.125704, 0.201948, 0.329931, 0.543522, 0.899576", \
            "0.0183528, 0.0799543, 0.125719, 0.201887, 0.329904, 0.543522, 0.899574", \
            "0.0183594, 0.079967, 0.125689, 0.201921, 0.329903, 0.543522, 0.899576", \
            "0.0183747, 0.0799092, 0.125778, 0.201942, 0.329932, 0.543516, 0.899566", \
            "0.018463, 0.0799662, 0.125739, 0.201873, 0.32981, 0.543492, 0.89957", \
            "0.0186148, 0.0800285, 0.125766, 0.201864, 0.329833, 0.543412, 0.899574" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267054, 0.0270073, 0.0271427, 0.0272511, 0.02737, 0.0276838, 0.0283893", \
            "0.0263988, 0.0266985, 0.0268342, 0.0269405, 0.0270629, 0.0273793, 0.0280877", \
            "0.0263349, 0.0266299, 0.0267661, 0.0268726, 0.0269971, 0.0273163, 0.0280291", \
            "0.0264537, 0.026734, 0.0268704, 0.0269789, 0.0271076, 0.0274362, 0.0281579", \
            "0.0269888, 0.0272402, 0.0273773, 0.0274891, 0.0276261, 0.027975, 0.0287188", \
            "0.0284603, 0.0286553, 0.0287874, 0.028901, 0.0290511, 0.0294416, 0.0302362", \
            "0.0320118, 0.0320633, 0.0321789, 0.0322894, 0.0324607, 0.03293, 0.0338318" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026064, 0.0263815, 0.0263277, 0.0261272, 0.025712, 0.0249305, 0.0235475", \
            "0.0257612, 0.0260781, 0.0260227, 0.0258216, 0.0254043, 0.0246209, 0.0232368", \
            "0.0257182, 0.0260333, 0.025977, 0.0257729, 0.025354, 0.0245698, 0.023185", \
            "0.0258317, 0.0261436, 0.0260846, 0.0258775, 0.0254562, 0.0246704, 0.0232847", \
            "0.0262812, 0.0265846, 0.0265162, 0.0263093, 0.0258846, 0.0250942, 0.0237053", \
            "0.0274376, 0.0277231, 0.0276573, 0.0274426, 0.0270114, 0.026215, 0.0248205", \
            "0.0301094, 0.0303718, 0.0303006, 0.0300804, 0.0296409, 0.0288381, 0.0274368" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330519, 0.0335234, 0.0335657, 0.0335298, 0.0333875, 0.033048, 0.0323736", \
            "0.0327531, 0.0332225, 0.0332624, 0.0332209, 0.0330713, 0.0327271, 0.0320519", \
            "0.0325711, 0.0330371, 0.0330787, 0.0330349, 0.0328809, 0.0325304, 0.0318553", \
            "0.0324708, 0.0329323, 0.0329734, 0.03293, 0.0327706, 0.032412, 0.0317284", \
            "0.0328183, 0.0332344, 0.0332732, 0.033224, 0.0330576, 0.0326875, 0.0319919", \
            "0.0340504, 0.034424, 0.0344467, 0.0343903, 0.034218, 0.0338418, 0.0331361", \
            "0.0369305, 0.0372341, 0.0372443, 0.0371792, 0.0370028, 0.036623, 0.0359134" \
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
            "0.178418, 0.27181, 0.318242, 0.390577, 0.509871, 0.70822, 1.03859", \
            "0.212993, 0.306389, 0.352811, 0.425156, 0.544449, 0.742793, 1.07316", \
            "0.243803, 0.337198, 0.38362, 0.45595, 0.575247, 0.773599, 1.10396", \
            "0.291241, 0.38465, 0.431082, 0.503405, 0.622705, 0.821051, 1.15142", \
            "0.358837, 0.452262, 0.49868, 0.570991, 0.690304, 0.888655, 1.21903", \
            "0.450618, 0.54407, 0.590513, 0.662822, 0.782116, 0.980485, 1.31088", \
            "0.571092, 0.664503, 0.710941, 0.783288, 0.902569, 1.10095, 1.43135" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347357, 0.121667, 0.177713, 0.275243, 0.444727, 0.731538, 1.21091", \
            "0.0347324, 0.121637, 0.177655, 0.275212, 0.444713, 0.731534, 1.21091", \
            "0.0347112, 0.121658, 0.177654, 0.27527, 0.444712, 0.731518, 1.21091", \
            "0.03472, 0.121635, 0.177718, 0.275274, 0.4447, 0.731521, 1.21091", \
            "0.03479, 0.121655, 0.177723, 0.275246, 0.444725, 0.731537, 1.21091", \
            "0.0348819, 0.121734, 0.177751, 0.275269, 0.444671, 0.731493, 1.21092", \
            "0.0349937, 0.121724, 0.177707, 0.275282, 0.444668, 0.731447, 1.2109" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.202336, 0.315776, 0.361688, 0.425798, 0.524141, 0.683102, 0.946413", \
            "0.236734, 0.350186, 0.396089, 0.460197, 0.55854, 0.717496, 0.980807", \
            "0.267506, 0.380937, 0.426852, 0.490958, 0.589313, 0.748265, 1.01157", \
            "0.316027, 0.429393, 0.475311, 0.539427, 0.637792, 0.796741, 1.06003", \
            "0.38666, 0.500067, 0.545981, 0.610133, 0.70851, 0.867471, 1.13075", \
            "0.48695, 0.600394, 0.646328, 0.710492, 0.808876, 0.967854, 1.23113", \
            "0.627567, 0.742493, 0.788489, 0.852693, 0.95112, 1.11011, 1.37339" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0484828, 0.126665, 0.163819, 0.228797, 0.346356, 0.553108, 0.906262", \
            "0.0484919, 0.126591, 0.163815, 0.22879, 0.346353, 0.553101, 0.906252", \
            "0.0484719, 0.126616, 0.163816, 0.228818, 0.346345, 0.553109, 0.906252", \
            "0.0485103, 0.126643, 0.163849, 0.228824, 0.346333, 0.553113, 0.90625", \
            "0.0487017, 0.126777, 0.163965, 0.228869, 0.346369, 0.553137, 0.906261", \
            "0.0493322, 0.127031, 0.16406, 0.228884, 0.346341, 0.553103, 0.906269", \
            "0.052792, 0.128271, 0.164722, 0.229219, 0.346488, 0.553099, 0.906235" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228027, 0.316351, 0.361616, 0.433637, 0.553091, 0.751699, 1.08231", \
            "0.26174, 0.350059, 0.395315, 0.467314, 0.586746, 0.785338, 1.11596", \
            "0.294924, 0.383231, 0.428522, 0.500521, 0.619927, 0.818496, 1.14911", \
            "0.353709, 0.442036, 0.487319, 0.559326, 0.678734, 0.877289, 1.20789", \
            "0.441756, 0.530022, 0.575195, 0.647223, 0.766646, 0.965184, 1.29578", \
            "0.562883, 0.651461, 0.696722, 0.768655, 0.888008, 1.08647, 1.41708", \
            "0.725113, 0.814183, 0.859439, 0.931408, 1.05078, 1.24934, 1.57993" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337475, 0.116983, 0.174061, 0.273476, 0.444258, 0.731469, 1.2109", \
            "0.0337351, 0.116988, 0.174035, 0.273478, 0.444243, 0.731468, 1.2109", \
            "0.0337644, 0.117002, 0.174048, 0.273459, 0.444256, 0.731463, 1.21089", \
            "0.0338181, 0.117001, 0.174052, 0.273473, 0.444255, 0.731464, 1.21089", \
            "0.034054, 0.116931, 0.174067, 0.273427, 0.444229, 0.731458, 1.21088", \
            "0.0346556, 0.117297, 0.174188, 0.273423, 0.444043, 0.731252, 1.21075", \
            "0.0356749, 0.117698, 0.174432, 0.273523, 0.444149, 0.731261, 1.21067" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026064, 0.0263815, 0.0263277, 0.0261272, 0.025712, 0.0249305, 0.0235475", \
            "0.0257612, 0.0260781, 0.0260227, 0.0258216, 0.0254043, 0.0246209, 0.0232368", \
            "0.0257182, 0.0260333, 0.025977, 0.0257729, 0.025354, 0.0245698, 0.023185", \
            "0.0258317, 0.0261436, 0.0260846, 0.0258775, 0.0254562, 0.0246704, 0.0232847", \
            "0.0262812, 0.0265846, 0.0265162, 0.0263093, 0.0258846, 0.0250942, 0.0237053", \
            "0.0274376, 0.0277231, 0.0276573, 0.0274426, 0.0270114, 0.026215, 0.0248205", \
            "0.0301094, 0.0303718, 0.0303006, 0.0300804, 0.0296409, 0.0288381, 0.0274368" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267054, 0.0270073, 0.0271427, 0.0272511, 0.02737, 0.0276838, 0.0283893", \
            "0.0263988, 0.0266985, 0.0268342, 0.0269405, 0.0270629, 0.0273793, 0.0280877", \
            "0.0263349, 0.0266299, 0.0267661, 0.0268726, 0.0269971, 0.0273163, 0.0280291", \
            "0.0264537, 0.026734, 0.0268704, 0.0269789, 0.0271076, 0.0274362, 0.0281579", \
            "0.0269888, 0.0272402, 0.0273773, 0.0274891, 0.0276261, 0.027975, 0.0287188", \
            "0.0284603, 0.0286553, 0.0287874, 0.028901, 0.0290511, 0.0294416, 0.0302362", \
            "0.0320118, 0.0320633, 0.0321789, 0.0322894, 0.0324607, 0.03293, 0.0338318" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D&!SCD&!SCE";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330519, 0.0335234, 0.0335657, 0.0335298, 0.0333875, 0.033048, 0.0323736", \
            "0.0327531, 0.0332225, 0.0332624, 0.0332209, 0.0330713, 0.0327271, 0.0320519", \
            "0.0325711, 0.0330371, 0.0330787, 0.0330349, 0.0328809, 0.0325304, 0.0318553", \
            "0.0324708, 0.0329323, 0.0329734, 0.03293, 0.0327706, 0.032412, 0.0317284", \
            "0.0328183, 0.0332344, 0.0332732, 0.033224, 0.0330576, 0.0326875, 0.0319919", \
            "0.0340504, 0.034424, 0.0344467, 0.0343903, 0.034218, 0.0338418, 0.0331361", \
            "0.0369305, 0.0372341, 0.0372443, 0.0371792, 0.0370028, 0.036623, 0.0359134" \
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
