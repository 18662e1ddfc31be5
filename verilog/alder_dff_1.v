// E-TSPC D flip-flop of alder-slice, rising edge, with a static output inverter.
module alder_dff_1 (D, CLK, Q, VDD, VSS, VPW, VNW);
  input D;
  input CLK;
  output reg Q;
  inout VDD;
  inout VSS;
  inout VPW;
  inout VNW;

  always @(posedge CLK)
    Q <= D;
endmodule
