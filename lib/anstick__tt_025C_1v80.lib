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
    area : 32.5312000000;
    cell_leakage_power : 0.6413960000;
    leakage_power () {
      value : 0.9172950000;
      when : "!A";
    }
    leakage_power () {
      value : 0.3654970000;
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
      capacitance : 0.0105150833;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0105188333;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0105113333;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.0853691000;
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
            "0.0378268, 0.0367514, 0.0340173, 0.0269786, 0.0083166", \
            "0.0364593, 0.0353821, 0.0326342, 0.0255548, 0.0068603", \
            "0.0348940, 0.0338090, 0.0310465, 0.0239040, 0.0051049", \
            "0.0338358, 0.0327202, 0.0298750, 0.0225679, 0.0035939", \
            "0.0344369, 0.0332645, 0.0303050, 0.0228016, 0.0036136" \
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
            "0.0187936, 0.0202028, 0.0236940, 0.0321238, 0.0524882", \
            "0.0182345, 0.0196378, 0.0231133, 0.0315305, 0.0519272", \
            "0.0174554, 0.0188255, 0.0222389, 0.0306003, 0.0510074", \
            "0.0168515, 0.0181707, 0.0214866, 0.0297374, 0.0501517", \
            "0.0172548, 0.0185140, 0.0217172, 0.0298367, 0.0501808" \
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
            "0.0895766, 0.0928766, 0.1003910, 0.1167480, 0.1521620", \
            "0.0927387, 0.0960303, 0.1035290, 0.1198510, 0.1552140", \
            "0.1026900, 0.1059700, 0.1134460, 0.1296750, 0.1649070", \
            "0.1299440, 0.1331840, 0.1405580, 0.1565860, 0.1915930", \
            "0.1823260, 0.1859320, 0.1939720, 0.2109450, 0.2469420" \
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
            "0.0477860, 0.0499527, 0.0547175, 0.0644785, 0.0843466", \
            "0.0519982, 0.0541582, 0.0589130, 0.0686836, 0.0885828", \
            "0.0625543, 0.0646758, 0.0693638, 0.0790933, 0.0990518", \
            "0.0805582, 0.0828175, 0.0878047, 0.0981659, 0.1191600", \
            "0.1015340, 0.1041750, 0.1097390, 0.1207080, 0.1423680" \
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
            "0.0185452, 0.0212832, 0.0277544, 0.0432549, 0.0826260", \
            "0.0185528, 0.0213020, 0.0278011, 0.0433262, 0.0827008", \
            "0.0185626, 0.0212994, 0.0278116, 0.0433643, 0.0827733", \
            "0.0187142, 0.0214642, 0.0279928, 0.0435498, 0.0828955", \
            "0.0225862, 0.0254080, 0.0319249, 0.0472184, 0.0853691" \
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
            "0.0132647, 0.0150351, 0.0192847, 0.0291967, 0.0530493", \
            "0.0132491, 0.0150179, 0.0192751, 0.0292282, 0.0531399", \
            "0.0132645, 0.0150676, 0.0193428, 0.0293027, 0.0531607", \
            "0.0150183, 0.0168253, 0.0211737, 0.0314363, 0.0549269", \
            "0.0192641, 0.0208789, 0.0246371, 0.0339193, 0.0572601" \
          );
        }
      }
    }
  }
  cell ("ans_trimdelay_1") {
    area : 32.5312000000;
    cell_leakage_power : 0.6413960000;
    leakage_power () {
      value : 0.9172950000;
      when : "!A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.9172950000;
      when : "!A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.9172950000;
      when : "!A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.9172950000;
      when : "!A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.9172950000;
      when : "!A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.9172950000;
      when : "!A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.9172950000;
      when : "!A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.9172950000;
      when : "!A&T2&T1&T0";
    }
    leakage_power () {
      value : 0.3654970000;
      when : "A&!T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.3654970000;
      when : "A&T2&!T1&!T0";
    }
    leakage_power () {
      value : 0.3654970000;
      when : "A&!T2&T1&!T0";
    }
    leakage_power () {
      value : 0.3654970000;
      when : "A&T2&T1&!T0";
    }
    leakage_power () {
      value : 0.3654970000;
      when : "A&!T2&!T1&T0";
    }
    leakage_power () {
      value : 0.3654970000;
      when : "A&T2&!T1&T0";
    }
    leakage_power () {
      value : 0.3654970000;
      when : "A&!T2&T1&T0";
    }
    leakage_power () {
      value : 0.3654970000;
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
      capacitance : 0.0105154132;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0105179444;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0105128819;
    }
    pin ("T0") {
      capacitance : 0.0091576111;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0091610000;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0091542222;
    }
    pin ("T1") {
      capacitance : 0.0050442361;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0050455833;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0050428889;
    }
    pin ("T2") {
      capacitance : 0.0027925347;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0027925972;
      max_transition : 0.2823108000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0027924722;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.0203697000;
      max_transition : 0.0852750000;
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
            "0.0387347, 0.0376569, 0.0349245, 0.0278954, 0.0092682", \
            "0.0380128, 0.0369326, 0.0341857, 0.0271247, 0.0084836", \
            "0.0368506, 0.0357683, 0.0330120, 0.0259016, 0.0071816", \
            "0.0355360, 0.0344273, 0.0315965, 0.0243204, 0.0054056", \
            "0.0352882, 0.0341150, 0.0311624, 0.0236716, 0.0045099" \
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
            "0.0187447, 0.0200479, 0.0233542, 0.0316446, 0.0521094", \
            "0.0181836, 0.0194859, 0.0227942, 0.0310969, 0.0515926", \
            "0.0174404, 0.0187446, 0.0220515, 0.0303285, 0.0508020", \
            "0.0168441, 0.0181152, 0.0213517, 0.0295221, 0.0499455", \
            "0.0171810, 0.0184047, 0.0215449, 0.0295635, 0.0498431" \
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
            "0.0382610, 0.0371861, 0.0344525, 0.0274170, 0.0087747", \
            "0.0373170, 0.0362369, 0.0334895, 0.0264215, 0.0077604", \
            "0.0360284, 0.0349468, 0.0321890, 0.0250638, 0.0063149", \
            "0.0347908, 0.0336804, 0.0308420, 0.0235546, 0.0046163", \
            "0.0348759, 0.0337052, 0.0307473, 0.0232512, 0.0040770" \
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
            "0.0186827, 0.0200327, 0.0234268, 0.0318082, 0.0522531", \
            "0.0181284, 0.0194788, 0.0228723, 0.0312620, 0.0517391", \
            "0.0173941, 0.0187355, 0.0221006, 0.0304285, 0.0509102", \
            "0.0168069, 0.0180961, 0.0213657, 0.0295774, 0.0500222", \
            "0.0171744, 0.0184161, 0.0215835, 0.0296433, 0.0499641" \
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
            "0.0382981, 0.0372230, 0.0344894, 0.0274553, 0.0088137", \
            "0.0372141, 0.0361345, 0.0333870, 0.0263164, 0.0076525", \
            "0.0357428, 0.0346606, 0.0319002, 0.0247728, 0.0060124", \
            "0.0344582, 0.0333474, 0.0305094, 0.0232154, 0.0042653", \
            "0.0346893, 0.0335166, 0.0305599, 0.0230598, 0.0038814" \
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
            "0.0186817, 0.0200462, 0.0234651, 0.0318668, 0.0523027", \
            "0.0181245, 0.0194876, 0.0229035, 0.0313027, 0.0517771", \
            "0.0173861, 0.0187356, 0.0221145, 0.0304568, 0.0509297", \
            "0.0167964, 0.0180946, 0.0213749, 0.0295953, 0.0500422", \
            "0.0171710, 0.0184162, 0.0215942, 0.0296726, 0.0500000" \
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
            "0.0379876, 0.0369133, 0.0341786, 0.0271420, 0.0084912", \
            "0.0368283, 0.0357505, 0.0330022, 0.0259287, 0.0072524", \
            "0.0353752, 0.0342961, 0.0315327, 0.0244011, 0.0056253", \
            "0.0342016, 0.0330893, 0.0302476, 0.0229488, 0.0039899", \
            "0.0345740, 0.0334028, 0.0304435, 0.0229427, 0.0037613" \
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
            "0.0186933, 0.0200797, 0.0235300, 0.0319513, 0.0523571", \
            "0.0181402, 0.0195231, 0.0229659, 0.0313806, 0.0518279", \
            "0.0173891, 0.0187487, 0.0221439, 0.0304944, 0.0509495", \
            "0.0167979, 0.0181049, 0.0213989, 0.0296276, 0.0500700", \
            "0.0171839, 0.0184367, 0.0216252, 0.0297204, 0.0500615" \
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
            "0.0382047, 0.0371289, 0.0343946, 0.0273578, 0.0087128", \
            "0.0369326, 0.0358543, 0.0331063, 0.0260336, 0.0073610", \
            "0.0353275, 0.0342448, 0.0314828, 0.0243485, 0.0055727", \
            "0.0341050, 0.0329904, 0.0301489, 0.0228474, 0.0038860", \
            "0.0345218, 0.0333505, 0.0303910, 0.0228890, 0.0037054" \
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
            "0.0186966, 0.0200807, 0.0235352, 0.0319594, 0.0523692", \
            "0.0181354, 0.0195177, 0.0229626, 0.0313767, 0.0518355", \
            "0.0173859, 0.0187450, 0.0221397, 0.0304926, 0.0509347", \
            "0.0167933, 0.0180982, 0.0213956, 0.0296264, 0.0500601", \
            "0.0171778, 0.0184291, 0.0216215, 0.0297196, 0.0500612" \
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
            "0.0379291, 0.0368534, 0.0341182, 0.0270822, 0.0084283", \
            "0.0366437, 0.0355640, 0.0328148, 0.0257403, 0.0070577", \
            "0.0350942, 0.0340121, 0.0312497, 0.0241123, 0.0053258", \
            "0.0339628, 0.0328491, 0.0300065, 0.0227018, 0.0037364", \
            "0.0344645, 0.0332906, 0.0303331, 0.0228297, 0.0036457" \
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
            "0.0187086, 0.0201069, 0.0235779, 0.0320098, 0.0523972", \
            "0.0181532, 0.0195467, 0.0230069, 0.0314229, 0.0518563", \
            "0.0173920, 0.0187565, 0.0221596, 0.0305155, 0.0509430", \
            "0.0167981, 0.0181079, 0.0214149, 0.0296486, 0.0500749", \
            "0.0171926, 0.0184458, 0.0216445, 0.0297508, 0.0500860" \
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
            "0.0379560, 0.0368792, 0.0341460, 0.0271087, 0.0084549", \
            "0.0365905, 0.0355116, 0.0327637, 0.0256877, 0.0070035", \
            "0.0349834, 0.0339009, 0.0311376, 0.0239980, 0.0052067", \
            "0.0338708, 0.0327558, 0.0299122, 0.0226068, 0.0036383", \
            "0.0344215, 0.0332507, 0.0302905, 0.0227872, 0.0036029" \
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
            "0.0187172, 0.0201188, 0.0236004, 0.0320351, 0.0524152", \
            "0.0181597, 0.0195575, 0.0230209, 0.0314416, 0.0518577", \
            "0.0173927, 0.0187596, 0.0221651, 0.0305233, 0.0509416", \
            "0.0167972, 0.0181076, 0.0214209, 0.0296598, 0.0500784", \
            "0.0171932, 0.0184484, 0.0216535, 0.0297617, 0.0501015" \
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
            "0.0377590, 0.0366839, 0.0339497, 0.0269110, 0.0082518", \
            "0.0363986, 0.0353208, 0.0325724, 0.0254943, 0.0068032", \
            "0.0348421, 0.0337603, 0.0309962, 0.0238549, 0.0050579", \
            "0.0337925, 0.0326778, 0.0298331, 0.0225266, 0.0035538", \
            "0.0343919, 0.0332194, 0.0302616, 0.0227575, 0.0035694" \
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
            "0.0187289, 0.0201386, 0.0236305, 0.0320633, 0.0524301", \
            "0.0181738, 0.0195775, 0.0230523, 0.0314680, 0.0518722", \
            "0.0173979, 0.0187683, 0.0221783, 0.0305389, 0.0509521", \
            "0.0168001, 0.0181161, 0.0214323, 0.0296749, 0.0500942", \
            "0.0172028, 0.0184618, 0.0216674, 0.0297862, 0.0501246" \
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
            "0.0910327, 0.0943397, 0.1018690, 0.1182530, 0.1537170", \
            "0.0952596, 0.0985522, 0.1060610, 0.1224160, 0.1578610", \
            "0.1058790, 0.1091700, 0.1166710, 0.1329500, 0.1683010", \
            "0.1327580, 0.1360130, 0.1434110, 0.1594870, 0.1945820", \
            "0.1844910, 0.1880880, 0.1961120, 0.2130710, 0.2490480" \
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
            "0.0787695, 0.0821591, 0.0895709, 0.1043760, 0.1320620", \
            "0.0810824, 0.0844769, 0.0918926, 0.1067070, 0.1343900", \
            "0.0885167, 0.0918983, 0.0992826, 0.1140380, 0.1416810", \
            "0.1083100, 0.1116440, 0.1189130, 0.1335180, 0.1611470", \
            "0.1357900, 0.1390530, 0.1460660, 0.1602540, 0.1883210" \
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
            "0.0184391, 0.0211804, 0.0276582, 0.0431587, 0.0825256", \
            "0.0184571, 0.0212050, 0.0276855, 0.0432252, 0.0825807", \
            "0.0184529, 0.0211957, 0.0277085, 0.0432446, 0.0826781", \
            "0.0185528, 0.0213084, 0.0278421, 0.0434250, 0.0827410", \
            "0.0223057, 0.0251125, 0.0316440, 0.0469293, 0.0851375" \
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
            "0.0221278, 0.0246644, 0.0303686, 0.0425801, 0.0686405", \
            "0.0221023, 0.0246382, 0.0303853, 0.0426536, 0.0687427", \
            "0.0219091, 0.0244627, 0.0302088, 0.0425590, 0.0687319", \
            "0.0222208, 0.0247748, 0.0305089, 0.0427260, 0.0688906", \
            "0.0241524, 0.0262407, 0.0313542, 0.0434516, 0.0715475" \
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
            "0.0902547, 0.0935639, 0.1010910, 0.1174700, 0.1529150", \
            "0.0941073, 0.0974053, 0.1049170, 0.1212670, 0.1566840", \
            "0.1045170, 0.1078120, 0.1152990, 0.1315710, 0.1668800", \
            "0.1315070, 0.1347590, 0.1421490, 0.1582110, 0.1932700", \
            "0.1834280, 0.1870340, 0.1950660, 0.2120410, 0.2480340" \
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
            "0.0624570, 0.0653529, 0.0717030, 0.0845144, 0.1091220", \
            "0.0657731, 0.0686659, 0.0750104, 0.0878190, 0.1124240", \
            "0.0749521, 0.0777989, 0.0840478, 0.0967299, 0.1212980", \
            "0.0947394, 0.0975763, 0.1039310, 0.1168280, 0.1416430", \
            "0.1201400, 0.1231320, 0.1294870, 0.1421820, 0.1672900" \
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
            "0.0184413, 0.0211805, 0.0276616, 0.0431588, 0.0825327", \
            "0.0184484, 0.0211997, 0.0276967, 0.0432339, 0.0825890", \
            "0.0184483, 0.0212050, 0.0277087, 0.0432551, 0.0826657", \
            "0.0185693, 0.0213338, 0.0278634, 0.0434461, 0.0827971", \
            "0.0223920, 0.0252056, 0.0317315, 0.0470093, 0.0851967" \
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
            "0.0181432, 0.0203850, 0.0255493, 0.0369701, 0.0622817", \
            "0.0180624, 0.0203089, 0.0254838, 0.0369995, 0.0623190", \
            "0.0177704, 0.0200343, 0.0252607, 0.0368480, 0.0622552", \
            "0.0185843, 0.0209600, 0.0263046, 0.0378575, 0.0628729", \
            "0.0219204, 0.0237457, 0.0282044, 0.0389399, 0.0648739" \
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
            "0.0903219, 0.0936283, 0.1011580, 0.1175360, 0.1529820", \
            "0.0939420, 0.0972383, 0.1047520, 0.1210970, 0.1565120", \
            "0.1040400, 0.1073310, 0.1148220, 0.1310850, 0.1663810", \
            "0.1309400, 0.1341940, 0.1415880, 0.1576380, 0.1926860", \
            "0.1829370, 0.1865500, 0.1945870, 0.2115710, 0.2475710" \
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
            "0.0591853, 0.0618343, 0.0676295, 0.0793243, 0.1020570", \
            "0.0626415, 0.0652899, 0.0710860, 0.0827911, 0.1055380", \
            "0.0720727, 0.0746870, 0.0804147, 0.0920378, 0.1148070", \
            "0.0911905, 0.0938519, 0.0997575, 0.1119270, 0.1352320", \
            "0.1149760, 0.1178660, 0.1239820, 0.1361350, 0.1600420" \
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
            "0.0184421, 0.0211860, 0.0276663, 0.0431686, 0.0825336", \
            "0.0184547, 0.0211977, 0.0277109, 0.0432382, 0.0825852", \
            "0.0184508, 0.0212041, 0.0277051, 0.0432537, 0.0826726", \
            "0.0185878, 0.0213380, 0.0278744, 0.0434408, 0.0827641", \
            "0.0224147, 0.0252512, 0.0317785, 0.0470489, 0.0852312" \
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
            "0.0164838, 0.0185368, 0.0233066, 0.0340329, 0.0584652", \
            "0.0164485, 0.0185023, 0.0232969, 0.0340975, 0.0585581", \
            "0.0163010, 0.0183890, 0.0232187, 0.0340598, 0.0585853", \
            "0.0173926, 0.0196337, 0.0247352, 0.0356696, 0.0597059", \
            "0.0210921, 0.0228626, 0.0270530, 0.0372592, 0.0621007" \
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
            "0.0898138, 0.0931218, 0.1006490, 0.1170230, 0.1524560", \
            "0.0933073, 0.0966126, 0.1041160, 0.1204580, 0.1558540", \
            "0.1034370, 0.1067270, 0.1142190, 0.1304700, 0.1657460", \
            "0.1305070, 0.1337600, 0.1411460, 0.1571940, 0.1922300", \
            "0.1826430, 0.1862680, 0.1942990, 0.2112900, 0.2472910" \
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
            "0.0535379, 0.0560156, 0.0614464, 0.0724900, 0.0943153", \
            "0.0573909, 0.0598619, 0.0652851, 0.0763307, 0.0981737", \
            "0.0674413, 0.0698617, 0.0751954, 0.0861470, 0.1080010", \
            "0.0863527, 0.0888371, 0.0943430, 0.1058270, 0.1283720", \
            "0.1092190, 0.1120170, 0.1179160, 0.1295900, 0.1526210" \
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
            "0.0184422, 0.0211825, 0.0276682, 0.0431628, 0.0825351", \
            "0.0184489, 0.0212125, 0.0276951, 0.0432335, 0.0826079", \
            "0.0184512, 0.0211984, 0.0277049, 0.0432768, 0.0826580", \
            "0.0185936, 0.0213676, 0.0278856, 0.0434613, 0.0827767", \
            "0.0224592, 0.0252677, 0.0318058, 0.0470937, 0.0852141" \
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
            "0.0151663, 0.0171400, 0.0217776, 0.0323304, 0.0567275", \
            "0.0151273, 0.0170934, 0.0217423, 0.0323452, 0.0567837", \
            "0.0149675, 0.0169719, 0.0216542, 0.0323206, 0.0567760", \
            "0.0162998, 0.0183079, 0.0232031, 0.0340193, 0.0581197", \
            "0.0203430, 0.0220174, 0.0260392, 0.0358903, 0.0602167" \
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
            "0.0901687, 0.0934782, 0.1010050, 0.1173790, 0.1528200", \
            "0.0934822, 0.0967872, 0.1042900, 0.1206340, 0.1560350", \
            "0.1033520, 0.1066420, 0.1141340, 0.1303850, 0.1656560", \
            "0.1303390, 0.1335920, 0.1409790, 0.1570230, 0.1920540", \
            "0.1825000, 0.1861180, 0.1941740, 0.2111510, 0.2471560" \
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
            "0.0542055, 0.0565986, 0.0618288, 0.0724269, 0.0934288", \
            "0.0579537, 0.0603440, 0.0655739, 0.0761897, 0.0972201", \
            "0.0678698, 0.0702304, 0.0754029, 0.0859598, 0.1070410", \
            "0.0863534, 0.0888148, 0.0942555, 0.1055220, 0.1274600", \
            "0.1085490, 0.1113250, 0.1171720, 0.1287250, 0.1514160" \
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
            "0.0184453, 0.0211837, 0.0276696, 0.0431695, 0.0825305", \
            "0.0184517, 0.0212117, 0.0276990, 0.0432287, 0.0826083", \
            "0.0184529, 0.0212024, 0.0277125, 0.0432723, 0.0826399", \
            "0.0185987, 0.0213656, 0.0278880, 0.0434706, 0.0828145", \
            "0.0224503, 0.0252845, 0.0318051, 0.0470757, 0.0852519" \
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
            "0.0147277, 0.0166210, 0.0210497, 0.0311987, 0.0550941", \
            "0.0147195, 0.0166060, 0.0210504, 0.0312661, 0.0551974", \
            "0.0146985, 0.0166057, 0.0210900, 0.0312977, 0.0552514", \
            "0.0161558, 0.0181511, 0.0229403, 0.0333956, 0.0568154", \
            "0.0201809, 0.0218244, 0.0258124, 0.0355212, 0.0593883" \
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
            "0.0897175, 0.0930257, 0.1005530, 0.1169260, 0.1523560", \
            "0.0930049, 0.0963002, 0.1038160, 0.1201500, 0.1555410", \
            "0.1029700, 0.1062600, 0.1137470, 0.1299970, 0.1652540", \
            "0.1301010, 0.1333510, 0.1407410, 0.1567800, 0.1918050", \
            "0.1823590, 0.1859720, 0.1940200, 0.2110100, 0.2470180" \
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
            "0.0506891, 0.0529915, 0.0580352, 0.0683142, 0.0889145", \
            "0.0546982, 0.0569936, 0.0620312, 0.0723236, 0.0929511", \
            "0.0649760, 0.0672319, 0.0721981, 0.0824246, 0.1031000", \
            "0.0833282, 0.0856884, 0.0909146, 0.1017550, 0.1233720", \
            "0.1050460, 0.1077620, 0.1134830, 0.1247690, 0.1470080" \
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
            "0.0184447, 0.0211855, 0.0276656, 0.0431694, 0.0825360", \
            "0.0184550, 0.0211997, 0.0277103, 0.0432333, 0.0826099", \
            "0.0184566, 0.0212020, 0.0277031, 0.0432622, 0.0826965", \
            "0.0186026, 0.0213700, 0.0278922, 0.0434711, 0.0828133", \
            "0.0224848, 0.0252718, 0.0318290, 0.0470959, 0.0852327" \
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
            "0.0140390, 0.0158831, 0.0202611, 0.0303866, 0.0543477", \
            "0.0140168, 0.0158797, 0.0202614, 0.0304397, 0.0544129", \
            "0.0139791, 0.0158619, 0.0202840, 0.0304651, 0.0544353", \
            "0.0155408, 0.0174396, 0.0219916, 0.0324758, 0.0561095", \
            "0.0197033, 0.0213557, 0.0252333, 0.0347445, 0.0584387" \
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
            "0.0897629, 0.0930695, 0.1005970, 0.1169710, 0.1524010", \
            "0.0929193, 0.0962175, 0.1037260, 0.1200640, 0.1554510", \
            "0.1027840, 0.1060730, 0.1135610, 0.1298070, 0.1650580", \
            "0.1299420, 0.1331910, 0.1405790, 0.1566190, 0.1916420", \
            "0.1822530, 0.1858670, 0.1939140, 0.2109070, 0.2469150" \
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
            "0.0497156, 0.0519436, 0.0568248, 0.0667774, 0.0868570", \
            "0.0537814, 0.0560036, 0.0608774, 0.0708459, 0.0909613", \
            "0.0641431, 0.0663322, 0.0711471, 0.0810674, 0.1012340", \
            "0.0822494, 0.0845663, 0.0896869, 0.1002880, 0.1214990", \
            "0.1035000, 0.1061880, 0.1118390, 0.1229780, 0.1448980" \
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
            "0.0184435, 0.0211795, 0.0276553, 0.0431637, 0.0825322", \
            "0.0184554, 0.0212061, 0.0277054, 0.0432360, 0.0826107", \
            "0.0184528, 0.0212030, 0.0277070, 0.0432807, 0.0826994", \
            "0.0186065, 0.0213587, 0.0279046, 0.0434578, 0.0827878", \
            "0.0224964, 0.0253096, 0.0318306, 0.0471029, 0.0852750" \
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
            "0.0135728, 0.0153885, 0.0196419, 0.0295791, 0.0533561", \
            "0.0135780, 0.0153692, 0.0196453, 0.0296345, 0.0534431", \
            "0.0135969, 0.0154195, 0.0197290, 0.0296917, 0.0534796", \
            "0.0152876, 0.0171314, 0.0215809, 0.0318766, 0.0552433", \
            "0.0194582, 0.0210897, 0.0249228, 0.0343025, 0.0577132" \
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
            "0.0894395, 0.0927480, 0.1002730, 0.1166450, 0.1520670", \
            "0.0926013, 0.0959044, 0.1034110, 0.1197470, 0.1551220", \
            "0.1025520, 0.1058420, 0.1133300, 0.1295720, 0.1648130", \
            "0.1298090, 0.1330570, 0.1404500, 0.1564850, 0.1914990", \
            "0.1821670, 0.1857870, 0.1938440, 0.2108300, 0.2468410" \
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
            "0.0476969, 0.0498708, 0.0546470, 0.0644193, 0.0842971", \
            "0.0519088, 0.0540776, 0.0588423, 0.0686252, 0.0885316", \
            "0.0624657, 0.0645952, 0.0692944, 0.0790337, 0.0989997", \
            "0.0804608, 0.0827271, 0.0877261, 0.0981025, 0.1191030", \
            "0.1014140, 0.1040670, 0.1096470, 0.1206320, 0.1423020" \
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
            "0.0184423, 0.0211844, 0.0276633, 0.0431705, 0.0825370", \
            "0.0184508, 0.0212116, 0.0277063, 0.0432329, 0.0826112", \
            "0.0184505, 0.0212048, 0.0277213, 0.0432809, 0.0826963", \
            "0.0186064, 0.0213792, 0.0279138, 0.0434771, 0.0828123", \
            "0.0224732, 0.0253118, 0.0318346, 0.0471139, 0.0852581" \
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
            "0.0132016, 0.0149741, 0.0192263, 0.0291429, 0.0530034", \
            "0.0131774, 0.0149740, 0.0192133, 0.0291756, 0.0530872", \
            "0.0132017, 0.0150033, 0.0192763, 0.0292462, 0.0531090", \
            "0.0149543, 0.0167591, 0.0211133, 0.0313708, 0.0548847", \
            "0.0192027, 0.0208244, 0.0245846, 0.0338690, 0.0572019" \
          );
        }
      }
    }
  }
}
