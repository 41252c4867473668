/* One three-state driver on the characteriser's index, for the Verilog generator. Its tables are
   indexed by the whole load, the kit's loads plus Z's own 2 fF rising and 3 fF falling. The specify
   point, slew index 3 and load index 3, holds distinct values in every table. */
library (tristate) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (vtt_ebufn_2) {
    area : 16.128;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0025;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.003, 0.0254, 0.041, 0.0668, 0.11, 0.182, 0.302");
          values ("1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6", \
                  "2, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6", \
                  "3, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6", \
                  "4, 4.1, 4.2, 0.294, 4.4, 4.5, 4.6", \
                  "5, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6", \
                  "6, 6.1, 6.2, 6.3, 6.4, 6.5, 6.6", \
                  "7, 7.1, 7.2, 7.3, 7.4, 7.5, 7.6");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0264, 0.042, 0.0678, 0.111, 0.183, 0.303");
          values ("11, 11.1, 11.2, 11.3, 11.4, 11.5, 11.6", \
                  "12, 12.1, 12.2, 12.3, 12.4, 12.5, 12.6", \
                  "13, 13.1, 13.2, 13.3, 13.4, 13.5, 13.6", \
                  "14, 14.1, 14.2, 0.296, 14.4, 14.5, 14.6", \
                  "15, 15.1, 15.2, 15.3, 15.4, 15.5, 15.6", \
                  "16, 16.1, 16.2, 16.3, 16.4, 16.5, 16.6", \
                  "17, 17.1, 17.2, 17.3, 17.4, 17.5, 17.6");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.003, 0.0254, 0.041, 0.0668, 0.11, 0.182, 0.302");
          values ("21, 21.1, 21.2, 21.3, 21.4, 21.5, 21.6", \
                  "22, 22.1, 22.2, 22.3, 22.4, 22.5, 22.6", \
                  "23, 23.1, 23.2, 23.3, 23.4, 23.5, 23.6", \
                  "24, 24.1, 24.2, 0.351, 24.4, 24.5, 24.6", \
                  "25, 25.1, 25.2, 25.3, 25.4, 25.5, 25.6", \
                  "26, 26.1, 26.2, 26.3, 26.4, 26.5, 26.6", \
                  "27, 27.1, 27.2, 27.3, 27.4, 27.5, 27.6");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0264, 0.042, 0.0678, 0.111, 0.183, 0.303");
          values ("31, 31.1, 31.2, 31.3, 31.4, 31.5, 31.6", \
                  "32, 32.1, 32.2, 32.3, 32.4, 32.5, 32.6", \
                  "33, 33.1, 33.2, 33.3, 33.4, 33.5, 33.6", \
                  "34, 34.1, 34.2, 0.293, 34.4, 34.5, 34.6", \
                  "35, 35.1, 35.2, 35.3, 35.4, 35.5, 35.6", \
                  "36, 36.1, 36.2, 36.3, 36.4, 36.5, 36.6", \
                  "37, 37.1, 37.2, 37.3, 37.4, 37.5, 37.6");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("41, 42, 43, 0.07, 45, 46, 47");
        }
        cell_fall (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("51, 52, 53, 0.146, 55, 56, 57");
        }
      }
    }
  }
}
