/* A small library in the kit's style: a three-state output's load index counts the pin's own
   capacitance, rise or fall as the table's edge, and the mux has a default S arc. */
library (kit_small) {
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  capacitive_load_unit (1000, ff);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.101");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.101");
  }
  cell (kit_driver) {
    cell_leakage_power : 200;
    pin (A) {
      direction : "input";
    }
    pin (TE_B) {
      direction : "input";
    }
    pin (Z) {
      direction : "output";
      three_state : "TE_B";
      min_capacitance : 0.001;
      capacitance : 0.0055;
      rise_capacitance : 0.004;
      fall_capacitance : 0.007;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.105");
          values ("1, 2", "3, 4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.008, 0.108");
          values ("5, 6", "7, 8");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.105");
          values ("0.002, 0.004", "0.006, 0.008");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.008, 0.108");
          values ("0.001, 0.002", "0.003, 0.004");
        }
      }
    }
  }
  cell (kit_mux) {
    cell_leakage_power : 100;
    pin (A0) {
      direction : "input";
    }
    pin (A1) {
      direction : "input";
    }
    pin (S) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      min_capacitance : 0.001;
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A0 * A1)";
        cell_rise (delay_2x2) {
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("2, 3", "4, 5");
        }
      }
    }
  }
}
