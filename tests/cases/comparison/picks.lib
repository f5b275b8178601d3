library (voles_hv_picks) {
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
  cell (grid) {
    area : 1.0;
    cell_leakage_power : 1.0;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.10, 0.16", "0.20, 0.30");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.02");
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell (first_greater) {
    area : 2.0;
    cell_leakage_power : 1.0;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.30, 0.30", "0.30, 0.30");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.10, 0.10", "0.10, 0.10");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.20, 0.20", "0.20, 0.20");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.25, 0.25", "0.25, 0.25");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.005, 0.005", "0.005, 0.005");
        }
        fall_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.002, 0.002", "0.002, 0.002");
        }
        fall_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.0025, 0.0025", "0.0025, 0.0025");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      max_transition : 2.4;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 2.4;
    }
  }
  cell (second_greater) {
    area : 2.0;
    cell_leakage_power : 1.0;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.20, 0.20", "0.20, 0.20");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.25, 0.25", "0.25, 0.25");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.10, 0.10", "0.10, 0.10");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.30, 0.30", "0.30, 0.30");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.002, 0.002", "0.002, 0.002");
        }
        fall_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.0025, 0.0025", "0.0025, 0.0025");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.005, 0.005", "0.005, 0.005");
        }
        fall_power (energy_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 2.4;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      max_transition : 2.4;
    }
  }
  cell (flop_rise_greater) {
    area : 50.0;
    cell_leakage_power : 1.0;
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
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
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
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      min_pulse_width_high : 0.3;
      min_pulse_width_low : 0.3;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("-0.02, -0.02", "-0.02, -0.02");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.004;
      min_pulse_width_low : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
    }
  }
  cell (flop_fall_greater) {
    area : 50.0;
    cell_leakage_power : 1.0;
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
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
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
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.001, 1000");
          index_2 ("0.0001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      min_pulse_width_high : 0.3;
      min_pulse_width_low : 0.3;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.15, 0.15", "0.15, 0.15");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("-0.02, -0.02", "-0.02, -0.02");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.004;
      min_pulse_width_low : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.001, 1000");
          index_2 ("0.001, 1000");
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
    }
  }
}
