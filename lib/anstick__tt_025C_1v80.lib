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
      capacitance : 0.0054117833;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054135444;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054100222;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1517240000;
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
            "0.0183726, 0.0172923, 0.0145199, 0.0072203, -0.0121898", \
            "0.0177024, 0.0166161, 0.0138301, 0.0065123, -0.0128948", \
            "0.0169145, 0.0158212, 0.0130114, 0.0056407, -0.0137735", \
            "0.0163191, 0.0151965, 0.0123181, 0.0048568, -0.0145598", \
            "0.0164223, 0.0152541, 0.0122893, 0.0047247, -0.0147213" \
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
            "0.0099384, 0.0113194, 0.0146759, 0.0227829, 0.0428267", \
            "0.0096595, 0.0110322, 0.0143773, 0.0225056, 0.0425708", \
            "0.0092600, 0.0106061, 0.0139254, 0.0220426, 0.0421803", \
            "0.0089432, 0.0102537, 0.0135260, 0.0216337, 0.0418236", \
            "0.0090988, 0.0103696, 0.0135848, 0.0216560, 0.0418507" \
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
            "0.0917035, 0.0976513, 0.1108690, 0.1396390, 0.2051490", \
            "0.0950446, 0.1009770, 0.1141680, 0.1428780, 0.2083820", \
            "0.1053540, 0.1112670, 0.1243930, 0.1529790, 0.2184470", \
            "0.1332600, 0.1390920, 0.1520510, 0.1804060, 0.2458750", \
            "0.1880030, 0.1943190, 0.2080220, 0.2372830, 0.3031060" \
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
            "0.0491966, 0.0529657, 0.0609297, 0.0772693, 0.1127720", \
            "0.0533825, 0.0571443, 0.0651099, 0.0814876, 0.1169910", \
            "0.0638786, 0.0675873, 0.0755054, 0.0919155, 0.1275030", \
            "0.0816539, 0.0856017, 0.0940336, 0.1114540, 0.1477660", \
            "0.1024740, 0.1068940, 0.1158860, 0.1337880, 0.1713690" \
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
            "0.0211587, 0.0262686, 0.0385780, 0.0695576, 0.1507490", \
            "0.0211899, 0.0263136, 0.0386500, 0.0696360, 0.1507780", \
            "0.0211964, 0.0263164, 0.0386717, 0.0696793, 0.1508160", \
            "0.0213459, 0.0264815, 0.0388564, 0.0698184, 0.1508340", \
            "0.0249657, 0.0301020, 0.0422676, 0.0723821, 0.1517240" \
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
            "0.0149183, 0.0182752, 0.0262567, 0.0452620, 0.0929780", \
            "0.0149012, 0.0182750, 0.0262799, 0.0453444, 0.0930054", \
            "0.0149158, 0.0183289, 0.0263441, 0.0453818, 0.0930693", \
            "0.0166051, 0.0200629, 0.0283695, 0.0472966, 0.0940275", \
            "0.0203911, 0.0234423, 0.0308351, 0.0493370, 0.0970240" \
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
      value : 0.0552175000;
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
      value : 0.0552174000;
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
      capacitance : 0.0054102056;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0054113090;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0054091021;
    }
    pin ("T0") {
      capacitance : 0.0046215569;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0046238750;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0046192389;
    }
    pin ("T1") {
      capacitance : 0.0025822153;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0025829806;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0025814500;
    }
    pin ("T2") {
      capacitance : 0.0014579042;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0014579694;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0014578389;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.1517230000;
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
            "0.0187428, 0.0176618, 0.0148913, 0.0076037, -0.0117959", \
            "0.0183881, 0.0173020, 0.0145194, 0.0072211, -0.0121663", \
            "0.0178189, 0.0167291, 0.0139292, 0.0065913, -0.0127901", \
            "0.0171256, 0.0160084, 0.0131422, 0.0057060, -0.0136764", \
            "0.0168371, 0.0156724, 0.0127155, 0.0051608, -0.0142659" \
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
            "0.0099111, 0.0112244, 0.0145197, 0.0226605, 0.0427883", \
            "0.0096377, 0.0109515, 0.0142545, 0.0224083, 0.0425450", \
            "0.0092797, 0.0105926, 0.0138791, 0.0220287, 0.0421852", \
            "0.0089737, 0.0102607, 0.0134988, 0.0216141, 0.0417979", \
            "0.0091132, 0.0103599, 0.0135387, 0.0215901, 0.0417425" \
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
            "0.0185350, 0.0174541, 0.0146821, 0.0073864, -0.0120167", \
            "0.0180716, 0.0169852, 0.0142010, 0.0068949, -0.0124997", \
            "0.0174296, 0.0163396, 0.0135347, 0.0061841, -0.0132101", \
            "0.0167602, 0.0156418, 0.0127703, 0.0053233, -0.0140729", \
            "0.0166210, 0.0154548, 0.0124942, 0.0049344, -0.0145015" \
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
            "0.0099231, 0.0112697, 0.0146029, 0.0227410, 0.0428327", \
            "0.0096525, 0.0109969, 0.0143301, 0.0224853, 0.0425936", \
            "0.0092896, 0.0106209, 0.0139269, 0.0220784, 0.0422252", \
            "0.0089784, 0.0102727, 0.0135266, 0.0216503, 0.0418394", \
            "0.0091281, 0.0103846, 0.0135774, 0.0216394, 0.0418095" \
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
            "0.0185531, 0.0174723, 0.0147014, 0.0074073, -0.0119967", \
            "0.0180261, 0.0169405, 0.0141558, 0.0068473, -0.0125489", \
            "0.0172956, 0.0162049, 0.0133994, 0.0060434, -0.0133553", \
            "0.0165992, 0.0154787, 0.0126039, 0.0051518, -0.0142495", \
            "0.0165239, 0.0153568, 0.0123960, 0.0048340, -0.0146052" \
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
            "0.0099340, 0.0112897, 0.0146305, 0.0227649, 0.0428458", \
            "0.0096615, 0.0110127, 0.0143482, 0.0225040, 0.0426067", \
            "0.0092925, 0.0106274, 0.0139364, 0.0220835, 0.0422341", \
            "0.0089804, 0.0102798, 0.0135358, 0.0216627, 0.0418522", \
            "0.0091319, 0.0103916, 0.0135921, 0.0216515, 0.0418343" \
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
            "0.0184130, 0.0173326, 0.0145603, 0.0072624, -0.0121448", \
            "0.0178447, 0.0167595, 0.0139730, 0.0066611, -0.0127403", \
            "0.0171190, 0.0160267, 0.0132189, 0.0058576, -0.0135490", \
            "0.0164702, 0.0153484, 0.0124729, 0.0050177, -0.0143896", \
            "0.0164639, 0.0152963, 0.0123329, 0.0047701, -0.0146722" \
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
            "0.0099565, 0.0113235, 0.0146731, 0.0227970, 0.0428610", \
            "0.0096838, 0.0110451, 0.0143866, 0.0225341, 0.0426195", \
            "0.0093018, 0.0106437, 0.0139566, 0.0220907, 0.0422388", \
            "0.0089883, 0.0102926, 0.0135525, 0.0216688, 0.0418645", \
            "0.0091427, 0.0104081, 0.0136115, 0.0216779, 0.0418664" \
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
            "0.0185122, 0.0174307, 0.0146595, 0.0073639, -0.0120404", \
            "0.0178977, 0.0168110, 0.0140251, 0.0067147, -0.0126855", \
            "0.0170948, 0.0160033, 0.0131956, 0.0058331, -0.0135712", \
            "0.0164219, 0.0153011, 0.0124233, 0.0049681, -0.0144404", \
            "0.0164358, 0.0152680, 0.0123044, 0.0047412, -0.0147021" \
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
            "0.0099579, 0.0113259, 0.0146753, 0.0228001, 0.0428654", \
            "0.0096808, 0.0110419, 0.0143836, 0.0225336, 0.0426217", \
            "0.0093004, 0.0106408, 0.0139548, 0.0220834, 0.0422355", \
            "0.0089863, 0.0102928, 0.0135531, 0.0216696, 0.0418651", \
            "0.0091405, 0.0104071, 0.0136130, 0.0216786, 0.0418713" \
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
            "0.0183862, 0.0173058, 0.0145335, 0.0072350, -0.0121726", \
            "0.0177578, 0.0166713, 0.0138860, 0.0065713, -0.0128337", \
            "0.0169810, 0.0158898, 0.0130796, 0.0057138, -0.0136957", \
            "0.0163516, 0.0152296, 0.0123521, 0.0048933, -0.0145187", \
            "0.0164055, 0.0152374, 0.0122732, 0.0047094, -0.0147354" \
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
            "0.0099736, 0.0113474, 0.0147022, 0.0228182, 0.0428719", \
            "0.0096987, 0.0110653, 0.0144095, 0.0225469, 0.0426257", \
            "0.0093081, 0.0106530, 0.0139685, 0.0220936, 0.0422379", \
            "0.0089936, 0.0103004, 0.0135664, 0.0216779, 0.0418737", \
            "0.0091486, 0.0104175, 0.0136283, 0.0216941, 0.0418897" \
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
            "0.0183999, 0.0173192, 0.0145468, 0.0072486, -0.0121585", \
            "0.0177331, 0.0166476, 0.0138616, 0.0065469, -0.0128581", \
            "0.0169264, 0.0158353, 0.0130255, 0.0056576, -0.0137542", \
            "0.0163053, 0.0151828, 0.0123038, 0.0048455, -0.0145679", \
            "0.0163833, 0.0152155, 0.0122509, 0.0046863, -0.0147592" \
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
            "0.0099819, 0.0113586, 0.0147141, 0.0228277, 0.0428772", \
            "0.0097046, 0.0110731, 0.0144176, 0.0225523, 0.0426271", \
            "0.0093114, 0.0106552, 0.0139724, 0.0220938, 0.0422370", \
            "0.0089963, 0.0103042, 0.0135713, 0.0216787, 0.0418752", \
            "0.0091518, 0.0104220, 0.0136333, 0.0217017, 0.0418967" \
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
            "0.0183077, 0.0172272, 0.0144545, 0.0071539, -0.0122558", \
            "0.0176401, 0.0165537, 0.0137678, 0.0064493, -0.0129577", \
            "0.0168577, 0.0157647, 0.0129546, 0.0055841, -0.0138304", \
            "0.0162659, 0.0151435, 0.0122649, 0.0048035, -0.0146133", \
            "0.0163663, 0.0151987, 0.0122343, 0.0046691, -0.0147772" \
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
            "0.0099931, 0.0113739, 0.0147305, 0.0228373, 0.0428807", \
            "0.0097158, 0.0110875, 0.0144323, 0.0225616, 0.0426283", \
            "0.0093175, 0.0106626, 0.0139799, 0.0220982, 0.0422394", \
            "0.0090009, 0.0103103, 0.0135802, 0.0216865, 0.0418798", \
            "0.0091570, 0.0104288, 0.0136435, 0.0217118, 0.0419071" \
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
            "0.0931677, 0.0991163, 0.1123390, 0.1411350, 0.2066760", \
            "0.0975819, 0.1035140, 0.1167140, 0.1454780, 0.2110360", \
            "0.1086480, 0.1145700, 0.1277240, 0.1563870, 0.2219620", \
            "0.1363000, 0.1421450, 0.1551300, 0.1835540, 0.2491210", \
            "0.1905800, 0.1968820, 0.2105450, 0.2397810, 0.3056010" \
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
            "0.0793511, 0.0852729, 0.0975596, 0.1211160, 0.1658180", \
            "0.0817109, 0.0876321, 0.0999176, 0.1234640, 0.1681540", \
            "0.0892728, 0.0951414, 0.1073430, 0.1308080, 0.1754720", \
            "0.1090000, 0.1147790, 0.1268090, 0.1501940, 0.1949170", \
            "0.1359760, 0.1414950, 0.1530050, 0.1762060, 0.2230010" \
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
            "0.0211414, 0.0262542, 0.0385711, 0.0695559, 0.1507440", \
            "0.0211805, 0.0263034, 0.0386458, 0.0696360, 0.1507710", \
            "0.0211901, 0.0263203, 0.0386636, 0.0696755, 0.1508080", \
            "0.0212877, 0.0264183, 0.0388039, 0.0697932, 0.1508310", \
            "0.0247371, 0.0299068, 0.0420912, 0.0722135, 0.1516260" \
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
            "0.0244141, 0.0290192, 0.0391020, 0.0606791, 0.1087750", \
            "0.0243272, 0.0289887, 0.0391333, 0.0607496, 0.1088170", \
            "0.0240230, 0.0286997, 0.0389304, 0.0606653, 0.1088040", \
            "0.0242806, 0.0289445, 0.0390601, 0.0607423, 0.1088360", \
            "0.0255392, 0.0295434, 0.0391867, 0.0620402, 0.1137930" \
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
            "0.0924585, 0.0984074, 0.1116300, 0.1404150, 0.2059420", \
            "0.0965113, 0.1024410, 0.1156350, 0.1443770, 0.2099090", \
            "0.1073200, 0.1132300, 0.1263740, 0.1550110, 0.2205440", \
            "0.1350150, 0.1408560, 0.1538290, 0.1822240, 0.2477460", \
            "0.1893960, 0.1957070, 0.2093880, 0.2386360, 0.3044570" \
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
            "0.0637859, 0.0688243, 0.0793615, 0.1000310, 0.1409840", \
            "0.0671234, 0.0721496, 0.0826728, 0.1033270, 0.1442610", \
            "0.0763397, 0.0812676, 0.0916458, 0.1122200, 0.1531570", \
            "0.0958488, 0.1008140, 0.1114320, 0.1322540, 0.1734680", \
            "0.1208710, 0.1258780, 0.1362170, 0.1569590, 0.1995370" \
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
            "0.0211518, 0.0262607, 0.0385762, 0.0695585, 0.1507480", \
            "0.0211877, 0.0263184, 0.0386190, 0.0696471, 0.1507800", \
            "0.0211897, 0.0263118, 0.0386530, 0.0696693, 0.1508110", \
            "0.0213058, 0.0264538, 0.0388203, 0.0698087, 0.1508230", \
            "0.0248378, 0.0299939, 0.0421785, 0.0723278, 0.1516730" \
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
            "0.0201515, 0.0243068, 0.0336367, 0.0543424, 0.1020750", \
            "0.0200552, 0.0242220, 0.0336130, 0.0543921, 0.1020820", \
            "0.0197271, 0.0239194, 0.0333907, 0.0542904, 0.1020550", \
            "0.0205679, 0.0248634, 0.0343842, 0.0549786, 0.1024150", \
            "0.0232059, 0.0267235, 0.0352725, 0.0561275, 0.1063510" \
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
            "0.0925289, 0.0984737, 0.1116970, 0.1404840, 0.2060140", \
            "0.0963538, 0.1022840, 0.1154790, 0.1442280, 0.2097660", \
            "0.1068540, 0.1127710, 0.1259070, 0.1545360, 0.2200570", \
            "0.1344380, 0.1402780, 0.1532470, 0.1816280, 0.2471370", \
            "0.1888740, 0.1951820, 0.2088690, 0.2381220, 0.3039460" \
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
            "0.0605892, 0.0651894, 0.0748027, 0.0938090, 0.1324070", \
            "0.0640406, 0.0686357, 0.0782487, 0.0972689, 0.1358630", \
            "0.0734671, 0.0779930, 0.0875139, 0.1065140, 0.1451580", \
            "0.0923275, 0.0969831, 0.1069470, 0.1265400, 0.1656380", \
            "0.1158360, 0.1206610, 0.1305770, 0.1503690, 0.1910330" \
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
            "0.0211600, 0.0262676, 0.0385811, 0.0695623, 0.1507480", \
            "0.0211885, 0.0263032, 0.0386354, 0.0696512, 0.1507790", \
            "0.0211911, 0.0263128, 0.0386691, 0.0696906, 0.1508130", \
            "0.0213142, 0.0264615, 0.0388364, 0.0698226, 0.1508410", \
            "0.0248985, 0.0300349, 0.0422144, 0.0723311, 0.1516950" \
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
            "0.0183868, 0.0222027, 0.0309349, 0.0507480, 0.0979905", \
            "0.0183374, 0.0221705, 0.0309530, 0.0508420, 0.0980262", \
            "0.0181755, 0.0220511, 0.0309010, 0.0508258, 0.0980571", \
            "0.0192720, 0.0234283, 0.0324477, 0.0521291, 0.0987021", \
            "0.0223541, 0.0257008, 0.0338445, 0.0537794, 0.1027090" \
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
            "0.0920536, 0.0980001, 0.1112200, 0.1399960, 0.2055150", \
            "0.0957339, 0.1016750, 0.1148630, 0.1435900, 0.2091070", \
            "0.1062440, 0.1121590, 0.1252950, 0.1539050, 0.2194060", \
            "0.1339820, 0.1398200, 0.1527830, 0.1811590, 0.2466520", \
            "0.1885330, 0.1948450, 0.2085390, 0.2377970, 0.3036200" \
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
            "0.0550557, 0.0593553, 0.0683909, 0.0865213, 0.1241560", \
            "0.0588987, 0.0631847, 0.0722141, 0.0903594, 0.1279880", \
            "0.0689116, 0.0731157, 0.0820437, 0.1001720, 0.1378490", \
            "0.0875421, 0.0918852, 0.1011990, 0.1200630, 0.1582920", \
            "0.1101910, 0.1148500, 0.1243900, 0.1434240, 0.1829480" \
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
            "0.0211598, 0.0262657, 0.0385811, 0.0695626, 0.1507490", \
            "0.0211880, 0.0263213, 0.0386543, 0.0696462, 0.1507690", \
            "0.0211957, 0.0263139, 0.0386676, 0.0696704, 0.1508140", \
            "0.0213284, 0.0264712, 0.0388494, 0.0697997, 0.1508400", \
            "0.0249217, 0.0300574, 0.0422415, 0.0723558, 0.1517030" \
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
            "0.0170066, 0.0207039, 0.0292661, 0.0489450, 0.0963823", \
            "0.0169492, 0.0206590, 0.0292691, 0.0490081, 0.0964260", \
            "0.0168010, 0.0205417, 0.0291997, 0.0489710, 0.0964091", \
            "0.0180708, 0.0219107, 0.0308290, 0.0504651, 0.0971749", \
            "0.0215568, 0.0247709, 0.0326175, 0.0520344, 0.1005530" \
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
            "0.0923903, 0.0983396, 0.1115600, 0.1403440, 0.2058700", \
            "0.0959231, 0.1018470, 0.1150410, 0.1437720, 0.2092920", \
            "0.1061660, 0.1120820, 0.1252180, 0.1538320, 0.2193230", \
            "0.1338170, 0.1396520, 0.1526110, 0.1809880, 0.2464690", \
            "0.1883770, 0.1946960, 0.2084010, 0.2376500, 0.3034740" \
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
            "0.0556731, 0.0598183, 0.0685022, 0.0859268, 0.1225310", \
            "0.0593959, 0.0635375, 0.0722264, 0.0896873, 0.1262860", \
            "0.0692731, 0.0733643, 0.0819965, 0.0994669, 0.1361530", \
            "0.0875254, 0.0918201, 0.1009820, 0.1193970, 0.1566910", \
            "0.1095290, 0.1141470, 0.1235970, 0.1423850, 0.1812530" \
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
            "0.0211504, 0.0262673, 0.0385688, 0.0695592, 0.1507480", \
            "0.0211921, 0.0263097, 0.0386482, 0.0696321, 0.1507780", \
            "0.0211928, 0.0263117, 0.0386730, 0.0696845, 0.1508120", \
            "0.0213360, 0.0264654, 0.0388421, 0.0698122, 0.1508240", \
            "0.0249172, 0.0300709, 0.0422567, 0.0723570, 0.1517090" \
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
            "0.0165130, 0.0200694, 0.0282735, 0.0474347, 0.0947139", \
            "0.0164944, 0.0200636, 0.0283128, 0.0475167, 0.0947401", \
            "0.0164885, 0.0200686, 0.0283625, 0.0475740, 0.0947579", \
            "0.0179350, 0.0216803, 0.0303381, 0.0493863, 0.0956345", \
            "0.0213831, 0.0245651, 0.0323030, 0.0513638, 0.0993272" \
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
            "0.0919638, 0.0979134, 0.1111320, 0.1399060, 0.2054220", \
            "0.0954485, 0.1013730, 0.1145640, 0.1432850, 0.2087970", \
            "0.1057770, 0.1116970, 0.1248200, 0.1534190, 0.2189020", \
            "0.1335610, 0.1393980, 0.1523570, 0.1807240, 0.2461990", \
            "0.1882080, 0.1945280, 0.2082260, 0.2374860, 0.3033080" \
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
            "0.0521934, 0.0561832, 0.0645806, 0.0816022, 0.1178370", \
            "0.0561791, 0.0601607, 0.0685606, 0.0856157, 0.1218490", \
            "0.0664067, 0.0703261, 0.0786617, 0.0957363, 0.1320500", \
            "0.0845187, 0.0886368, 0.0974564, 0.1154710, 0.1524510", \
            "0.1060650, 0.1105940, 0.1198270, 0.1382070, 0.1765370" \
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
            "0.0211566, 0.0262627, 0.0385819, 0.0695632, 0.1507460", \
            "0.0211928, 0.0263131, 0.0386517, 0.0696477, 0.1507820", \
            "0.0211906, 0.0263318, 0.0386604, 0.0696740, 0.1508130", \
            "0.0213313, 0.0264706, 0.0388532, 0.0698098, 0.1508160", \
            "0.0249289, 0.0300743, 0.0422576, 0.0723674, 0.1517080" \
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
            "0.0158020, 0.0192978, 0.0274632, 0.0466429, 0.0941190", \
            "0.0157728, 0.0192833, 0.0274937, 0.0467021, 0.0941568", \
            "0.0157480, 0.0192778, 0.0275136, 0.0467176, 0.0941856", \
            "0.0172658, 0.0208759, 0.0294380, 0.0485638, 0.0950748", \
            "0.0209040, 0.0240220, 0.0316124, 0.0504370, 0.0983385" \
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
            "0.0920114, 0.0979606, 0.1111790, 0.1399530, 0.2054720", \
            "0.0953648, 0.1013010, 0.1144870, 0.1432060, 0.2087120", \
            "0.1055880, 0.1115090, 0.1246290, 0.1532190, 0.2186950", \
            "0.1334020, 0.1392330, 0.1521880, 0.1805560, 0.2460290", \
            "0.1880950, 0.1944100, 0.2081120, 0.2373710, 0.3031920" \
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
            "0.0512023, 0.0550601, 0.0631855, 0.0797353, 0.1154030", \
            "0.0552386, 0.0590902, 0.0672169, 0.0838044, 0.1194810", \
            "0.0655471, 0.0693521, 0.0774362, 0.0940590, 0.1298180", \
            "0.0834342, 0.0874723, 0.0961021, 0.1137600, 0.1502180", \
            "0.1045370, 0.1090110, 0.1181270, 0.1362580, 0.1741190" \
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
            "0.0211561, 0.0262654, 0.0385820, 0.0695615, 0.1507460", \
            "0.0211951, 0.0263226, 0.0386562, 0.0696467, 0.1507810", \
            "0.0211914, 0.0263289, 0.0386831, 0.0696859, 0.1508150", \
            "0.0213424, 0.0264873, 0.0388497, 0.0698123, 0.1508480", \
            "0.0249583, 0.0300837, 0.0422645, 0.0723785, 0.1517060" \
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
            "0.0153182, 0.0187022, 0.0267069, 0.0456685, 0.0932416", \
            "0.0153087, 0.0187100, 0.0267286, 0.0457587, 0.0932859", \
            "0.0153263, 0.0187771, 0.0268086, 0.0457887, 0.0933353", \
            "0.0169717, 0.0204976, 0.0289015, 0.0477809, 0.0942730", \
            "0.0206828, 0.0237136, 0.0312274, 0.0498424, 0.0975253" \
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
            "0.0916998, 0.0976481, 0.1108650, 0.1396350, 0.2051450", \
            "0.0950419, 0.1009740, 0.1141650, 0.1428760, 0.2083790", \
            "0.1053530, 0.1112730, 0.1243860, 0.1529780, 0.2184470", \
            "0.1332580, 0.1390910, 0.1520500, 0.1804070, 0.2458720", \
            "0.1880020, 0.1943180, 0.2080210, 0.2372820, 0.3031050" \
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
            "0.0491889, 0.0529583, 0.0609229, 0.0772645, 0.1127680", \
            "0.0533762, 0.0571350, 0.0651053, 0.0814832, 0.1169890", \
            "0.0638727, 0.0675793, 0.0754994, 0.0919112, 0.1275020", \
            "0.0816486, 0.0855960, 0.0940278, 0.1114490, 0.1477640", \
            "0.1024690, 0.1068890, 0.1158810, 0.1337830, 0.1713650" \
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
            "0.0211627, 0.0262668, 0.0385808, 0.0695582, 0.1507490", \
            "0.0211877, 0.0263121, 0.0386503, 0.0696561, 0.1507750", \
            "0.0211967, 0.0263290, 0.0386762, 0.0696771, 0.1508160", \
            "0.0213357, 0.0264756, 0.0388572, 0.0698133, 0.1508190", \
            "0.0249658, 0.0301019, 0.0422675, 0.0723820, 0.1517230" \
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
            "0.0149186, 0.0182761, 0.0262600, 0.0452661, 0.0929792", \
            "0.0148999, 0.0182725, 0.0262913, 0.0453478, 0.0930094", \
            "0.0149293, 0.0183194, 0.0263422, 0.0453855, 0.0930731", \
            "0.0166086, 0.0200623, 0.0283690, 0.0472974, 0.0940310", \
            "0.0203916, 0.0234419, 0.0308349, 0.0493375, 0.0970258" \
          );
        }
      }
    }
  }
}
