/* ---------------------------------------------------------------------------
   fo4.lib : inverter whose tables are linear in slew and load
   ---------------------------------------------------------------------------
   rise_transition = 0.02 + 0.5 slew + 4 load
   fall_transition = 0.01 + 0.3 slew + 2 load
   cell_rise       = 0.03 + 0.2 slew + 3 load
   cell_fall       = 0.02 + 0.1 slew + 2 load                                */
library (fo4_test) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (JU_INV_X1) {
    area : 4.2336;
    cell_leakage_power : 35.5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.002;
      fall_capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.035, 0.182", \
                  "0.073, 0.22");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.029, 0.225", \
                  "0.124, 0.32");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.023, 0.121", \
                  "0.042, 0.14");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.015, 0.113", \
                  "0.072, 0.17");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.004, 0.004", \
                  "0.004, 0.004");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
      }
    }
  }
}
