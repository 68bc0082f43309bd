/* Small flip-flop library for the Verilog writer tests */
library (small_ff) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (small_mxdfr) {
    area : 53.76;
    ff (IQ, IQN) {
      next_state : "(S&D1)|(!S&D0)";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (D0) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.2801, 0.3124", \
            "0.3052, 0.3377" \
          );
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.2511, 0.2736", \
            "0.2760, 0.2985" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (T) {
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
