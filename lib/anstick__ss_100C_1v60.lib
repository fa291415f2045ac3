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
    cell_leakage_power : 0.0188676500;
    leakage_power () {
      value : 0.0252554000;
      when : "!A";
    }
    leakage_power () {
      value : 0.0124799000;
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
      capacitance : 0.0052545719;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0052552500;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0052538938;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2530630000;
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
            "0.0141986, 0.0133394, 0.0111229, 0.0053152, -0.0100222", \
            "0.0138075, 0.0129467, 0.0107255, 0.0049155, -0.0104171", \
            "0.0132179, 0.0123538, 0.0101246, 0.0042971, -0.0110402", \
            "0.0125684, 0.0117029, 0.0094643, 0.0036026, -0.0117600", \
            "0.0120797, 0.0111970, 0.0089143, 0.0029836, -0.0124031" \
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
            "0.0073241, 0.0084169, 0.0110443, 0.0173966, 0.0331899", \
            "0.0072101, 0.0083035, 0.0109365, 0.0172990, 0.0330949", \
            "0.0070112, 0.0080944, 0.0107183, 0.0170932, 0.0329078", \
            "0.0066850, 0.0077480, 0.0103575, 0.0167506, 0.0326131", \
            "0.0063936, 0.0074396, 0.0100321, 0.0164231, 0.0323229" \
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
            "0.1817490, 0.1920410, 0.2144680, 0.2626570, 0.3718680", \
            "0.1847580, 0.1950210, 0.2174160, 0.2655890, 0.3748280", \
            "0.1946840, 0.2049320, 0.2272700, 0.2753140, 0.3844990", \
            "0.2244560, 0.2346920, 0.2569590, 0.3047820, 0.4138170", \
            "0.3031290, 0.3132620, 0.3352950, 0.3827530, 0.4916280" \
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
            "0.0855874, 0.0925870, 0.1071920, 0.1371630, 0.2030150", \
            "0.0899644, 0.0969745, 0.1115970, 0.1415800, 0.2074110", \
            "0.1008760, 0.1078280, 0.1224250, 0.1524590, 0.2183480", \
            "0.1266110, 0.1335260, 0.1481400, 0.1783430, 0.2444320", \
            "0.1644670, 0.1719700, 0.1877650, 0.2202560, 0.2893110" \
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
            "0.0353626, 0.0440266, 0.0647784, 0.1167410, 0.2529690", \
            "0.0354351, 0.0441394, 0.0649057, 0.1167940, 0.2529840", \
            "0.0354346, 0.0441378, 0.0649410, 0.1168470, 0.2530000", \
            "0.0354379, 0.0441619, 0.0649508, 0.1169090, 0.2530190", \
            "0.0355606, 0.0443023, 0.0651731, 0.1170830, 0.2530630" \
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
            "0.0247350, 0.0307183, 0.0448015, 0.0783394, 0.1626840", \
            "0.0247308, 0.0307656, 0.0449066, 0.0783981, 0.1626980", \
            "0.0247162, 0.0307784, 0.0449494, 0.0784956, 0.1626940", \
            "0.0251202, 0.0311398, 0.0452334, 0.0786079, 0.1627490", \
            "0.0281660, 0.0344374, 0.0491318, 0.0838024, 0.1665690" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 20.0192000000;
    cell_leakage_power : 0.0188677063;
    leakage_power () {
      value : 0.0252556000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0252556000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0252554000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0252554000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0252557000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0252555000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0252554000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.0252554000;
      when : "!A&T2&T1&T0";
    }
    leakage_power () {
      value : 0.0124799000;
      when : "A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0124799000;
      when : "A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0124799000;
      when : "A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0124799000;
      when : "A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0124799000;
      when : "A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0124800000;
      when : "A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0124799000;
      when : "A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.0124799000;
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
      capacitance : 0.0052529180;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0052534617;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0052523742;
    }
    pin ("T0") {
      capacitance : 0.0045200594;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0045222937;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0045178250;
    }
    pin ("T1") {
      capacitance : 0.0025111609;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025117844;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025105375;
    }
    pin ("T2") {
      capacitance : 0.0014138781;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0014139562;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0014138000;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2530700000;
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
            "0.0143185, 0.0134594, 0.0112427, 0.0054404, -0.0098907", \
            "0.0141062, 0.0132459, 0.0110243, 0.0052202, -0.0100987", \
            "0.0137232, 0.0128602, 0.0106304, 0.0048168, -0.0104956", \
            "0.0131344, 0.0122710, 0.0100352, 0.0041925, -0.0111335", \
            "0.0124845, 0.0116032, 0.0093264, 0.0034075, -0.0119588" \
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
            "0.0072341, 0.0082950, 0.0109167, 0.0173295, 0.0331889", \
            "0.0071228, 0.0081862, 0.0108125, 0.0172294, 0.0330874", \
            "0.0069415, 0.0080066, 0.0106291, 0.0170482, 0.0329101", \
            "0.0066800, 0.0077338, 0.0103339, 0.0167388, 0.0326208", \
            "0.0064019, 0.0074362, 0.0100111, 0.0164054, 0.0323133" \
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
            "0.0142309, 0.0133719, 0.0111550, 0.0053499, -0.0099842", \
            "0.0139525, 0.0130903, 0.0108690, 0.0050625, -0.0102627", \
            "0.0135028, 0.0126392, 0.0104100, 0.0045907, -0.0107303", \
            "0.0128887, 0.0120248, 0.0097872, 0.0039367, -0.0114025", \
            "0.0122861, 0.0114038, 0.0091245, 0.0032008, -0.0121742" \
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
            "0.0072838, 0.0083617, 0.0109942, 0.0173848, 0.0332116", \
            "0.0071738, 0.0082536, 0.0108915, 0.0172866, 0.0331135", \
            "0.0069906, 0.0080693, 0.0106981, 0.0170984, 0.0329344", \
            "0.0067012, 0.0077606, 0.0103647, 0.0167670, 0.0326392", \
            "0.0064180, 0.0074584, 0.0100340, 0.0164351, 0.0323371" \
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
            "0.0142484, 0.0133894, 0.0111727, 0.0053679, -0.0099659", \
            "0.0139537, 0.0130921, 0.0108708, 0.0050646, -0.0102609", \
            "0.0134517, 0.0125885, 0.0103597, 0.0045393, -0.0107835", \
            "0.0127921, 0.0119274, 0.0096896, 0.0038360, -0.0115083", \
            "0.0122020, 0.0113194, 0.0090379, 0.0031123, -0.0122663" \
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
            "0.0073011, 0.0083822, 0.0110146, 0.0173988, 0.0332189", \
            "0.0071897, 0.0082732, 0.0109098, 0.0173008, 0.0331216", \
            "0.0070038, 0.0080825, 0.0107119, 0.0171094, 0.0329412", \
            "0.0067077, 0.0077659, 0.0103735, 0.0167763, 0.0326453", \
            "0.0064233, 0.0074649, 0.0100458, 0.0164439, 0.0323450" \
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
            "0.0141840, 0.0133244, 0.0111074, 0.0053004, -0.0100353", \
            "0.0138516, 0.0129901, 0.0107682, 0.0049597, -0.0103693", \
            "0.0133310, 0.0124688, 0.0102383, 0.0044153, -0.0109135", \
            "0.0126875, 0.0118222, 0.0095834, 0.0037274, -0.0116238", \
            "0.0121371, 0.0112543, 0.0089729, 0.0030450, -0.0123369" \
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
            "0.0073281, 0.0084151, 0.0110472, 0.0174172, 0.0332248", \
            "0.0072156, 0.0083067, 0.0109431, 0.0173208, 0.0331293", \
            "0.0070277, 0.0081091, 0.0107375, 0.0171236, 0.0329467", \
            "0.0067171, 0.0077787, 0.0103869, 0.0167868, 0.0326506", \
            "0.0064307, 0.0074732, 0.0100594, 0.0164558, 0.0323546" \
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
            "0.0142421, 0.0133832, 0.0111658, 0.0053596, -0.0099750", \
            "0.0139055, 0.0130434, 0.0108218, 0.0050141, -0.0103127", \
            "0.0133392, 0.0124757, 0.0102459, 0.0044234, -0.0109050", \
            "0.0126563, 0.0117913, 0.0095528, 0.0036943, -0.0116587", \
            "0.0121085, 0.0112253, 0.0089446, 0.0030162, -0.0123680" \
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
            "0.0073318, 0.0084186, 0.0110504, 0.0174216, 0.0332291", \
            "0.0072179, 0.0083068, 0.0109426, 0.0173229, 0.0331324", \
            "0.0070269, 0.0081072, 0.0107365, 0.0171242, 0.0329483", \
            "0.0067178, 0.0077793, 0.0103893, 0.0167864, 0.0326530", \
            "0.0064313, 0.0074746, 0.0100635, 0.0164580, 0.0323566" \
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
            "0.0141799, 0.0133205, 0.0111033, 0.0052954, -0.0100402", \
            "0.0138190, 0.0129572, 0.0107350, 0.0049259, -0.0104043", \
            "0.0132518, 0.0123885, 0.0101591, 0.0043343, -0.0109981", \
            "0.0125943, 0.0117283, 0.0094901, 0.0036297, -0.0117263", \
            "0.0120749, 0.0111918, 0.0089103, 0.0029803, -0.0124044" \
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
            "0.0073487, 0.0084389, 0.0110689, 0.0174302, 0.0332306", \
            "0.0072350, 0.0083277, 0.0109630, 0.0173334, 0.0331357", \
            "0.0070416, 0.0081240, 0.0107501, 0.0171320, 0.0329504", \
            "0.0067228, 0.0077858, 0.0103944, 0.0167929, 0.0326544", \
            "0.0064365, 0.0074811, 0.0100701, 0.0164625, 0.0323620" \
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
            "0.0141944, 0.0133358, 0.0111182, 0.0053108, -0.0100258", \
            "0.0138208, 0.0129595, 0.0107376, 0.0049279, -0.0104028", \
            "0.0132276, 0.0123640, 0.0101345, 0.0043091, -0.0110248", \
            "0.0125599, 0.0116954, 0.0094559, 0.0035946, -0.0117638", \
            "0.0120541, 0.0111707, 0.0088883, 0.0029585, -0.0124276" \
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
            "0.0073569, 0.0084480, 0.0110772, 0.0174356, 0.0332333", \
            "0.0072423, 0.0083341, 0.0109696, 0.0173378, 0.0331382", \
            "0.0070464, 0.0081286, 0.0107535, 0.0171350, 0.0329518", \
            "0.0067254, 0.0077882, 0.0103967, 0.0167941, 0.0326565", \
            "0.0064378, 0.0074825, 0.0100747, 0.0164652, 0.0323647" \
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
            "0.0141457, 0.0132864, 0.0110691, 0.0052614, -0.0100766", \
            "0.0137566, 0.0128954, 0.0106744, 0.0048629, -0.0104697", \
            "0.0131714, 0.0123065, 0.0100779, 0.0042506, -0.0110868", \
            "0.0125228, 0.0116576, 0.0094178, 0.0035562, -0.0118053", \
            "0.0120348, 0.0111518, 0.0088692, 0.0029386, -0.0124480" \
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
            "0.0073683, 0.0084611, 0.0110884, 0.0174403, 0.0332338", \
            "0.0072541, 0.0083475, 0.0109807, 0.0173432, 0.0331389", \
            "0.0070553, 0.0081377, 0.0107620, 0.0171381, 0.0329525", \
            "0.0067293, 0.0077923, 0.0104018, 0.0167958, 0.0326579", \
            "0.0064417, 0.0074858, 0.0100765, 0.0164673, 0.0323674" \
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
            "0.1833590, 0.1936480, 0.2160810, 0.2643000, 0.3735630", \
            "0.1880830, 0.1983460, 0.2207390, 0.2689530, 0.3782880", \
            "0.1999910, 0.2102350, 0.2325640, 0.2807070, 0.3900620", \
            "0.2304480, 0.2406820, 0.2629750, 0.3109230, 0.4201770", \
            "0.3075350, 0.3176880, 0.3397440, 0.3872730, 0.4962760" \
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
            "0.1474370, 0.1589120, 0.1820600, 0.2255270, 0.3078030", \
            "0.1499420, 0.1614240, 0.1845740, 0.2280460, 0.3103080", \
            "0.1571980, 0.1686580, 0.1917650, 0.2351870, 0.3174460", \
            "0.1776350, 0.1889150, 0.2117290, 0.2549950, 0.3372840", \
            "0.2199550, 0.2315330, 0.2555180, 0.2999170, 0.3831210" \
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
            "0.0353493, 0.0440141, 0.0647676, 0.1167340, 0.2529730", \
            "0.0354299, 0.0441197, 0.0648856, 0.1167900, 0.2529880", \
            "0.0354590, 0.0441351, 0.0649208, 0.1168490, 0.2529920", \
            "0.0354530, 0.0441373, 0.0649340, 0.1168870, 0.2530090", \
            "0.0355307, 0.0442755, 0.0651235, 0.1170580, 0.2530570" \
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
            "0.0426994, 0.0508414, 0.0685808, 0.1064100, 0.1907780", \
            "0.0427367, 0.0508819, 0.0686050, 0.1064460, 0.1907980", \
            "0.0425883, 0.0507758, 0.0685882, 0.1064650, 0.1907740", \
            "0.0420139, 0.0503066, 0.0683267, 0.1063130, 0.1906940", \
            "0.0434077, 0.0525887, 0.0713859, 0.1088080, 0.1919790" \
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
            "0.1825310, 0.1928240, 0.2152540, 0.2634630, 0.3727010", \
            "0.1866100, 0.1968680, 0.2192630, 0.2674650, 0.3767570", \
            "0.1978680, 0.2081100, 0.2304370, 0.2785300, 0.3878230", \
            "0.2280340, 0.2382720, 0.2605560, 0.3084490, 0.4176170", \
            "0.3055930, 0.3157360, 0.3377830, 0.3852800, 0.4942260" \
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
            "0.1165100, 0.1262070, 0.1460130, 0.1842260, 0.2598820", \
            "0.1199840, 0.1296760, 0.1494710, 0.1876770, 0.2633100", \
            "0.1290410, 0.1386750, 0.1583800, 0.1965410, 0.2721800", \
            "0.1524040, 0.1617880, 0.1811960, 0.2192380, 0.2949230", \
            "0.1936940, 0.2032180, 0.2233670, 0.2636090, 0.3409380" \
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
            "0.0353567, 0.0440200, 0.0647768, 0.1167380, 0.2529710", \
            "0.0354353, 0.0441323, 0.0648996, 0.1168010, 0.2529880", \
            "0.0354426, 0.0441471, 0.0649318, 0.1168600, 0.2529970", \
            "0.0354325, 0.0441540, 0.0649430, 0.1168980, 0.2530020", \
            "0.0355534, 0.0442726, 0.0651290, 0.1170660, 0.2530580" \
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
            "0.0350026, 0.0423867, 0.0589422, 0.0952918, 0.1789790", \
            "0.0349818, 0.0423807, 0.0589827, 0.0952919, 0.1789760", \
            "0.0347617, 0.0422418, 0.0589222, 0.0953193, 0.1789500", \
            "0.0341480, 0.0417645, 0.0585693, 0.0950858, 0.1787590", \
            "0.0355568, 0.0435956, 0.0617976, 0.0990475, 0.1811680" \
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
            "0.1827120, 0.1930050, 0.2154380, 0.2636460, 0.3728870", \
            "0.1866300, 0.1968950, 0.2192860, 0.2674860, 0.3767830", \
            "0.1973850, 0.2076430, 0.2299700, 0.2780530, 0.3873330", \
            "0.2270940, 0.2373340, 0.2596070, 0.3074820, 0.4166180", \
            "0.3047640, 0.3149090, 0.3369450, 0.3844260, 0.4933500" \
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
            "0.1093710, 0.1180950, 0.1359790, 0.1709710, 0.2423380", \
            "0.1129270, 0.1216560, 0.1395390, 0.1745360, 0.2458860", \
            "0.1222920, 0.1309830, 0.1488170, 0.1838090, 0.2551920", \
            "0.1462000, 0.1547240, 0.1723940, 0.2073910, 0.2788930", \
            "0.1862900, 0.1951680, 0.2138420, 0.2514950, 0.3251460" \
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
            "0.0353621, 0.0440275, 0.0647816, 0.1167420, 0.2529700", \
            "0.0354370, 0.0441329, 0.0649064, 0.1168040, 0.2529770", \
            "0.0354406, 0.0441538, 0.0649523, 0.1168630, 0.2529920", \
            "0.0354286, 0.0441532, 0.0649668, 0.1169030, 0.2530170", \
            "0.0355440, 0.0443026, 0.0651646, 0.1170550, 0.2530560" \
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
            "0.0313889, 0.0381766, 0.0536328, 0.0884661, 0.1716150", \
            "0.0313987, 0.0382231, 0.0537172, 0.0885054, 0.1716200", \
            "0.0312683, 0.0381751, 0.0537109, 0.0885721, 0.1716180", \
            "0.0311084, 0.0380318, 0.0536763, 0.0885456, 0.1715780", \
            "0.0332174, 0.0406190, 0.0575885, 0.0934440, 0.1746800" \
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
            "0.1820980, 0.1923870, 0.2148200, 0.2630170, 0.3722410", \
            "0.1856540, 0.1959190, 0.2183090, 0.2664960, 0.3757640", \
            "0.1962200, 0.2064700, 0.2288030, 0.2768750, 0.3861170", \
            "0.2260660, 0.2363090, 0.2585800, 0.3064340, 0.4155290", \
            "0.3041320, 0.3142610, 0.3363010, 0.3837730, 0.4926790" \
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
            "0.0982776, 0.1064260, 0.1232480, 0.1566930, 0.2264010", \
            "0.1022730, 0.1104230, 0.1272450, 0.1606910, 0.2303780", \
            "0.1123840, 0.1204730, 0.1372280, 0.1706820, 0.2403980", \
            "0.1372740, 0.1451970, 0.1617990, 0.1952720, 0.2651190", \
            "0.1767790, 0.1850770, 0.2025810, 0.2383890, 0.3107340" \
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
            "0.0353593, 0.0440249, 0.0647791, 0.1167430, 0.2529700", \
            "0.0354432, 0.0441299, 0.0649002, 0.1167990, 0.2529860", \
            "0.0354344, 0.0441441, 0.0649420, 0.1168580, 0.2530000", \
            "0.0354396, 0.0441522, 0.0649485, 0.1169050, 0.2530030", \
            "0.0355844, 0.0442917, 0.0651639, 0.1170770, 0.2530670" \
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
            "0.0289741, 0.0355775, 0.0507351, 0.0853551, 0.1688280", \
            "0.0289461, 0.0355862, 0.0508224, 0.0854071, 0.1688420", \
            "0.0288440, 0.0355160, 0.0507710, 0.0854365, 0.1688310", \
            "0.0287019, 0.0354192, 0.0507110, 0.0853704, 0.1687540", \
            "0.0310712, 0.0380053, 0.0541404, 0.0901667, 0.1722780" \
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
            "0.1826600, 0.1929540, 0.2153850, 0.2635860, 0.3728230", \
            "0.1861850, 0.1964420, 0.2188330, 0.2670240, 0.3763050", \
            "0.1963220, 0.2065580, 0.2288910, 0.2769590, 0.3862050", \
            "0.2257590, 0.2359950, 0.2582680, 0.3061160, 0.4152020", \
            "0.3038490, 0.3139850, 0.3360210, 0.3834900, 0.4923840" \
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
            "0.0982188, 0.1059200, 0.1218230, 0.1536490, 0.2212790", \
            "0.1020370, 0.1097510, 0.1256670, 0.1575010, 0.2251180", \
            "0.1120800, 0.1197540, 0.1356370, 0.1675110, 0.2351700", \
            "0.1369320, 0.1445170, 0.1603510, 0.1923250, 0.2601580", \
            "0.1757200, 0.1838460, 0.2008920, 0.2355440, 0.3061390" \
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
            "0.0353681, 0.0440281, 0.0647731, 0.1167390, 0.2529680", \
            "0.0354389, 0.0441301, 0.0649017, 0.1168020, 0.2529780", \
            "0.0354428, 0.0441599, 0.0649528, 0.1168610, 0.2530010", \
            "0.0354607, 0.0441433, 0.0649593, 0.1169070, 0.2530130", \
            "0.0355477, 0.0443050, 0.0651503, 0.1170780, 0.2530650" \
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
            "0.0275134, 0.0337539, 0.0482383, 0.0819724, 0.1655200", \
            "0.0275137, 0.0338252, 0.0483471, 0.0820356, 0.1655360", \
            "0.0275075, 0.0338272, 0.0483567, 0.0821250, 0.1655590", \
            "0.0276806, 0.0340181, 0.0486032, 0.0822357, 0.1655480", \
            "0.0304943, 0.0372127, 0.0527609, 0.0877574, 0.1693320" \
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
            "0.1820660, 0.1923590, 0.2147880, 0.2629820, 0.3722020", \
            "0.1853450, 0.1956060, 0.2179970, 0.2661810, 0.3754410", \
            "0.1954660, 0.2057170, 0.2280440, 0.2761010, 0.3853150", \
            "0.2251520, 0.2353920, 0.2576560, 0.3054920, 0.4145560", \
            "0.3035190, 0.3136550, 0.3356900, 0.3831520, 0.4920380" \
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
            "0.0915917, 0.0990230, 0.1144440, 0.1456270, 0.2126850", \
            "0.0957376, 0.1031790, 0.1186110, 0.1498040, 0.2168440", \
            "0.1062380, 0.1136240, 0.1290190, 0.1602530, 0.2273420", \
            "0.1315790, 0.1388820, 0.1542350, 0.1855840, 0.2528530", \
            "0.1700410, 0.1778690, 0.1943420, 0.2280710, 0.2982210" \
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
            "0.0353582, 0.0440244, 0.0647776, 0.1167410, 0.2529680", \
            "0.0354592, 0.0441198, 0.0649032, 0.1168040, 0.2529810", \
            "0.0354328, 0.0441534, 0.0649326, 0.1168640, 0.2529980", \
            "0.0354344, 0.0441605, 0.0649516, 0.1168920, 0.2530080", \
            "0.0355582, 0.0443018, 0.0651751, 0.1170770, 0.2530630" \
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
            "0.0263635, 0.0325507, 0.0469602, 0.0807273, 0.1645700", \
            "0.0263665, 0.0325716, 0.0470760, 0.0808015, 0.1645780", \
            "0.0263323, 0.0325803, 0.0470593, 0.0808279, 0.1645940", \
            "0.0265312, 0.0327660, 0.0472617, 0.0809609, 0.1645840", \
            "0.0293803, 0.0358910, 0.0510984, 0.0861508, 0.1684340" \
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
            "0.1822040, 0.1924970, 0.2149260, 0.2631200, 0.3723420", \
            "0.1853670, 0.1956340, 0.2180220, 0.2662020, 0.3754560", \
            "0.1952410, 0.2054930, 0.2278190, 0.2758700, 0.3850800", \
            "0.2248260, 0.2350600, 0.2573240, 0.3051530, 0.4142030", \
            "0.3033120, 0.3134530, 0.3354810, 0.3829430, 0.4918190" \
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
            "0.0894801, 0.0966338, 0.1115050, 0.1418080, 0.2079170", \
            "0.0936557, 0.1008200, 0.1157100, 0.1460250, 0.2121160", \
            "0.1043040, 0.1114190, 0.1262820, 0.1566460, 0.2227910", \
            "0.1298010, 0.1368750, 0.1517470, 0.1822690, 0.2486130", \
            "0.1678640, 0.1755360, 0.1916480, 0.2246380, 0.2939530" \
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
            "0.0353549, 0.0440273, 0.0647769, 0.1167390, 0.2529680", \
            "0.0354357, 0.0441321, 0.0649015, 0.1167960, 0.2529860", \
            "0.0354280, 0.0441503, 0.0649308, 0.1168370, 0.2529990", \
            "0.0354338, 0.0441459, 0.0649725, 0.1169090, 0.2530160", \
            "0.0355714, 0.0443173, 0.0651645, 0.1170750, 0.2530700" \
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
            "0.0253776, 0.0313823, 0.0454878, 0.0789636, 0.1631160", \
            "0.0253843, 0.0314374, 0.0455715, 0.0790288, 0.1631290", \
            "0.0253754, 0.0314507, 0.0456288, 0.0791360, 0.1631360", \
            "0.0257380, 0.0318291, 0.0459618, 0.0792284, 0.1631890", \
            "0.0287908, 0.0351697, 0.0500256, 0.0847518, 0.1670540" \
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
            "0.1817420, 0.1920330, 0.2144600, 0.2626490, 0.3718600", \
            "0.1847520, 0.1950130, 0.2174080, 0.2655820, 0.3748190", \
            "0.1946800, 0.2049270, 0.2272640, 0.2753100, 0.3844930", \
            "0.2244540, 0.2346900, 0.2569570, 0.3047790, 0.4138150", \
            "0.3031270, 0.3132660, 0.3352940, 0.3827510, 0.4916250" \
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
            "0.0855744, 0.0925748, 0.1071820, 0.1371560, 0.2030130", \
            "0.0899541, 0.0969624, 0.1115870, 0.1415740, 0.2074110", \
            "0.1008650, 0.1078180, 0.1224170, 0.1524550, 0.2183510", \
            "0.1266010, 0.1335150, 0.1481310, 0.1783380, 0.2444310", \
            "0.1644570, 0.1719610, 0.1877560, 0.2202480, 0.2893060" \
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
            "0.0353611, 0.0440266, 0.0647784, 0.1167420, 0.2529680", \
            "0.0354357, 0.0441310, 0.0649004, 0.1167890, 0.2529850", \
            "0.0354581, 0.0441361, 0.0649282, 0.1168610, 0.2529960", \
            "0.0354346, 0.0441620, 0.0649503, 0.1169090, 0.2530190", \
            "0.0355589, 0.0443066, 0.0651778, 0.1170820, 0.2530630" \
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
            "0.0247376, 0.0307212, 0.0448050, 0.0783472, 0.1626900", \
            "0.0247301, 0.0307493, 0.0449064, 0.0784120, 0.1627050", \
            "0.0247179, 0.0307788, 0.0449543, 0.0784994, 0.1627110", \
            "0.0251121, 0.0311487, 0.0452409, 0.0786115, 0.1627530", \
            "0.0281758, 0.0344367, 0.0491325, 0.0838115, 0.1665740" \
          );
        }
      }
    }
  }
}
