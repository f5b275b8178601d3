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
}
