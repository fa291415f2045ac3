/* written by char/characterise.py */
library ("anstick__tt_025C_1v80") {
  technology (cmos);
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0000000000, pf);
  revision : 1.0000000000;
  default_cell_leakage_power : 0.0000000000;
  default_fanout_load : 1.0000000000;
  default_inout_pin_cap : 0.0000000000;
  default_input_pin_cap : 0.0000000000;
  default_output_pin_cap : 0.0000000000;
  default_max_transition : 0.2823108000;
  default_leakage_power_density : 0.0000000000;
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_fall : 50.0000000000;
  input_threshold_pct_rise : 50.0000000000;
  output_threshold_pct_fall : 50.0000000000;
  output_threshold_pct_rise : 50.0000000000;
  slew_lower_threshold_pct_fall : 20.0000000000;
  slew_lower_threshold_pct_rise : 20.0000000000;
  slew_upper_threshold_pct_fall : 80.0000000000;
  slew_upper_threshold_pct_rise : 80.0000000000;
  slew_derate_from_library : 1.0000000000;
  nom_process : 1.0000000000;
  nom_temperature : 25.0000000000;
  nom_voltage : 1.8000000000;
  voltage_map (VGND, 0.0000000000);
  voltage_map (VNB, 0.0000000000);
  voltage_map (VPB, 1.8000000000);
  voltage_map (VPWR, 1.8000000000);
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000;
    process : 1.0000000000;
    temperature : 25.0000000000;
    tree_type : "balanced_tree";
  }
  lu_table_template ("delay_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
    );
    index_2 ( \
      "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
    );
  }
  power_lut_template ("energy_5x5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
    );
    index_2 ( \
      "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
    );
  }
  cell ("ans_delay_1") {
    area : 20.0192000000;
    cell_leakage_power : 0.5386890000;
    leakage_power () {
      value : 1.0221600000;
      when : "!A";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      capacitance : 0.0054481944;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054501556;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054462333;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1498050000;
      power_down_function : "(!VPWR + VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0176579, 0.0165776, 0.0138058, 0.0065087, -0.0128979", \
            "0.0169547, 0.0158682, 0.0130808, 0.0057647, -0.0136411", \
            "0.0161575, 0.0150677, 0.0122554, 0.0048835, -0.0145342", \
            "0.0155943, 0.0144715, 0.0115912, 0.0041261, -0.0152947", \
            "0.0157325, 0.0145637, 0.0116028, 0.0040368, -0.0154184" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092100, 0.0106002, 0.0139758, 0.0220978, 0.0421449", \
            "0.0089357, 0.0103196, 0.0136830, 0.0218123, 0.0418850", \
            "0.0085509, 0.0099027, 0.0132335, 0.0213620, 0.0414920", \
            "0.0082773, 0.0095814, 0.0128566, 0.0209581, 0.0411405", \
            "0.0085036, 0.0097566, 0.0129499, 0.0209953, 0.0411776" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0880417, 0.0942123, 0.1076760, 0.1366090, 0.2021550", \
            "0.0912777, 0.0974308, 0.1108670, 0.1397420, 0.2052610", \
            "0.1015510, 0.1076930, 0.1210650, 0.1497970, 0.2152890", \
            "0.1295190, 0.1355870, 0.1487920, 0.1773040, 0.2427780", \
            "0.1834740, 0.1901550, 0.2042550, 0.2337840, 0.2997050" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0456303, 0.0494880, 0.0574809, 0.0737137, 0.1091910", \
            "0.0498890, 0.0537326, 0.0617267, 0.0779925, 0.1134760", \
            "0.0604923, 0.0642780, 0.0722208, 0.0885255, 0.1241050", \
            "0.0777357, 0.0817990, 0.0903058, 0.1076750, 0.1440380", \
            "0.0973624, 0.1020970, 0.1113610, 0.1293690, 0.1669300" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189881, 0.0242460, 0.0366722, 0.0676484, 0.1487770", \
            "0.0190080, 0.0242700, 0.0367229, 0.0677140, 0.1488080", \
            "0.0190070, 0.0242781, 0.0367581, 0.0677830, 0.1488410", \
            "0.0191783, 0.0244625, 0.0369519, 0.0679038, 0.1488530", \
            "0.0227594, 0.0281030, 0.0404240, 0.0706263, 0.1498050" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0131923, 0.0165640, 0.0244557, 0.0434003, 0.0914981", \
            "0.0131770, 0.0165570, 0.0244860, 0.0434687, 0.0915437", \
            "0.0132740, 0.0166719, 0.0245841, 0.0435327, 0.0915767", \
            "0.0152159, 0.0186035, 0.0267515, 0.0456920, 0.0926535", \
            "0.0197107, 0.0226943, 0.0298650, 0.0479384, 0.0955354" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 20.0192000000;
    cell_leakage_power : 0.5386890000;
    leakage_power () {
      value : 1.0221600000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 1.0221600000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 1.0221600000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 1.0221600000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 1.0221600000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 1.0221600000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 1.0221600000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 1.0221600000;
      when : "!A&T2&T1&T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.0552180000;
      when : "A&T2&T1&T0";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      capacitance : 0.0054468021;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054481194;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054454847;
    }
    pin ("T0") {
      capacitance : 0.0046211778;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0046235111;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0046188444;
    }
    pin ("T1") {
      capacitance : 0.0025822819;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025830250;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025815389;
    }
    pin ("T2") {
      capacitance : 0.0010394486;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0010389667;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0010399306;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1498270000;
      power_down_function : "(!VPWR + VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!T2&!T1&!T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0180527, 0.0169720, 0.0142015, 0.0069170, -0.0124775", \
            "0.0176893, 0.0166032, 0.0138203, 0.0065256, -0.0128559", \
            "0.0171142, 0.0160267, 0.0132273, 0.0058890, -0.0134882", \
            "0.0164276, 0.0153105, 0.0124446, 0.0050054, -0.0143811", \
            "0.0161565, 0.0149908, 0.0120361, 0.0044815, -0.0149544" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092572, 0.0105591, 0.0138441, 0.0219829, 0.0421105", \
            "0.0089816, 0.0102856, 0.0135813, 0.0217267, 0.0418643", \
            "0.0086153, 0.0099198, 0.0132031, 0.0213344, 0.0415014", \
            "0.0083488, 0.0096181, 0.0128391, 0.0209299, 0.0411131", \
            "0.0085717, 0.0097959, 0.0129387, 0.0209386, 0.0410713" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!T2&!T1&T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0178422, 0.0167614, 0.0139897, 0.0066995, -0.0126997", \
            "0.0173713, 0.0162855, 0.0135015, 0.0061986, -0.0131928", \
            "0.0167267, 0.0156378, 0.0128347, 0.0054842, -0.0139085", \
            "0.0160653, 0.0149478, 0.0120762, 0.0046254, -0.0147731", \
            "0.0159435, 0.0147765, 0.0118196, 0.0042594, -0.0151844" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092308, 0.0105725, 0.0139081, 0.0220545, 0.0421517", \
            "0.0089591, 0.0103012, 0.0136413, 0.0217952, 0.0419087", \
            "0.0085950, 0.0099261, 0.0132360, 0.0213756, 0.0415354", \
            "0.0083345, 0.0096161, 0.0128575, 0.0209633, 0.0411511", \
            "0.0085619, 0.0097971, 0.0129600, 0.0209768, 0.0411353" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!T2&T1&!T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0178603, 0.0167794, 0.0140083, 0.0067193, -0.0126813", \
            "0.0173260, 0.0162398, 0.0134555, 0.0061502, -0.0132418", \
            "0.0165930, 0.0155031, 0.0126970, 0.0053438, -0.0140538", \
            "0.0159055, 0.0147866, 0.0119129, 0.0044604, -0.0149463", \
            "0.0158485, 0.0146803, 0.0117226, 0.0041604, -0.0152877" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092307, 0.0105822, 0.0139298, 0.0220759, 0.0421645", \
            "0.0089584, 0.0103098, 0.0136542, 0.0218125, 0.0419204", \
            "0.0085937, 0.0099288, 0.0132453, 0.0213879, 0.0415429", \
            "0.0083302, 0.0096189, 0.0128646, 0.0209730, 0.0411664", \
            "0.0085569, 0.0097980, 0.0129686, 0.0209888, 0.0411608" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!T2&T1&T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0177199, 0.0166386, 0.0138673, 0.0065739, -0.0128300", \
            "0.0171455, 0.0160597, 0.0132734, 0.0059638, -0.0134345", \
            "0.0164167, 0.0153272, 0.0125210, 0.0051600, -0.0142459", \
            "0.0157789, 0.0146588, 0.0117822, 0.0043247, -0.0150859", \
            "0.0157880, 0.0146206, 0.0116620, 0.0040987, -0.0153517" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092397, 0.0106070, 0.0139688, 0.0221066, 0.0421784", \
            "0.0089694, 0.0103341, 0.0136891, 0.0218392, 0.0419335", \
            "0.0085979, 0.0099394, 0.0132620, 0.0214041, 0.0415518", \
            "0.0083314, 0.0096282, 0.0128801, 0.0209821, 0.0411793", \
            "0.0085603, 0.0098046, 0.0129831, 0.0210102, 0.0411890" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T2&!T1&!T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0177743, 0.0166924, 0.0139211, 0.0066287, -0.0127726", \
            "0.0170996, 0.0160133, 0.0132259, 0.0059168, -0.0134825", \
            "0.0162739, 0.0151827, 0.0123748, 0.0050080, -0.0144017", \
            "0.0156420, 0.0145216, 0.0116431, 0.0041812, -0.0152352", \
            "0.0157198, 0.0145516, 0.0115914, 0.0040264, -0.0154262" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092502, 0.0106267, 0.0139953, 0.0221297, 0.0421923", \
            "0.0089754, 0.0103472, 0.0137069, 0.0218550, 0.0419407", \
            "0.0085991, 0.0099442, 0.0132702, 0.0214075, 0.0415485", \
            "0.0083304, 0.0096309, 0.0128909, 0.0209929, 0.0411860", \
            "0.0085593, 0.0098076, 0.0129916, 0.0210277, 0.0412102" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T2&!T1&T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0176632, 0.0165822, 0.0138097, 0.0065143, -0.0128905", \
            "0.0169891, 0.0159031, 0.0131160, 0.0058023, -0.0136002", \
            "0.0161935, 0.0151025, 0.0122923, 0.0049249, -0.0144894", \
            "0.0155979, 0.0144762, 0.0115981, 0.0041352, -0.0152837", \
            "0.0157010, 0.0145322, 0.0115727, 0.0040073, -0.0154473" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092562, 0.0106396, 0.0140111, 0.0221404, 0.0421955", \
            "0.0089838, 0.0103610, 0.0137233, 0.0218599, 0.0419425", \
            "0.0086036, 0.0099518, 0.0132790, 0.0214131, 0.0415503", \
            "0.0083335, 0.0096358, 0.0129014, 0.0210057, 0.0411919", \
            "0.0085603, 0.0098127, 0.0130007, 0.0210395, 0.0412225" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T2&T1&!T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0176750, 0.0165938, 0.0138211, 0.0065261, -0.0128780", \
            "0.0169684, 0.0158833, 0.0130962, 0.0057811, -0.0136218", \
            "0.0161516, 0.0150608, 0.0122508, 0.0048807, -0.0145343", \
            "0.0155660, 0.0144441, 0.0115648, 0.0041010, -0.0153185", \
            "0.0156867, 0.0145174, 0.0115577, 0.0039921, -0.0154627" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092612, 0.0106466, 0.0140210, 0.0221475, 0.0421998", \
            "0.0089869, 0.0103662, 0.0137288, 0.0218661, 0.0419439", \
            "0.0086055, 0.0099544, 0.0132833, 0.0214149, 0.0415498", \
            "0.0083346, 0.0096378, 0.0129062, 0.0210093, 0.0411932", \
            "0.0085615, 0.0098131, 0.0130031, 0.0210437, 0.0412288" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T2&T1&T0";
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0175923, 0.0165119, 0.0137388, 0.0064417, -0.0129651", \
            "0.0168923, 0.0158065, 0.0130191, 0.0057026, -0.0137031", \
            "0.0160995, 0.0150101, 0.0121977, 0.0048256, -0.0145918", \
            "0.0155391, 0.0144167, 0.0115359, 0.0040716, -0.0153493", \
            "0.0156751, 0.0145066, 0.0115465, 0.0039800, -0.0154756" \
          );
        }
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0092666, 0.0106565, 0.0140324, 0.0221539, 0.0422009", \
            "0.0089935, 0.0103765, 0.0137388, 0.0218699, 0.0419443", \
            "0.0086099, 0.0099601, 0.0132895, 0.0214189, 0.0415520", \
            "0.0083371, 0.0096403, 0.0129124, 0.0210128, 0.0411988", \
            "0.0085635, 0.0098171, 0.0130100, 0.0210531, 0.0412363" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!T2&!T1&!T0";
        sdf_cond : "!T2 && !T1 && !T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0895715, 0.0957405, 0.1092100, 0.1381790, 0.2037630", \
            "0.0939657, 0.1001180, 0.1135670, 0.1424990, 0.2080890", \
            "0.1050240, 0.1111630, 0.1245700, 0.1534000, 0.2189950", \
            "0.1326830, 0.1387560, 0.1519810, 0.1805500, 0.2461360", \
            "0.1861660, 0.1927970, 0.2068550, 0.2363580, 0.3022740" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0747227, 0.0808552, 0.0934286, 0.1173130, 0.1623860", \
            "0.0770575, 0.0831935, 0.0957662, 0.1196360, 0.1646940", \
            "0.0846771, 0.0907575, 0.1032330, 0.1270070, 0.1720350", \
            "0.1044440, 0.1104570, 0.1227380, 0.1464100, 0.1914930", \
            "0.1312490, 0.1370860, 0.1488610, 0.1721700, 0.2191160" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189751, 0.0242316, 0.0366544, 0.0676390, 0.1487750", \
            "0.0189992, 0.0242614, 0.0367038, 0.0676936, 0.1488050", \
            "0.0190022, 0.0242679, 0.0367353, 0.0677547, 0.1488430", \
            "0.0191128, 0.0244036, 0.0368851, 0.0678706, 0.1488470", \
            "0.0225548, 0.0278888, 0.0402161, 0.0704241, 0.1497340" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0226610, 0.0275386, 0.0379659, 0.0598314, 0.1081140", \
            "0.0225918, 0.0274569, 0.0379436, 0.0598806, 0.1081520", \
            "0.0222163, 0.0271490, 0.0377136, 0.0597753, 0.1080970", \
            "0.0225170, 0.0274454, 0.0379564, 0.0598804, 0.1081770", \
            "0.0247636, 0.0287553, 0.0382951, 0.0610351, 0.1131050" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!T2&!T1&T0";
        sdf_cond : "!T2 && !T1 && T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0888611, 0.0950345, 0.1085030, 0.1374580, 0.2030240", \
            "0.0928822, 0.0990414, 0.1124860, 0.1413990, 0.2069620", \
            "0.1036910, 0.1098330, 0.1232280, 0.1520270, 0.2175830", \
            "0.1314000, 0.1374700, 0.1506870, 0.1792340, 0.2447730", \
            "0.1849830, 0.1916330, 0.2057090, 0.2352240, 0.3011430" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0601391, 0.0653788, 0.0761818, 0.0971459, 0.1384590", \
            "0.0634759, 0.0687029, 0.0794872, 0.1004290, 0.1417230", \
            "0.0727798, 0.0778984, 0.0885193, 0.1093640, 0.1506500", \
            "0.0922299, 0.0973294, 0.1081680, 0.1292870, 0.1708650", \
            "0.1166760, 0.1220410, 0.1327180, 0.1536770, 0.1965120" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189886, 0.0242395, 0.0366504, 0.0676435, 0.1487760", \
            "0.0190033, 0.0242679, 0.0367200, 0.0677104, 0.1487960", \
            "0.0190070, 0.0242736, 0.0367460, 0.0677500, 0.1488390", \
            "0.0191324, 0.0244210, 0.0369167, 0.0678845, 0.1488740", \
            "0.0226463, 0.0279822, 0.0402941, 0.0705291, 0.1497720" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0185443, 0.0228469, 0.0324030, 0.0533252, 0.1012730", \
            "0.0184147, 0.0227362, 0.0323646, 0.0533705, 0.1012880", \
            "0.0180446, 0.0224039, 0.0321132, 0.0532164, 0.1012370", \
            "0.0188848, 0.0234399, 0.0332125, 0.0540706, 0.1016440", \
            "0.0225917, 0.0260988, 0.0345679, 0.0551993, 0.1055770" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!T2&T1&!T0";
        sdf_cond : "!T2 && T1 && !T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0889293, 0.0951022, 0.1085700, 0.1375280, 0.2030960", \
            "0.0927294, 0.0988891, 0.1123310, 0.1412490, 0.2068160", \
            "0.1032260, 0.1093720, 0.1227610, 0.1515510, 0.2171010", \
            "0.1308290, 0.1368980, 0.1501160, 0.1786540, 0.2441800", \
            "0.1844530, 0.1911070, 0.2051960, 0.2347130, 0.3006330" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0573252, 0.0621375, 0.0720304, 0.0913378, 0.1303010", \
            "0.0607666, 0.0655734, 0.0754652, 0.0947825, 0.1337370", \
            "0.0702483, 0.0749799, 0.0847648, 0.1040450, 0.1430490", \
            "0.0889739, 0.0937870, 0.1039560, 0.1239000, 0.1633880", \
            "0.1118300, 0.1170310, 0.1273050, 0.1473620, 0.1883400" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189867, 0.0242462, 0.0366739, 0.0676439, 0.1487760", \
            "0.0190098, 0.0242732, 0.0367182, 0.0677261, 0.1487950", \
            "0.0190058, 0.0242851, 0.0367428, 0.0677488, 0.1488420", \
            "0.0191467, 0.0244321, 0.0369259, 0.0679098, 0.1488590", \
            "0.0226884, 0.0280261, 0.0403512, 0.0705600, 0.1497790" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0169188, 0.0208730, 0.0297678, 0.0497118, 0.0971291", \
            "0.0168583, 0.0208450, 0.0297874, 0.0497939, 0.0971556", \
            "0.0166785, 0.0206769, 0.0297106, 0.0497562, 0.0971712", \
            "0.0178554, 0.0220831, 0.0313415, 0.0512523, 0.0979230", \
            "0.0218056, 0.0251700, 0.0331834, 0.0528739, 0.1019560" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!T2&T1&T0";
        sdf_cond : "!T2 && T1 && T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0884564, 0.0946303, 0.1080960, 0.1370410, 0.2025980", \
            "0.0921269, 0.0982787, 0.1117220, 0.1406170, 0.2061690", \
            "0.1026370, 0.1087730, 0.1221560, 0.1509270, 0.2164520", \
            "0.1303800, 0.1364470, 0.1496590, 0.1781880, 0.2436950", \
            "0.1841060, 0.1907780, 0.2048660, 0.2343900, 0.3003120" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0521163, 0.0566158, 0.0659141, 0.0843253, 0.1223240", \
            "0.0559607, 0.0604462, 0.0697312, 0.0881536, 0.1261410", \
            "0.0660340, 0.0704243, 0.0795899, 0.0979789, 0.1360140", \
            "0.0844647, 0.0889862, 0.0984987, 0.1176680, 0.1562870", \
            "0.1063810, 0.1114160, 0.1213230, 0.1406520, 0.1804960" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189869, 0.0242454, 0.0366733, 0.0676462, 0.1487770", \
            "0.0190103, 0.0242686, 0.0367199, 0.0677182, 0.1488040", \
            "0.0190107, 0.0242758, 0.0367533, 0.0677759, 0.1488230", \
            "0.0191559, 0.0244452, 0.0369281, 0.0678951, 0.1488620", \
            "0.0227066, 0.0280516, 0.0403565, 0.0705604, 0.1498110" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0155739, 0.0193591, 0.0280692, 0.0478640, 0.0955153", \
            "0.0155036, 0.0193150, 0.0280419, 0.0479306, 0.0955247", \
            "0.0153431, 0.0191774, 0.0279559, 0.0478603, 0.0955674", \
            "0.0167743, 0.0206393, 0.0296988, 0.0494981, 0.0963755", \
            "0.0210326, 0.0242692, 0.0319640, 0.0511723, 0.0997235" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "T2&!T1&!T0";
        sdf_cond : "T2 && !T1 && !T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0886498, 0.0948228, 0.1082880, 0.1372350, 0.2027980", \
            "0.0919769, 0.0981319, 0.1115740, 0.1404580, 0.2060020", \
            "0.1021400, 0.1082850, 0.1216590, 0.1504190, 0.2159230", \
            "0.1298910, 0.1359630, 0.1491700, 0.1776890, 0.2431780", \
            "0.1837250, 0.1903970, 0.2045000, 0.2340190, 0.2999410" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0501515, 0.0542747, 0.0627694, 0.0797129, 0.1158230", \
            "0.0540429, 0.0581598, 0.0666566, 0.0836393, 0.1197440", \
            "0.0642071, 0.0682698, 0.0767124, 0.0937259, 0.1299150", \
            "0.0818207, 0.0861260, 0.0951173, 0.1132270, 0.1501350", \
            "0.1022740, 0.1071670, 0.1167470, 0.1353480, 0.1737200" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189904, 0.0242428, 0.0366734, 0.0676416, 0.1487740", \
            "0.0190084, 0.0242817, 0.0367111, 0.0677174, 0.1488080", \
            "0.0190129, 0.0242898, 0.0367582, 0.0677562, 0.1488460", \
            "0.0191647, 0.0244610, 0.0369306, 0.0679124, 0.1488730", \
            "0.0227420, 0.0280812, 0.0404070, 0.0706089, 0.1498190" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0142684, 0.0177667, 0.0258306, 0.0447851, 0.0924702", \
            "0.0142608, 0.0177618, 0.0258681, 0.0448971, 0.0925117", \
            "0.0143043, 0.0178324, 0.0259384, 0.0449213, 0.0925638", \
            "0.0160488, 0.0196683, 0.0281793, 0.0470553, 0.0935767", \
            "0.0203829, 0.0235081, 0.0308825, 0.0493135, 0.0970279" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "T2&!T1&T0";
        sdf_cond : "T2 && !T1 && T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0882735, 0.0944466, 0.1079100, 0.1368490, 0.2024020", \
            "0.0916015, 0.0977568, 0.1111970, 0.1400770, 0.2056050", \
            "0.1018670, 0.1080110, 0.1213850, 0.1501290, 0.2156270", \
            "0.1297340, 0.1357980, 0.1490050, 0.1775230, 0.2430040", \
            "0.1836290, 0.1902910, 0.2043940, 0.2339210, 0.2998440" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0477868, 0.0518051, 0.0601106, 0.0768182, 0.1127510", \
            "0.0518754, 0.0558833, 0.0641892, 0.0809355, 0.1168690", \
            "0.0622795, 0.0662262, 0.0744710, 0.0912449, 0.1272500", \
            "0.0797936, 0.0839829, 0.0927505, 0.1105680, 0.1473400", \
            "0.0999372, 0.1047630, 0.1141950, 0.1325390, 0.1706040" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189901, 0.0242461, 0.0366738, 0.0676413, 0.1487760", \
            "0.0190067, 0.0242742, 0.0367225, 0.0677419, 0.1488050", \
            "0.0190076, 0.0242799, 0.0367485, 0.0677806, 0.1488170", \
            "0.0191740, 0.0244572, 0.0369416, 0.0679222, 0.1488590", \
            "0.0227561, 0.0280660, 0.0404131, 0.0706143, 0.1498050" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0137985, 0.0172563, 0.0253063, 0.0443351, 0.0921946", \
            "0.0137830, 0.0172583, 0.0253466, 0.0444071, 0.0922188", \
            "0.0138233, 0.0173256, 0.0253995, 0.0444335, 0.0922907", \
            "0.0156587, 0.0191613, 0.0275511, 0.0465540, 0.0933113", \
            "0.0200816, 0.0230938, 0.0304084, 0.0487224, 0.0964687" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "T2&T1&!T0";
        sdf_cond : "T2 && T1 && !T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0883160, 0.0944884, 0.1079520, 0.1368910, 0.2024450", \
            "0.0915340, 0.0976913, 0.1111290, 0.1400080, 0.2055340", \
            "0.1017330, 0.1078690, 0.1212420, 0.1499890, 0.2154750", \
            "0.1296230, 0.1356830, 0.1488910, 0.1774070, 0.2428780", \
            "0.1835440, 0.1902140, 0.2043180, 0.2338450, 0.2997660" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0470951, 0.0510177, 0.0591258, 0.0754925, 0.1110590", \
            "0.0512331, 0.0551457, 0.0632574, 0.0796677, 0.1152320", \
            "0.0617024, 0.0655632, 0.0736215, 0.0900738, 0.1257280", \
            "0.0790354, 0.0831698, 0.0918097, 0.1093650, 0.1457820", \
            "0.0988577, 0.1036410, 0.1129980, 0.1311670, 0.1689080" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189873, 0.0242479, 0.0366751, 0.0676470, 0.1487770", \
            "0.0190058, 0.0242725, 0.0367238, 0.0677478, 0.1488060", \
            "0.0190139, 0.0242784, 0.0367548, 0.0677713, 0.1488230", \
            "0.0191791, 0.0244608, 0.0369432, 0.0679043, 0.1488650", \
            "0.0227612, 0.0280966, 0.0404226, 0.0706266, 0.1498270" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0134747, 0.0168679, 0.0247807, 0.0436611, 0.0916347", \
            "0.0134596, 0.0168648, 0.0248077, 0.0437589, 0.0916582", \
            "0.0135595, 0.0169771, 0.0249273, 0.0437867, 0.0917264", \
            "0.0154730, 0.0189162, 0.0271508, 0.0459973, 0.0928037", \
            "0.0199135, 0.0229234, 0.0301277, 0.0482993, 0.0959112" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "T2&T1&T0";
        sdf_cond : "T2 && T1 && T0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0880351, 0.0942082, 0.1076720, 0.1366050, 0.2021510", \
            "0.0912703, 0.0974338, 0.1108650, 0.1397390, 0.2052580", \
            "0.1015500, 0.1076950, 0.1210620, 0.1498030, 0.2152870", \
            "0.1295180, 0.1355860, 0.1487870, 0.1773040, 0.2427780", \
            "0.1834730, 0.1901540, 0.2042540, 0.2337830, 0.2997040" \
          );
        }
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0456244, 0.0494807, 0.0574757, 0.0737100, 0.1091900", \
            "0.0498841, 0.0537284, 0.0617222, 0.0779872, 0.1134740", \
            "0.0604872, 0.0642733, 0.0722125, 0.0885215, 0.1241020", \
            "0.0777313, 0.0817945, 0.0903012, 0.1076700, 0.1440350", \
            "0.0973578, 0.1020930, 0.1113570, 0.1293640, 0.1669270" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0189948, 0.0242478, 0.0366720, 0.0676485, 0.1487770", \
            "0.0190106, 0.0242766, 0.0367207, 0.0677269, 0.1488070", \
            "0.0190071, 0.0242827, 0.0367495, 0.0677815, 0.1488260", \
            "0.0191782, 0.0244631, 0.0369517, 0.0679250, 0.1488840", \
            "0.0227591, 0.0281028, 0.0404239, 0.0706261, 0.1498050" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108" \
          );
          index_2 ( \
            "0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697" \
          );
          values ( \
            "0.0131926, 0.0165637, 0.0244630, 0.0434029, 0.0915010", \
            "0.0131837, 0.0165624, 0.0244898, 0.0434758, 0.0915466", \
            "0.0132758, 0.0166723, 0.0246079, 0.0435369, 0.0915890", \
            "0.0152156, 0.0186030, 0.0267523, 0.0456926, 0.0926570", \
            "0.0197090, 0.0226941, 0.0298648, 0.0479389, 0.0955362" \
          );
        }
      }
    }
  }
}
