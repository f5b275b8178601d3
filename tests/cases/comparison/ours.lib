library (voles_hv_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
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
    area : 6.6528;
    cell_leakage_power : 12.5;
    leakage_power () {
      value : 10.0;
      when : "A";
    }
    leakage_power () {
      value : 15.0;
      when : "!A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        /* 0.02 + 0.5 * slew + 5 * load, over the template's own index */
        cell_rise (delay_7x7) {
          values ( \
            "0.035, 0.055, 0.08, 0.13, 0.23, 0.43, 0.83", \
            "0.0625, 0.0825, 0.1075, 0.1575, 0.2575, 0.4575, 0.8575", \
            "0.1, 0.12, 0.145, 0.195, 0.295, 0.495, 0.895", \
            "0.175, 0.195, 0.22, 0.27, 0.37, 0.57, 0.97", \
            "0.325, 0.345, 0.37, 0.42, 0.52, 0.72, 1.12", \
            "0.625, 0.645, 0.67, 0.72, 0.82, 1.02, 1.42", \
            "1.225, 1.245, 1.27, 1.32, 1.42, 1.62, 2.02" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.06, 0.15", "0.09, 0.18");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.11", "0.09, 0.15");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.04, 0.11", "0.07, 0.14");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.012, 0.013", "0.014, 0.015");
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.008, 0.009", "0.010, 0.011");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0032;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0031;
      max_transition : 2.4;
    }
  }
  cell (hv_nand2_1) {
    area : 11.088;
    cell_leakage_power : 9.0;
    leakage_power () {
      value : 6.0;
      when : "!A&!B";
    }
    leakage_power () {
      value : 8.0;
      when : "!A&B";
    }
    leakage_power () {
      value : 9.0;
      when : "A&!B";
    }
    leakage_power () {
      value : 13.0;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.07, 0.16", "0.10, 0.19");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.07, 0.18", "0.10, 0.21");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.06, 0.13", "0.10, 0.17");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.13", "0.08, 0.16");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.08, 0.17", "0.11, 0.20");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.07, 0.18", "0.10, 0.21");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.07, 0.14", "0.11, 0.18");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.13", "0.08, 0.16");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.015, 0.016", "0.017, 0.018");
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.010, 0.011", "0.012, 0.013");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.016, 0.017", "0.018, 0.019");
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.011, 0.012", "0.013, 0.014");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.0036;
      fall_capacitance : 0.0034;
      max_transition : 2.4;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0037;
      rise_capacitance : 0.0038;
      fall_capacitance : 0.0036;
      max_transition : 2.4;
    }
  }
  cell (hv_aoi21_1) {
    area : 15.5232;
    cell_leakage_power : 11.5;
    leakage_power () {
      value : 8.0;
      when : "!A1&!A2&!B1";
    }
    leakage_power () {
      value : 9.0;
      when : "!A1&A2&!B1";
    }
    leakage_power () {
      value : 10.0;
      when : "A1&!A2&!B1";
    }
    leakage_power () {
      value : 11.0;
      when : "A1&A2&!B1";
    }
    leakage_power () {
      value : 12.0;
      when : "!A1&!A2&B1";
    }
    leakage_power () {
      value : 13.0;
      when : "!A1&A2&B1";
    }
    leakage_power () {
      value : 14.0;
      when : "A1&!A2&B1";
    }
    leakage_power () {
      value : 15.0;
      when : "A1&A2&B1";
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.11, 0.25", "0.15, 0.29");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.12, 0.30", "0.15, 0.33");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.07, 0.14", "0.11, 0.18");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.13", "0.08, 0.16");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.12, 0.26", "0.16, 0.30");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.12, 0.30", "0.15, 0.33");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.08, 0.15", "0.12, 0.19");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.13", "0.08, 0.16");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.14, 0.28", "0.18, 0.32");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.12, 0.30", "0.15, 0.33");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.10", "0.08, 0.13");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.04, 0.10", "0.07, 0.13");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.020, 0.021", "0.022, 0.023");
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.012, 0.013", "0.014, 0.015");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.021, 0.022", "0.023, 0.024");
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.013, 0.014", "0.015, 0.016");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.018, 0.019", "0.020, 0.021");
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.011, 0.012", "0.013, 0.014");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0034;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0033;
      max_transition : 2.4;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.0036;
      fall_capacitance : 0.0034;
      max_transition : 2.4;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0036;
      rise_capacitance : 0.0037;
      fall_capacitance : 0.0035;
      max_transition : 2.4;
    }
  }
  cell (hv_tie_1) {
    area : 11.088;
    cell_leakage_power : 20.0;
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
  }
  cell (hv_dfrbp_1) {
    area : 75.3984;
    cell_leakage_power : 30.0;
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
      capacitance : 0.0034;
      min_pulse_width_high : 0.28;
      min_pulse_width_low : 0.31;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022;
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
      capacitance : 0.0041;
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
