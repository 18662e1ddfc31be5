library (handcalc_kit) {
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  /* Scalar tables, except Q rise_power of the flop, which is read at its first grid point.
     Groups that the divider never reaches hold 0.5 so that reading one shows in the total. */
  cell (sg13g2_dfrbp_1) {
    cell_leakage_power : 500;
    pin (Q) { direction : output;
      timing () { related_pin : "CLK"; timing_type : rising_edge;
        rise_transition (scalar) { values ("0.03"); }
        fall_transition (scalar) { values ("0.025"); }
      }
      internal_power () { related_pin : "CLK";
        rise_power (energy_2x2) { index_1 ("0.02, 0.1"); index_2 ("0.001, 0.02"); values ("0.030, 0.040", "0.034, 0.044"); }
        fall_power (scalar) { values ("0.031"); }
      }
      internal_power () { related_pin : "RESET_B";
        rise_power (scalar) { values ("0.5"); }
        fall_power (scalar) { values ("0.5"); }
      }
    }
    pin (Q_N) { direction : output;
      timing () { related_pin : "CLK"; timing_type : rising_edge;
        rise_transition (scalar) { values ("0.035"); }
        fall_transition (scalar) { values ("0.04"); }
      }
      internal_power () { related_pin : "CLK";
        rise_power (scalar) { values ("0.5"); }
        fall_power (scalar) { values ("0.5"); }
      }
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0028; rise_capacitance : 0.003;
      internal_power () { when : "(D * RESET_B * Q * !Q_N)";
        rise_power (scalar) { values ("0.011"); }
        fall_power (scalar) { values ("0.021"); }
      }
      internal_power () { when : "(D * RESET_B * !Q * Q_N)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.022"); }
      }
      internal_power () { when : "(!D * RESET_B * Q * !Q_N)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.040"); }
      }
      internal_power () { when : "(!D * RESET_B * !Q * Q_N)";
        rise_power (scalar) { values ("0.012"); }
        fall_power (scalar) { values ("0.013"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.5"); }
        fall_power (scalar) { values ("0.5"); }
      }
    }
    pin (D) { direction : input; capacitance : 0.0015; rise_capacitance : 0.0014;
      internal_power () { when : "CLK";
        rise_power (scalar) { values ("0.0015"); }
        fall_power (scalar) { values ("0.0011"); }
      }
      internal_power () { when : "(!CLK * RESET_B)";
        rise_power (scalar) { values ("0.5"); }
        fall_power (scalar) { values ("0.5"); }
      }
    }
    pin (RESET_B) { direction : input; capacitance : 0.005; }
  }
  cell (sg13g2_and2_1) {
    cell_leakage_power : 100;
    pin (A) { direction : input; capacitance : 0.0025; }
    pin (B) { direction : input; capacitance : 0.0026; }
    pin (X) { direction : output; function : "(A*B)";
      timing () { related_pin : "A";
        rise_transition (scalar) { values ("0.03"); }
        fall_transition (scalar) { values ("0.02"); }
      }
      timing () { related_pin : "B";
        rise_transition (scalar) { values ("0.031"); }
        fall_transition (scalar) { values ("0.021"); }
      }
      internal_power () { related_pin : "A";
        rise_power (scalar) { values ("0.5"); }
        fall_power (scalar) { values ("0.0056"); }
      }
      internal_power () { related_pin : "B";
        rise_power (scalar) { values ("0.008"); }
        fall_power (scalar) { values ("0.5"); }
      }
    }
  }
  cell (sg13g2_inv_1) {
    cell_leakage_power : 60;
    pin (A) { direction : input; capacitance : 0.0029; }
    pin (Y) { direction : output; function : "!(A)";
      timing () { related_pin : "A";
        rise_transition (scalar) { values ("0.04"); }
        fall_transition (scalar) { values ("0.03"); }
      }
      internal_power () { related_pin : "A";
        rise_power (scalar) { values ("0.0015"); }
        fall_power (scalar) { values ("0.0016"); }
      }
    }
  }
}
