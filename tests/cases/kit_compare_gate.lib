/* sg13g2_lgcp_1 in the kit's form, 2 by 2 tables around the entries of unison.kit_compare, every entry different, for its tests */
library (kit_compare_gate_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    cell_footprint : "lgcp";
    cell_leakage_power : 500;
    clock_gating_integrated_cell : "latch_posedge";
    leakage_power () {
      value : 380;
      when : "!CLK&GATE&!GCLK";
    }
    leakage_power () {
      value : 720;
      when : "CLK&GATE&GCLK";
    }
    leakage_power () {
      value : 400;
      when : "!GATE&!GCLK";
    }
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.311, 0.312", \
            "0.313, 0.314" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.321, 0.322", \
            "0.323, 0.324" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.331, 0.332", \
            "0.333, 0.334" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.341, 0.342", \
            "0.343, 0.344" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.0111, 0.0112", \
            "0.0113, 0.0114" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.0121, 0.0122", \
            "0.0123, 0.0124" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          values ("0.061, 0.062");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          values ("0.071, 0.072");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.174, 0.3294");
          values ("0.0911, 0.0912");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.174, 0.3294");
          values ("0.0921, 0.0922");
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.0023;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.101, -0.100", \
            "-0.099, -0.098" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.201, 0.202", \
            "0.203, 0.204" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.301, 0.302", \
            "0.303, 0.304" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.401, 0.402", \
            "0.403, 0.404" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.174, 0.3294");
          values ("0.0811, 0.0812");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.174, 0.3294");
          values ("0.0821, 0.0822");
        }
      }
    }
  }
}
