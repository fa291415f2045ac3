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
    area : 22.5216000000;
    cell_leakage_power : 0.1743277000;
    leakage_power () {
      value : 0.2934380000;
      when : "!A";
    }
    leakage_power () {
      value : 0.0552174000;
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
      capacitance : 0.0054120306;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054134278;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054106333;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1518680000;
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
            "0.0185719, 0.0174898, 0.0147166, 0.0074212, -0.0119773", \
            "0.0179038, 0.0168164, 0.0140297, 0.0067160, -0.0126786", \
            "0.0171104, 0.0160173, 0.0132064, 0.0058425, -0.0135613", \
            "0.0165087, 0.0153866, 0.0125101, 0.0050536, -0.0143559", \
            "0.0166037, 0.0154354, 0.0124714, 0.0049092, -0.0145312" \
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
            "0.0101925, 0.0115750, 0.0149376, 0.0230520, 0.0431016", \
            "0.0099175, 0.0112922, 0.0146434, 0.0227763, 0.0428510", \
            "0.0095207, 0.0108705, 0.0141939, 0.0223182, 0.0424603", \
            "0.0092020, 0.0105129, 0.0137875, 0.0219011, 0.0420974", \
            "0.0093494, 0.0106197, 0.0138339, 0.0219110, 0.0421126" \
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
            "0.0929103, 0.0989044, 0.1122080, 0.1410990, 0.2067080", \
            "0.0962679, 0.1022460, 0.1155200, 0.1443510, 0.2099500", \
            "0.1065510, 0.1125130, 0.1257300, 0.1544400, 0.2200030", \
            "0.1344510, 0.1403340, 0.1533800, 0.1818580, 0.2474120", \
            "0.1896320, 0.1959940, 0.2097780, 0.2391410, 0.3050210" \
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
            "0.0498139, 0.0536015, 0.0615985, 0.0779794, 0.1135210", \
            "0.0540008, 0.0577801, 0.0657791, 0.0821915, 0.1177360", \
            "0.0645112, 0.0682365, 0.0761809, 0.0926322, 0.1282710", \
            "0.0825637, 0.0865247, 0.0949973, 0.1124290, 0.1487550", \
            "0.1038110, 0.1082480, 0.1172750, 0.1352300, 0.1728550" \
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
            "0.0214351, 0.0265565, 0.0388790, 0.0698356, 0.1509290", \
            "0.0214640, 0.0265968, 0.0389361, 0.0699330, 0.1509600", \
            "0.0214592, 0.0266071, 0.0389830, 0.0699771, 0.1509870", \
            "0.0215990, 0.0267596, 0.0391504, 0.0701095, 0.1510030", \
            "0.0252037, 0.0303676, 0.0425573, 0.0726484, 0.1518680" \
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
            "0.0150178, 0.0183885, 0.0263507, 0.0453598, 0.0930665", \
            "0.0149964, 0.0183759, 0.0263836, 0.0454470, 0.0931024", \
            "0.0150356, 0.0184358, 0.0264336, 0.0454793, 0.0931563", \
            "0.0167167, 0.0201796, 0.0284744, 0.0473626, 0.0940586", \
            "0.0205559, 0.0235841, 0.0309800, 0.0494800, 0.0971314" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 22.5216000000;
    cell_leakage_power : 0.1743277063;
    leakage_power () {
      value : 0.2934380000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.2934380000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.2934380000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.2934380000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.2934380000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.2934380000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.2934380000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.2934380000;
      when : "!A&T2&T1&T0";
    }
    leakage_power () {
      value : 0.0552174000;
      when : "A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0552174000;
      when : "A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.0552174000;
      when : "A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0552174000;
      when : "A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.0552174000;
      when : "A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0552174000;
      when : "A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.0552175000;
      when : "A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.0552174000;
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
      capacitance : 0.0054102806;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054112729;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054092882;
    }
    pin ("T0") {
      capacitance : 0.0046213708;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0046237028;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0046190389;
    }
    pin ("T1") {
      capacitance : 0.0025824806;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025832278;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025817333;
    }
    pin ("T2") {
      capacitance : 0.0014580375;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0014580861;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0014579889;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1518810000;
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
            "0.0189402, 0.0178580, 0.0150865, 0.0078034, -0.0115829", \
            "0.0185904, 0.0175040, 0.0147210, 0.0074276, -0.0119470", \
            "0.0180191, 0.0169302, 0.0141295, 0.0067972, -0.0125727", \
            "0.0173212, 0.0162051, 0.0133389, 0.0059082, -0.0134663", \
            "0.0170222, 0.0158578, 0.0129017, 0.0053485, -0.0140732" \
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
            "0.0101676, 0.0114817, 0.0147785, 0.0229254, 0.0430605", \
            "0.0098977, 0.0112116, 0.0145169, 0.0226760, 0.0428209", \
            "0.0095415, 0.0108536, 0.0141437, 0.0222985, 0.0424620", \
            "0.0092331, 0.0105182, 0.0137605, 0.0218744, 0.0420689", \
            "0.0093639, 0.0106107, 0.0137898, 0.0218390, 0.0419971" \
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
            "0.0187311, 0.0176502, 0.0148780, 0.0075870, -0.0118046", \
            "0.0182732, 0.0171859, 0.0144011, 0.0071003, -0.0122828", \
            "0.0176280, 0.0165375, 0.0137338, 0.0063891, -0.0129947", \
            "0.0169532, 0.0158349, 0.0129655, 0.0055231, -0.0138657", \
            "0.0168040, 0.0156377, 0.0126783, 0.0051212, -0.0143098" \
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
            "0.0101786, 0.0115262, 0.0148626, 0.0230082, 0.0431066", \
            "0.0099114, 0.0112568, 0.0145933, 0.0227591, 0.0428708", \
            "0.0095514, 0.0108844, 0.0141936, 0.0223510, 0.0425032", \
            "0.0092361, 0.0105313, 0.0137868, 0.0219149, 0.0421110", \
            "0.0093781, 0.0106340, 0.0138285, 0.0218949, 0.0420699" \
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
            "0.0187500, 0.0176690, 0.0148970, 0.0076076, -0.0117840", \
            "0.0182283, 0.0171409, 0.0143548, 0.0070525, -0.0123320", \
            "0.0174932, 0.0164020, 0.0135975, 0.0062465, -0.0131403", \
            "0.0167909, 0.0156713, 0.0127984, 0.0053496, -0.0140439", \
            "0.0167062, 0.0155399, 0.0125779, 0.0050192, -0.0144149" \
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
            "0.0101886, 0.0115451, 0.0148900, 0.0230322, 0.0431205", \
            "0.0099205, 0.0112730, 0.0146123, 0.0227790, 0.0428842", \
            "0.0095543, 0.0108908, 0.0142032, 0.0223578, 0.0425124", \
            "0.0092390, 0.0105376, 0.0137973, 0.0219267, 0.0421269", \
            "0.0093821, 0.0106428, 0.0138426, 0.0219067, 0.0420953" \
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
            "0.0186096, 0.0175280, 0.0147555, 0.0074622, -0.0119338", \
            "0.0180460, 0.0169586, 0.0141722, 0.0068647, -0.0125246", \
            "0.0173141, 0.0162235, 0.0134159, 0.0060598, -0.0133346", \
            "0.0166608, 0.0155407, 0.0126655, 0.0052147, -0.0141853", \
            "0.0166449, 0.0154776, 0.0125158, 0.0049543, -0.0144821" \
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
            "0.0102120, 0.0115806, 0.0149347, 0.0230655, 0.0431361", \
            "0.0099429, 0.0113060, 0.0146512, 0.0228073, 0.0428982", \
            "0.0095641, 0.0109077, 0.0142247, 0.0223653, 0.0425194", \
            "0.0092463, 0.0105517, 0.0138148, 0.0219345, 0.0421400", \
            "0.0093932, 0.0106588, 0.0138643, 0.0219329, 0.0421284" \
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
            "0.0187084, 0.0176266, 0.0148544, 0.0075635, -0.0118290", \
            "0.0180979, 0.0170114, 0.0142252, 0.0069189, -0.0124686", \
            "0.0172929, 0.0162030, 0.0133952, 0.0060368, -0.0133568", \
            "0.0166115, 0.0154921, 0.0126162, 0.0051649, -0.0142351", \
            "0.0166175, 0.0154491, 0.0124863, 0.0049250, -0.0145123" \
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
            "0.0102123, 0.0115818, 0.0149369, 0.0230696, 0.0431401", \
            "0.0099402, 0.0113029, 0.0146492, 0.0228083, 0.0429001", \
            "0.0095627, 0.0109045, 0.0142219, 0.0223603, 0.0425159", \
            "0.0092454, 0.0105512, 0.0138145, 0.0219374, 0.0421404", \
            "0.0093898, 0.0106574, 0.0138640, 0.0219348, 0.0421318" \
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
            "0.0185829, 0.0175013, 0.0147284, 0.0074345, -0.0119611", \
            "0.0179580, 0.0168709, 0.0140850, 0.0067751, -0.0126168", \
            "0.0171768, 0.0160850, 0.0132757, 0.0059154, -0.0134835", \
            "0.0165413, 0.0154200, 0.0125441, 0.0050897, -0.0143147", \
            "0.0165859, 0.0154183, 0.0124552, 0.0048928, -0.0145462" \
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
            "0.0102295, 0.0116048, 0.0149645, 0.0230880, 0.0431477", \
            "0.0099573, 0.0113257, 0.0146746, 0.0228202, 0.0429060", \
            "0.0095708, 0.0109163, 0.0142356, 0.0223693, 0.0425190", \
            "0.0092526, 0.0105607, 0.0138271, 0.0219479, 0.0421465", \
            "0.0093998, 0.0106688, 0.0138770, 0.0219514, 0.0421499" \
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
            "0.0185960, 0.0175145, 0.0147417, 0.0074478, -0.0119477", \
            "0.0179344, 0.0168474, 0.0140601, 0.0067502, -0.0126416", \
            "0.0171235, 0.0160321, 0.0132227, 0.0058594, -0.0135423", \
            "0.0164945, 0.0153725, 0.0124955, 0.0050407, -0.0143652", \
            "0.0165640, 0.0153963, 0.0124323, 0.0048695, -0.0145702" \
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
            "0.0102374, 0.0116159, 0.0149767, 0.0230979, 0.0431530", \
            "0.0099637, 0.0113341, 0.0146830, 0.0228263, 0.0429068", \
            "0.0095737, 0.0109209, 0.0142410, 0.0223684, 0.0425180", \
            "0.0092547, 0.0105641, 0.0138333, 0.0219496, 0.0421489", \
            "0.0094011, 0.0106730, 0.0138855, 0.0219582, 0.0421581" \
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
            "0.0185051, 0.0174229, 0.0146492, 0.0073533, -0.0120449", \
            "0.0178403, 0.0167530, 0.0139663, 0.0066524, -0.0127422", \
            "0.0170531, 0.0159599, 0.0131493, 0.0057843, -0.0136184", \
            "0.0164549, 0.0153329, 0.0124562, 0.0049989, -0.0144100", \
            "0.0165469, 0.0153791, 0.0124153, 0.0048525, -0.0145883" \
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
            "0.0102483, 0.0116307, 0.0149933, 0.0231077, 0.0431567", \
            "0.0099749, 0.0113489, 0.0146975, 0.0228361, 0.0429094", \
            "0.0095795, 0.0109287, 0.0142492, 0.0223733, 0.0425202", \
            "0.0092591, 0.0105703, 0.0138428, 0.0219551, 0.0421550", \
            "0.0094083, 0.0106797, 0.0138940, 0.0219681, 0.0421699" \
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
            "0.0943670, 0.1003610, 0.1136710, 0.1425920, 0.2082330", \
            "0.0988020, 0.1047790, 0.1180650, 0.1469520, 0.2126130", \
            "0.1098650, 0.1158260, 0.1290680, 0.1578600, 0.2235290", \
            "0.1375000, 0.1433960, 0.1564700, 0.1850200, 0.2506760", \
            "0.1922120, 0.1985500, 0.2122970, 0.2416330, 0.3075130" \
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
            "0.0804723, 0.0864055, 0.0987198, 0.1223290, 0.1671020", \
            "0.0828231, 0.0887538, 0.1010690, 0.1246680, 0.1694300", \
            "0.0903566, 0.0962431, 0.1084780, 0.1319950, 0.1767360", \
            "0.1102440, 0.1160180, 0.1280650, 0.1514830, 0.1962740", \
            "0.1376260, 0.1431650, 0.1547320, 0.1780180, 0.2249270" \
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
            "0.0214065, 0.0265391, 0.0388656, 0.0698282, 0.1509290", \
            "0.0214526, 0.0265886, 0.0389476, 0.0699190, 0.1509470", \
            "0.0214531, 0.0265891, 0.0389515, 0.0699256, 0.1509890", \
            "0.0215426, 0.0267069, 0.0390913, 0.0700752, 0.1510220", \
            "0.0249967, 0.0301701, 0.0423802, 0.0724526, 0.1517730" \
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
            "0.0245631, 0.0291737, 0.0392536, 0.0608502, 0.1089700", \
            "0.0244866, 0.0291425, 0.0392879, 0.0609180, 0.1090060", \
            "0.0241950, 0.0288758, 0.0390888, 0.0608574, 0.1089570", \
            "0.0244238, 0.0290733, 0.0391798, 0.0608818, 0.1090110", \
            "0.0257712, 0.0297647, 0.0394691, 0.0623147, 0.1140080" \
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
            "0.0936597, 0.0996549, 0.1129640, 0.1418720, 0.2074990", \
            "0.0977192, 0.1037000, 0.1169830, 0.1458490, 0.2114850", \
            "0.1085220, 0.1144830, 0.1277190, 0.1564770, 0.2221050", \
            "0.1362150, 0.1421010, 0.1551630, 0.1836830, 0.2492990", \
            "0.1910350, 0.1973810, 0.2111430, 0.2404920, 0.3063720" \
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
            "0.0646843, 0.0697369, 0.0803026, 0.1010190, 0.1420250", \
            "0.0680114, 0.0730549, 0.0836075, 0.1043100, 0.1452980", \
            "0.0772080, 0.0821564, 0.0925691, 0.1131920, 0.1541840", \
            "0.0969434, 0.1019360, 0.1125650, 0.1334020, 0.1746500", \
            "0.1223690, 0.1274070, 0.1377900, 0.1585960, 0.2012650" \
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
            "0.0214125, 0.0265451, 0.0388773, 0.0698339, 0.1509290", \
            "0.0214517, 0.0265892, 0.0389527, 0.0699257, 0.1509630", \
            "0.0214598, 0.0265996, 0.0389656, 0.0699546, 0.1509890", \
            "0.0215685, 0.0267221, 0.0391207, 0.0700595, 0.1510260", \
            "0.0251055, 0.0302488, 0.0424463, 0.0725545, 0.1518090" \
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
            "0.0202843, 0.0244250, 0.0337577, 0.0544711, 0.1022200", \
            "0.0201634, 0.0243589, 0.0337330, 0.0545174, 0.1022450", \
            "0.0198698, 0.0240803, 0.0335313, 0.0544307, 0.1022050", \
            "0.0207243, 0.0250017, 0.0345038, 0.0550800, 0.1025330", \
            "0.0233621, 0.0269163, 0.0354873, 0.0563505, 0.1065080" \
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
            "0.0937312, 0.0997240, 0.1130330, 0.1419440, 0.2075720", \
            "0.0975742, 0.1035500, 0.1168350, 0.1457030, 0.2113390", \
            "0.1080530, 0.1140270, 0.1272470, 0.1560080, 0.2216240", \
            "0.1356350, 0.1415320, 0.1545820, 0.1830830, 0.2486770", \
            "0.1904990, 0.1968530, 0.2106250, 0.2399800, 0.3058610" \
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
            "0.0613848, 0.0659998, 0.0756432, 0.0946958, 0.1333440", \
            "0.0648318, 0.0694419, 0.0790857, 0.0981520, 0.1367970", \
            "0.0742528, 0.0787960, 0.0883485, 0.1073970, 0.1460840", \
            "0.0933628, 0.0980373, 0.1080320, 0.1276160, 0.1667400", \
            "0.1172860, 0.1221330, 0.1320930, 0.1519400, 0.1926750" \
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
            "0.0214305, 0.0265472, 0.0388805, 0.0698318, 0.1509300", \
            "0.0214586, 0.0266011, 0.0389493, 0.0699043, 0.1509490", \
            "0.0214593, 0.0266140, 0.0389777, 0.0699504, 0.1509940", \
            "0.0215757, 0.0267510, 0.0391273, 0.0700658, 0.1509980", \
            "0.0251336, 0.0303001, 0.0425009, 0.0726086, 0.1518400" \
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
            "0.0184934, 0.0223136, 0.0310455, 0.0508654, 0.0981179", \
            "0.0184640, 0.0222837, 0.0310779, 0.0509620, 0.0981537", \
            "0.0183288, 0.0221782, 0.0309972, 0.0509558, 0.0981651", \
            "0.0194648, 0.0235688, 0.0325595, 0.0522070, 0.0987492", \
            "0.0225212, 0.0258928, 0.0340634, 0.0539542, 0.1028830" \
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
            "0.0932561, 0.0992498, 0.1125560, 0.1414550, 0.2070730", \
            "0.0969575, 0.1029370, 0.1162150, 0.1450660, 0.2106890", \
            "0.1074490, 0.1134070, 0.1266340, 0.1553720, 0.2209600", \
            "0.1351760, 0.1410650, 0.1541160, 0.1826140, 0.2481950", \
            "0.1901630, 0.1965200, 0.2102960, 0.2396550, 0.3055350" \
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
            "0.0557867, 0.0601015, 0.0691684, 0.0873414, 0.1250210", \
            "0.0596255, 0.0639295, 0.0729905, 0.0911778, 0.1288520", \
            "0.0696326, 0.0738573, 0.0828177, 0.1009910, 0.1387120", \
            "0.0885234, 0.0928875, 0.1022360, 0.1211100, 0.1593550", \
            "0.1115940, 0.1162750, 0.1258530, 0.1449410, 0.1845280" \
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
            "0.0214315, 0.0265528, 0.0388830, 0.0698385, 0.1509300", \
            "0.0214622, 0.0266010, 0.0389317, 0.0699299, 0.1509590", \
            "0.0214646, 0.0266011, 0.0389801, 0.0699593, 0.1509660", \
            "0.0215832, 0.0267487, 0.0391357, 0.0701050, 0.1510250", \
            "0.0251622, 0.0303249, 0.0425391, 0.0726301, 0.1518640" \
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
            "0.0171161, 0.0208123, 0.0293603, 0.0490505, 0.0964937", \
            "0.0170625, 0.0207748, 0.0293848, 0.0491041, 0.0965371", \
            "0.0169190, 0.0206632, 0.0293008, 0.0490806, 0.0965178", \
            "0.0181939, 0.0220792, 0.0309248, 0.0505182, 0.0972515", \
            "0.0217161, 0.0249468, 0.0328009, 0.0522089, 0.1007170" \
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
            "0.0935985, 0.0995926, 0.1128990, 0.1418050, 0.2074300", \
            "0.0971379, 0.1031210, 0.1163940, 0.1452460, 0.2108670", \
            "0.1073680, 0.1133320, 0.1265510, 0.1552860, 0.2208770", \
            "0.1350040, 0.1408950, 0.1539460, 0.1824390, 0.2480160", \
            "0.1900170, 0.1963720, 0.2101470, 0.2395100, 0.3053910" \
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
            "0.0563665, 0.0605279, 0.0692442, 0.0867149, 0.1233650", \
            "0.0600866, 0.0642456, 0.0729682, 0.0904683, 0.1271230", \
            "0.0699744, 0.0740802, 0.0827457, 0.1002620, 0.1369850", \
            "0.0884908, 0.0928070, 0.1020010, 0.1204160, 0.1577200", \
            "0.1109230, 0.1155560, 0.1250430, 0.1438870, 0.1828120" \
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
            "0.0214332, 0.0265490, 0.0388744, 0.0698340, 0.1509280", \
            "0.0214641, 0.0266092, 0.0389336, 0.0699303, 0.1509510", \
            "0.0214607, 0.0266096, 0.0389712, 0.0699640, 0.1509730", \
            "0.0215870, 0.0267466, 0.0391402, 0.0700877, 0.1510230", \
            "0.0251884, 0.0303446, 0.0425477, 0.0726368, 0.1518710" \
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
            "0.0166170, 0.0201726, 0.0283856, 0.0475460, 0.0948218", \
            "0.0166116, 0.0201697, 0.0284347, 0.0476458, 0.0948567", \
            "0.0165903, 0.0201743, 0.0284728, 0.0476909, 0.0949070", \
            "0.0180591, 0.0218364, 0.0304398, 0.0494456, 0.0957202", \
            "0.0215497, 0.0247287, 0.0324829, 0.0515263, 0.0994998" \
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
            "0.0931692, 0.0991651, 0.1124700, 0.1413660, 0.2069820", \
            "0.0966573, 0.1026370, 0.1159170, 0.1447580, 0.2103700", \
            "0.1069810, 0.1129400, 0.1261640, 0.1548840, 0.2204650", \
            "0.1347550, 0.1406420, 0.1536920, 0.1821750, 0.2477410", \
            "0.1898420, 0.1962110, 0.2099820, 0.2393460, 0.3052270" \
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
            "0.0528571, 0.0568626, 0.0652914, 0.0823583, 0.1186330", \
            "0.0568413, 0.0608394, 0.0692679, 0.0863709, 0.1226440", \
            "0.0670756, 0.0710150, 0.0793807, 0.0964973, 0.1328520", \
            "0.0854595, 0.0895986, 0.0984482, 0.1164830, 0.1534650", \
            "0.1074310, 0.1119760, 0.1212440, 0.1396810, 0.1780660" \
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
            "0.0214170, 0.0265499, 0.0388839, 0.0698316, 0.1509270", \
            "0.0214595, 0.0265971, 0.0389540, 0.0699113, 0.1509620", \
            "0.0214644, 0.0266031, 0.0389710, 0.0699656, 0.1509980", \
            "0.0215884, 0.0267574, 0.0391419, 0.0700845, 0.1510160", \
            "0.0251884, 0.0303674, 0.0425587, 0.0726346, 0.1518720" \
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
            "0.0159074, 0.0193949, 0.0275671, 0.0467402, 0.0942188", \
            "0.0158690, 0.0193751, 0.0275696, 0.0468097, 0.0942553", \
            "0.0158519, 0.0193831, 0.0276187, 0.0468292, 0.0943073", \
            "0.0173817, 0.0209935, 0.0295609, 0.0486110, 0.0951249", \
            "0.0210871, 0.0241757, 0.0317710, 0.0506052, 0.0985013" \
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
            "0.0932187, 0.0992128, 0.1125180, 0.1414150, 0.2070320", \
            "0.0965800, 0.1025680, 0.1158390, 0.1446780, 0.2102850", \
            "0.1067930, 0.1127500, 0.1259660, 0.1546840, 0.2202630", \
            "0.1345900, 0.1404760, 0.1535220, 0.1820050, 0.2475690", \
            "0.1897240, 0.1960860, 0.2098650, 0.2392310, 0.3051110" \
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
            "0.0518352, 0.0557114, 0.0638678, 0.0804641, 0.1161740", \
            "0.0558737, 0.0597435, 0.0679023, 0.0845357, 0.1202460", \
            "0.0661949, 0.0700163, 0.0781305, 0.0947887, 0.1306010", \
            "0.0843587, 0.0884193, 0.0970771, 0.1147540, 0.1512200", \
            "0.1058870, 0.1103800, 0.1195310, 0.1377120, 0.1756260" \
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
            "0.0214195, 0.0265514, 0.0388764, 0.0698326, 0.1509280", \
            "0.0214605, 0.0266111, 0.0389338, 0.0699320, 0.1509510", \
            "0.0214660, 0.0266032, 0.0389654, 0.0699768, 0.1509980", \
            "0.0215978, 0.0267591, 0.0391518, 0.0701001, 0.1510230", \
            "0.0251969, 0.0303615, 0.0425673, 0.0726448, 0.1518810" \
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
            "0.0154128, 0.0188029, 0.0268072, 0.0457750, 0.0933389", \
            "0.0153973, 0.0188163, 0.0268329, 0.0458589, 0.0933752", \
            "0.0154265, 0.0188596, 0.0269073, 0.0459139, 0.0934264", \
            "0.0170893, 0.0206178, 0.0289955, 0.0478104, 0.0943093", \
            "0.0208372, 0.0238904, 0.0313799, 0.0499970, 0.0976500" \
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
            "0.0929053, 0.0989010, 0.1122040, 0.1410950, 0.2067040", \
            "0.0962589, 0.1022390, 0.1155180, 0.1443480, 0.2099470", \
            "0.1065570, 0.1125120, 0.1257290, 0.1544370, 0.2199950", \
            "0.1344500, 0.1403330, 0.1533790, 0.1818570, 0.2474120", \
            "0.1896310, 0.1959940, 0.2097770, 0.2391410, 0.3050200" \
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
            "0.0498064, 0.0535943, 0.0615920, 0.0779757, 0.1135190", \
            "0.0539943, 0.0577733, 0.0657693, 0.0821946, 0.1177390", \
            "0.0645051, 0.0682306, 0.0761811, 0.0926241, 0.1282740", \
            "0.0825581, 0.0865190, 0.0949913, 0.1124230, 0.1487520", \
            "0.1038070, 0.1082430, 0.1172700, 0.1352250, 0.1728510" \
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
            "0.0214267, 0.0265480, 0.0388786, 0.0698388, 0.1509290", \
            "0.0214590, 0.0265943, 0.0389358, 0.0699330, 0.1509600", \
            "0.0214618, 0.0266092, 0.0389823, 0.0699653, 0.1509890", \
            "0.0215987, 0.0267553, 0.0391507, 0.0701014, 0.1510090", \
            "0.0252037, 0.0303674, 0.0425573, 0.0726486, 0.1518690" \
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
            "0.0150182, 0.0183885, 0.0263580, 0.0453680, 0.0930714", \
            "0.0149992, 0.0183761, 0.0263668, 0.0454570, 0.0931146", \
            "0.0150355, 0.0184250, 0.0264499, 0.0454834, 0.0931313", \
            "0.0167170, 0.0201790, 0.0284793, 0.0473597, 0.0940612", \
            "0.0205555, 0.0235838, 0.0309798, 0.0494806, 0.0971331" \
          );
        }
      }
    }
  }
}
