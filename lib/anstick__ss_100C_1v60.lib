/* written by char/characterise.py */
library ("anstick__ss_100C_1v60") {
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
  default_operating_conditions : "ss_100C_1v60";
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
  nom_temperature : 100.0000000000;
  nom_voltage : 1.6000000000;
  voltage_map (VGND, 0.0000000000);
  voltage_map (VNB, 0.0000000000);
  voltage_map (VPB, 1.6000000000);
  voltage_map (VPWR, 1.6000000000);
  operating_conditions ("ss_100C_1v60") {
    voltage : 1.6000000000;
    process : 1.0000000000;
    temperature : 100.0000000000;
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
    area : 32.5312000000;
    cell_leakage_power : 5.1621000000;
    leakage_power () {
      value : 7.3497800000;
      when : "!A";
    }
    leakage_power () {
      value : 2.9744200000;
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
      capacitance : 0.0102568125;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0102598125;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0102538125;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1385460000;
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
            "0.0307152, 0.0298738, 0.0277320, 0.0221907, 0.0074628", \
            "0.0299704, 0.0291297, 0.0269771, 0.0214215, 0.0066944", \
            "0.0288725, 0.0280275, 0.0258704, 0.0202792, 0.0055060", \
            "0.0277551, 0.0269007, 0.0247077, 0.0190237, 0.0041164", \
            "0.0272273, 0.0263344, 0.0240628, 0.0182345, 0.0031894" \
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
            "0.0153451, 0.0164572, 0.0191932, 0.0257895, 0.0417966", \
            "0.0149660, 0.0160758, 0.0188113, 0.0254251, 0.0414615", \
            "0.0144132, 0.0155112, 0.0182217, 0.0248121, 0.0408829", \
            "0.0137525, 0.0148176, 0.0174721, 0.0240264, 0.0401432", \
            "0.0135289, 0.0145592, 0.0171484, 0.0236337, 0.0397389" \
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
            "0.1351120, 0.1402010, 0.1519240, 0.1779040, 0.2355950", \
            "0.1385170, 0.1435980, 0.1553010, 0.1812500, 0.2389390", \
            "0.1481960, 0.1532730, 0.1649560, 0.1908200, 0.2483760", \
            "0.1748140, 0.1798470, 0.1914410, 0.2170450, 0.2742230", \
            "0.2372800, 0.2424530, 0.2541920, 0.2797810, 0.3367390" \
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
            "0.0752325, 0.0784393, 0.0854567, 0.0996926, 0.1281520", \
            "0.0793501, 0.0825585, 0.0895816, 0.1038480, 0.1323160", \
            "0.0900453, 0.0932261, 0.1001980, 0.1144400, 0.1429560", \
            "0.1156720, 0.1188380, 0.1257880, 0.1400710, 0.1687720", \
            "0.1541870, 0.1577180, 0.1653670, 0.1808760, 0.2116350" \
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
            "0.0297631, 0.0341446, 0.0447556, 0.0707760, 0.1378570", \
            "0.0297936, 0.0342132, 0.0448695, 0.0708621, 0.1378910", \
            "0.0298080, 0.0342404, 0.0448599, 0.0709353, 0.1379310", \
            "0.0298437, 0.0342446, 0.0449334, 0.0710729, 0.1380050", \
            "0.0322016, 0.0365630, 0.0470052, 0.0724094, 0.1385460" \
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
            "0.0204141, 0.0229144, 0.0288654, 0.0426452, 0.0749887", \
            "0.0203831, 0.0229162, 0.0288675, 0.0427264, 0.0750675", \
            "0.0203675, 0.0229070, 0.0288707, 0.0427703, 0.0750833", \
            "0.0211250, 0.0235861, 0.0294450, 0.0431758, 0.0753450", \
            "0.0253706, 0.0277088, 0.0334993, 0.0472854, 0.0801815" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 32.5312000000;
    cell_leakage_power : 5.1620993750;
    leakage_power () {
      value : 7.3497800000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 7.3497800000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 7.3497800000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 7.3497800000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 7.3497800000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 7.3497800000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 7.3497800000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 7.3497800000;
      when : "!A&T2&T1&T0";
    }
    leakage_power () {
      value : 2.9744100000;
      when : "A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 2.9744200000;
      when : "A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 2.9744200000;
      when : "A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 2.9744200000;
      when : "A&T2&T1&!T0";
    }
    leakage_power () {
      value : 2.9744200000;
      when : "A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 2.9744200000;
      when : "A&T2&!T1&T0";
    }
    leakage_power () {
      value : 2.9744200000;
      when : "A&!T2&T1&T0";
    }
    leakage_power () {
      value : 2.9744200000;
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
      capacitance : 0.0102572890;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0102589063;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0102556718;
    }
    pin ("T0") {
      capacitance : 0.0089555937;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0089585625;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0089526250;
    }
    pin ("T1") {
      capacitance : 0.0049021953;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0049030781;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0049013125;
    }
    pin ("T2") {
      capacitance : 0.0027049406;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0027040594;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0027058219;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1383980000;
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
            "0.0310719, 0.0302329, 0.0280897, 0.0225515, 0.0078392", \
            "0.0307246, 0.0298814, 0.0277314, 0.0221819, 0.0074799", \
            "0.0300894, 0.0292457, 0.0270894, 0.0215139, 0.0067856", \
            "0.0291721, 0.0283219, 0.0261417, 0.0204864, 0.0056348", \
            "0.0282827, 0.0273938, 0.0251271, 0.0193170, 0.0043003" \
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
            "0.0152170, 0.0162578, 0.0188821, 0.0254279, 0.0415451", \
            "0.0148373, 0.0158801, 0.0185094, 0.0250663, 0.0411904", \
            "0.0142826, 0.0153260, 0.0179584, 0.0245091, 0.0406412", \
            "0.0136783, 0.0147144, 0.0173248, 0.0238315, 0.0399466", \
            "0.0134475, 0.0144519, 0.0169991, 0.0234210, 0.0394878" \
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
            "0.0308637, 0.0300236, 0.0278802, 0.0223392, 0.0076203", \
            "0.0303645, 0.0295225, 0.0273728, 0.0218216, 0.0071072", \
            "0.0295795, 0.0287358, 0.0265790, 0.0209984, 0.0062536", \
            "0.0285866, 0.0277352, 0.0255509, 0.0198841, 0.0050127", \
            "0.0278036, 0.0269128, 0.0246440, 0.0188258, 0.0037973" \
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
            "0.0152142, 0.0162864, 0.0189665, 0.0255585, 0.0416411", \
            "0.0148387, 0.0159125, 0.0185976, 0.0252032, 0.0412949", \
            "0.0142948, 0.0153678, 0.0180442, 0.0246348, 0.0407440", \
            "0.0136782, 0.0147273, 0.0173578, 0.0238941, 0.0400168", \
            "0.0134584, 0.0144747, 0.0170408, 0.0234854, 0.0395741" \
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
            "0.0309020, 0.0300615, 0.0279186, 0.0223782, 0.0076601", \
            "0.0303622, 0.0295201, 0.0273704, 0.0218193, 0.0071046", \
            "0.0294584, 0.0286145, 0.0264567, 0.0208747, 0.0061263", \
            "0.0283537, 0.0275012, 0.0253147, 0.0196439, 0.0047636", \
            "0.0275930, 0.0267020, 0.0244316, 0.0186112, 0.0035772" \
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
            "0.0152261, 0.0163072, 0.0190014, 0.0256008, 0.0416728", \
            "0.0148482, 0.0159289, 0.0186277, 0.0252403, 0.0413256", \
            "0.0143030, 0.0153806, 0.0180659, 0.0246606, 0.0407681", \
            "0.0136821, 0.0147335, 0.0173719, 0.0239083, 0.0400350", \
            "0.0134599, 0.0144809, 0.0170528, 0.0235147, 0.0395978" \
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
            "0.0307509, 0.0299103, 0.0277665, 0.0222258, 0.0075037", \
            "0.0301310, 0.0292886, 0.0271377, 0.0215848, 0.0068649", \
            "0.0291879, 0.0283436, 0.0261862, 0.0206018, 0.0058428", \
            "0.0281070, 0.0272532, 0.0250643, 0.0193904, 0.0045005", \
            "0.0274372, 0.0265468, 0.0242746, 0.0184528, 0.0034148" \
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
            "0.0152485, 0.0163434, 0.0190584, 0.0256608, 0.0417051", \
            "0.0148733, 0.0159678, 0.0186833, 0.0253026, 0.0413649", \
            "0.0143288, 0.0154176, 0.0181158, 0.0247142, 0.0408008", \
            "0.0136909, 0.0147476, 0.0173924, 0.0239408, 0.0400636", \
            "0.0134725, 0.0144946, 0.0170764, 0.0235472, 0.0396283" \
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
            "0.0308827, 0.0300418, 0.0278983, 0.0223573, 0.0076386", \
            "0.0302475, 0.0294047, 0.0272557, 0.0217024, 0.0069857", \
            "0.0291991, 0.0283551, 0.0262003, 0.0206145, 0.0058564", \
            "0.0280264, 0.0271733, 0.0249839, 0.0193079, 0.0044161", \
            "0.0273634, 0.0264728, 0.0242002, 0.0183775, 0.0033370" \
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
            "0.0152548, 0.0163506, 0.0190668, 0.0256725, 0.0417190", \
            "0.0148752, 0.0159681, 0.0186850, 0.0253063, 0.0413725", \
            "0.0143253, 0.0154125, 0.0181110, 0.0247034, 0.0408014", \
            "0.0136898, 0.0147472, 0.0173914, 0.0239360, 0.0400649", \
            "0.0134697, 0.0144946, 0.0170771, 0.0235511, 0.0396280" \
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
            "0.0307389, 0.0298986, 0.0277562, 0.0222129, 0.0074905", \
            "0.0300552, 0.0292130, 0.0270624, 0.0215083, 0.0067864", \
            "0.0290090, 0.0281664, 0.0260082, 0.0204220, 0.0056570", \
            "0.0278826, 0.0270295, 0.0248395, 0.0191611, 0.0042631", \
            "0.0272862, 0.0263944, 0.0241229, 0.0182966, 0.0032543" \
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
            "0.0152719, 0.0163761, 0.0191028, 0.0257051, 0.0417320", \
            "0.0148935, 0.0159959, 0.0187224, 0.0253395, 0.0413914", \
            "0.0143451, 0.0154389, 0.0181440, 0.0247357, 0.0408215", \
            "0.0136960, 0.0147565, 0.0174089, 0.0239560, 0.0400814", \
            "0.0134800, 0.0145056, 0.0170926, 0.0235741, 0.0396601" \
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
            "0.0307688, 0.0299294, 0.0277869, 0.0222441, 0.0075215", \
            "0.0300566, 0.0292131, 0.0270632, 0.0215103, 0.0067878", \
            "0.0289518, 0.0281087, 0.0259506, 0.0203638, 0.0055968", \
            "0.0278018, 0.0269479, 0.0247577, 0.0190769, 0.0041767", \
            "0.0272337, 0.0263427, 0.0240692, 0.0182426, 0.0031993" \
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
            "0.0152822, 0.0163898, 0.0191210, 0.0257227, 0.0417441", \
            "0.0149017, 0.0160065, 0.0187369, 0.0253545, 0.0414017", \
            "0.0143499, 0.0154454, 0.0181525, 0.0247451, 0.0408254", \
            "0.0136982, 0.0147599, 0.0174134, 0.0239602, 0.0400879", \
            "0.0134808, 0.0145075, 0.0170992, 0.0235817, 0.0396742" \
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
            "0.0306611, 0.0298204, 0.0276775, 0.0221352, 0.0074090", \
            "0.0299180, 0.0290777, 0.0269254, 0.0213708, 0.0066446", \
            "0.0288287, 0.0279849, 0.0258270, 0.0202378, 0.0054657", \
            "0.0277166, 0.0268631, 0.0246708, 0.0189891, 0.0040838", \
            "0.0271906, 0.0262980, 0.0240250, 0.0181982, 0.0031536" \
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
            "0.0152946, 0.0164071, 0.0191446, 0.0257429, 0.0417506", \
            "0.0149149, 0.0160253, 0.0187612, 0.0253761, 0.0414130", \
            "0.0143637, 0.0154620, 0.0181720, 0.0247629, 0.0408356", \
            "0.0137039, 0.0147686, 0.0174230, 0.0239747, 0.0400960", \
            "0.0134866, 0.0145159, 0.0171065, 0.0235894, 0.0396926" \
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
            "0.1360900, 0.1411900, 0.1529320, 0.1789430, 0.2366850", \
            "0.1406430, 0.1457310, 0.1574560, 0.1834420, 0.2412140", \
            "0.1516740, 0.1567510, 0.1684630, 0.1943860, 0.2520790", \
            "0.1788610, 0.1839300, 0.1955630, 0.2212520, 0.2785930", \
            "0.2410740, 0.2462240, 0.2579280, 0.2834990, 0.3405280" \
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
            "0.1287690, 0.1339440, 0.1452350, 0.1676800, 0.2092070", \
            "0.1305290, 0.1357080, 0.1470000, 0.1694370, 0.2109680", \
            "0.1369500, 0.1421260, 0.1534100, 0.1758030, 0.2172990", \
            "0.1573950, 0.1624800, 0.1735870, 0.1957350, 0.2370740", \
            "0.2030390, 0.2080000, 0.2189820, 0.2416810, 0.2841330" \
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
            "0.0295780, 0.0339777, 0.0445934, 0.0706185, 0.1376980", \
            "0.0296488, 0.0340508, 0.0446930, 0.0707026, 0.1377250", \
            "0.0296472, 0.0340578, 0.0447119, 0.0707571, 0.1377510", \
            "0.0296488, 0.0340662, 0.0447814, 0.0708446, 0.1378040", \
            "0.0317236, 0.0360866, 0.0465191, 0.0720250, 0.1383020" \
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
            "0.0348759, 0.0385151, 0.0468260, 0.0645963, 0.1017400", \
            "0.0348751, 0.0385744, 0.0468937, 0.0646766, 0.1017980", \
            "0.0347551, 0.0384597, 0.0468104, 0.0645820, 0.1018220", \
            "0.0340880, 0.0378158, 0.0463216, 0.0643440, 0.1016470", \
            "0.0352350, 0.0389497, 0.0478359, 0.0666912, 0.1041310" \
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
            "0.1354760, 0.1405770, 0.1523190, 0.1783260, 0.2360510", \
            "0.1395860, 0.1446780, 0.1564020, 0.1823800, 0.2401210", \
            "0.1501760, 0.1552540, 0.1669690, 0.1928800, 0.2505260", \
            "0.1771510, 0.1822060, 0.1938310, 0.2194940, 0.2767790", \
            "0.2393300, 0.2445070, 0.2562260, 0.2818120, 0.3388120" \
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
            "0.1008340, 0.1052110, 0.1147850, 0.1339600, 0.1703310", \
            "0.1038240, 0.1082070, 0.1177760, 0.1369360, 0.1732950", \
            "0.1124490, 0.1168020, 0.1263120, 0.1453960, 0.1817160", \
            "0.1362530, 0.1404430, 0.1496760, 0.1684380, 0.2046060", \
            "0.1800800, 0.1843360, 0.1936740, 0.2128320, 0.2507170" \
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
            "0.0295912, 0.0339800, 0.0445998, 0.0706241, 0.1377010", \
            "0.0296237, 0.0340516, 0.0446908, 0.0707253, 0.1377200", \
            "0.0296423, 0.0340644, 0.0447414, 0.0708255, 0.1377700", \
            "0.0296611, 0.0340714, 0.0447877, 0.0708651, 0.1378380", \
            "0.0318678, 0.0362389, 0.0466652, 0.0721475, 0.1383200" \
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
            "0.0284366, 0.0316603, 0.0390710, 0.0554391, 0.0909363", \
            "0.0283814, 0.0316249, 0.0390791, 0.0554887, 0.0909846", \
            "0.0281564, 0.0314040, 0.0388989, 0.0553508, 0.0909242", \
            "0.0274542, 0.0307460, 0.0383642, 0.0549882, 0.0906363", \
            "0.0303135, 0.0333213, 0.0405760, 0.0576790, 0.0941747" \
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
            "0.1355890, 0.1406890, 0.1524310, 0.1784390, 0.2361670", \
            "0.1395880, 0.1446800, 0.1564010, 0.1823830, 0.2401270", \
            "0.1498240, 0.1549000, 0.1666160, 0.1925230, 0.2501630", \
            "0.1764650, 0.1815220, 0.1931410, 0.2188000, 0.2760670", \
            "0.2385540, 0.2437330, 0.2554700, 0.2810560, 0.3380530" \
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
            "0.0955652, 0.0995578, 0.1082760, 0.1257290, 0.1591210", \
            "0.0986976, 0.1026960, 0.1114230, 0.1288770, 0.1622710", \
            "0.1076710, 0.1116530, 0.1203350, 0.1377560, 0.1711540", \
            "0.1317550, 0.1356300, 0.1441350, 0.1613870, 0.1947790", \
            "0.1736780, 0.1777260, 0.1865710, 0.2045850, 0.2400870" \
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
            "0.0295858, 0.0339915, 0.0446049, 0.0706289, 0.1377030", \
            "0.0296304, 0.0340609, 0.0447099, 0.0707162, 0.1377270", \
            "0.0296609, 0.0340697, 0.0447456, 0.0708028, 0.1377520", \
            "0.0296575, 0.0341050, 0.0447750, 0.0708944, 0.1378180", \
            "0.0319300, 0.0362755, 0.0467313, 0.0721822, 0.1383470" \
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
            "0.0257870, 0.0287415, 0.0355614, 0.0508161, 0.0847045", \
            "0.0257750, 0.0287408, 0.0356120, 0.0509063, 0.0847755", \
            "0.0256688, 0.0286452, 0.0355295, 0.0508845, 0.0847989", \
            "0.0254702, 0.0284570, 0.0354359, 0.0508667, 0.0847647", \
            "0.0288549, 0.0316221, 0.0383879, 0.0542178, 0.0892390" \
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
            "0.1351550, 0.1402550, 0.1519980, 0.1780010, 0.2357140", \
            "0.1389180, 0.1440070, 0.1557300, 0.1817050, 0.2394270", \
            "0.1490320, 0.1541090, 0.1658200, 0.1917160, 0.2493250", \
            "0.1757440, 0.1807930, 0.1924110, 0.2180520, 0.2752850", \
            "0.2379800, 0.2431490, 0.2549050, 0.2805020, 0.3374900" \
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
            "0.0855315, 0.0892442, 0.0973648, 0.1137210, 0.1455340", \
            "0.0891895, 0.0929028, 0.1010250, 0.1173860, 0.1491950", \
            "0.0990297, 0.1027150, 0.1107690, 0.1270780, 0.1588950", \
            "0.1241610, 0.1277370, 0.1356120, 0.1517520, 0.1835730", \
            "0.1650800, 0.1689150, 0.1772610, 0.1942330, 0.2278750" \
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
            "0.0295995, 0.0339916, 0.0446043, 0.0706279, 0.1377050", \
            "0.0296356, 0.0340594, 0.0447204, 0.0707114, 0.1377430", \
            "0.0296546, 0.0340720, 0.0447426, 0.0708317, 0.1377680", \
            "0.0296765, 0.0340988, 0.0447774, 0.0709196, 0.1378430", \
            "0.0319637, 0.0363388, 0.0467727, 0.0722390, 0.1383670" \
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
            "0.0236615, 0.0264524, 0.0330481, 0.0479563, 0.0815789", \
            "0.0236221, 0.0264314, 0.0330566, 0.0480045, 0.0816347", \
            "0.0234684, 0.0262969, 0.0329508, 0.0480034, 0.0816278", \
            "0.0234154, 0.0262527, 0.0329284, 0.0479230, 0.0815771", \
            "0.0273429, 0.0299224, 0.0362637, 0.0513210, 0.0859132" \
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
            "0.1355410, 0.1406400, 0.1523820, 0.1783870, 0.2361110", \
            "0.1392620, 0.1443510, 0.1560750, 0.1820450, 0.2397770", \
            "0.1490670, 0.1541480, 0.1658530, 0.1917500, 0.2493570", \
            "0.1755120, 0.1805610, 0.1921780, 0.2178170, 0.2750460", \
            "0.2377080, 0.2428780, 0.2546370, 0.2802380, 0.3372230" \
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
            "0.0863818, 0.0899409, 0.0977037, 0.1132930, 0.1436570", \
            "0.0898710, 0.0934328, 0.1012040, 0.1168130, 0.1471870", \
            "0.0995993, 0.1031450, 0.1108760, 0.1264640, 0.1568750", \
            "0.1244070, 0.1279000, 0.1355510, 0.1511000, 0.1816220", \
            "0.1642860, 0.1680680, 0.1763020, 0.1929680, 0.2257360" \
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
            "0.0296022, 0.0339917, 0.0446073, 0.0706306, 0.1377040", \
            "0.0296587, 0.0340586, 0.0447192, 0.0707310, 0.1377410", \
            "0.0296423, 0.0340743, 0.0447325, 0.0707749, 0.1377730", \
            "0.0296794, 0.0341096, 0.0448025, 0.0709179, 0.1378260", \
            "0.0319943, 0.0363549, 0.0467974, 0.0722468, 0.1383530" \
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
            "0.0227314, 0.0254274, 0.0316866, 0.0459328, 0.0785770", \
            "0.0227416, 0.0254487, 0.0317343, 0.0460330, 0.0786560", \
            "0.0227136, 0.0254287, 0.0317510, 0.0460799, 0.0787008", \
            "0.0230429, 0.0257279, 0.0320457, 0.0463579, 0.0788616", \
            "0.0270202, 0.0295440, 0.0357359, 0.0503800, 0.0839758" \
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
            "0.1351260, 0.1402260, 0.1519680, 0.1779690, 0.2356800", \
            "0.1387070, 0.1438000, 0.1555140, 0.1814860, 0.2392010", \
            "0.1485160, 0.1535920, 0.1653030, 0.1911910, 0.2487760", \
            "0.1750860, 0.1801400, 0.1917530, 0.2173830, 0.2745960", \
            "0.2374140, 0.2426040, 0.2543530, 0.2799580, 0.3369380" \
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
            "0.0802578, 0.0836728, 0.0911345, 0.1061930, 0.1358660", \
            "0.0841088, 0.0875275, 0.0949936, 0.1100730, 0.1397540", \
            "0.0943583, 0.0977506, 0.1051670, 0.1202190, 0.1499370", \
            "0.1197010, 0.1230410, 0.1303790, 0.1453990, 0.1752390", \
            "0.1590940, 0.1627550, 0.1707090, 0.1868390, 0.2187220" \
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
            "0.0295892, 0.0339907, 0.0446067, 0.0706304, 0.1377040", \
            "0.0296445, 0.0340745, 0.0447231, 0.0707230, 0.1377440", \
            "0.0296467, 0.0340696, 0.0447482, 0.0707769, 0.1377710", \
            "0.0296581, 0.0340946, 0.0447811, 0.0708797, 0.1378500", \
            "0.0320328, 0.0363809, 0.0468312, 0.0722643, 0.1383740" \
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
            "0.0216731, 0.0242854, 0.0304655, 0.0446007, 0.0772576", \
            "0.0216485, 0.0242785, 0.0304873, 0.0446798, 0.0773186", \
            "0.0215897, 0.0242395, 0.0304566, 0.0447176, 0.0773681", \
            "0.0220365, 0.0246055, 0.0308101, 0.0449825, 0.0775259", \
            "0.0261696, 0.0286058, 0.0345946, 0.0488748, 0.0823564" \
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
            "0.1352160, 0.1403160, 0.1520570, 0.1780580, 0.2357690", \
            "0.1387060, 0.1437980, 0.1555190, 0.1814880, 0.2391990", \
            "0.1483530, 0.1534370, 0.1651370, 0.1910210, 0.2486010", \
            "0.1748560, 0.1799120, 0.1915150, 0.2171440, 0.2743470", \
            "0.2372200, 0.2424040, 0.2541650, 0.2797720, 0.3367470" \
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
            "0.0787112, 0.0820131, 0.0892220, 0.1037780, 0.1326150", \
            "0.0826071, 0.0859101, 0.0931272, 0.1077130, 0.1365590", \
            "0.0929940, 0.0962769, 0.1034490, 0.1180160, 0.1469230", \
            "0.1183700, 0.1216300, 0.1287730, 0.1433660, 0.1724450", \
            "0.1571640, 0.1607760, 0.1686050, 0.1844360, 0.2156950" \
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
            "0.0295935, 0.0339933, 0.0446063, 0.0706303, 0.1377050", \
            "0.0296348, 0.0340572, 0.0447213, 0.0707255, 0.1377250", \
            "0.0296421, 0.0340814, 0.0447491, 0.0707798, 0.1377710", \
            "0.0296618, 0.0341094, 0.0447842, 0.0709282, 0.1378460", \
            "0.0320412, 0.0364194, 0.0468268, 0.0722832, 0.1383930" \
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
            "0.0209325, 0.0234942, 0.0294937, 0.0433100, 0.0756033", \
            "0.0209396, 0.0234688, 0.0295160, 0.0433909, 0.0756797", \
            "0.0209289, 0.0234621, 0.0295226, 0.0434620, 0.0757632", \
            "0.0215712, 0.0240813, 0.0300731, 0.0438309, 0.0759801", \
            "0.0257889, 0.0281753, 0.0340634, 0.0480425, 0.0810428" \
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
            "0.1349020, 0.1400010, 0.1517420, 0.1777410, 0.2354440", \
            "0.1383060, 0.1434000, 0.1551190, 0.1810870, 0.2387880", \
            "0.1479790, 0.1530650, 0.1647740, 0.1906570, 0.2482250", \
            "0.1746040, 0.1796590, 0.1912610, 0.2168820, 0.2740730", \
            "0.2370570, 0.2422540, 0.2540160, 0.2796160, 0.3365860" \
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
            "0.0750990, 0.0783169, 0.0853512, 0.0996050, 0.1280760", \
            "0.0792177, 0.0824360, 0.0894759, 0.1037610, 0.1322410", \
            "0.0899123, 0.0931041, 0.1000930, 0.1143510, 0.1428900", \
            "0.1155390, 0.1187140, 0.1256820, 0.1399800, 0.1686950", \
            "0.1540330, 0.1575740, 0.1652420, 0.1807710, 0.2115440" \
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
            "0.0296018, 0.0339937, 0.0445965, 0.0706284, 0.1377050", \
            "0.0296311, 0.0340662, 0.0447168, 0.0707173, 0.1377420", \
            "0.0296367, 0.0340673, 0.0447085, 0.0707844, 0.1377770", \
            "0.0296721, 0.0341145, 0.0448023, 0.0709042, 0.1378510", \
            "0.0320690, 0.0364056, 0.0468535, 0.0722799, 0.1383980" \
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
            "0.0203256, 0.0228321, 0.0287812, 0.0425676, 0.0749184", \
            "0.0203095, 0.0228376, 0.0287823, 0.0426507, 0.0749947", \
            "0.0202743, 0.0228171, 0.0287869, 0.0426821, 0.0750599", \
            "0.0210470, 0.0234905, 0.0293872, 0.0431009, 0.0752735", \
            "0.0253100, 0.0276198, 0.0334157, 0.0472083, 0.0801140" \
          );
        }
      }
    }
  }
}
