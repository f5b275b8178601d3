library (case_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.075, 0.3, 1.2");
    index_2 ("0.075, 0.3, 1.2");
  }
  cell (hv_inv_1) {
    area : 13.3056;
    cell_leakage_power : 0.25;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (hv_tie_1) {
    area : 11.088;
    cell_leakage_power : 0.0125;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (hv_tap_1) {
    area : 2.2176;
    cell_leakage_power : 0;
  }
  cell (hv_dfrbp_1) {
    area : 75.3984;
    cell_leakage_power : 1.5;
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.45, 0.5", "0.6, 0.7");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.2, 0.3", "0.25, 0.35");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.42, 0.48", "0.55, 0.65");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.18, 0.28", "0.22, 0.32");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.3, 0.35", "0.4, 0.45");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.17, 0.27", "0.21, 0.31");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.43, 0.49", "0.58, 0.68");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.21, 0.31", "0.26, 0.36");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.41, 0.47", "0.54, 0.64");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.19, 0.29", "0.23, 0.33");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.25, 0.3", "0.35, 0.4");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.2, 0.3", "0.24, 0.34");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00341;
      min_pulse_width_high : 0.28;
      min_pulse_width_low : 0.31;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00222;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.15, 0.12, 0.08", \
            "0.2, 0.17, 0.13", \
            "0.3, 0.27, 0.23" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.12, 0.1, 0.06", \
            "0.18, 0.15, 0.11", \
            "0.28, 0.25, 0.21" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.02, 0.01, 0.05", \
            "-0.06, -0.03, 0.01", \
            "-0.14, -0.11, -0.07" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.05, -0.02, 0.02", \
            "-0.09, -0.06, -0.02", \
            "-0.17, -0.14, -0.1" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00413;
      min_pulse_width_low : 0.26;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.11, 0.09, 0.05", \
            "0.16, 0.14, 0.1", \
            "0.26, 0.24, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.02, 0.05, 0.09", \
            "-0.03, 0, 0.04", \
            "-0.12, -0.09, -0.05" \
          );
        }
      }
    }
  }
}
