/*
 * mini: a hand-written Liberty for the libcheck reader tests (not a characterization).
 * Corner tt_025C_1v80_lv1v25: models sky130A combined library section 'tt'
 */
library ("bs_core_boundary__tt_025C_1v80_lv1v25") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  voltage_map (VPWR, 1.8);
  voltage_map (VDDL, 1.25);
  voltage_map (VGND, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("delay_3x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.15, 1.5");
    index_2 ("0.001, 0.05");
  }
  lu_table_template ("constraint_2x2") {
    index_1 ("0.01, 1.5");
    index_2 ("0.01, 1.5");
  }
  lu_table_template ("mpw_3") {
    index_1 ("0.01, 0.15, 1.5");
  }
  power_lut_template ("energy_3") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.15, 1.5");
  }
  cell ("bs_inv_1") {
    pin ("A") { direction : "input"; }
  }
  cell ("and_kit") {
    pin ("A") {
      direction : "input";
      input_signal_level : "VDDL";
      internal_power () {
        related_pg_pin : "VPWR";
        when : "!B";
        rise_power ("energy_3") {
          values ("0.004, 0.005, 0.006");
        }
        fall_power ("energy_3") {
          values ("0.007, 0.008, 0.009");
        }
      }
      internal_power () {
        related_pg_pin : "VDDL";
        when : "!B";
        rise_power ("energy_3") {
          values ("-0.001, -0.0011, -0.0012");
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      input_signal_level : "VDDL";
      internal_power () {
        related_pg_pin : "VPWR";
        when : "!B";
        fall_power ("energy_3") {
          values ("0.0041, 0.0051, 0.0061");
        }
      }
    }
    pin ("B") {
      direction : "input";
      internal_power () {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power ("energy_3") {
          values ("0.01, 0.02, 0.03");
        }
      }
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power ("energy_3") {
          values ("0.011, 0.021, 0.031");
        }
      }
    }
    pin ("X") {
      direction : "output";
      function : "A&B";
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        cell_rise ("delay_3x2") {
          values ("0.3, 0.5", "0.35, 0.55", "0.6, 0.8");
        }
      }
    }
    pin ("X_N") {
      direction : "output";
      function : "!(A B)";
    }
  }
  cell ("ff_kit") {
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      input_signal_level : "VDDL";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("mpw_3") {
          index_1("0.01, 0.15, 1.5");
          values("0.2, 0.3, 0.9");
        }
        fall_constraint ("mpw_3") {
          values ("0.25, 0.35, 1.1");
        }
      }
    }
    pin ("D") {
      direction : "input";
      internal_power () {
        related_pg_pin : "VPWR";
        when : "CLK&!Q";
        rise_power ("energy_1d") {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.001, 0.002, 0.003");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          values ("-0.1, -0.2", "0.05, -0.3");
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      min_pulse_width_low : 0.28;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_3x2") {
          values ("0.3, 0.5", "0.35, 0.55", "0.6, 0.8");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        when : "CLK&D";
        cell_fall ("delay_3x2") {
          values ("0.3, 0.5", "0.35, 0.55", "0.6, 0.8");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        cell_fall ("delay_3x2") {
          values ("0.31, 0.51", "0.36, 0.56", "0.61, 0.81");
        }
      }
    }
  }
}
