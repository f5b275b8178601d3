library (case_slow) {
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
    cell_leakage_power : 40.5;
    pin (A) {
      direction : input;
      capacitance : 0.00296;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (hv_tie_1) {
    area : 11.088;
    cell_leakage_power : 0.75;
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
    cell_leakage_power : 60;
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
          values ("0.675, 0.75", "0.9, 1.05");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.3, 0.45", "0.375, 0.525");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.63, 0.72", "0.825, 0.975");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.27, 0.42", "0.33, 0.48");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.45, 0.525", "0.6, 0.675");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.255, 0.405", "0.315, 0.465");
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
          values ("0.645, 0.735", "0.87, 1.02");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.315, 0.465", "0.39, 0.54");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.615, 0.705", "0.81, 0.96");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.285, 0.435", "0.345, 0.495");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.375, 0.45", "0.525, 0.6");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.075, 0.3");
          index_2 ("0.01, 0.02");
          values ("0.3, 0.45", "0.36, 0.51");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00332;
      min_pulse_width_high : 0.42;
      min_pulse_width_low : 0.465;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00215;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.225, 0.18, 0.12", \
            "0.3, 0.255, 0.195", \
            "0.45, 0.405, 0.345" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.18, 0.15, 0.09", \
            "0.27, 0.225, 0.165", \
            "0.42, 0.375, 0.315" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.03, 0.015, 0.075", \
            "-0.09, -0.045, 0.015", \
            "-0.21, -0.165, -0.105" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.075, -0.03, 0.03", \
            "-0.135, -0.09, -0.03", \
            "-0.255, -0.21, -0.15" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00402;
      min_pulse_width_low : 0.39;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.165, 0.135, 0.075", \
            "0.24, 0.21, 0.15", \
            "0.39, 0.36, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03, 0.075, 0.135", \
            "-0.045, 0, 0.06", \
            "-0.18, -0.135, -0.075" \
          );
        }
      }
    }
  }
}
