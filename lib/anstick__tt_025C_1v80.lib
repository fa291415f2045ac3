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
    cell_leakage_power : 0.0183198500;
    leakage_power () {
      value : 0.0187605000;
      when : "!A";
    }
    leakage_power () {
      value : 0.0178792000;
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
      capacitance : 0.0054145528;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054152056;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054139000;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1502930000;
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
            "0.0176358, 0.0165536, 0.0137643, 0.0064348, -0.0130006", \
            "0.0169234, 0.0158357, 0.0130337, 0.0056842, -0.0137536", \
            "0.0160628, 0.0149730, 0.0121552, 0.0047653, -0.0146850", \
            "0.0153715, 0.0142650, 0.0114006, 0.0039316, -0.0155386", \
            "0.0150527, 0.0139078, 0.0109763, 0.0034272, -0.0160509" \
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
            "0.0089313, 0.0103270, 0.0136892, 0.0217813, 0.0418027", \
            "0.0087096, 0.0100994, 0.0134559, 0.0215612, 0.0415979", \
            "0.0083415, 0.0097055, 0.0130352, 0.0211509, 0.0412460", \
            "0.0079491, 0.0092857, 0.0125790, 0.0206981, 0.0408469", \
            "0.0077806, 0.0090851, 0.0123443, 0.0204477, 0.0406166" \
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
            "0.1081210, 0.1145380, 0.1284210, 0.1578650, 0.2237070", \
            "0.1109820, 0.1173730, 0.1312190, 0.1605940, 0.2264090", \
            "0.1212840, 0.1276590, 0.1414560, 0.1707220, 0.2364730", \
            "0.1512220, 0.1575630, 0.1712390, 0.2002910, 0.2659840", \
            "0.2209720, 0.2276140, 0.2417050, 0.2710030, 0.3367670" \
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
            "0.0528680, 0.0575728, 0.0675068, 0.0882390, 0.1349360", \
            "0.0571472, 0.0618449, 0.0717822, 0.0925475, 0.1392410", \
            "0.0676824, 0.0723143, 0.0821879, 0.1030190, 0.1498130", \
            "0.0853436, 0.0902796, 0.1008350, 0.1226920, 0.1699800", \
            "0.1051060, 0.1102950, 0.1211490, 0.1434940, 0.1925930" \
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
            "0.0209717, 0.0262029, 0.0386087, 0.0693629, 0.1499210", \
            "0.0209940, 0.0262429, 0.0386550, 0.0694656, 0.1499440", \
            "0.0210007, 0.0262374, 0.0386886, 0.0695007, 0.1499880", \
            "0.0210212, 0.0262939, 0.0387695, 0.0695875, 0.1499940", \
            "0.0235240, 0.0286881, 0.0407744, 0.0707423, 0.1502930" \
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
            "0.0160599, 0.0202641, 0.0302622, 0.0546115, 0.1169360", \
            "0.0160395, 0.0202753, 0.0303106, 0.0546955, 0.1169590", \
            "0.0160704, 0.0203221, 0.0303579, 0.0547717, 0.1169670", \
            "0.0176458, 0.0220853, 0.0325374, 0.0565229, 0.1175880", \
            "0.0201588, 0.0242326, 0.0341744, 0.0585464, 0.1215700" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 20.0192000000;
    cell_leakage_power : 0.0183198187;
    leakage_power () {
      value : 0.0187605000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0187605000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0187606000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0187605000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0187605000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0187605000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0187605000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.0187605000;
      when : "!A&T2&T1&T0";
    }
    leakage_power () {
      value : 0.0178791000;
      when : "A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0178792000;
      when : "A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0178791000;
      when : "A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0178792000;
      when : "A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0178791000;
      when : "A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0178790000;
      when : "A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0178791000;
      when : "A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.0178792000;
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
      capacitance : 0.0054130319;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054136597;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054124042;
    }
    pin ("T0") {
      capacitance : 0.0046213361;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0046238250;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0046188472;
    }
    pin ("T1") {
      capacitance : 0.0025823056;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025830722;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025815389;
    }
    pin ("T2") {
      capacitance : 0.0014579514;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0014579917;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0014579111;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1503120000;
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
            "0.0179937, 0.0169124, 0.0141252, 0.0068050, -0.0126153", \
            "0.0175803, 0.0164918, 0.0136919, 0.0063620, -0.0130501", \
            "0.0169013, 0.0158112, 0.0130015, 0.0056411, -0.0137719", \
            "0.0160756, 0.0149744, 0.0121232, 0.0046791, -0.0147557", \
            "0.0154263, 0.0142831, 0.0113576, 0.0038189, -0.0156405" \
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
            "0.0088426, 0.0101806, 0.0135065, 0.0216611, 0.0417753", \
            "0.0086271, 0.0099698, 0.0133033, 0.0214657, 0.0415840", \
            "0.0083193, 0.0096561, 0.0129764, 0.0211244, 0.0412626", \
            "0.0079575, 0.0092700, 0.0125524, 0.0206743, 0.0408420", \
            "0.0077885, 0.0090771, 0.0123199, 0.0203987, 0.0405728" \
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
            "0.0177905, 0.0167076, 0.0139191, 0.0065944, -0.0128334", \
            "0.0172733, 0.0161852, 0.0133835, 0.0060467, -0.0133759", \
            "0.0165355, 0.0154457, 0.0126336, 0.0052629, -0.0141651", \
            "0.0157497, 0.0146460, 0.0117901, 0.0043341, -0.0151155", \
            "0.0152289, 0.0140848, 0.0111563, 0.0036132, -0.0158552" \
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
            "0.0088919, 0.0102576, 0.0136111, 0.0217471, 0.0418169", \
            "0.0086785, 0.0100449, 0.0134031, 0.0215473, 0.0416280", \
            "0.0083583, 0.0097112, 0.0130382, 0.0211773, 0.0412939", \
            "0.0079748, 0.0092985, 0.0125857, 0.0207151, 0.0408754", \
            "0.0078101, 0.0091049, 0.0123527, 0.0204486, 0.0406170" \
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
            "0.0178087, 0.0167251, 0.0139372, 0.0066145, -0.0128134", \
            "0.0172298, 0.0161418, 0.0133416, 0.0060013, -0.0134220", \
            "0.0164102, 0.0153198, 0.0125061, 0.0051311, -0.0143019", \
            "0.0156083, 0.0145043, 0.0116449, 0.0041858, -0.0152699", \
            "0.0151421, 0.0139986, 0.0110692, 0.0035231, -0.0159481" \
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
            "0.0089127, 0.0102856, 0.0136426, 0.0217714, 0.0418301", \
            "0.0086957, 0.0100680, 0.0134291, 0.0215675, 0.0416383", \
            "0.0083677, 0.0097237, 0.0130504, 0.0211861, 0.0413008", \
            "0.0079818, 0.0093058, 0.0125967, 0.0207290, 0.0408860", \
            "0.0078166, 0.0091142, 0.0123652, 0.0204648, 0.0406333" \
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
            "0.0176709, 0.0165879, 0.0138001, 0.0064723, -0.0129598", \
            "0.0170557, 0.0159677, 0.0131655, 0.0058222, -0.0136070", \
            "0.0162455, 0.0151549, 0.0123409, 0.0049599, -0.0144815", \
            "0.0154945, 0.0143882, 0.0115290, 0.0040652, -0.0153964", \
            "0.0150837, 0.0139407, 0.0110109, 0.0034634, -0.0160107" \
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
            "0.0089421, 0.0103255, 0.0136880, 0.0218011, 0.0418415", \
            "0.0087266, 0.0101069, 0.0134666, 0.0215955, 0.0416491", \
            "0.0083821, 0.0097417, 0.0130701, 0.0212003, 0.0413063", \
            "0.0079940, 0.0093200, 0.0126113, 0.0207392, 0.0408939", \
            "0.0078261, 0.0091264, 0.0123814, 0.0204842, 0.0406490" \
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
            "0.0177685, 0.0166857, 0.0138971, 0.0065717, -0.0128572", \
            "0.0171052, 0.0160171, 0.0132160, 0.0058718, -0.0135554", \
            "0.0162260, 0.0151344, 0.0123199, 0.0049381, -0.0145022", \
            "0.0154546, 0.0143476, 0.0114873, 0.0040218, -0.0154405", \
            "0.0150607, 0.0139167, 0.0109869, 0.0034388, -0.0160365" \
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
            "0.0089455, 0.0103286, 0.0136907, 0.0218050, 0.0418465", \
            "0.0087258, 0.0101057, 0.0134650, 0.0215950, 0.0416501", \
            "0.0083815, 0.0097406, 0.0130687, 0.0211985, 0.0413039", \
            "0.0079940, 0.0093210, 0.0126132, 0.0207405, 0.0408987", \
            "0.0078270, 0.0091271, 0.0123830, 0.0204850, 0.0406511" \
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
            "0.0176453, 0.0165628, 0.0137742, 0.0064458, -0.0129878", \
            "0.0169711, 0.0158846, 0.0130818, 0.0057353, -0.0136972", \
            "0.0161203, 0.0150289, 0.0122143, 0.0048281, -0.0146175", \
            "0.0153917, 0.0142854, 0.0114234, 0.0039563, -0.0155102", \
            "0.0150322, 0.0138876, 0.0109567, 0.0034085, -0.0160681" \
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
            "0.0089645, 0.0103542, 0.0137173, 0.0218206, 0.0418506", \
            "0.0087455, 0.0101304, 0.0134889, 0.0216093, 0.0416548", \
            "0.0083913, 0.0097518, 0.0130801, 0.0212062, 0.0413067", \
            "0.0080003, 0.0093314, 0.0126220, 0.0207488, 0.0409018", \
            "0.0078338, 0.0091358, 0.0123933, 0.0204952, 0.0406617" \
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
            "0.0176590, 0.0165758, 0.0137874, 0.0064584, -0.0129739", \
            "0.0169492, 0.0158616, 0.0130584, 0.0057118, -0.0137218", \
            "0.0160704, 0.0149796, 0.0121634, 0.0047758, -0.0146723", \
            "0.0153507, 0.0142457, 0.0113836, 0.0039144, -0.0155553", \
            "0.0150123, 0.0138675, 0.0109363, 0.0033873, -0.0160896" \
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
            "0.0089746, 0.0103665, 0.0137298, 0.0218289, 0.0418557", \
            "0.0087542, 0.0101402, 0.0134994, 0.0216135, 0.0416568", \
            "0.0083938, 0.0097557, 0.0130844, 0.0212042, 0.0413061", \
            "0.0080035, 0.0093355, 0.0126270, 0.0207495, 0.0409026", \
            "0.0078349, 0.0091388, 0.0123977, 0.0205013, 0.0406665" \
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
            "0.0175692, 0.0164865, 0.0136968, 0.0063662, -0.0130694", \
            "0.0168596, 0.0157721, 0.0129698, 0.0056212, -0.0138180", \
            "0.0160058, 0.0149156, 0.0120988, 0.0047093, -0.0147424", \
            "0.0153164, 0.0142099, 0.0113463, 0.0038771, -0.0155938", \
            "0.0149960, 0.0138515, 0.0109195, 0.0033700, -0.0161079" \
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
            "0.0089871, 0.0103832, 0.0137459, 0.0218374, 0.0418585", \
            "0.0087673, 0.0101563, 0.0135127, 0.0216211, 0.0416579", \
            "0.0083993, 0.0097632, 0.0130925, 0.0212111, 0.0413075", \
            "0.0080068, 0.0093420, 0.0126331, 0.0207544, 0.0409062", \
            "0.0078407, 0.0091450, 0.0124029, 0.0205042, 0.0406739" \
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
            "0.1100890, 0.1165060, 0.1303940, 0.1598750, 0.2257620", \
            "0.1143490, 0.1207340, 0.1345850, 0.1640140, 0.2299050", \
            "0.1255030, 0.1318810, 0.1456980, 0.1750370, 0.2409110", \
            "0.1548280, 0.1611730, 0.1748750, 0.2039970, 0.2697980", \
            "0.2236720, 0.2302710, 0.2443070, 0.2735720, 0.3393740" \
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
            "0.0872317, 0.0945454, 0.1094280, 0.1378380, 0.1931450", \
            "0.0897903, 0.0971187, 0.1120030, 0.1404020, 0.1956990", \
            "0.0973905, 0.1046680, 0.1194670, 0.1478050, 0.2031000", \
            "0.1164910, 0.1236900, 0.1384020, 0.1667310, 0.2221560", \
            "0.1400290, 0.1467880, 0.1610810, 0.1901050, 0.2494640" \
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
            "0.0209611, 0.0261912, 0.0385977, 0.0693570, 0.1499230", \
            "0.0209880, 0.0262297, 0.0386541, 0.0694513, 0.1499540", \
            "0.0209908, 0.0262489, 0.0386769, 0.0694773, 0.1499810", \
            "0.0210045, 0.0262626, 0.0387606, 0.0695438, 0.1499850", \
            "0.0233252, 0.0284714, 0.0405700, 0.0705677, 0.1502580" \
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
            "0.0267843, 0.0322413, 0.0442470, 0.0704769, 0.1312810", \
            "0.0267586, 0.0322509, 0.0443002, 0.0705404, 0.1313180", \
            "0.0265304, 0.0320491, 0.0442250, 0.0705783, 0.1313130", \
            "0.0269392, 0.0323258, 0.0444618, 0.0707378, 0.1313910", \
            "0.0262875, 0.0317904, 0.0447608, 0.0739889, 0.1379150" \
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
            "0.1091380, 0.1155550, 0.1294420, 0.1589090, 0.2247730", \
            "0.1129100, 0.1192990, 0.1331450, 0.1625510, 0.2284150", \
            "0.1237830, 0.1301610, 0.1439730, 0.1732880, 0.2391070", \
            "0.1532820, 0.1596190, 0.1733130, 0.2024040, 0.2681590", \
            "0.2224410, 0.2290620, 0.2431160, 0.2723960, 0.3381830" \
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
            "0.0697702, 0.0760434, 0.0889907, 0.1143940, 0.1661050", \
            "0.0732243, 0.0794903, 0.0924283, 0.1178230, 0.1695170", \
            "0.0823715, 0.0885375, 0.1013360, 0.1266780, 0.1784060", \
            "0.1013700, 0.1077760, 0.1208050, 0.1464140, 0.1984460", \
            "0.1241770, 0.1301880, 0.1428510, 0.1687860, 0.2234570" \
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
            "0.0209683, 0.0261995, 0.0386048, 0.0693603, 0.1499240", \
            "0.0209931, 0.0262372, 0.0386655, 0.0694321, 0.1499570", \
            "0.0209909, 0.0262317, 0.0386823, 0.0694764, 0.1499890", \
            "0.0210114, 0.0262782, 0.0387555, 0.0695544, 0.1499870", \
            "0.0234212, 0.0285786, 0.0406628, 0.0706572, 0.1503000" \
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
            "0.0221201, 0.0271352, 0.0385043, 0.0640724, 0.1250240", \
            "0.0220165, 0.0270938, 0.0385408, 0.0641515, 0.1250390", \
            "0.0217700, 0.0268804, 0.0384037, 0.0641072, 0.1250120", \
            "0.0227882, 0.0280179, 0.0394889, 0.0647483, 0.1252970", \
            "0.0233773, 0.0281685, 0.0397021, 0.0668166, 0.1307720" \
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
            "0.1092370, 0.1156520, 0.1295370, 0.1590050, 0.2248720", \
            "0.1127180, 0.1191040, 0.1329510, 0.1623560, 0.2282120", \
            "0.1231920, 0.1295720, 0.1433820, 0.1726870, 0.2384890", \
            "0.1526100, 0.1589470, 0.1726350, 0.2017240, 0.2674610", \
            "0.2218920, 0.2285230, 0.2425960, 0.2718840, 0.3376600" \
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
            "0.0656944, 0.0713868, 0.0831833, 0.1066920, 0.1560780", \
            "0.0692666, 0.0749596, 0.0867622, 0.1102810, 0.1596580", \
            "0.0787018, 0.0843228, 0.0960238, 0.1195460, 0.1689820", \
            "0.0972344, 0.1031520, 0.1154300, 0.1394780, 0.1893160", \
            "0.1189110, 0.1246610, 0.1367310, 0.1613720, 0.2137660" \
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
            "0.0209674, 0.0262001, 0.0386062, 0.0693608, 0.1499230", \
            "0.0209996, 0.0262380, 0.0386736, 0.0694312, 0.1499410", \
            "0.0209967, 0.0262392, 0.0386865, 0.0694971, 0.1499660", \
            "0.0210152, 0.0262803, 0.0387604, 0.0695835, 0.1499820", \
            "0.0234508, 0.0286169, 0.0406911, 0.0706863, 0.1502990" \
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
            "0.0199360, 0.0246007, 0.0353125, 0.0601056, 0.1211540", \
            "0.0198868, 0.0245927, 0.0353695, 0.0601546, 0.1211800", \
            "0.0197846, 0.0245132, 0.0353708, 0.0602272, 0.1212070", \
            "0.0212143, 0.0261733, 0.0370479, 0.0613443, 0.1216400", \
            "0.0223449, 0.0269032, 0.0378624, 0.0637504, 0.1269950" \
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
            "0.1085910, 0.1150090, 0.1288920, 0.1583480, 0.2241990", \
            "0.1118960, 0.1182870, 0.1321300, 0.1615210, 0.2273620", \
            "0.1224200, 0.1288020, 0.1425980, 0.1718890, 0.2376690", \
            "0.1520710, 0.1584050, 0.1720940, 0.2011680, 0.2668840", \
            "0.2215310, 0.2281720, 0.2422500, 0.2715380, 0.3373050" \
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
            "0.0596275, 0.0649855, 0.0761758, 0.0988224, 0.1473720", \
            "0.0635679, 0.0689164, 0.0801060, 0.1027610, 0.1513010", \
            "0.0735558, 0.0788162, 0.0898953, 0.1125670, 0.1611830", \
            "0.0918875, 0.0973699, 0.1090830, 0.1324110, 0.1814820", \
            "0.1130730, 0.1185880, 0.1301630, 0.1539280, 0.2051120" \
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
            "0.0209680, 0.0262000, 0.0386041, 0.0693614, 0.1499230", \
            "0.0209924, 0.0262431, 0.0386525, 0.0694639, 0.1499480", \
            "0.0209995, 0.0262525, 0.0386846, 0.0694878, 0.1499840", \
            "0.0210157, 0.0262935, 0.0387626, 0.0695834, 0.1500080", \
            "0.0234726, 0.0286669, 0.0407377, 0.0707114, 0.1502960" \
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
            "0.0184860, 0.0230456, 0.0336157, 0.0583880, 0.1198000", \
            "0.0184249, 0.0230263, 0.0336788, 0.0584650, 0.1198130", \
            "0.0183082, 0.0229472, 0.0336367, 0.0584657, 0.1198430", \
            "0.0195820, 0.0245611, 0.0353958, 0.0597883, 0.1203670", \
            "0.0214467, 0.0257835, 0.0363515, 0.0617280, 0.1250240" \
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
            "0.1090520, 0.1154690, 0.1293550, 0.1588170, 0.2246780", \
            "0.1121370, 0.1185330, 0.1323700, 0.1617640, 0.2276080", \
            "0.1223220, 0.1286990, 0.1425020, 0.1717920, 0.2375660", \
            "0.1518790, 0.1582090, 0.1718910, 0.2009610, 0.2666760", \
            "0.2214000, 0.2280260, 0.2421040, 0.2713980, 0.3371710" \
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
            "0.0599381, 0.0650651, 0.0757668, 0.0975649, 0.1451410", \
            "0.0637757, 0.0689021, 0.0796122, 0.1014340, 0.1490070", \
            "0.0737047, 0.0787721, 0.0894119, 0.1112750, 0.1589280", \
            "0.0917789, 0.0971652, 0.1085990, 0.1312720, 0.1793780", \
            "0.1123650, 0.1178280, 0.1292610, 0.1526250, 0.2030320" \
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
            "0.0209690, 0.0262006, 0.0386083, 0.0693616, 0.1499190", \
            "0.0209981, 0.0262594, 0.0386779, 0.0694599, 0.1499570", \
            "0.0209931, 0.0262421, 0.0386866, 0.0694972, 0.1499730", \
            "0.0210176, 0.0262773, 0.0387612, 0.0695718, 0.1500190", \
            "0.0235038, 0.0286764, 0.0407500, 0.0707186, 0.1503120" \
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
            "0.0177604, 0.0221072, 0.0323215, 0.0566558, 0.1183070", \
            "0.0177524, 0.0221153, 0.0323667, 0.0567262, 0.1183360", \
            "0.0177553, 0.0221729, 0.0324492, 0.0568095, 0.1183500", \
            "0.0193052, 0.0241272, 0.0345911, 0.0583640, 0.1188780", \
            "0.0212301, 0.0255232, 0.0359033, 0.0608083, 0.1237600" \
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
            "0.1084770, 0.1148920, 0.1287750, 0.1582270, 0.2240740", \
            "0.1115010, 0.1178940, 0.1317360, 0.1611190, 0.2269520", \
            "0.1218240, 0.1281950, 0.1420040, 0.1712790, 0.2370410", \
            "0.1515830, 0.1579180, 0.1715940, 0.2006610, 0.2663660", \
            "0.2211990, 0.2278410, 0.2419250, 0.2712140, 0.3369860" \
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
            "0.0562188, 0.0611837, 0.0716018, 0.0930324, 0.1403220", \
            "0.0603037, 0.0652634, 0.0756829, 0.0971398, 0.1444250", \
            "0.0705570, 0.0754444, 0.0857882, 0.1072990, 0.1546710", \
            "0.0884890, 0.0936579, 0.1047180, 0.1271120, 0.1749770", \
            "0.1088040, 0.1141370, 0.1253010, 0.1482200, 0.1980850" \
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
            "0.0209685, 0.0262003, 0.0386050, 0.0693615, 0.1499210", \
            "0.0209943, 0.0262348, 0.0386747, 0.0694635, 0.1499470", \
            "0.0209979, 0.0262455, 0.0386875, 0.0694831, 0.1499740", \
            "0.0210170, 0.0262919, 0.0387659, 0.0695745, 0.1499870", \
            "0.0235069, 0.0286832, 0.0407585, 0.0707304, 0.1502990" \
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
            "0.0170473, 0.0213581, 0.0315420, 0.0559550, 0.1178450", \
            "0.0170151, 0.0213767, 0.0315940, 0.0560105, 0.1178560", \
            "0.0170145, 0.0213949, 0.0316188, 0.0560842, 0.1178710", \
            "0.0184854, 0.0231944, 0.0337168, 0.0577121, 0.1184780", \
            "0.0207194, 0.0249115, 0.0351026, 0.0598207, 0.1228630" \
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
            "0.1085400, 0.1149550, 0.1288400, 0.1582920, 0.2241410", \
            "0.1114030, 0.1177960, 0.1316350, 0.1610190, 0.2268460", \
            "0.1215840, 0.1279740, 0.1417640, 0.1710340, 0.2367820", \
            "0.1513950, 0.1577350, 0.1714080, 0.2004590, 0.2661580", \
            "0.2210740, 0.2277180, 0.2418060, 0.2711000, 0.3368670" \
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
            "0.0549997, 0.0597956, 0.0698827, 0.0907992, 0.1376150", \
            "0.0591396, 0.0639277, 0.0740262, 0.0949646, 0.1417850", \
            "0.0694992, 0.0742304, 0.0842643, 0.1052660, 0.1521770", \
            "0.0872731, 0.0923239, 0.1031060, 0.1251160, 0.1725000", \
            "0.1072180, 0.1124820, 0.1234890, 0.1460830, 0.1954540" \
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
            "0.0209660, 0.0261972, 0.0386080, 0.0693633, 0.1499210", \
            "0.0209942, 0.0262381, 0.0386522, 0.0694354, 0.1499430", \
            "0.0209933, 0.0262514, 0.0386882, 0.0695009, 0.1499740", \
            "0.0210277, 0.0263049, 0.0387677, 0.0695935, 0.1499900", \
            "0.0235158, 0.0286924, 0.0407701, 0.0707173, 0.1503120" \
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
            "0.0164535, 0.0206766, 0.0306593, 0.0549519, 0.1171370", \
            "0.0164544, 0.0206600, 0.0307358, 0.0550458, 0.1171620", \
            "0.0164869, 0.0207466, 0.0307865, 0.0551162, 0.1171840", \
            "0.0180926, 0.0226384, 0.0330342, 0.0568845, 0.1177690", \
            "0.0204313, 0.0245778, 0.0346231, 0.0590994, 0.1220220" \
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
            "0.1081180, 0.1145320, 0.1284150, 0.1578590, 0.2237010", \
            "0.1109790, 0.1173690, 0.1312150, 0.1605900, 0.2263990", \
            "0.1212740, 0.1276560, 0.1414540, 0.1707160, 0.2364720", \
            "0.1512210, 0.1575620, 0.1712380, 0.2002900, 0.2659890", \
            "0.2209710, 0.2276120, 0.2417030, 0.2710020, 0.3367660" \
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
            "0.0528604, 0.0575675, 0.0675015, 0.0882360, 0.1349350", \
            "0.0571406, 0.0618389, 0.0717773, 0.0925447, 0.1392400", \
            "0.0676739, 0.0723072, 0.0821889, 0.1030170, 0.1498120", \
            "0.0853377, 0.0902736, 0.1008290, 0.1226880, 0.1699780", \
            "0.1051010, 0.1102890, 0.1211440, 0.1434890, 0.1925890" \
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
            "0.0209715, 0.0261995, 0.0386011, 0.0693597, 0.1499220", \
            "0.0209938, 0.0262437, 0.0386570, 0.0694647, 0.1499590", \
            "0.0209971, 0.0262373, 0.0386883, 0.0694900, 0.1499920", \
            "0.0210215, 0.0262851, 0.0387693, 0.0695680, 0.1500030", \
            "0.0235244, 0.0286880, 0.0407751, 0.0707408, 0.1502930" \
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
            "0.0160452, 0.0202590, 0.0302571, 0.0546146, 0.1169380", \
            "0.0160408, 0.0202764, 0.0303142, 0.0547000, 0.1169640", \
            "0.0160761, 0.0203214, 0.0303889, 0.0547744, 0.1169680", \
            "0.0176454, 0.0220852, 0.0325399, 0.0565271, 0.1175910", \
            "0.0201590, 0.0242321, 0.0341745, 0.0585489, 0.1215720" \
          );
        }
      }
    }
  }
}
