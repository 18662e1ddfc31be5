library (small) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2); voltage_map (VSS, 0);
  lu_table_template (t3x3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.02, 0.08, 0.3"); index_2 ("0.001, 0.005, 0.02"); }
  lu_table_template (c3x3) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("0.02, 0.08, 0.3"); index_2 ("0.02, 0.08, 0.3"); }
  cell (small_tap_1) {
    area : 6.4512;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VPW) { pg_type : pwell; voltage_name : VSS; }
  }
  /* Each centre entry differs from its neighbours,
     and rise differs from fall */
  cell (small_dff_1) {
    area : 32.256;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VPW) { pg_type : pwell; voltage_name : VSS; }
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (D) { direction : input; capacitance : 0.001;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (c3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.02, 0.08, 0.3"); values ("0.041, 0.042, 0.043", "0.044, 0.0456, 0.047", "0.048, 0.049, 0.050"); }
        fall_constraint (c3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.02, 0.08, 0.3"); values ("0.051, 0.052, 0.053", "0.054, 0.0555, 0.056", "0.057, 0.058, 0.059"); }
      }
      timing () { related_pin : "CLK"; timing_type : hold_rising;
        rise_constraint (c3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.02, 0.08, 0.3"); values ("0.011, 0.012, 0.013", "0.014, 0.0123, 0.016", "0.017, 0.018, 0.019"); }
        fall_constraint (c3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.02, 0.08, 0.3"); values ("-0.011, -0.012, -0.013", "-0.014, -0.0100, -0.016", "-0.017, -0.018, -0.019"); }
      }
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; min_pulse_width_high : 0.2; min_pulse_width_low : 0.15; }
    pin (Q) { direction : output; function : "IQ";
      timing () { related_pin : "CLK"; timing_type : rising_edge; timing_sense : non_unate;
        cell_rise (t3x3) {
          index_1 ("0.02, 0.08, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.1010, 0.1020, 0.1030", \
                  "0.1110, 0.1234, 0.1130", \
                  "0.1210, 0.1220, 0.1230");
        }
        cell_fall (t3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.001, 0.005, 0.02"); values ("0.0910, 0.0920, 0.0930", "0.0940, 0.098765, 0.0960", "0.0970, 0.0980, 0.0990"); }
      }
    }
  }
  cell (small_div3_1) {
    area : 90.3168;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VPW) { pg_type : pwell; voltage_name : VSS; }
    ff (IQ1, IQ1N) { clocked_on : "CLK"; next_state : "Q2B"; }
    ff (IQ2, IQ2N) { clocked_on : "CLK"; next_state : "IQ1 & Q2B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (Q1B) { direction : output; function : "!IQ1 | (IQ2 & !CLK)";
      timing () { related_pin : "CLK"; timing_type : rising_edge; timing_sense : non_unate;
        cell_fall (t3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.001, 0.005, 0.02"); values ("0.11, 0.12, 0.13", "0.14, 0.1500, 0.16", "0.17, 0.18, 0.19"); }
      }
      timing () { related_pin : "CLK"; timing_type : combinational; timing_sense : negative_unate;
        cell_rise (t3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.001, 0.005, 0.02"); values ("0.21, 0.22, 0.23", "0.24, 0.2500, 0.26", "0.27, 0.28, 0.29"); }
      }
    }
    pin (Q2B) { direction : output; function : "IQ2N";
      timing () { related_pin : "CLK"; timing_type : rising_edge; timing_sense : non_unate;
        cell_rise (t3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.001, 0.005, 0.02"); values ("0.31, 0.32, 0.33", "0.34, 0.1300, 0.36", "0.37, 0.38, 0.39"); }
        cell_fall (t3x3) { index_1 ("0.02, 0.08, 0.3"); index_2 ("0.001, 0.005, 0.02"); values ("0.41, 0.42, 0.43", "0.44, 0.1400, 0.46", "0.47, 0.48, 0.49"); }
      }
    }
  }
}
