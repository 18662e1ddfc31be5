library (handcalc_alder) {
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  cell (alder_div2_1) {
    pin (CLK) { direction : input; clock : true; capacitance : 0.0071; rise_capacitance : 0.007; }
  }
  cell (alder_div3w_1) {
    pin (CLK) { direction : input; clock : true; capacitance : 0.0241; rise_capacitance : 0.024; }
  }
}
