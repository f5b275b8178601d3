library (case_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
}
