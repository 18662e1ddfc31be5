// Divide-by-2 slice of alder-slice; Q toggles on each rising edge of CLK.
module alder_div2_1 (CLK, Q, VDD, VSS, VPW, VNW);
  input CLK;
  output reg Q;
  inout VDD;
  inout VSS;
  inout VPW;
  inout VNW;

  initial Q = 1'b0;

  always @(posedge CLK)
    Q <= ~Q;
endmodule
