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
      capacitance : 0.0052703906;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0052713313;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0052694500;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2542480000;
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
            "0.0149678, 0.0141188, 0.0119345, 0.0061756, -0.0091374", \
            "0.0146080, 0.0137572, 0.0115667, 0.0058049, -0.0095017", \
            "0.0140602, 0.0132060, 0.0110043, 0.0052230, -0.0100830", \
            "0.0134794, 0.0126148, 0.0103812, 0.0045386, -0.0107834", \
            "0.0131237, 0.0122268, 0.0099320, 0.0040132, -0.0113191" \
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
            "0.0083287, 0.0094126, 0.0120403, 0.0184110, 0.0342225", \
            "0.0081514, 0.0092324, 0.0118683, 0.0182547, 0.0340708", \
            "0.0078807, 0.0089521, 0.0115715, 0.0179733, 0.0338128", \
            "0.0075417, 0.0085930, 0.0111905, 0.0176093, 0.0334943", \
            "0.0073977, 0.0084234, 0.0109941, 0.0174011, 0.0333120" \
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
            "0.1420110, 0.1513830, 0.1724870, 0.2193500, 0.3279400", \
            "0.1456410, 0.1549940, 0.1760700, 0.2229190, 0.3315570", \
            "0.1557600, 0.1651060, 0.1861180, 0.2328440, 0.3414680", \
            "0.1833320, 0.1926050, 0.2134330, 0.2598060, 0.3683390", \
            "0.2490930, 0.2584000, 0.2791400, 0.3252570, 0.4337460" \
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
            "0.0779987, 0.0835517, 0.0951870, 0.1186860, 0.1684070", \
            "0.0821164, 0.0876715, 0.0993238, 0.1228430, 0.1725500", \
            "0.0927693, 0.0982829, 0.1099020, 0.1334650, 0.1832140", \
            "0.1183510, 0.1238570, 0.1355070, 0.1592160, 0.2091430", \
            "0.1568550, 0.1629040, 0.1755720, 0.2010120, 0.2538420" \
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
            "0.0347477, 0.0431480, 0.0637556, 0.1163880, 0.2541050", \
            "0.0348360, 0.0432454, 0.0638476, 0.1164280, 0.2541160", \
            "0.0348440, 0.0432461, 0.0639090, 0.1164860, 0.2541360", \
            "0.0348725, 0.0432900, 0.0639813, 0.1165650, 0.2541440", \
            "0.0366540, 0.0448796, 0.0651652, 0.1171300, 0.2542480" \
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
            "0.0228345, 0.0275693, 0.0386437, 0.0645592, 0.1280740", \
            "0.0228136, 0.0275779, 0.0387337, 0.0646375, 0.1280940", \
            "0.0227943, 0.0275802, 0.0387491, 0.0646535, 0.1281050", \
            "0.0234868, 0.0281605, 0.0391729, 0.0649018, 0.1281930", \
            "0.0273928, 0.0319867, 0.0430585, 0.0693596, 0.1324910" \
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
      capacitance : 0.0052685297;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0052691820;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0052678773;
    }
    pin ("T0") {
      capacitance : 0.0045202500;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0045225156;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0045179844;
    }
    pin ("T1") {
      capacitance : 0.0025113625;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025119969;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025107281;
    }
    pin ("T2") {
      capacitance : 0.0014139094;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0014140469;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0014137719;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.2542580000;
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
            "0.0150926, 0.0142425, 0.0120595, 0.0063045, -0.0090050", \
            "0.0149149, 0.0140640, 0.0118747, 0.0061227, -0.0091727", \
            "0.0146014, 0.0137475, 0.0115497, 0.0057838, -0.0094999", \
            "0.0141332, 0.0132723, 0.0110481, 0.0052267, -0.0100652", \
            "0.0136207, 0.0127265, 0.0104384, 0.0045327, -0.0107785" \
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
            "0.0082741, 0.0093173, 0.0119215, 0.0183362, 0.0342122", \
            "0.0080990, 0.0091450, 0.0117559, 0.0181736, 0.0340489", \
            "0.0078394, 0.0088867, 0.0114947, 0.0179167, 0.0337959", \
            "0.0075431, 0.0085805, 0.0111684, 0.0175756, 0.0334729", \
            "0.0074007, 0.0084127, 0.0109604, 0.0173458, 0.0332584" \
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
            "0.0150031, 0.0141537, 0.0119697, 0.0062133, -0.0090978", \
            "0.0147569, 0.0139058, 0.0117172, 0.0059608, -0.0093392", \
            "0.0143671, 0.0135128, 0.0113138, 0.0055421, -0.0097501", \
            "0.0138580, 0.0129940, 0.0107661, 0.0049361, -0.0103681", \
            "0.0133843, 0.0124891, 0.0101981, 0.0042867, -0.0110332" \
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
            "0.0083017, 0.0093657, 0.0119891, 0.0183919, 0.0342385", \
            "0.0081281, 0.0091947, 0.0118246, 0.0182333, 0.0340798", \
            "0.0078717, 0.0089329, 0.0115581, 0.0179698, 0.0338274", \
            "0.0075595, 0.0086010, 0.0111987, 0.0176118, 0.0335005", \
            "0.0074160, 0.0084347, 0.0109987, 0.0173837, 0.0332992" \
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
            "0.0150215, 0.0141724, 0.0119871, 0.0062316, -0.0090790", \
            "0.0147582, 0.0139070, 0.0117180, 0.0059618, -0.0093382", \
            "0.0143133, 0.0134592, 0.0112589, 0.0054865, -0.0098081", \
            "0.0137467, 0.0128835, 0.0106529, 0.0048192, -0.0104888", \
            "0.0132810, 0.0123848, 0.0100931, 0.0041785, -0.0111453" \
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
            "0.0083139, 0.0093825, 0.0120090, 0.0184074, 0.0342471", \
            "0.0081384, 0.0092086, 0.0118426, 0.0182487, 0.0340889", \
            "0.0078798, 0.0089434, 0.0115653, 0.0179812, 0.0338358", \
            "0.0075630, 0.0086070, 0.0112041, 0.0176206, 0.0335106", \
            "0.0074216, 0.0084425, 0.0110077, 0.0173908, 0.0333134" \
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
            "0.0149551, 0.0141058, 0.0119211, 0.0061632, -0.0091493", \
            "0.0146537, 0.0138023, 0.0116130, 0.0058543, -0.0094496", \
            "0.0141845, 0.0133300, 0.0111306, 0.0053538, -0.0099458", \
            "0.0136240, 0.0127605, 0.0105298, 0.0046929, -0.0106192", \
            "0.0132033, 0.0123070, 0.0100132, 0.0040971, -0.0112291" \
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
            "0.0083369, 0.0094127, 0.0120417, 0.0184284, 0.0342550", \
            "0.0081610, 0.0092372, 0.0118744, 0.0182708, 0.0340998", \
            "0.0079008, 0.0089682, 0.0115879, 0.0179997, 0.0338461", \
            "0.0075726, 0.0086200, 0.0112151, 0.0176349, 0.0335217", \
            "0.0074302, 0.0084547, 0.0110248, 0.0174118, 0.0333314" \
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
            "0.0150130, 0.0141639, 0.0119796, 0.0062234, -0.0090880", \
            "0.0147074, 0.0138564, 0.0116674, 0.0059108, -0.0093914", \
            "0.0141933, 0.0133387, 0.0111389, 0.0053626, -0.0099357", \
            "0.0135893, 0.0127251, 0.0104935, 0.0046545, -0.0106599", \
            "0.0131675, 0.0122712, 0.0099766, 0.0040602, -0.0112682" \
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
            "0.0083394, 0.0094157, 0.0120451, 0.0184330, 0.0342597", \
            "0.0081612, 0.0092364, 0.0118738, 0.0182737, 0.0341030", \
            "0.0078976, 0.0089656, 0.0115847, 0.0179981, 0.0338478", \
            "0.0075721, 0.0086196, 0.0112164, 0.0176352, 0.0335242", \
            "0.0074307, 0.0084552, 0.0110231, 0.0174162, 0.0333328" \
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
            "0.0149498, 0.0141008, 0.0119163, 0.0061576, -0.0091545", \
            "0.0146184, 0.0137675, 0.0115781, 0.0058193, -0.0094855", \
            "0.0141012, 0.0132470, 0.0110461, 0.0052660, -0.0100352", \
            "0.0135178, 0.0126537, 0.0104208, 0.0045791, -0.0107385", \
            "0.0131266, 0.0122312, 0.0099362, 0.0040184, -0.0113115" \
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
            "0.0083548, 0.0094350, 0.0120642, 0.0184434, 0.0342620", \
            "0.0081778, 0.0092565, 0.0118947, 0.0182857, 0.0341079", \
            "0.0079118, 0.0089818, 0.0116015, 0.0180071, 0.0338535", \
            "0.0075793, 0.0086281, 0.0112250, 0.0176457, 0.0335311", \
            "0.0074359, 0.0084624, 0.0110317, 0.0174318, 0.0333446" \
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
            "0.0149645, 0.0141152, 0.0119307, 0.0061730, -0.0091397", \
            "0.0146201, 0.0137689, 0.0115798, 0.0058202, -0.0094841", \
            "0.0140744, 0.0132208, 0.0110198, 0.0052394, -0.0100640", \
            "0.0134790, 0.0126145, 0.0103818, 0.0045388, -0.0107806", \
            "0.0131012, 0.0122049, 0.0099099, 0.0039913, -0.0113392" \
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
            "0.0083623, 0.0094438, 0.0120730, 0.0184495, 0.0342652", \
            "0.0081840, 0.0092624, 0.0118987, 0.0182915, 0.0341111", \
            "0.0079157, 0.0089864, 0.0116041, 0.0180110, 0.0338547", \
            "0.0075809, 0.0086302, 0.0112278, 0.0176473, 0.0335342", \
            "0.0074391, 0.0084645, 0.0110345, 0.0174377, 0.0333483" \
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
            "0.0149152, 0.0140659, 0.0118808, 0.0061217, -0.0091913", \
            "0.0145559, 0.0137048, 0.0115142, 0.0057531, -0.0095534", \
            "0.0140131, 0.0131589, 0.0109571, 0.0051754, -0.0101307", \
            "0.0134354, 0.0125707, 0.0103370, 0.0044933, -0.0108282", \
            "0.0130792, 0.0121817, 0.0098868, 0.0039676, -0.0113639" \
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
            "0.0083729, 0.0094566, 0.0120846, 0.0184551, 0.0342663", \
            "0.0081948, 0.0092762, 0.0119113, 0.0182978, 0.0341129", \
            "0.0079244, 0.0089959, 0.0116142, 0.0180166, 0.0338566", \
            "0.0075857, 0.0086364, 0.0112341, 0.0176518, 0.0335373", \
            "0.0074435, 0.0084697, 0.0110403, 0.0174452, 0.0333557" \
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
            "0.1430710, 0.1524410, 0.1735470, 0.2204350, 0.3290520", \
            "0.1478170, 0.1571710, 0.1782540, 0.2251590, 0.3338530", \
            "0.1593810, 0.1687270, 0.1897560, 0.2365760, 0.3453320", \
            "0.1876750, 0.1969740, 0.2178490, 0.2643460, 0.3730570", \
            "0.2531990, 0.2624760, 0.2831930, 0.3293480, 0.4379660" \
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
            "0.1302160, 0.1392090, 0.1578150, 0.1932320, 0.2592400", \
            "0.1320980, 0.1410940, 0.1596910, 0.1950980, 0.2610900", \
            "0.1386990, 0.1476620, 0.1662040, 0.2015310, 0.2674950", \
            "0.1594800, 0.1682380, 0.1864610, 0.2215250, 0.2873860", \
            "0.2048630, 0.2134450, 0.2317620, 0.2678560, 0.3346260" \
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
            "0.0347129, 0.0431255, 0.0637313, 0.1163770, 0.2541040", \
            "0.0347988, 0.0432204, 0.0638454, 0.1164250, 0.2541150", \
            "0.0348319, 0.0432478, 0.0638818, 0.1164610, 0.2541360", \
            "0.0348520, 0.0432683, 0.0639581, 0.1165410, 0.2541430", \
            "0.0363389, 0.0445536, 0.0649144, 0.1170340, 0.2542320" \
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
            "0.0382650, 0.0449514, 0.0596729, 0.0906931, 0.1573330", \
            "0.0382432, 0.0450004, 0.0597266, 0.0907265, 0.1573430", \
            "0.0380232, 0.0447782, 0.0595400, 0.0906942, 0.1573100", \
            "0.0371669, 0.0440197, 0.0589688, 0.0902628, 0.1570530", \
            "0.0380473, 0.0449793, 0.0608076, 0.0926582, 0.1585610" \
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
            "0.1425240, 0.1518970, 0.1730040, 0.2198830, 0.3284880", \
            "0.1468460, 0.1562010, 0.1772830, 0.2241670, 0.3328370", \
            "0.1579350, 0.1672760, 0.1883050, 0.2350930, 0.3438020", \
            "0.1859470, 0.1952340, 0.2160940, 0.2625420, 0.3711840", \
            "0.2514180, 0.2607110, 0.2814360, 0.3275730, 0.4361360" \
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
            "0.1035400, 0.1111190, 0.1268870, 0.1575140, 0.2169880", \
            "0.1065950, 0.1141740, 0.1299200, 0.1605230, 0.2199720", \
            "0.1152940, 0.1228090, 0.1384530, 0.1689810, 0.2283970", \
            "0.1391530, 0.1464040, 0.1617100, 0.1919900, 0.2513250", \
            "0.1826100, 0.1899400, 0.2054840, 0.2369350, 0.2981710" \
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
            "0.0347316, 0.0431343, 0.0637457, 0.1163820, 0.2541050", \
            "0.0348185, 0.0432341, 0.0638530, 0.1164160, 0.2541200", \
            "0.0348407, 0.0432376, 0.0638969, 0.1164540, 0.2541300", \
            "0.0348588, 0.0432892, 0.0639965, 0.1165590, 0.2541510", \
            "0.0364838, 0.0446980, 0.0650332, 0.1170710, 0.2542490" \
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
            "0.0314053, 0.0373661, 0.0507690, 0.0800204, 0.1452270", \
            "0.0313798, 0.0373194, 0.0507890, 0.0800585, 0.1452190", \
            "0.0310631, 0.0370744, 0.0506195, 0.0799467, 0.1451600", \
            "0.0303417, 0.0364475, 0.0500412, 0.0795146, 0.1448250", \
            "0.0327736, 0.0385319, 0.0522143, 0.0826977, 0.1478480" \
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
            "0.1426320, 0.1520050, 0.1731140, 0.2200000, 0.3286080", \
            "0.1468590, 0.1562140, 0.1773000, 0.2241890, 0.3328630", \
            "0.1575960, 0.1669470, 0.1879770, 0.2347650, 0.3434680", \
            "0.1852620, 0.1945520, 0.2154090, 0.2618440, 0.3704680", \
            "0.2506390, 0.2599350, 0.2806530, 0.3267900, 0.4353330" \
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
            "0.0983561, 0.1052640, 0.1196190, 0.1476460, 0.2031610", \
            "0.1015180, 0.1084320, 0.1227870, 0.1508090, 0.2063120", \
            "0.1105070, 0.1173800, 0.1316790, 0.1596850, 0.2151950", \
            "0.1346060, 0.1413130, 0.1554240, 0.1833570, 0.2389160", \
            "0.1763080, 0.1832640, 0.1979280, 0.2273690, 0.2855090" \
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
            "0.0347318, 0.0431398, 0.0637531, 0.1163890, 0.2541060", \
            "0.0348278, 0.0432323, 0.0638546, 0.1164290, 0.2541180", \
            "0.0348392, 0.0432568, 0.0639233, 0.1164680, 0.2541230", \
            "0.0348626, 0.0433007, 0.0639658, 0.1165600, 0.2541510", \
            "0.0365536, 0.0447676, 0.0650640, 0.1170700, 0.2542490" \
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
            "0.0286143, 0.0341067, 0.0465407, 0.0742090, 0.1379960", \
            "0.0286025, 0.0340893, 0.0466155, 0.0742610, 0.1380290", \
            "0.0284951, 0.0340171, 0.0465405, 0.0742855, 0.1380180", \
            "0.0282628, 0.0338287, 0.0464303, 0.0741774, 0.1379220", \
            "0.0312106, 0.0365906, 0.0493289, 0.0782769, 0.1417940" \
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
            "0.1422360, 0.1516100, 0.1727140, 0.2195880, 0.3281860", \
            "0.1462160, 0.1555760, 0.1766540, 0.2235240, 0.3321750", \
            "0.1568100, 0.1661560, 0.1871750, 0.2339330, 0.3426060", \
            "0.1845030, 0.1937900, 0.2146280, 0.2610320, 0.3696220", \
            "0.2500380, 0.2593360, 0.2800740, 0.3262010, 0.4347200" \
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
            "0.0885180, 0.0949343, 0.1083310, 0.1348510, 0.1885650", \
            "0.0921960, 0.0986157, 0.1120090, 0.1385190, 0.1922160", \
            "0.1020290, 0.1083850, 0.1217110, 0.1482130, 0.2019130", \
            "0.1270910, 0.1332990, 0.1464550, 0.1728980, 0.2266590", \
            "0.1678480, 0.1744200, 0.1882450, 0.2160740, 0.2724870" \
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
            "0.0347378, 0.0431317, 0.0637532, 0.1163860, 0.2541050", \
            "0.0348168, 0.0432352, 0.0638524, 0.1164390, 0.2541200", \
            "0.0348473, 0.0432479, 0.0639055, 0.1164910, 0.2541360", \
            "0.0348435, 0.0432849, 0.0640052, 0.1165560, 0.2541500", \
            "0.0366039, 0.0447996, 0.0650860, 0.1170840, 0.2542560" \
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
            "0.0263860, 0.0316368, 0.0437143, 0.0710245, 0.1348530", \
            "0.0263183, 0.0316106, 0.0437708, 0.0710634, 0.1348720", \
            "0.0261898, 0.0314830, 0.0436825, 0.0710347, 0.1348280", \
            "0.0261307, 0.0314050, 0.0435935, 0.0709047, 0.1347520", \
            "0.0295814, 0.0346069, 0.0467136, 0.0749403, 0.1386970" \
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
            "0.1425970, 0.1519700, 0.1730760, 0.2199550, 0.3285620", \
            "0.1465580, 0.1559150, 0.1769950, 0.2238710, 0.3325360", \
            "0.1568610, 0.1662040, 0.1872220, 0.2339760, 0.3426550", \
            "0.1842740, 0.1935590, 0.2144010, 0.2608040, 0.3693820", \
            "0.2497630, 0.2590610, 0.2797990, 0.3259270, 0.4344370" \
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
            "0.0892532, 0.0953974, 0.1081880, 0.1334890, 0.1852500", \
            "0.0927366, 0.0988890, 0.1116940, 0.1370060, 0.1887580", \
            "0.1024340, 0.1085520, 0.1213230, 0.1466640, 0.1984540", \
            "0.1272250, 0.1332730, 0.1459950, 0.1714010, 0.2233310", \
            "0.1670240, 0.1735150, 0.1871110, 0.2142980, 0.2692610" \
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
            "0.0347338, 0.0431414, 0.0637509, 0.1163860, 0.2541050", \
            "0.0348126, 0.0432440, 0.0638517, 0.1164170, 0.2541180", \
            "0.0348496, 0.0432471, 0.0639068, 0.1164890, 0.2541280", \
            "0.0348723, 0.0432834, 0.0639764, 0.1165360, 0.2541520", \
            "0.0365979, 0.0448312, 0.0651025, 0.1171140, 0.2542570" \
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
            "0.0254018, 0.0303978, 0.0419448, 0.0682891, 0.1314690", \
            "0.0253994, 0.0304355, 0.0420171, 0.0683833, 0.1314870", \
            "0.0253557, 0.0304214, 0.0420295, 0.0684547, 0.1315120", \
            "0.0256508, 0.0307017, 0.0422926, 0.0685936, 0.1315550", \
            "0.0292322, 0.0341492, 0.0459210, 0.0733447, 0.1359650" \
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
            "0.1422140, 0.1515870, 0.1726910, 0.2195630, 0.3281590", \
            "0.1460160, 0.1553720, 0.1764490, 0.2233130, 0.3319590", \
            "0.1562910, 0.1656430, 0.1866540, 0.2333940, 0.3420480", \
            "0.1838320, 0.1931190, 0.2139540, 0.2603470, 0.3689020", \
            "0.2494510, 0.2587630, 0.2795010, 0.3256230, 0.4341250" \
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
            "0.0831850, 0.0890805, 0.1014000, 0.1260150, 0.1770760", \
            "0.0870393, 0.0929397, 0.1052700, 0.1298950, 0.1809450", \
            "0.0972550, 0.1031100, 0.1153980, 0.1400530, 0.1911330", \
            "0.1225470, 0.1283430, 0.1405960, 0.1653300, 0.2165490", \
            "0.1618870, 0.1681590, 0.1813050, 0.2076990, 0.2618480" \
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
            "0.0347329, 0.0431329, 0.0637494, 0.1163860, 0.2541050", \
            "0.0348272, 0.0432444, 0.0638657, 0.1164210, 0.2541190", \
            "0.0348058, 0.0432813, 0.0639047, 0.1164870, 0.2541380", \
            "0.0348670, 0.0432993, 0.0639911, 0.1165520, 0.2541470", \
            "0.0366373, 0.0448626, 0.0651409, 0.1171200, 0.2542450" \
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
            "0.0242762, 0.0291858, 0.0406008, 0.0668963, 0.1302900", \
            "0.0242415, 0.0291953, 0.0406822, 0.0669778, 0.1303070", \
            "0.0241768, 0.0291600, 0.0406618, 0.0670163, 0.1303390", \
            "0.0245721, 0.0294927, 0.0409240, 0.0671362, 0.1303740", \
            "0.0283117, 0.0330851, 0.0445709, 0.0715891, 0.1346730" \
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
            "0.1423050, 0.1516780, 0.1727810, 0.2196520, 0.3282500", \
            "0.1460310, 0.1553870, 0.1764630, 0.2233260, 0.3319720", \
            "0.1561400, 0.1654810, 0.1864950, 0.2332290, 0.3418750", \
            "0.1835870, 0.1928760, 0.2137040, 0.2600840, 0.3686360", \
            "0.2492680, 0.2585570, 0.2793030, 0.3254320, 0.4339220" \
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
            "0.0815875, 0.0872841, 0.0991887, 0.1230620, 0.1731210", \
            "0.0854769, 0.0911788, 0.1031020, 0.1269930, 0.1770430", \
            "0.0958270, 0.1014920, 0.1133830, 0.1373250, 0.1874170", \
            "0.1211690, 0.1268190, 0.1387380, 0.1628110, 0.2130710", \
            "0.1599600, 0.1661310, 0.1790550, 0.2049380, 0.2582390" \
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
            "0.0347438, 0.0431367, 0.0637557, 0.1163850, 0.2541050", \
            "0.0348355, 0.0432364, 0.0638469, 0.1164330, 0.2541190", \
            "0.0348499, 0.0432547, 0.0639142, 0.1164990, 0.2541380", \
            "0.0348471, 0.0433148, 0.0639779, 0.1165730, 0.2541440", \
            "0.0366622, 0.0448600, 0.0651324, 0.1171170, 0.2542580" \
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
            "0.0234700, 0.0282651, 0.0394079, 0.0653037, 0.1286370", \
            "0.0234874, 0.0282865, 0.0395007, 0.0653675, 0.1286560", \
            "0.0234740, 0.0283003, 0.0395123, 0.0654196, 0.1286730", \
            "0.0240573, 0.0288248, 0.0399355, 0.0656780, 0.1287840", \
            "0.0279166, 0.0325903, 0.0438284, 0.0703915, 0.1332180" \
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
            "0.1420070, 0.1513790, 0.1724810, 0.2193450, 0.3279350", \
            "0.1456350, 0.1549890, 0.1760650, 0.2229140, 0.3315500", \
            "0.1557620, 0.1651030, 0.1861160, 0.2328420, 0.3414690", \
            "0.1833310, 0.1926040, 0.2134310, 0.2598040, 0.3683380", \
            "0.2490900, 0.2583990, 0.2791400, 0.3252550, 0.4337460" \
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
            "0.0779844, 0.0835379, 0.0951741, 0.1186770, 0.1684010", \
            "0.0821015, 0.0876590, 0.0993121, 0.1228340, 0.1725440", \
            "0.0927578, 0.0982711, 0.1098900, 0.1334570, 0.1832100", \
            "0.1183410, 0.1238470, 0.1354970, 0.1592080, 0.2091390", \
            "0.1568470, 0.1628940, 0.1755630, 0.2010030, 0.2538360" \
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
            "0.0347495, 0.0431469, 0.0637554, 0.1163860, 0.2541050", \
            "0.0348321, 0.0432451, 0.0638679, 0.1164210, 0.2541220", \
            "0.0348490, 0.0432458, 0.0639435, 0.1164850, 0.2541370", \
            "0.0348725, 0.0432908, 0.0639811, 0.1165720, 0.2541440", \
            "0.0366779, 0.0448782, 0.0651652, 0.1171260, 0.2542490" \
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
            "0.0228303, 0.0275718, 0.0386496, 0.0645681, 0.1280800", \
            "0.0228197, 0.0275841, 0.0387364, 0.0646431, 0.1281020", \
            "0.0227921, 0.0275708, 0.0387498, 0.0646599, 0.1281100", \
            "0.0234906, 0.0281603, 0.0391768, 0.0649060, 0.1282000", \
            "0.0273920, 0.0319859, 0.0430579, 0.0693607, 0.1324960" \
          );
        }
      }
    }
  }
}
