/* Grid case: one made-up inverter whose tables are bilinear in slew and load */
library (tc_grid_typ_1p20V_25C) {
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
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (tc_gridinv_1) {
    area : 29.0304;
    pin (A) {
      direction : input;
      capacitance : 0.01;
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
          values ( \
            "0.0423279, 0.11015286, 0.1573881, 0.23550792, 0.3663132, 0.584322, 0.94767", \
            "0.0814449, 0.15189066, 0.2009511, 0.28208952, 0.4179492, 0.644382, 1.02177", \
            "0.120261, 0.1933074, 0.244179, 0.3283128, 0.469188, 0.70398, 1.0953", \
            "0.1981941, 0.27646194, 0.3309699, 0.42111768, 0.5720628, 0.823638, 1.24293", \
            "0.3543612, 0.44309208, 0.5048868, 0.60708576, 0.7782096, 1.063416, 1.53876", \
            "0.6663945, 0.7760313, 0.8523855, 0.9786636, 1.190106, 1.54251, 2.12985", \
            "1.2904611, 1.44190974, 1.5473829, 1.72181928, 2.0138988, 2.500698, 3.31203" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.01437386, 0.104015524, 0.16644454, 0.269692528, 0.44257288, 0.7307068, 1.21093", \
            "0.01594166, 0.105758044, 0.16830874, 0.271757968, 0.44497528, 0.7336708, 1.21483", \
            "0.0174974, 0.10748716, 0.1701586, 0.27380752, 0.4473592, 0.736612, 1.2187", \
            "0.02062094, 0.110958796, 0.17387266, 0.277922512, 0.45214552, 0.7425172, 1.22647", \
            "0.02688008, 0.117915472, 0.18131512, 0.286168384, 0.46173664, 0.7543504, 1.24204", \
            "0.0393863, 0.13181542, 0.1961857, 0.30264424, 0.4809004, 0.777994, 1.27315", \
            "0.06439874, 0.159615316, 0.22592686, 0.335595952, 0.51922792, 0.8252812, 1.33537" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.03403232, 0.090532288, 0.12988048, 0.194956336, 0.30392056, 0.4855276, 0.788206", \
            "0.06142592, 0.120022528, 0.16083088, 0.228321616, 0.34132936, 0.5296756, 0.843586", \
            "0.0886088, 0.14928592, 0.1915432, 0.26143024, 0.3784504, 0.573484, 0.89854", \
            "0.14318528, 0.208039552, 0.25320592, 0.327904144, 0.45298024, 0.6614404, 1.008874", \
            "0.25254896, 0.325773664, 0.37676944, 0.461108608, 0.60232768, 0.8376928, 1.229968", \
            "0.4710656, 0.56101504, 0.6236584, 0.72726088, 0.9007348, 1.189858, 1.67173", \
            "0.90809888, 1.031497792, 1.11743632, 1.259565424, 1.49754904, 1.8941884, 2.555254" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.01127993, 0.078500762, 0.12531527, 0.202739264, 0.33237944, 0.5484464, 0.908558", \
            "0.01245383, 0.079762022, 0.12663737, 0.204161984, 0.33397064, 0.5503184, 0.910898", \
            "0.0136187, 0.08101358, 0.1279493, 0.20557376, 0.3355496, 0.552176, 0.91322", \
            "0.01595747, 0.083526398, 0.13058333, 0.208408256, 0.33871976, 0.5559056, 0.917882", \
            "0.02064404, 0.088561736, 0.13586156, 0.214088192, 0.34507232, 0.5633792, 0.927224", \
            "0.03000815, 0.09862271, 0.14640785, 0.22543712, 0.3577652, 0.578312, 0.94589", \
            "0.04873637, 0.118744658, 0.16750043, 0.248134976, 0.38315096, 0.6081776, 0.983222" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.0202996, 0.0203444, 0.0203756, 0.0204272, 0.0205136, 0.0206576, 0.0208976", \
            "0.0215476, 0.0215924, 0.0216236, 0.0216752, 0.0217616, 0.0219056, 0.0221456", \
            "0.022786, 0.0228308, 0.022862, 0.0229136, 0.023, 0.023144, 0.023384", \
            "0.0252724, 0.0253172, 0.0253484, 0.0254, 0.0254864, 0.0256304, 0.0258704", \
            "0.0302548, 0.0302996, 0.0303308, 0.0303824, 0.0304688, 0.0306128, 0.0308528", \
            "0.04021, 0.0402548, 0.040286, 0.0403376, 0.040424, 0.040568, 0.040808", \
            "0.0601204, 0.0601652, 0.0601964, 0.060248, 0.0603344, 0.0604784, 0.0607184" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0092986186, 0.00932143524, 0.0093373254, 0.00936360528, 0.0094076088, 0.009480948, 0.00960318", \
            "0.0105466966, 0.01057126044, 0.0105883674, 0.01061665968, 0.0106640328, 0.010742988, 0.01087458", \
            "0.011785174, 0.0118114716, 0.011829786, 0.0118600752, 0.011910792, 0.01199532, 0.0121362", \
            "0.0142717294, 0.01430150796, 0.0143222466, 0.01435654512, 0.0144139752, 0.014509692, 0.01466922", \
            "0.0192544408, 0.01929119472, 0.0193167912, 0.01935912384, 0.0194300064, 0.019548144, 0.01974504", \
            "0.029210263, 0.0292609542, 0.029296257, 0.0293546424, 0.029452404, 0.02961534, 0.0298869", \
            "0.0491219074, 0.04920047316, 0.0492551886, 0.04934567952, 0.0494971992, 0.049749732, 0.05017062" \
          );
        }
      }
    }
  }
}
