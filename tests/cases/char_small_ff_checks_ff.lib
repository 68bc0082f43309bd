/* Small flip-flop library with timing checks, ff corner, for the Verilog and datasheet tests */
library (small_ff_checks_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.32;
  nom_temperature : -40;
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
    cell_leakage_power : 6.2041;
    pin (A) {
      direction : "input";
      capacitance : 0.002989;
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
            "-0.0018, 0.0582", \
            "0.0192, 0.0792" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "-0.0009, 0.0491", \
            "0.0161, 0.0661" \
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
    cell_leakage_power : 88.1725;
    pin (D0) {
      direction : "input";
      capacitance : 0.0013968;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "-0.0404, -0.0294, -0.0184", \
            "-0.0364, -0.0254, -0.0144", \
            "-0.0324, -0.0214, -0.0104" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "-0.0327, -0.0217, -0.0107", \
            "-0.0287, -0.0177, -0.0067", \
            "-0.0247, -0.0137, -0.0027" \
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
            "0.0597, 0.0707, 0.0817", \
            "0.0637, 0.0747, 0.0857", \
            "0.0677, 0.0787, 0.0897" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0569, 0.0679, 0.0789", \
            "0.0609, 0.0719, 0.0829", \
            "0.0649, 0.0759, 0.0869" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.0012707;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "-0.0376, -0.0266, -0.0156", \
            "-0.0336, -0.0226, -0.0116", \
            "-0.0296, -0.0186, -0.0076" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "-0.0313, -0.0203, -0.0093", \
            "-0.0273, -0.0163, -0.0053", \
            "-0.0233, -0.0123, -0.0013" \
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
            "0.0569, 0.0679, 0.0789", \
            "0.0609, 0.0719, 0.0829", \
            "0.0649, 0.0759, 0.0869" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0541, 0.0651, 0.0761", \
            "0.0581, 0.0691, 0.0801", \
            "0.0621, 0.0731, 0.0841" \
          );
        }
      }
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0040837;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0408, 0.0518, 0.0628", \
            "0.0448, 0.0558, 0.0668", \
            "0.0488, 0.0598, 0.0708" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.005, 0.0186, 0.1");
          values ( \
            "0.0338, 0.0448, 0.0558", \
            "0.0378, 0.0488, 0.0598", \
            "0.0418, 0.0528, 0.0638" \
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
            "-0.0005, 0.0105, 0.0215", \
            "0.0035, 0.0145, 0.0255", \
            "0.0075, 0.0185, 0.0295" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0065, 0.0175, 0.0285", \
            "0.0105, 0.0215, 0.0325", \
            "0.0145, 0.0255, 0.0365" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.0021146;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.217");
        }
        fall_constraint (scalar) {
          values ("0.196");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0057424;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.005, 0.0186, 0.1");
          index_2 ("0.0186, 0.05, 0.1");
          values ( \
            "0.0954, 0.1064, 0.1174", \
            "0.0994, 0.1104, 0.1214", \
            "0.1034, 0.1144, 0.1254" \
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
            "-0.0257, -0.0147, -0.0037", \
            "-0.0217, -0.0107, 0.0003", \
            "-0.0177, -0.0067, 0.0043" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.1435");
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
            "0.1864, 0.2187", \
            "0.2115, 0.2438" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.1690, 0.1915", \
            "0.1939, 0.2164" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0833, 0.0842", \
            "0.0849, 0.0858" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0681, 0.0690", \
            "0.0697, 0.0706" \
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
            "0.0787, 0.1016", \
            "0.1068, 0.1297" \
          );
        }
      }
    }
  }
}
