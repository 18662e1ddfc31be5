// Tap cell of alder-slice: well ties only, no logic.
module alder_tap_1 (VDD, VSS, VPW, VNW);
  inout VDD;
  inout VSS;
  inout VPW;
  inout VNW;
endmodule
