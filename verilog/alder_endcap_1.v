// End cap of alder-slice: ring closure and substrate tie, no logic.
module alder_endcap_1 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
