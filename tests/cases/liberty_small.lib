/* A two-cell library on the characteriser's index, for the reader and the Verilog generator. */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (vtt_inv_1) {
    area : 4.8384;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("1, 2, 3, 4, 5, 6, 7", "11, 12, 13, 14, 15, 16, 17", "21, 22, 23, 24, 25, 26, 27", \
                  "31, 32, 33, 34, 35, 36, 37", "41, 42, 43, 44, 45, 46, 47", "51, 52, 53, 54, 55, 56, 57", \
                  "61, 62, 63, 64, 65, 66, 67");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("-1, -2, -3, -4, -5, -6, -7", "-11, -12, -13, -14, -15, -16, -17", \
                  "-21, -22, -23, -24, -25, -26, -27", "-31, -32, -33, -34.5, -35, -36, -37", \
                  "-41, -42, -43, -44, -45, -46, -47", "-51, -52, -53, -54, -55, -56, -57", \
                  "-61, -62, -63, -64, -65, -66, -67");
        }
      }
    }
  }
  cell (vtt_fill_1) {
    area : 1.6128;
  }
}
