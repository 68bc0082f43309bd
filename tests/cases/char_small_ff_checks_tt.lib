/* Small flip-flop library with timing checks, tt corner, for the Verilog and datasheet tests */
library (small_ff_checks_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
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
    cell_leakage_power : 57.9978;
    pin (A) {
      direction : "input";
      capacitance : 0.00305;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (LOAD_FIRST_2x2) {
          index_1 ("0.001, 0.0234");
          index_2 ("0.0186, 0.0966");
          values ( \
            "0.0231, 0.0441", \
            "0.0831, 0.1041" \
          );
        }
        cell_fall (LOAD_FIRST_2x2) {
          index_1 ("0.001, 0.0234");
          index_2 ("0.0186, 0.0966");
          values ( \
            "0.0202, 0.0372", \
            "0.0702, 0.0872" \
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
    cell_leakage_power : 766.908;
    pin (D0) {
      direction : "input";
      capacitance : 0.00144;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "-0.0560, -0.0450, -0.0340", \
            "-0.0520, -0.0410, -0.0300", \
            "-0.0480, -0.0370, -0.0260" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "-0.0420, -0.0310, -0.0200", \
            "-0.0380, -0.0270, -0.0160", \
            "-0.0340, -0.0230, -0.0120" \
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
            "0.0900, 0.1010, 0.1120", \
            "0.0940, 0.1050, 0.1160", \
            "0.0980, 0.1090, 0.1200" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0830, 0.0940, 0.1050", \
            "0.0870, 0.0980, 0.1090", \
            "0.0910, 0.1020, 0.1130" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.00131;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "-0.0520, -0.0410, -0.0300", \
            "-0.0480, -0.0370, -0.0260", \
            "-0.0440, -0.0330, -0.0220" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "-0.0400, -0.0290, -0.0180", \
            "-0.0360, -0.0250, -0.0140", \
            "-0.0320, -0.0210, -0.0100" \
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
            "0.0860, 0.0970, 0.1080", \
            "0.0900, 0.1010, 0.1120", \
            "0.0940, 0.1050, 0.1160" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0790, 0.0900, 0.1010", \
            "0.0830, 0.0940, 0.1050", \
            "0.0870, 0.0980, 0.1090" \
          );
        }
      }
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00421;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0600, 0.0710, 0.0820", \
            "0.0640, 0.0750, 0.0860", \
            "0.0680, 0.0790, 0.0900" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "0.0530, 0.0640, 0.0750", \
            "0.0570, 0.0680, 0.0790", \
            "0.0610, 0.0720, 0.0830" \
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
            "0.0040, 0.0150, 0.0260", \
            "0.0080, 0.0190, 0.0300", \
            "0.0120, 0.0230, 0.0340" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0110, 0.0220, 0.0330", \
            "0.0150, 0.0260, 0.0370", \
            "0.0190, 0.0300, 0.0410" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.00218;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.31");
        }
        fall_constraint (scalar) {
          values ("0.28");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00592;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.1380, 0.1490, 0.1600", \
            "0.1420, 0.1530, 0.1640", \
            "0.1460, 0.1570, 0.1680" \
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
            "-0.0320, -0.0210, -0.0100", \
            "-0.0280, -0.0170, -0.0060", \
            "-0.0240, -0.0130, -0.0020" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.205");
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
            "0.2801, 0.3124", \
            "0.3052, 0.3375" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.2511, 0.2736", \
            "0.2760, 0.2985" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0728, 0.0737", \
            "0.0744, 0.0753" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0595, 0.0604", \
            "0.0611, 0.0620" \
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
            "0.1222, 0.1451", \
            "0.1503, 0.1732" \
          );
        }
      }
    }
  }
}
