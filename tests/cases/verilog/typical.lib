/* case Liberty for tests/test_verilog.py, not characterised: every table is d0 + k1*index_1 + k2*index_2 with made-up d0, k1, k2 */
library (voles_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  cell (hv_inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.05337, 0.07697, 0.10647, 0.16547, 0.28347, 0.51947, 0.99147", \
            "0.07042, 0.09402, 0.12352, 0.18252, 0.30052, 0.53652, 1.00852", \
            "0.09367, 0.11727, 0.14677, 0.20577, 0.32377, 0.55977, 1.03177", \
            "0.14017, 0.16377, 0.19327, 0.25227, 0.37027, 0.60627, 1.07827", \
            "0.23317, 0.25677, 0.28627, 0.34527, 0.46327, 0.69927, 1.17127", \
            "0.41917, 0.44277, 0.47227, 0.53127, 0.64927, 0.88527, 1.35727", \
            "0.79117, 0.81477, 0.84427, 0.90327, 1.02127, 1.25727, 1.72927" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0255, 0.0619, 0.1074, 0.1984, 0.3804, 0.7444, 1.4724", \
            "0.0376, 0.074, 0.1195, 0.2105, 0.3925, 0.7565, 1.4845", \
            "0.0541, 0.0905, 0.136, 0.227, 0.409, 0.773, 1.501", \
            "0.0871, 0.1235, 0.169, 0.26, 0.442, 0.806, 1.534", \
            "0.1531, 0.1895, 0.235, 0.326, 0.508, 0.872, 1.6", \
            "0.2851, 0.3215, 0.367, 0.458, 0.64, 1.004, 1.732", \
            "0.5491, 0.5855, 0.631, 0.722, 0.904, 1.268, 1.996" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.04288, 0.06008, 0.08158, 0.12458, 0.21058, 0.38258, 0.72658", \
            "0.05773, 0.07493, 0.09643, 0.13943, 0.22543, 0.39743, 0.74143", \
            "0.07798, 0.09518, 0.11668, 0.15968, 0.24568, 0.41768, 0.76168", \
            "0.11848, 0.13568, 0.15718, 0.20018, 0.28618, 0.45818, 0.80218", \
            "0.19948, 0.21668, 0.23818, 0.28118, 0.36718, 0.53918, 0.88318", \
            "0.36148, 0.37868, 0.40018, 0.44318, 0.52918, 0.70118, 1.04518", \
            "0.68548, 0.70268, 0.72418, 0.76718, 0.85318, 1.02518, 1.36918" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.019, 0.0446, 0.0766, 0.1406, 0.2686, 0.5246, 1.0366", \
            "0.0289, 0.0545, 0.0865, 0.1505, 0.2785, 0.5345, 1.0465", \
            "0.0424, 0.068, 0.1, 0.164, 0.292, 0.548, 1.06", \
            "0.0694, 0.095, 0.127, 0.191, 0.319, 0.575, 1.087", \
            "0.1234, 0.149, 0.181, 0.245, 0.373, 0.629, 1.141", \
            "0.2314, 0.257, 0.289, 0.353, 0.481, 0.737, 1.249", \
            "0.4474, 0.473, 0.505, 0.569, 0.697, 0.953, 1.465" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
  }
  cell (hv_nand2_1) {
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.06423, 0.08783, 0.11733, 0.17633, 0.29433, 0.53033, 1.00233", \
            "0.08128, 0.10488, 0.13438, 0.19338, 0.31138, 0.54738, 1.01938", \
            "0.10453, 0.12813, 0.15763, 0.21663, 0.33463, 0.57063, 1.04263", \
            "0.15103, 0.17463, 0.20413, 0.26313, 0.38113, 0.61713, 1.08913", \
            "0.24403, 0.26763, 0.29713, 0.35613, 0.47413, 0.71013, 1.18213", \
            "0.43003, 0.45363, 0.48313, 0.54213, 0.66013, 0.89613, 1.36813", \
            "0.80203, 0.82563, 0.85513, 0.91413, 1.03213, 1.26813, 1.74013" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0255, 0.0619, 0.1074, 0.1984, 0.3804, 0.7444, 1.4724", \
            "0.0376, 0.074, 0.1195, 0.2105, 0.3925, 0.7565, 1.4845", \
            "0.0541, 0.0905, 0.136, 0.227, 0.409, 0.773, 1.501", \
            "0.0871, 0.1235, 0.169, 0.26, 0.442, 0.806, 1.534", \
            "0.1531, 0.1895, 0.235, 0.326, 0.508, 0.872, 1.6", \
            "0.2851, 0.3215, 0.367, 0.458, 0.64, 1.004, 1.732", \
            "0.5491, 0.5855, 0.631, 0.722, 0.904, 1.268, 1.996" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.07701, 0.09421, 0.11571, 0.15871, 0.24471, 0.41671, 0.76071", \
            "0.09186, 0.10906, 0.13056, 0.17356, 0.25956, 0.43156, 0.77556", \
            "0.11211, 0.12931, 0.15081, 0.19381, 0.27981, 0.45181, 0.79581", \
            "0.15261, 0.16981, 0.19131, 0.23431, 0.32031, 0.49231, 0.83631", \
            "0.23361, 0.25081, 0.27231, 0.31531, 0.40131, 0.57331, 0.91731", \
            "0.39561, 0.41281, 0.43431, 0.47731, 0.56331, 0.73531, 1.07931", \
            "0.71961, 0.73681, 0.75831, 0.80131, 0.88731, 1.05931, 1.40331" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.019, 0.0446, 0.0766, 0.1406, 0.2686, 0.5246, 1.0366", \
            "0.0289, 0.0545, 0.0865, 0.1505, 0.2785, 0.5345, 1.0465", \
            "0.0424, 0.068, 0.1, 0.164, 0.292, 0.548, 1.06", \
            "0.0694, 0.095, 0.127, 0.191, 0.319, 0.575, 1.087", \
            "0.1234, 0.149, 0.181, 0.245, 0.373, 0.629, 1.141", \
            "0.2314, 0.257, 0.289, 0.353, 0.481, 0.737, 1.249", \
            "0.4474, 0.473, 0.505, 0.569, 0.697, 0.953, 1.465" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.05996, 0.08356, 0.11306, 0.17206, 0.29006, 0.52606, 0.99806", \
            "0.07701, 0.10061, 0.13011, 0.18911, 0.30711, 0.54311, 1.01511", \
            "0.10026, 0.12386, 0.15336, 0.21236, 0.33036, 0.56636, 1.03836", \
            "0.14676, 0.17036, 0.19986, 0.25886, 0.37686, 0.61286, 1.08486", \
            "0.23976, 0.26336, 0.29286, 0.35186, 0.46986, 0.70586, 1.17786", \
            "0.42576, 0.44936, 0.47886, 0.53786, 0.65586, 0.89186, 1.36386", \
            "0.79776, 0.82136, 0.85086, 0.90986, 1.02786, 1.26386, 1.73586" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0255, 0.0619, 0.1074, 0.1984, 0.3804, 0.7444, 1.4724", \
            "0.0376, 0.074, 0.1195, 0.2105, 0.3925, 0.7565, 1.4845", \
            "0.0541, 0.0905, 0.136, 0.227, 0.409, 0.773, 1.501", \
            "0.0871, 0.1235, 0.169, 0.26, 0.442, 0.806, 1.534", \
            "0.1531, 0.1895, 0.235, 0.326, 0.508, 0.872, 1.6", \
            "0.2851, 0.3215, 0.367, 0.458, 0.64, 1.004, 1.732", \
            "0.5491, 0.5855, 0.631, 0.722, 0.904, 1.268, 1.996" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.06912, 0.08632, 0.10782, 0.15082, 0.23682, 0.40882, 0.75282", \
            "0.08397, 0.10117, 0.12267, 0.16567, 0.25167, 0.42367, 0.76767", \
            "0.10422, 0.12142, 0.14292, 0.18592, 0.27192, 0.44392, 0.78792", \
            "0.14472, 0.16192, 0.18342, 0.22642, 0.31242, 0.48442, 0.82842", \
            "0.22572, 0.24292, 0.26442, 0.30742, 0.39342, 0.56542, 0.90942", \
            "0.38772, 0.40492, 0.42642, 0.46942, 0.55542, 0.72742, 1.07142", \
            "0.71172, 0.72892, 0.75042, 0.79342, 0.87942, 1.05142, 1.39542" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.019, 0.0446, 0.0766, 0.1406, 0.2686, 0.5246, 1.0366", \
            "0.0289, 0.0545, 0.0865, 0.1505, 0.2785, 0.5345, 1.0465", \
            "0.0424, 0.068, 0.1, 0.164, 0.292, 0.548, 1.06", \
            "0.0694, 0.095, 0.127, 0.191, 0.319, 0.575, 1.087", \
            "0.1234, 0.149, 0.181, 0.245, 0.373, 0.629, 1.141", \
            "0.2314, 0.257, 0.289, 0.353, 0.481, 0.737, 1.249", \
            "0.4474, 0.473, 0.505, 0.569, 0.697, 0.953, 1.465" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
  }
  cell (hv_aoi21_1) {
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.09571, 0.11931, 0.14881, 0.20781, 0.32581, 0.56181, 1.03381", \
            "0.11276, 0.13636, 0.16586, 0.22486, 0.34286, 0.57886, 1.05086", \
            "0.13601, 0.15961, 0.18911, 0.24811, 0.36611, 0.60211, 1.07411", \
            "0.18251, 0.20611, 0.23561, 0.29461, 0.41261, 0.64861, 1.12061", \
            "0.27551, 0.29911, 0.32861, 0.38761, 0.50561, 0.74161, 1.21361", \
            "0.46151, 0.48511, 0.51461, 0.57361, 0.69161, 0.92761, 1.39961", \
            "0.83351, 0.85711, 0.88661, 0.94561, 1.06361, 1.29961, 1.77161" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0255, 0.0619, 0.1074, 0.1984, 0.3804, 0.7444, 1.4724", \
            "0.0376, 0.074, 0.1195, 0.2105, 0.3925, 0.7565, 1.4845", \
            "0.0541, 0.0905, 0.136, 0.227, 0.409, 0.773, 1.501", \
            "0.0871, 0.1235, 0.169, 0.26, 0.442, 0.806, 1.534", \
            "0.1531, 0.1895, 0.235, 0.326, 0.508, 0.872, 1.6", \
            "0.2851, 0.3215, 0.367, 0.458, 0.64, 1.004, 1.732", \
            "0.5491, 0.5855, 0.631, 0.722, 0.904, 1.268, 1.996" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.08075, 0.09795, 0.11945, 0.16245, 0.24845, 0.42045, 0.76445", \
            "0.0956, 0.1128, 0.1343, 0.1773, 0.2633, 0.4353, 0.7793", \
            "0.11585, 0.13305, 0.15455, 0.19755, 0.28355, 0.45555, 0.79955", \
            "0.15635, 0.17355, 0.19505, 0.23805, 0.32405, 0.49605, 0.84005", \
            "0.23735, 0.25455, 0.27605, 0.31905, 0.40505, 0.57705, 0.92105", \
            "0.39935, 0.41655, 0.43805, 0.48105, 0.56705, 0.73905, 1.08305", \
            "0.72335, 0.74055, 0.76205, 0.80505, 0.89105, 1.06305, 1.40705" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.019, 0.0446, 0.0766, 0.1406, 0.2686, 0.5246, 1.0366", \
            "0.0289, 0.0545, 0.0865, 0.1505, 0.2785, 0.5345, 1.0465", \
            "0.0424, 0.068, 0.1, 0.164, 0.292, 0.548, 1.06", \
            "0.0694, 0.095, 0.127, 0.191, 0.319, 0.575, 1.087", \
            "0.1234, 0.149, 0.181, 0.245, 0.373, 0.629, 1.141", \
            "0.2314, 0.257, 0.289, 0.353, 0.481, 0.737, 1.249", \
            "0.4474, 0.473, 0.505, 0.569, 0.697, 0.953, 1.465" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.08904, 0.11264, 0.14214, 0.20114, 0.31914, 0.55514, 1.02714", \
            "0.10609, 0.12969, 0.15919, 0.21819, 0.33619, 0.57219, 1.04419", \
            "0.12934, 0.15294, 0.18244, 0.24144, 0.35944, 0.59544, 1.06744", \
            "0.17584, 0.19944, 0.22894, 0.28794, 0.40594, 0.64194, 1.11394", \
            "0.26884, 0.29244, 0.32194, 0.38094, 0.49894, 0.73494, 1.20694", \
            "0.45484, 0.47844, 0.50794, 0.56694, 0.68494, 0.92094, 1.39294", \
            "0.82684, 0.85044, 0.87994, 0.93894, 1.05694, 1.29294, 1.76494" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0255, 0.0619, 0.1074, 0.1984, 0.3804, 0.7444, 1.4724", \
            "0.0376, 0.074, 0.1195, 0.2105, 0.3925, 0.7565, 1.4845", \
            "0.0541, 0.0905, 0.136, 0.227, 0.409, 0.773, 1.501", \
            "0.0871, 0.1235, 0.169, 0.26, 0.442, 0.806, 1.534", \
            "0.1531, 0.1895, 0.235, 0.326, 0.508, 0.872, 1.6", \
            "0.2851, 0.3215, 0.367, 0.458, 0.64, 1.004, 1.732", \
            "0.5491, 0.5855, 0.631, 0.722, 0.904, 1.268, 1.996" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.07457, 0.09177, 0.11327, 0.15627, 0.24227, 0.41427, 0.75827", \
            "0.08942, 0.10662, 0.12812, 0.17112, 0.25712, 0.42912, 0.77312", \
            "0.10967, 0.12687, 0.14837, 0.19137, 0.27737, 0.44937, 0.79337", \
            "0.15017, 0.16737, 0.18887, 0.23187, 0.31787, 0.48987, 0.83387", \
            "0.23117, 0.24837, 0.26987, 0.31287, 0.39887, 0.57087, 0.91487", \
            "0.39317, 0.41037, 0.43187, 0.47487, 0.56087, 0.73287, 1.07687", \
            "0.71717, 0.73437, 0.75587, 0.79887, 0.88487, 1.05687, 1.40087" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.019, 0.0446, 0.0766, 0.1406, 0.2686, 0.5246, 1.0366", \
            "0.0289, 0.0545, 0.0865, 0.1505, 0.2785, 0.5345, 1.0465", \
            "0.0424, 0.068, 0.1, 0.164, 0.292, 0.548, 1.06", \
            "0.0694, 0.095, 0.127, 0.191, 0.319, 0.575, 1.087", \
            "0.1234, 0.149, 0.181, 0.245, 0.373, 0.629, 1.141", \
            "0.2314, 0.257, 0.289, 0.353, 0.481, 0.737, 1.249", \
            "0.4474, 0.473, 0.505, 0.569, 0.697, 0.953, 1.465" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.10622, 0.12982, 0.15932, 0.21832, 0.33632, 0.57232, 1.04432", \
            "0.12327, 0.14687, 0.17637, 0.23537, 0.35337, 0.58937, 1.06137", \
            "0.14652, 0.17012, 0.19962, 0.25862, 0.37662, 0.61262, 1.08462", \
            "0.19302, 0.21662, 0.24612, 0.30512, 0.42312, 0.65912, 1.13112", \
            "0.28602, 0.30962, 0.33912, 0.39812, 0.51612, 0.75212, 1.22412", \
            "0.47202, 0.49562, 0.52512, 0.58412, 0.70212, 0.93812, 1.41012", \
            "0.84402, 0.86762, 0.89712, 0.95612, 1.07412, 1.31012, 1.78212" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0255, 0.0619, 0.1074, 0.1984, 0.3804, 0.7444, 1.4724", \
            "0.0376, 0.074, 0.1195, 0.2105, 0.3925, 0.7565, 1.4845", \
            "0.0541, 0.0905, 0.136, 0.227, 0.409, 0.773, 1.501", \
            "0.0871, 0.1235, 0.169, 0.26, 0.442, 0.806, 1.534", \
            "0.1531, 0.1895, 0.235, 0.326, 0.508, 0.872, 1.6", \
            "0.2851, 0.3215, 0.367, 0.458, 0.64, 1.004, 1.732", \
            "0.5491, 0.5855, 0.631, 0.722, 0.904, 1.268, 1.996" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.05823, 0.07543, 0.09693, 0.13993, 0.22593, 0.39793, 0.74193", \
            "0.07308, 0.09028, 0.11178, 0.15478, 0.24078, 0.41278, 0.75678", \
            "0.09333, 0.11053, 0.13203, 0.17503, 0.26103, 0.43303, 0.77703", \
            "0.13383, 0.15103, 0.17253, 0.21553, 0.30153, 0.47353, 0.81753", \
            "0.21483, 0.23203, 0.25353, 0.29653, 0.38253, 0.55453, 0.89853", \
            "0.37683, 0.39403, 0.41553, 0.45853, 0.54453, 0.71653, 1.06053", \
            "0.70083, 0.71803, 0.73953, 0.78253, 0.86853, 1.04053, 1.38453" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.019, 0.0446, 0.0766, 0.1406, 0.2686, 0.5246, 1.0366", \
            "0.0289, 0.0545, 0.0865, 0.1505, 0.2785, 0.5345, 1.0465", \
            "0.0424, 0.068, 0.1, 0.164, 0.292, 0.548, 1.06", \
            "0.0694, 0.095, 0.127, 0.191, 0.319, 0.575, 1.087", \
            "0.1234, 0.149, 0.181, 0.245, 0.373, 0.629, 1.141", \
            "0.2314, 0.257, 0.289, 0.353, 0.481, 0.737, 1.249", \
            "0.4474, 0.473, 0.505, 0.569, 0.697, 0.953, 1.465" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0021;
    }
  }
}
