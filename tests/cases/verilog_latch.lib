/* Test library for unison.verilog: a latch, every delay entry differs, and rise from fall */
library (ug_test_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (ug_dlhq_1) {
    area : 29.0304;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.2, 0.21, 0.22, 0.23", \
          "0.3, 0.31, 0.32, 0.33", \
          "0.4, 0.41, 0.42, 0.43", \
          "0.5, 0.51, 0.52, 0.53" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.1, 0.11, 0.12, 0.13", \
          "0.2, 0.21, 0.22, 0.23", \
          "0.3, 0.31, 0.32, 0.33", \
          "0.4, 0.41, 0.42, 0.43" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "-0.2, -0.19, -0.18, -0.17", \
          "-0.1, -0.09, -0.08, -0.07", \
          "0, 0.01, 0.02, 0.03", \
          "0.1, 0.11, 0.12, 0.13" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "-0.1, -0.09, -0.08, -0.07", \
          "0, 0.01, 0.02, 0.03", \
          "0.1, 0.11, 0.12, 0.13", \
          "0.2, 0.21, 0.22, 0.23" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("0.05, 0.15, 0.25, 0.35");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
          "1, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06", \
          "1.1, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16", \
          "1.2, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26", \
          "1.3, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36", \
          "1.4, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46", \
          "1.5, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56", \
          "1.6, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
          "1.8, 1.81, 1.82, 1.83, 1.84, 1.85, 1.86", \
          "1.9, 1.91, 1.92, 1.93, 1.94, 1.95, 1.96", \
          "2, 2.01, 2.02, 2.03, 2.04, 2.05, 2.06", \
          "2.1, 2.11, 2.12, 2.13, 2.14, 2.15, 2.16", \
          "2.2, 2.21, 2.22, 2.23, 2.24, 2.25, 2.26", \
          "2.3, 2.31, 2.32, 2.33, 2.34, 2.35, 2.36", \
          "2.4, 2.41, 2.42, 2.43, 2.44, 2.45, 2.46" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
          "2.6, 2.61, 2.62, 2.63, 2.64, 2.65, 2.66", \
          "2.7, 2.71, 2.72, 2.73, 2.74, 2.75, 2.76", \
          "2.8, 2.81, 2.82, 2.83, 2.84, 2.85, 2.86", \
          "2.9, 2.91, 2.92, 2.93, 2.94, 2.95, 2.96", \
          "3, 3.01, 3.02, 3.03, 3.04, 3.05, 3.06", \
          "3.1, 3.11, 3.12, 3.13, 3.14, 3.15, 3.16", \
          "3.2, 3.21, 3.22, 3.23, 3.24, 3.25, 3.26" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
          "3.4, 3.41, 3.42, 3.43, 3.44, 3.45, 3.46", \
          "3.5, 3.51, 3.52, 3.53, 3.54, 3.55, 3.56", \
          "3.6, 3.61, 3.62, 3.63, 3.64, 3.65, 3.66", \
          "3.7, 3.71, 3.72, 3.73, 3.74, 3.75, 3.76", \
          "3.8, 3.81, 3.82, 3.83, 3.84, 3.85, 3.86", \
          "3.9, 3.91, 3.92, 3.93, 3.94, 3.95, 3.96", \
          "4, 4.01, 4.02, 4.03, 4.04, 4.05, 4.06" \
          );
        }
      }
    }
  }
}
