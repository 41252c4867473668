/* A small library in our style. The driver's tables are indexed by the load plus Z's own 2 fF. */
library (ours_small) {
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.101");
  }
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.3");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.101");
  }
  cell (vtt_driver) {
    cell_leakage_power : 0.4;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      three_state : "TE_B";
      min_capacitance : 0.001;
      capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.003, 0.103");
          values ("2, 4", "6, 8");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.003, 0.103");
          values ("10, 12", "14, 16");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2) {
          index_1 ("0.1, 0.3");
          values ("1, 3");
        }
        rise_transition (delay_2) {
          index_1 ("0.1, 0.3");
          values ("0, 0");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.003, 0.103");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.003, 0.103");
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
    }
  }
  cell (vtt_mux) {
    cell_leakage_power : 0.05;
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      min_capacitance : 0.001;
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_2x2) {
          values ("2, 2", "2, 2");
        }
      }
    }
  }
}
