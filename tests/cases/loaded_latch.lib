/* Latch constraints and delay index for the loaded constraint bench's tests */
library (loaded_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ug_dlhq_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.0693, 0.05, 0.04", "0.2, 0.19, 0.18", "0.5, 0.49, 0.48");
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.0579, 0.05, 0.04", "0.2, 0.19, 0.18", "0.5, 0.49, 0.48");
        }
      }
    }
    pin (GATE) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0649, 0.3, 0.7, 1.4");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0234, 0.3, 0.3000001");
          values ("0.1, 0.2, 1.0, 1.0", "0.3, 0.4, 1.2, 1.2");
        }
      }
    }
  }
}
