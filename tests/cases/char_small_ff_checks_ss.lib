/* Small flip-flop library with timing checks, ss corner, for the Verilog and datasheet tests */
library (small_ff_checks_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (LOAD_FIRST_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0234");
    index_2 ("0.0186, 0.0966");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.05, 0.1");
    index_2 ("0.0186, 0.05, 0.1");
  }
  cell (small_fill) {
    area : 1.6128;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (small_inv) {
    area : 4.8384;
    cell_leakage_power : 412.35;
    pin (A) {
      direction : "input";
      capacitance : 0.0031415;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0730, 0.1330", \
            "0.0940, 0.1540" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0623, 0.1123", \
            "0.0793, 0.1293" \
          );
        }
      }
    }
  }
  cell (small_mxdfr) {
    area : 62.8992;
    ff (IQ, IQN) {
      next_state : "(S&D1)|(!S&D0)";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    cell_leakage_power : 5321.4;
    pin (D0) {
      direction : "input";
      capacitance : 0.0014976;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "-0.0872, -0.0762, -0.0652", \
            "-0.0832, -0.0722, -0.0612", \
            "-0.0792, -0.0682, -0.0572" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "-0.0606, -0.0496, -0.0386", \
            "-0.0566, -0.0456, -0.0346", \
            "-0.0526, -0.0416, -0.0306" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "0.1506, 0.1616, 0.1726", \
            "0.1546, 0.1656, 0.1766", \
            "0.1586, 0.1696, 0.1806" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.1352, 0.1462, 0.1572", \
            "0.1392, 0.1502, 0.1612", \
            "0.1432, 0.1542, 0.1652" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.0013624;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "-0.0808, -0.0698, -0.0588", \
            "-0.0768, -0.0658, -0.0548", \
            "-0.0728, -0.0618, -0.0508" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "-0.0574, -0.0464, -0.0354", \
            "-0.0534, -0.0424, -0.0314", \
            "-0.0494, -0.0384, -0.0274" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "0.1442, 0.1552, 0.1662", \
            "0.1482, 0.1592, 0.1702", \
            "0.1522, 0.1632, 0.1742" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.1288, 0.1398, 0.1508", \
            "0.1328, 0.1438, 0.1548", \
            "0.1368, 0.1478, 0.1588" \
          );
        }
      }
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0043784;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0984, 0.1094, 0.1204", \
            "0.1024, 0.1134, 0.1244", \
            "0.1064, 0.1174, 0.1284" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "0.0914, 0.1024, 0.1134", \
            "0.0954, 0.1064, 0.1174", \
            "0.0994, 0.1104, 0.1214" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "0.0130, 0.0240, 0.0350", \
            "0.0170, 0.0280, 0.0390", \
            "0.0210, 0.0320, 0.0430" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0200, 0.0310, 0.0420", \
            "0.0240, 0.0350, 0.0460", \
            "0.0280, 0.0390, 0.0500" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.0022672;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.496");
        }
        fall_constraint (scalar) {
          values ("0.448");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0061568;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.2232, 0.2342, 0.2452", \
            "0.2272, 0.2382, 0.2492", \
            "0.2312, 0.2422, 0.2532" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "-0.0446, -0.0336, -0.0226", \
            "-0.0406, -0.0296, -0.0186", \
            "-0.0366, -0.0256, -0.0146" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.328");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.4675, 0.4998", \
            "0.4926, 0.5249" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.4153, 0.4378", \
            "0.4402, 0.4627" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0682, 0.0691", \
            "0.0698, 0.0707" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0558, 0.0567", \
            "0.0574, 0.0583" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.2093, 0.2322", \
            "0.2374, 0.2603" \
          );
        }
      }
    }
  }
}
