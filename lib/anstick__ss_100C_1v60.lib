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
    area : 22.5216000000;
    cell_leakage_power : 1.3698325000;
    leakage_power () {
      value : 2.3458800000;
      when : "!A";
    }
    leakage_power () {
      value : 0.3937850000;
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
      capacitance : 0.0052703937;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0052714812;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0052693063;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2540010000;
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
            "0.0148198, 0.0139709, 0.0117866, 0.0060245, -0.0092983", \
            "0.0144526, 0.0136026, 0.0114130, 0.0056472, -0.0096685", \
            "0.0139066, 0.0130516, 0.0108496, 0.0050643, -0.0102517", \
            "0.0133283, 0.0124637, 0.0102285, 0.0043812, -0.0109484", \
            "0.0129773, 0.0120802, 0.0097841, 0.0038626, -0.0114742" \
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
            "0.0081271, 0.0092091, 0.0118329, 0.0181978, 0.0340056", \
            "0.0079459, 0.0090254, 0.0116568, 0.0180376, 0.0338504", \
            "0.0076723, 0.0087425, 0.0113570, 0.0177532, 0.0335898", \
            "0.0073331, 0.0083829, 0.0109799, 0.0173937, 0.0332726", \
            "0.0071944, 0.0082181, 0.0107905, 0.0171926, 0.0330973" \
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
            "0.1401670, 0.1494730, 0.1704580, 0.2171640, 0.3256320", \
            "0.1437590, 0.1530500, 0.1740070, 0.2207020, 0.3292100", \
            "0.1538880, 0.1631580, 0.1840510, 0.2306170, 0.3391180", \
            "0.1814650, 0.1906760, 0.2113770, 0.2575860, 0.3660080", \
            "0.2469710, 0.2562420, 0.2768910, 0.3228630, 0.4312510" \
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
            "0.0769871, 0.0825116, 0.0940944, 0.1175260, 0.1671810", \
            "0.0811051, 0.0866309, 0.0982325, 0.1216830, 0.1713250", \
            "0.0917594, 0.0972404, 0.1088030, 0.1322980, 0.1819840", \
            "0.1172260, 0.1227120, 0.1343260, 0.1579780, 0.2078330", \
            "0.1551640, 0.1611840, 0.1738050, 0.1991720, 0.2519660" \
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
            "0.0343500, 0.0427240, 0.0633189, 0.1160180, 0.2538540", \
            "0.0344180, 0.0428213, 0.0634165, 0.1160570, 0.2538710", \
            "0.0344439, 0.0428304, 0.0634724, 0.1161140, 0.2538900", \
            "0.0344721, 0.0428833, 0.0635466, 0.1161960, 0.2539040", \
            "0.0363775, 0.0445741, 0.0647924, 0.1167810, 0.2540010" \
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
            "0.0226799, 0.0274160, 0.0384849, 0.0643923, 0.1279120", \
            "0.0226696, 0.0274150, 0.0385789, 0.0644857, 0.1279260", \
            "0.0226400, 0.0274141, 0.0385651, 0.0645100, 0.1279450", \
            "0.0233967, 0.0280461, 0.0390090, 0.0647774, 0.1280470", \
            "0.0272009, 0.0317926, 0.0428410, 0.0691329, 0.1323910" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 22.5216000000;
    cell_leakage_power : 1.3698325000;
    leakage_power () {
      value : 2.3458800000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 2.3458800000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 2.3458800000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 2.3458800000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 2.3458800000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 2.3458800000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 2.3458800000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 2.3458800000;
      when : "!A&T2&T1&T0";
    }
    leakage_power () {
      value : 0.3937850000;
      when : "A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.3937850000;
      when : "A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.3937850000;
      when : "A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.3937850000;
      when : "A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.3937850000;
      when : "A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.3937850000;
      when : "A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.3937850000;
      when : "A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.3937850000;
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
      capacitance : 0.0052684933;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0052691516;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0052678351;
    }
    pin ("T0") {
      capacitance : 0.0045204406;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0045226906;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0045181906;
    }
    pin ("T1") {
      capacitance : 0.0025110812;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025117219;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025104406;
    }
    pin ("T2") {
      capacitance : 0.0014137828;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0014139375;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0014136281;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2540070000;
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
            "0.0149447, 0.0140953, 0.0119118, 0.0061540, -0.0091653", \
            "0.0147619, 0.0139107, 0.0117212, 0.0059658, -0.0093402", \
            "0.0144455, 0.0135919, 0.0113928, 0.0056226, -0.0096702", \
            "0.0139791, 0.0131175, 0.0108918, 0.0050658, -0.0102347", \
            "0.0134707, 0.0125771, 0.0102867, 0.0043772, -0.0109390" \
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
            "0.0080714, 0.0091140, 0.0117160, 0.0181257, 0.0339969", \
            "0.0078930, 0.0089389, 0.0115480, 0.0179603, 0.0338307", \
            "0.0076316, 0.0086774, 0.0112840, 0.0177011, 0.0335759", \
            "0.0073353, 0.0083711, 0.0109566, 0.0173602, 0.0332538", \
            "0.0071982, 0.0082104, 0.0107549, 0.0171368, 0.0330474" \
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
            "0.0148556, 0.0140069, 0.0118229, 0.0060623, -0.0092585", \
            "0.0146044, 0.0137534, 0.0115641, 0.0058037, -0.0095060", \
            "0.0142115, 0.0133580, 0.0111583, 0.0053824, -0.0099192", \
            "0.0137045, 0.0128419, 0.0106117, 0.0047765, -0.0105352", \
            "0.0132367, 0.0123405, 0.0100486, 0.0041336, -0.0111915" \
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
            "0.0080995, 0.0091625, 0.0117831, 0.0181801, 0.0340220", \
            "0.0079230, 0.0089874, 0.0116155, 0.0180184, 0.0338601", \
            "0.0076642, 0.0087236, 0.0113433, 0.0177524, 0.0336055", \
            "0.0073506, 0.0083921, 0.0109870, 0.0173952, 0.0332810", \
            "0.0072139, 0.0082317, 0.0107891, 0.0171756, 0.0330871" \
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
            "0.0148738, 0.0140244, 0.0118407, 0.0060809, -0.0092400", \
            "0.0146046, 0.0137544, 0.0115652, 0.0058046, -0.0095051", \
            "0.0141590, 0.0133043, 0.0111045, 0.0053276, -0.0099769", \
            "0.0135942, 0.0127319, 0.0104990, 0.0046607, -0.0106549", \
            "0.0131336, 0.0122380, 0.0099442, 0.0040272, -0.0113021" \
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
            "0.0081116, 0.0091790, 0.0118021, 0.0181949, 0.0340304", \
            "0.0079328, 0.0090020, 0.0116316, 0.0180330, 0.0338689", \
            "0.0076717, 0.0087344, 0.0113531, 0.0177623, 0.0336132", \
            "0.0073555, 0.0083978, 0.0109912, 0.0174052, 0.0332888", \
            "0.0072194, 0.0082391, 0.0108027, 0.0171815, 0.0330990" \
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
            "0.0148075, 0.0139593, 0.0117741, 0.0060124, -0.0093095", \
            "0.0145006, 0.0136498, 0.0114605, 0.0056982, -0.0096156", \
            "0.0140304, 0.0131759, 0.0109756, 0.0051950, -0.0101141", \
            "0.0134743, 0.0126111, 0.0103765, 0.0045343, -0.0107858", \
            "0.0130562, 0.0121595, 0.0098653, 0.0039463, -0.0113857" \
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
            "0.0081344, 0.0092089, 0.0118340, 0.0182152, 0.0340376", \
            "0.0079555, 0.0090303, 0.0116625, 0.0180551, 0.0338794", \
            "0.0076920, 0.0087581, 0.0113751, 0.0177806, 0.0336236", \
            "0.0073646, 0.0084091, 0.0110043, 0.0174182, 0.0333020", \
            "0.0072270, 0.0082501, 0.0108187, 0.0172063, 0.0331168" \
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
            "0.0148656, 0.0140171, 0.0118327, 0.0060725, -0.0092485", \
            "0.0145544, 0.0137035, 0.0115139, 0.0057534, -0.0095578", \
            "0.0140384, 0.0131836, 0.0109835, 0.0052042, -0.0101051", \
            "0.0134365, 0.0125722, 0.0103396, 0.0044962, -0.0108259", \
            "0.0130208, 0.0121239, 0.0098290, 0.0039098, -0.0114237" \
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
            "0.0081376, 0.0092117, 0.0118373, 0.0182196, 0.0340423", \
            "0.0079557, 0.0090296, 0.0116641, 0.0180572, 0.0338825", \
            "0.0076891, 0.0087555, 0.0113706, 0.0177802, 0.0336249", \
            "0.0073642, 0.0084091, 0.0110023, 0.0174174, 0.0333041", \
            "0.0072268, 0.0082499, 0.0108195, 0.0172068, 0.0331185" \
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
            "0.0148026, 0.0139535, 0.0117691, 0.0060072, -0.0093152", \
            "0.0144654, 0.0136153, 0.0114259, 0.0056626, -0.0096521", \
            "0.0139468, 0.0130932, 0.0108912, 0.0051075, -0.0102035", \
            "0.0133674, 0.0125034, 0.0102683, 0.0044222, -0.0109031", \
            "0.0129812, 0.0120840, 0.0097888, 0.0038679, -0.0114666" \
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
            "0.0081524, 0.0092309, 0.0118559, 0.0182294, 0.0340444", \
            "0.0079720, 0.0090487, 0.0116827, 0.0180683, 0.0338873", \
            "0.0077037, 0.0087715, 0.0113860, 0.0177905, 0.0336290", \
            "0.0073706, 0.0084179, 0.0110123, 0.0174272, 0.0333093", \
            "0.0072337, 0.0082577, 0.0108263, 0.0172218, 0.0331294" \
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
            "0.0148169, 0.0139685, 0.0117838, 0.0060228, -0.0092994", \
            "0.0144668, 0.0136164, 0.0114273, 0.0056637, -0.0096499", \
            "0.0139194, 0.0130659, 0.0108653, 0.0050801, -0.0102323", \
            "0.0133280, 0.0124632, 0.0102281, 0.0043810, -0.0109458", \
            "0.0129557, 0.0120591, 0.0097633, 0.0038414, -0.0114939" \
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
            "0.0081599, 0.0092397, 0.0118645, 0.0182357, 0.0340478", \
            "0.0079776, 0.0090558, 0.0116865, 0.0180740, 0.0338899", \
            "0.0077068, 0.0087753, 0.0113906, 0.0177907, 0.0336313", \
            "0.0073715, 0.0084202, 0.0110161, 0.0174278, 0.0333121", \
            "0.0072352, 0.0082606, 0.0108286, 0.0172287, 0.0331348" \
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
            "0.0147682, 0.0139191, 0.0117339, 0.0059715, -0.0093511", \
            "0.0144023, 0.0135520, 0.0113618, 0.0055967, -0.0097191", \
            "0.0138598, 0.0130048, 0.0108033, 0.0050175, -0.0102981", \
            "0.0132852, 0.0124201, 0.0101850, 0.0043367, -0.0109922", \
            "0.0129333, 0.0120360, 0.0097397, 0.0038183, -0.0115186" \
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
            "0.0081704, 0.0092523, 0.0118761, 0.0182409, 0.0340486", \
            "0.0079888, 0.0090683, 0.0116990, 0.0180800, 0.0338918", \
            "0.0077156, 0.0087852, 0.0113994, 0.0177957, 0.0336328", \
            "0.0073763, 0.0084255, 0.0110219, 0.0174343, 0.0333148", \
            "0.0072396, 0.0082639, 0.0108351, 0.0172355, 0.0331404" \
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
            "0.1412340, 0.1505390, 0.1715260, 0.2182570, 0.3267480", \
            "0.1459500, 0.1552330, 0.1761990, 0.2229410, 0.3315120", \
            "0.1574920, 0.1667760, 0.1876820, 0.2343480, 0.3429740", \
            "0.1858050, 0.1950330, 0.2157770, 0.2621110, 0.3707070", \
            "0.2511100, 0.2603360, 0.2809480, 0.3269580, 0.4354700" \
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
            "0.1283020, 0.1372720, 0.1558300, 0.1911630, 0.2570600", \
            "0.1301940, 0.1391670, 0.1577160, 0.1930340, 0.2589150", \
            "0.1368290, 0.1457670, 0.1642480, 0.1994980, 0.2653450", \
            "0.1576960, 0.1664030, 0.1845560, 0.2195310, 0.2852730", \
            "0.2026240, 0.2111470, 0.2293520, 0.2654160, 0.3321480" \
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
            "0.0343328, 0.0427084, 0.0633091, 0.1160070, 0.2538530", \
            "0.0344225, 0.0428051, 0.0634109, 0.1160520, 0.2538690", \
            "0.0344366, 0.0428492, 0.0634676, 0.1160870, 0.2538850", \
            "0.0344489, 0.0428775, 0.0635236, 0.1161640, 0.2538970", \
            "0.0360430, 0.0442480, 0.0645462, 0.1166500, 0.2539870" \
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
            "0.0379949, 0.0447092, 0.0594120, 0.0904158, 0.1570020", \
            "0.0380231, 0.0447288, 0.0594448, 0.0904574, 0.1570090", \
            "0.0377514, 0.0444940, 0.0593558, 0.0903594, 0.1569870", \
            "0.0368368, 0.0437215, 0.0587384, 0.0899382, 0.1566840", \
            "0.0376976, 0.0446343, 0.0604541, 0.0923888, 0.1583550" \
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
            "0.1406850, 0.1499930, 0.1709800, 0.2177010, 0.3261810", \
            "0.1449760, 0.1542620, 0.1752250, 0.2219500, 0.3304930", \
            "0.1560480, 0.1653260, 0.1862330, 0.2328580, 0.3414370", \
            "0.1840740, 0.1932970, 0.2140280, 0.2603140, 0.3688390", \
            "0.2493260, 0.2585560, 0.2791850, 0.3251790, 0.4336390" \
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
            "0.1020250, 0.1095780, 0.1252950, 0.1558490, 0.2152370", \
            "0.1050910, 0.1126380, 0.1283330, 0.1588640, 0.2182230", \
            "0.1138150, 0.1213000, 0.1368920, 0.1673390, 0.2266650", \
            "0.1377030, 0.1449210, 0.1601630, 0.1903610, 0.2496010", \
            "0.1806270, 0.1879150, 0.2033820, 0.2347100, 0.2959610" \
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
            "0.0343366, 0.0427164, 0.0633125, 0.1160140, 0.2538540", \
            "0.0344286, 0.0428137, 0.0634109, 0.1160630, 0.2538710", \
            "0.0343969, 0.0428358, 0.0634800, 0.1161110, 0.2538870", \
            "0.0344564, 0.0428674, 0.0635283, 0.1161590, 0.2538970", \
            "0.0361901, 0.0443848, 0.0646677, 0.1166970, 0.2539790" \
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
            "0.0312077, 0.0371520, 0.0505635, 0.0798081, 0.1449810", \
            "0.0311197, 0.0371405, 0.0505398, 0.0798388, 0.1449770", \
            "0.0308259, 0.0368353, 0.0503612, 0.0797229, 0.1449000", \
            "0.0301021, 0.0361746, 0.0497856, 0.0792744, 0.1445710", \
            "0.0325203, 0.0382379, 0.0518921, 0.0824672, 0.1477120" \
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
            "0.1407940, 0.1501010, 0.1710900, 0.2178150, 0.3262990", \
            "0.1449780, 0.1542740, 0.1752350, 0.2219670, 0.3305110", \
            "0.1557150, 0.1649920, 0.1859070, 0.2325260, 0.3411040", \
            "0.1833940, 0.1926150, 0.2133400, 0.2596050, 0.3681120", \
            "0.2485230, 0.2577740, 0.2784090, 0.3243940, 0.4328330" \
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
            "0.0970160, 0.1038980, 0.1182030, 0.1461580, 0.2015900", \
            "0.1001850, 0.1070720, 0.1213770, 0.1493290, 0.2047470", \
            "0.1091920, 0.1160350, 0.1302820, 0.1582130, 0.2136400", \
            "0.1332750, 0.1399500, 0.1540090, 0.1818690, 0.2373410", \
            "0.1744200, 0.1813380, 0.1959370, 0.2252790, 0.2834200" \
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
            "0.0343436, 0.0427139, 0.0633139, 0.1160160, 0.2538540", \
            "0.0344228, 0.0428153, 0.0634294, 0.1160640, 0.2538710", \
            "0.0344450, 0.0428335, 0.0634582, 0.1160970, 0.2538840", \
            "0.0344680, 0.0428782, 0.0635710, 0.1161630, 0.2539010", \
            "0.0362466, 0.0444558, 0.0646970, 0.1167120, 0.2540000" \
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
            "0.0284208, 0.0339195, 0.0463566, 0.0740061, 0.1377730", \
            "0.0284102, 0.0339429, 0.0464195, 0.0740559, 0.1377980", \
            "0.0282967, 0.0338181, 0.0463505, 0.0740907, 0.1377910", \
            "0.0280419, 0.0336299, 0.0462280, 0.0739700, 0.1376930", \
            "0.0309838, 0.0363251, 0.0490666, 0.0780741, 0.1416600" \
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
            "0.1403940, 0.1497020, 0.1706890, 0.2174040, 0.3258780", \
            "0.1443430, 0.1536350, 0.1745960, 0.2213060, 0.3298300", \
            "0.1549310, 0.1642080, 0.1851080, 0.2317020, 0.3402480", \
            "0.1826450, 0.1918610, 0.2125700, 0.2588140, 0.3672890", \
            "0.2479390, 0.2571880, 0.2778240, 0.3238060, 0.4322230" \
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
            "0.0872987, 0.0936877, 0.1070330, 0.1334850, 0.1871270", \
            "0.0909812, 0.0973718, 0.1107140, 0.1371550, 0.1907800", \
            "0.1008250, 0.1071520, 0.1204230, 0.1468570, 0.2004850", \
            "0.1258480, 0.1320250, 0.1451320, 0.1715090, 0.2251900", \
            "0.1660370, 0.1725730, 0.1863420, 0.2140830, 0.2704780" \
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
            "0.0343435, 0.0427226, 0.0633150, 0.1160160, 0.2538540", \
            "0.0344302, 0.0428221, 0.0634220, 0.1160690, 0.2538710", \
            "0.0344346, 0.0428504, 0.0634679, 0.1160960, 0.2538880", \
            "0.0344679, 0.0428674, 0.0635651, 0.1161660, 0.2539010", \
            "0.0363007, 0.0445153, 0.0647324, 0.1167560, 0.2539920" \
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
            "0.0261823, 0.0314633, 0.0435429, 0.0708416, 0.1346590", \
            "0.0261423, 0.0314223, 0.0435821, 0.0708946, 0.1346760", \
            "0.0259802, 0.0312834, 0.0434955, 0.0708280, 0.1346440", \
            "0.0259695, 0.0312432, 0.0434011, 0.0707724, 0.1345150", \
            "0.0293665, 0.0343691, 0.0464656, 0.0746627, 0.1385800" \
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
            "0.1407560, 0.1500620, 0.1710500, 0.2177720, 0.3262550", \
            "0.1446800, 0.1539720, 0.1749330, 0.2216510, 0.3301900", \
            "0.1549710, 0.1642480, 0.1851420, 0.2317460, 0.3402940", \
            "0.1824230, 0.1916340, 0.2123500, 0.2585920, 0.3670610", \
            "0.2476490, 0.2569200, 0.2775520, 0.3235310, 0.4319410" \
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
            "0.0881064, 0.0942237, 0.1069620, 0.1321900, 0.1838750", \
            "0.0915986, 0.0977233, 0.1104740, 0.1357140, 0.1873880", \
            "0.1012950, 0.1073880, 0.1201040, 0.1453700, 0.1970830", \
            "0.1260140, 0.1320360, 0.1447170, 0.1700600, 0.2219060", \
            "0.1652480, 0.1716990, 0.1852410, 0.2123470, 0.2672970" \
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
            "0.0343391, 0.0427266, 0.0633232, 0.1160170, 0.2538550", \
            "0.0344277, 0.0428199, 0.0634215, 0.1160640, 0.2538710", \
            "0.0344458, 0.0428355, 0.0635076, 0.1161250, 0.2538890", \
            "0.0344675, 0.0428710, 0.0635370, 0.1161910, 0.2538930", \
            "0.0363265, 0.0445430, 0.0647541, 0.1167430, 0.2539970" \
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
            "0.0252422, 0.0302454, 0.0417737, 0.0680960, 0.1312750", \
            "0.0252468, 0.0302730, 0.0418722, 0.0681704, 0.1312900", \
            "0.0251943, 0.0302601, 0.0418693, 0.0682459, 0.1313100", \
            "0.0255022, 0.0305445, 0.0421177, 0.0684065, 0.1313840", \
            "0.0290076, 0.0339249, 0.0456847, 0.0730928, 0.1358790" \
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
            "0.1403730, 0.1496800, 0.1706660, 0.2173760, 0.3258490", \
            "0.1441420, 0.1534320, 0.1743880, 0.2210950, 0.3296170", \
            "0.1544130, 0.1636870, 0.1845870, 0.2311630, 0.3396940", \
            "0.1819730, 0.1911890, 0.2118910, 0.2581230, 0.3665630", \
            "0.2473590, 0.2566140, 0.2772530, 0.3232310, 0.4316290" \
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
            "0.0820937, 0.0879620, 0.1002290, 0.1247760, 0.1757680", \
            "0.0859492, 0.0918234, 0.1041030, 0.1286570, 0.1796350", \
            "0.0961711, 0.1019960, 0.1142340, 0.1388210, 0.1898300", \
            "0.1213750, 0.1271490, 0.1393600, 0.1640290, 0.2151870", \
            "0.1601480, 0.1663880, 0.1794850, 0.2058010, 0.2599190" \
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
            "0.0343359, 0.0427217, 0.0633209, 0.1160160, 0.2538550", \
            "0.0344371, 0.0428240, 0.0634260, 0.1160680, 0.2538670", \
            "0.0344452, 0.0428259, 0.0634900, 0.1161220, 0.2538890", \
            "0.0344701, 0.0429017, 0.0635439, 0.1161960, 0.2538900", \
            "0.0363490, 0.0445485, 0.0647966, 0.1167710, 0.2540060" \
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
            "0.0241153, 0.0290167, 0.0404255, 0.0667206, 0.1301140", \
            "0.0240809, 0.0290307, 0.0405038, 0.0668036, 0.1301240", \
            "0.0240264, 0.0290035, 0.0404931, 0.0668239, 0.1301550", \
            "0.0244434, 0.0293612, 0.0407583, 0.0669514, 0.1301530", \
            "0.0281158, 0.0328883, 0.0443088, 0.0713841, 0.1345530" \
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
            "0.1404600, 0.1497670, 0.1707530, 0.2174660, 0.3259410", \
            "0.1441550, 0.1534430, 0.1744000, 0.2211070, 0.3296280", \
            "0.1542490, 0.1635280, 0.1844210, 0.2309980, 0.3395190", \
            "0.1817350, 0.1909510, 0.2116560, 0.2578770, 0.3663120", \
            "0.2471480, 0.2564150, 0.2770550, 0.3230300, 0.4314230" \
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
            "0.0805453, 0.0862134, 0.0980654, 0.1218680, 0.1718570", \
            "0.0844368, 0.0901130, 0.1019820, 0.1258020, 0.1757820", \
            "0.0947858, 0.1004220, 0.1122610, 0.1361320, 0.1861510", \
            "0.1200230, 0.1256540, 0.1375290, 0.1615390, 0.2117420", \
            "0.1582440, 0.1643870, 0.1772580, 0.2030710, 0.2563420" \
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
            "0.0343485, 0.0427244, 0.0633200, 0.1160180, 0.2538530", \
            "0.0344315, 0.0428200, 0.0634116, 0.1160650, 0.2538690", \
            "0.0344445, 0.0428374, 0.0634693, 0.1161270, 0.2538890", \
            "0.0344726, 0.0429031, 0.0635409, 0.1161920, 0.2539040", \
            "0.0363693, 0.0445737, 0.0647771, 0.1167630, 0.2540070" \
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
            "0.0233235, 0.0281102, 0.0392352, 0.0651246, 0.1284660", \
            "0.0233232, 0.0281426, 0.0393355, 0.0652051, 0.1284880", \
            "0.0233208, 0.0281244, 0.0393547, 0.0652464, 0.1284980", \
            "0.0239603, 0.0287022, 0.0397526, 0.0655354, 0.1286010", \
            "0.0277314, 0.0323857, 0.0436178, 0.0701664, 0.1331080" \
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
            "0.1401610, 0.1494680, 0.1704530, 0.2171590, 0.3256260", \
            "0.1437540, 0.1530440, 0.1740020, 0.2206980, 0.3292040", \
            "0.1538770, 0.1631560, 0.1840500, 0.2306090, 0.3391150", \
            "0.1814660, 0.1906770, 0.2113750, 0.2575840, 0.3660040", \
            "0.2469700, 0.2562430, 0.2768900, 0.3228620, 0.4312500" \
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
            "0.0769731, 0.0824974, 0.0940815, 0.1175160, 0.1671750", \
            "0.0810920, 0.0866202, 0.0982207, 0.1216720, 0.1713160", \
            "0.0917461, 0.0972284, 0.1087960, 0.1322890, 0.1819800", \
            "0.1172150, 0.1227020, 0.1343160, 0.1579670, 0.2078290", \
            "0.1551550, 0.1611750, 0.1737960, 0.1991630, 0.2519600" \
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
            "0.0343495, 0.0427188, 0.0633184, 0.1160180, 0.2538540", \
            "0.0344289, 0.0428202, 0.0634266, 0.1160670, 0.2538720", \
            "0.0344494, 0.0428556, 0.0634897, 0.1161120, 0.2538900", \
            "0.0344759, 0.0428755, 0.0635605, 0.1162000, 0.2539050", \
            "0.0363773, 0.0445582, 0.0647863, 0.1167810, 0.2540010" \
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
            "0.0226796, 0.0274036, 0.0384839, 0.0643991, 0.1279190", \
            "0.0226702, 0.0274296, 0.0385823, 0.0644878, 0.1279420", \
            "0.0226475, 0.0274164, 0.0385872, 0.0645151, 0.1279520", \
            "0.0234002, 0.0280477, 0.0390074, 0.0647722, 0.1280530", \
            "0.0272002, 0.0317917, 0.0428350, 0.0691341, 0.1323950" \
          );
        }
      }
    }
  }
}
