/* Small library for the Verilog writer tests */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (small_fill) {
    area : 1.6128;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (small_inv) {
    area : 4.8384;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0193, 0.0831", \
            "0.0402, 0.1156" \
          );
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0179, 0.0718", \
            "0.0393, 0.1031" \
          );
        }
      }
    }
  }
}
