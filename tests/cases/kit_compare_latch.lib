/* sg13g2_dlhq_1 in the kit's form, 2 by 2 tables around the entries of unison.kit_compare, every entry different, for its tests */
library (kit_compare_latch_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 300;
    leakage_power () {
      value : 250;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 410;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 240;
      when : "D&GATE&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.111, 0.112", \
            "0.113, 0.114" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.121, 0.122", \
            "0.123, 0.124" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.131, 0.132", \
            "0.133, 0.134" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.141, 0.142", \
            "0.143, 0.144" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.211, 0.212", \
            "0.213, 0.214" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.221, 0.222", \
            "0.223, 0.224" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.231, 0.232", \
            "0.233, 0.234" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.241, 0.242", \
            "0.243, 0.244" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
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
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.0211, 0.0212", \
            "0.0213, 0.0214" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.174, 0.3294");
          index_2 ("0.039, 0.0648");
          values ( \
            "0.0221, 0.0222", \
            "0.0223, 0.0224" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.101, -0.102", \
            "-0.103, -0.104" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.201, -0.202", \
            "-0.203, -0.204" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.101, 0.102", \
            "0.103, 0.104" \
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
    }
    pin (GATE) {
      direction : "input";
      clock : true;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
