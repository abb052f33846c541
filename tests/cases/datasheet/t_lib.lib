/* hand-written test library: numbers chosen so that the middle point and the worst state are known */
library ("t_lib_tt") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell ("t_xor2") {
    area : 7.8144;
    cell_leakage_power : 0.25;
    leakage_power () { related_pg_pin : "VPWR"; when : "!A&!B"; value : 0.1; }
    leakage_power () { related_pg_pin : "VPWR"; when : "A&B"; value : 0.4; }
    leakage_power () { related_pg_pin : "VDDL"; when : "!A&!B"; value : 0.02; }
    leakage_power () { related_pg_pin : "VDDL"; when : "A&B"; value : 0.003; }
    pin ("A") {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
        related_pg_pin : "VDDL";
        rise_power ("energy_1d") { index_1 ("0.01, 0.1, 1"); values ("0.001, 0.002, 0.003"); }
        fall_power ("energy_1d") { index_1 ("0.01, 0.1, 1"); values ("0.004, 0.005, 0.006"); }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0019;
    }
    pin ("Y") {
      direction : "output";
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!B";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23", \
            "0.31, 0.32, 0.33");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.06, 0.07", "0.051, 0.061, 0.071", "0.052, 0.062, 0.072");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.04, 0.05, 0.06", "0.041, 0.051, 0.061", "0.042, 0.052, 0.062");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.11, 0.12, 0.13", "0.21, 0.25, 0.23", "0.31, 0.32, 0.33");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.06, 0.07", "0.051, 0.059, 0.071", "0.052, 0.062, 0.072");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.45, 0.6", "0.7, 0.8, 0.9");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.04, 0.05, 0.06", "0.041, 0.0515, 0.061", "0.042, 0.052, 0.062");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        when : "!B";
        rise_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 0.0123, 6", "7, 8, 9");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 0.0111, 6", "7, 8, 9");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        when : "B";
        rise_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 0.0101, 6", "7, 8, 9");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 0.0222, 6", "7, 8, 9");
        }
      }
    }
  }
  cell ("t_dff") {
    area : 20;
    cell_leakage_power : 1.5;
    leakage_power () { related_pg_pin : "VPWR"; when : "!CLK&!D&!Q"; value : 1.2; }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_3") { index_1 ("0.01, 0.1, 1"); values ("0.065, 0.071, 1.67"); }
        fall_constraint ("pulse_3") { index_1 ("0.01, 0.1, 1"); values ("0.047, 0.052, 1.67"); }
      }
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power ("energy_1d") { index_1 ("0.01, 0.1, 1"); values ("0.01, 0.02, 0.03"); }
        fall_power ("energy_1d") { index_1 ("0.01, 0.1, 1"); values ("0.04, 0.05, 0.06"); }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.1, 0.1, 0.1", "0.1, 0.0812, 0.1", "0.1, 0.1, 0.1");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.1, 0.1, 0.1", "0.1, 0.0934, 0.1", "0.1, 0.1, 0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0, 0, 0", "0, -0.021, 0", "0, 0, 0");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0, 0, 0", "0, -0.0305, 0", "0, 0, 0");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 1, 1", "1, 0.333, 1", "1, 1, 1");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 1, 1", "1, 0.301, 1", "1, 1, 1");
        }
      }
    }
  }
}
