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
    area : 20.0192000000;
    cell_leakage_power : 3.0286775000;
    leakage_power () {
      value : 5.6635700000;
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
      capacitance : 0.0053065719;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0053077062;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0053054375;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2505980000;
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
            "0.0142683, 0.0134174, 0.0112329, 0.0054787, -0.0098236", \
            "0.0138804, 0.0130271, 0.0108342, 0.0050781, -0.0102187", \
            "0.0133112, 0.0124555, 0.0102535, 0.0044713, -0.0108269", \
            "0.0127405, 0.0118753, 0.0096402, 0.0037943, -0.0115265", \
            "0.0124285, 0.0115311, 0.0092325, 0.0033087, -0.0120273" \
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
            "0.0076062, 0.0086971, 0.0113359, 0.0177088, 0.0335182", \
            "0.0074258, 0.0085153, 0.0111598, 0.0175474, 0.0333620", \
            "0.0071536, 0.0082316, 0.0108618, 0.0172609, 0.0330992", \
            "0.0068297, 0.0078830, 0.0104861, 0.0168979, 0.0327836", \
            "0.0067278, 0.0077487, 0.0103119, 0.0167087, 0.0326141" \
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
            "0.1350620, 0.1446660, 0.1659780, 0.2129270, 0.3215360", \
            "0.1385280, 0.1481200, 0.1693950, 0.2163200, 0.3249620", \
            "0.1485080, 0.1580940, 0.1793230, 0.2260990, 0.3347050", \
            "0.1761440, 0.1856690, 0.2067090, 0.2531150, 0.3615980", \
            "0.2414640, 0.2511180, 0.2721810, 0.3183760, 0.4267950" \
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
            "0.0704415, 0.0759034, 0.0870982, 0.1093500, 0.1563540", \
            "0.0746209, 0.0800850, 0.0912988, 0.1135720, 0.1605670", \
            "0.0854648, 0.0908849, 0.1020610, 0.1243900, 0.1714300", \
            "0.1107930, 0.1162870, 0.1275860, 0.1501290, 0.1973770", \
            "0.1473320, 0.1534980, 0.1659570, 0.1903370, 0.2404870" \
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
            "0.0309151, 0.0394433, 0.0601058, 0.1127010, 0.2504460", \
            "0.0309583, 0.0395359, 0.0602132, 0.1127430, 0.2504600", \
            "0.0309565, 0.0395250, 0.0602739, 0.1128110, 0.2504670", \
            "0.0309741, 0.0395969, 0.0603165, 0.1128890, 0.2504970", \
            "0.0330375, 0.0414477, 0.0616690, 0.1135300, 0.2505980" \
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
            "0.0196457, 0.0242114, 0.0347479, 0.0593222, 0.1199940", \
            "0.0196268, 0.0242054, 0.0348006, 0.0594102, 0.1200200", \
            "0.0196136, 0.0242074, 0.0348289, 0.0594484, 0.1200050", \
            "0.0208899, 0.0252844, 0.0355801, 0.0598766, 0.1202190", \
            "0.0253395, 0.0295424, 0.0397979, 0.0644718, 0.1248020" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 20.0192000000;
    cell_leakage_power : 3.0286775000;
    leakage_power () {
      value : 5.6635700000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 5.6635700000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 5.6635700000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 5.6635700000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 5.6635700000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 5.6635700000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 5.6635700000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 5.6635700000;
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
      capacitance : 0.0053051351;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0053059000;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0053043703;
    }
    pin ("T0") {
      capacitance : 0.0045200250;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0045222562;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0045177937;
    }
    pin ("T1") {
      capacitance : 0.0025112062;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025118750;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025105375;
    }
    pin ("T2") {
      capacitance : 0.0010090000;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0010084281;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0010095719;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2506070000;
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
            "0.0144010, 0.0135511, 0.0113647, 0.0056174, -0.0096801", \
            "0.0142136, 0.0133600, 0.0111695, 0.0054220, -0.0098617", \
            "0.0138908, 0.0130353, 0.0108371, 0.0050737, -0.0102001", \
            "0.0134258, 0.0125651, 0.0103400, 0.0045172, -0.0107712", \
            "0.0129357, 0.0120400, 0.0097493, 0.0038390, -0.0114756" \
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
            "0.0075938, 0.0086306, 0.0112287, 0.0176391, 0.0335105", \
            "0.0074135, 0.0084527, 0.0110579, 0.0174719, 0.0333434", \
            "0.0071484, 0.0081908, 0.0107911, 0.0172089, 0.0330858", \
            "0.0068537, 0.0078836, 0.0104635, 0.0168680, 0.0327633", \
            "0.0067567, 0.0077562, 0.0102862, 0.0166568, 0.0325612" \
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
            "0.0143116, 0.0134610, 0.0112752, 0.0055246, -0.0097746", \
            "0.0140555, 0.0132020, 0.0110097, 0.0052596, -0.0100293", \
            "0.0136584, 0.0128029, 0.0106034, 0.0048335, -0.0104497", \
            "0.0131505, 0.0122880, 0.0100595, 0.0042283, -0.0110728", \
            "0.0127038, 0.0118082, 0.0095137, 0.0035970, -0.0117262" \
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
            "0.0075979, 0.0086603, 0.0112849, 0.0176885, 0.0335335", \
            "0.0074201, 0.0084849, 0.0111144, 0.0175260, 0.0333715", \
            "0.0071597, 0.0082208, 0.0108443, 0.0172557, 0.0331156", \
            "0.0068584, 0.0078981, 0.0104909, 0.0168988, 0.0327905", \
            "0.0067600, 0.0077679, 0.0103183, 0.0166868, 0.0326008" \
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
            "0.0143292, 0.0134786, 0.0112918, 0.0055418, -0.0097575", \
            "0.0140551, 0.0132020, 0.0110109, 0.0052598, -0.0100292", \
            "0.0136027, 0.0127488, 0.0105479, 0.0047775, -0.0105077", \
            "0.0130417, 0.0121779, 0.0099478, 0.0041127, -0.0111923", \
            "0.0126030, 0.0117061, 0.0094107, 0.0034922, -0.0118348" \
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
            "0.0076038, 0.0086722, 0.0113016, 0.0177029, 0.0335415", \
            "0.0074250, 0.0084942, 0.0111275, 0.0175401, 0.0333800", \
            "0.0071632, 0.0082279, 0.0108552, 0.0172662, 0.0331233", \
            "0.0068611, 0.0079022, 0.0104983, 0.0169074, 0.0327990", \
            "0.0067618, 0.0077730, 0.0103260, 0.0166981, 0.0326135" \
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
            "0.0142629, 0.0134120, 0.0112254, 0.0054746, -0.0098274", \
            "0.0139507, 0.0130972, 0.0109063, 0.0051530, -0.0101399", \
            "0.0134771, 0.0126210, 0.0104200, 0.0046466, -0.0106442", \
            "0.0129237, 0.0120598, 0.0098277, 0.0039897, -0.0113203", \
            "0.0125274, 0.0116301, 0.0093337, 0.0034138, -0.0119165" \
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
            "0.0076182, 0.0086960, 0.0113309, 0.0177220, 0.0335483", \
            "0.0074404, 0.0085185, 0.0111598, 0.0175610, 0.0333902", \
            "0.0071770, 0.0082482, 0.0108750, 0.0172837, 0.0331328", \
            "0.0068659, 0.0079114, 0.0105103, 0.0169211, 0.0328102", \
            "0.0067665, 0.0077816, 0.0103374, 0.0167214, 0.0326318" \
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
            "0.0143078, 0.0134571, 0.0112709, 0.0055197, -0.0097798", \
            "0.0139608, 0.0131074, 0.0109162, 0.0051623, -0.0101294", \
            "0.0134033, 0.0125490, 0.0103469, 0.0045700, -0.0107225", \
            "0.0128004, 0.0119369, 0.0097027, 0.0038603, -0.0114535", \
            "0.0124404, 0.0115425, 0.0092448, 0.0033224, -0.0120112" \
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
            "0.0076314, 0.0087153, 0.0113530, 0.0177393, 0.0335588", \
            "0.0074503, 0.0085330, 0.0111752, 0.0175755, 0.0334001", \
            "0.0071827, 0.0082562, 0.0108856, 0.0172907, 0.0331393", \
            "0.0068692, 0.0079162, 0.0105164, 0.0169298, 0.0328193", \
            "0.0067686, 0.0077865, 0.0103467, 0.0167374, 0.0326429" \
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
            "0.0142490, 0.0133980, 0.0112115, 0.0054599, -0.0098420", \
            "0.0138854, 0.0130326, 0.0108406, 0.0050853, -0.0102090", \
            "0.0133334, 0.0124793, 0.0102769, 0.0044987, -0.0107976", \
            "0.0127546, 0.0118894, 0.0096546, 0.0038113, -0.0115077", \
            "0.0124158, 0.0115179, 0.0092201, 0.0032977, -0.0120375" \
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
            "0.0076398, 0.0087268, 0.0113650, 0.0177450, 0.0335593", \
            "0.0074596, 0.0085457, 0.0111892, 0.0175822, 0.0334016", \
            "0.0071915, 0.0082669, 0.0108961, 0.0172978, 0.0331412", \
            "0.0068724, 0.0079221, 0.0105228, 0.0169346, 0.0328224", \
            "0.0067720, 0.0077903, 0.0103532, 0.0167433, 0.0326502" \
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
            "0.0142620, 0.0134111, 0.0112256, 0.0054721, -0.0098285", \
            "0.0138856, 0.0130327, 0.0108408, 0.0050861, -0.0102083", \
            "0.0133131, 0.0124572, 0.0102549, 0.0044757, -0.0108218", \
            "0.0127264, 0.0118610, 0.0096268, 0.0037814, -0.0115371", \
            "0.0123988, 0.0115006, 0.0092025, 0.0032798, -0.0120561" \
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
            "0.0076446, 0.0087342, 0.0113723, 0.0177502, 0.0335624", \
            "0.0074636, 0.0085500, 0.0111943, 0.0175863, 0.0334038", \
            "0.0071931, 0.0082702, 0.0108984, 0.0172988, 0.0331430", \
            "0.0068728, 0.0079236, 0.0105253, 0.0169377, 0.0328245", \
            "0.0067731, 0.0077923, 0.0103553, 0.0167474, 0.0326534" \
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
            "0.0142159, 0.0133652, 0.0111795, 0.0054251, -0.0098771", \
            "0.0138298, 0.0129764, 0.0107839, 0.0050275, -0.0102690", \
            "0.0132648, 0.0124087, 0.0102066, 0.0044257, -0.0108743", \
            "0.0126958, 0.0118307, 0.0095957, 0.0037497, -0.0115711", \
            "0.0123836, 0.0114858, 0.0091872, 0.0032634, -0.0120725" \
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
            "0.0076508, 0.0087420, 0.0113803, 0.0177534, 0.0335625", \
            "0.0074702, 0.0085594, 0.0112031, 0.0175908, 0.0334059", \
            "0.0071983, 0.0082755, 0.0109050, 0.0172997, 0.0331438", \
            "0.0068748, 0.0079273, 0.0105292, 0.0169407, 0.0328271", \
            "0.0067745, 0.0077955, 0.0103587, 0.0167531, 0.0326583" \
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
            "0.1361670, 0.1457680, 0.1670840, 0.2140610, 0.3227050", \
            "0.1408560, 0.1504390, 0.1717220, 0.2187020, 0.3274210", \
            "0.1523670, 0.1619430, 0.1831940, 0.2300720, 0.3388350", \
            "0.1806820, 0.1902240, 0.2113220, 0.2578550, 0.3665370", \
            "0.2457730, 0.2553750, 0.2763760, 0.3226060, 0.4311560" \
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
            "0.1196750, 0.1287320, 0.1471910, 0.1818910, 0.2459230", \
            "0.1215230, 0.1305830, 0.1490280, 0.1837080, 0.2477210", \
            "0.1281480, 0.1371780, 0.1555530, 0.1901430, 0.2541130", \
            "0.1493210, 0.1580770, 0.1760630, 0.2103300, 0.2741530", \
            "0.1942390, 0.2027700, 0.2205970, 0.2558690, 0.3208180" \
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
            "0.0308832, 0.0394179, 0.0600858, 0.1126880, 0.2504460", \
            "0.0309601, 0.0394932, 0.0601900, 0.1127360, 0.2504620", \
            "0.0309617, 0.0395038, 0.0602133, 0.1127900, 0.2504780", \
            "0.0309795, 0.0395557, 0.0602782, 0.1128520, 0.2504960", \
            "0.0326859, 0.0411076, 0.0614163, 0.1134100, 0.2505820" \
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
            "0.0345486, 0.0413640, 0.0560619, 0.0864735, 0.1507220", \
            "0.0345285, 0.0413650, 0.0561084, 0.0864929, 0.1507350", \
            "0.0342411, 0.0410987, 0.0559093, 0.0864231, 0.1506620", \
            "0.0331738, 0.0401575, 0.0551359, 0.0859077, 0.1503290", \
            "0.0348499, 0.0413514, 0.0567877, 0.0883997, 0.1522910" \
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
            "0.1356130, 0.1452170, 0.1665350, 0.2135030, 0.3221310", \
            "0.1398770, 0.1494600, 0.1707470, 0.2177090, 0.3263990", \
            "0.1509240, 0.1605050, 0.1817530, 0.2285970, 0.3373090", \
            "0.1789750, 0.1885080, 0.2095800, 0.2560690, 0.3646760", \
            "0.2439800, 0.2536070, 0.2746330, 0.3208430, 0.4293400" \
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
            "0.0951958, 0.1028380, 0.1184680, 0.1483900, 0.2059070", \
            "0.0982473, 0.1058830, 0.1214880, 0.1513790, 0.2088640", \
            "0.1070230, 0.1145790, 0.1300700, 0.1598660, 0.2173050", \
            "0.1311750, 0.1384300, 0.1535100, 0.1829990, 0.2403140", \
            "0.1735960, 0.1810310, 0.1963520, 0.2267570, 0.2862580" \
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
            "0.0309052, 0.0394297, 0.0600980, 0.1126970, 0.2504480", \
            "0.0309773, 0.0395207, 0.0601996, 0.1127300, 0.2504660", \
            "0.0309689, 0.0395393, 0.0602270, 0.1127900, 0.2504730", \
            "0.0309697, 0.0395612, 0.0602935, 0.1128750, 0.2504890", \
            "0.0328411, 0.0412342, 0.0615492, 0.1134570, 0.2505850" \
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
            "0.0281501, 0.0341111, 0.0473513, 0.0758373, 0.1385300", \
            "0.0280567, 0.0340300, 0.0473332, 0.0758445, 0.1385010", \
            "0.0277046, 0.0337292, 0.0471072, 0.0756803, 0.1384350", \
            "0.0269925, 0.0330608, 0.0464883, 0.0751785, 0.1380610", \
            "0.0304140, 0.0358063, 0.0487755, 0.0783957, 0.1414810" \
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
            "0.1357230, 0.1453280, 0.1666470, 0.2136200, 0.3222530", \
            "0.1398820, 0.1494730, 0.1707620, 0.2177280, 0.3264230", \
            "0.1505900, 0.1601680, 0.1814170, 0.2282570, 0.3369590", \
            "0.1782960, 0.1878200, 0.2088910, 0.2553770, 0.3639640", \
            "0.2431890, 0.2528270, 0.2738570, 0.3200690, 0.4285420" \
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
            "0.0908748, 0.0978749, 0.1121500, 0.1395480, 0.1931540", \
            "0.0940139, 0.1010210, 0.1152900, 0.1426840, 0.1962760", \
            "0.1030340, 0.1099930, 0.1241960, 0.1515630, 0.2051590", \
            "0.1272640, 0.1340230, 0.1479980, 0.1752630, 0.2288840", \
            "0.1677850, 0.1748840, 0.1894180, 0.2180200, 0.2744550" \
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
            "0.0309144, 0.0394416, 0.0601022, 0.1126980, 0.2504480", \
            "0.0309795, 0.0395250, 0.0601901, 0.1127490, 0.2504660", \
            "0.0309730, 0.0395204, 0.0602663, 0.1128020, 0.2504670", \
            "0.0309749, 0.0395529, 0.0603000, 0.1128760, 0.2504870", \
            "0.0329038, 0.0413155, 0.0615698, 0.1134790, 0.2505900" \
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
            "0.0256523, 0.0311373, 0.0433898, 0.0701877, 0.1312910", \
            "0.0256472, 0.0311613, 0.0434109, 0.0702396, 0.1313180", \
            "0.0254624, 0.0309997, 0.0433230, 0.0702338, 0.1313020", \
            "0.0252785, 0.0308079, 0.0431889, 0.0700991, 0.1311860", \
            "0.0290792, 0.0341410, 0.0462543, 0.0742215, 0.1354570" \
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
            "0.1353240, 0.1449310, 0.1662460, 0.2132070, 0.3218270", \
            "0.1392430, 0.1488350, 0.1701170, 0.2170610, 0.3257310", \
            "0.1498020, 0.1593910, 0.1806300, 0.2274410, 0.3361170", \
            "0.1775580, 0.1870840, 0.2081450, 0.2545890, 0.3631380", \
            "0.2426010, 0.2522470, 0.2732830, 0.3194860, 0.4279420" \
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
            "0.0817587, 0.0882551, 0.1015520, 0.1274200, 0.1792110", \
            "0.0854285, 0.0919220, 0.1052120, 0.1310680, 0.1828410", \
            "0.0953114, 0.1017380, 0.1149400, 0.1407750, 0.1925420", \
            "0.1204100, 0.1266730, 0.1396820, 0.1654410, 0.2172520", \
            "0.1598390, 0.1665810, 0.1803320, 0.2074000, 0.2619720" \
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
            "0.0309103, 0.0394389, 0.0601046, 0.1126980, 0.2504470", \
            "0.0309556, 0.0395382, 0.0602118, 0.1127560, 0.2504640", \
            "0.0309787, 0.0395441, 0.0602595, 0.1128030, 0.2504800", \
            "0.0309959, 0.0395603, 0.0603029, 0.1128720, 0.2504940", \
            "0.0329314, 0.0413473, 0.0616271, 0.1134980, 0.2506070" \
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
            "0.0235068, 0.0287578, 0.0405819, 0.0669828, 0.1281110", \
            "0.0234782, 0.0287271, 0.0406189, 0.0670072, 0.1281080", \
            "0.0232773, 0.0285652, 0.0405020, 0.0669507, 0.1280750", \
            "0.0234250, 0.0286106, 0.0404724, 0.0668740, 0.1279960", \
            "0.0276474, 0.0323837, 0.0437883, 0.0708309, 0.1322710" \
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
            "0.1356130, 0.1452180, 0.1665330, 0.2134960, 0.3221250", \
            "0.1393280, 0.1489160, 0.1701950, 0.2171370, 0.3258110", \
            "0.1493680, 0.1589490, 0.1801840, 0.2269840, 0.3356370", \
            "0.1768020, 0.1863270, 0.2073770, 0.2538010, 0.3623240", \
            "0.2419060, 0.2515610, 0.2726070, 0.3188100, 0.4272460" \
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
            "0.0782594, 0.0841424, 0.0961417, 0.1195940, 0.1678390", \
            "0.0819079, 0.0877962, 0.0998161, 0.1232890, 0.1715290", \
            "0.0920172, 0.0978710, 0.1098490, 0.1333660, 0.1816460", \
            "0.1169340, 0.1227850, 0.1348040, 0.1584680, 0.2069330", \
            "0.1543410, 0.1607920, 0.1738680, 0.1993860, 0.2510660" \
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
            "0.0309173, 0.0394369, 0.0601092, 0.1127000, 0.2504460", \
            "0.0309827, 0.0395419, 0.0602224, 0.1127490, 0.2504640", \
            "0.0309818, 0.0395343, 0.0602648, 0.1128090, 0.2504780", \
            "0.0310015, 0.0395912, 0.0603270, 0.1128800, 0.2504940", \
            "0.0329973, 0.0414160, 0.0616526, 0.1135140, 0.2506050" \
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
            "0.0213166, 0.0260715, 0.0369175, 0.0617253, 0.1220150", \
            "0.0213429, 0.0260879, 0.0369998, 0.0617878, 0.1220430", \
            "0.0213084, 0.0260875, 0.0370336, 0.0618956, 0.1220710", \
            "0.0221373, 0.0268163, 0.0375779, 0.0621778, 0.1222050", \
            "0.0264835, 0.0309503, 0.0416409, 0.0669836, 0.1270980" \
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
            "0.1352550, 0.1448580, 0.1661730, 0.2131280, 0.3217440", \
            "0.1388650, 0.1484530, 0.1697270, 0.2166630, 0.3253160", \
            "0.1489390, 0.1585230, 0.1797490, 0.2265330, 0.3351690", \
            "0.1765090, 0.1860330, 0.2070790, 0.2534990, 0.3620000", \
            "0.2417150, 0.2513710, 0.2724220, 0.3186200, 0.4270500" \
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
            "0.0741274, 0.0798406, 0.0915281, 0.1145610, 0.1624450", \
            "0.0780799, 0.0837961, 0.0955017, 0.1185530, 0.1664260", \
            "0.0885749, 0.0942425, 0.1059000, 0.1290020, 0.1769130", \
            "0.1137740, 0.1194610, 0.1311720, 0.1544260, 0.2025210", \
            "0.1508960, 0.1572120, 0.1700030, 0.1950250, 0.2461400" \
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
            "0.0309097, 0.0394448, 0.0601090, 0.1126970, 0.2504470", \
            "0.0309879, 0.0395250, 0.0601967, 0.1127480, 0.2504610", \
            "0.0309618, 0.0395478, 0.0602464, 0.1128060, 0.2504710", \
            "0.0310017, 0.0395975, 0.0603341, 0.1128850, 0.2504990", \
            "0.0330258, 0.0414314, 0.0616470, 0.1135020, 0.2505990" \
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
            "0.0206029, 0.0252947, 0.0360856, 0.0609088, 0.1214170", \
            "0.0205832, 0.0253005, 0.0361380, 0.0609630, 0.1214440", \
            "0.0205598, 0.0252847, 0.0361390, 0.0610546, 0.1214390", \
            "0.0215553, 0.0260808, 0.0367403, 0.0613874, 0.1215980", \
            "0.0259459, 0.0302913, 0.0407834, 0.0659141, 0.1262950" \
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
            "0.1353390, 0.1449420, 0.1662560, 0.2132120, 0.3218310", \
            "0.1388730, 0.1484640, 0.1697360, 0.2166700, 0.3253270", \
            "0.1488130, 0.1583900, 0.1796200, 0.2264060, 0.3350340", \
            "0.1763410, 0.1858580, 0.2068990, 0.2533100, 0.3618070", \
            "0.2415810, 0.2512410, 0.2722890, 0.3184880, 0.4269140" \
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
            "0.0730542, 0.0786235, 0.0900121, 0.1125140, 0.1597100", \
            "0.0770409, 0.0826155, 0.0940265, 0.1165500, 0.1637400", \
            "0.0876516, 0.0931845, 0.1045580, 0.1271430, 0.1743690", \
            "0.1128480, 0.1184400, 0.1299260, 0.1527170, 0.2001620", \
            "0.1495690, 0.1558180, 0.1684590, 0.1931450, 0.2436550" \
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
            "0.0309127, 0.0394354, 0.0601086, 0.1127000, 0.2504460", \
            "0.0309825, 0.0395252, 0.0601926, 0.1127490, 0.2504560", \
            "0.0309815, 0.0395425, 0.0602465, 0.1128100, 0.2504830", \
            "0.0309975, 0.0395868, 0.0603434, 0.1128620, 0.2504890", \
            "0.0330328, 0.0414363, 0.0616663, 0.1135100, 0.2505980" \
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
            "0.0200913, 0.0246975, 0.0352600, 0.0597969, 0.1203120", \
            "0.0200903, 0.0246962, 0.0353289, 0.0598822, 0.1203260", \
            "0.0200796, 0.0247155, 0.0353691, 0.0599397, 0.1203760", \
            "0.0212770, 0.0256986, 0.0361100, 0.0603767, 0.1205060", \
            "0.0256832, 0.0299694, 0.0403325, 0.0651168, 0.1252920" \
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
            "0.1350570, 0.1446610, 0.1659730, 0.2129220, 0.3215310", \
            "0.1385240, 0.1481170, 0.1693900, 0.2163140, 0.3249560", \
            "0.1485070, 0.1580960, 0.1793190, 0.2260940, 0.3347080", \
            "0.1761440, 0.1856660, 0.2067070, 0.2531140, 0.3615950", \
            "0.2414630, 0.2511170, 0.2721790, 0.3183750, 0.4267930" \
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
            "0.0704303, 0.0758926, 0.0870881, 0.1093420, 0.1563490", \
            "0.0746107, 0.0800750, 0.0912894, 0.1135660, 0.1605670", \
            "0.0854559, 0.0908751, 0.1020530, 0.1243840, 0.1714260", \
            "0.1107850, 0.1162780, 0.1275780, 0.1501230, 0.1973710", \
            "0.1473250, 0.1534910, 0.1659490, 0.1903300, 0.2404820" \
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
            "0.0309097, 0.0394444, 0.0601080, 0.1127000, 0.2504480", \
            "0.0309581, 0.0395236, 0.0602010, 0.1127460, 0.2504590", \
            "0.0309807, 0.0395586, 0.0602389, 0.1128110, 0.2504770", \
            "0.0309822, 0.0395883, 0.0603297, 0.1128920, 0.2504950", \
            "0.0330373, 0.0414473, 0.0616689, 0.1135310, 0.2505980" \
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
            "0.0196449, 0.0241951, 0.0347503, 0.0593263, 0.1199990", \
            "0.0196268, 0.0242065, 0.0348031, 0.0594161, 0.1200140", \
            "0.0196124, 0.0242186, 0.0348292, 0.0594377, 0.1200110", \
            "0.0208896, 0.0252830, 0.0355807, 0.0598794, 0.1202260", \
            "0.0253389, 0.0295402, 0.0397981, 0.0644728, 0.1248050" \
          );
        }
      }
    }
  }
}
