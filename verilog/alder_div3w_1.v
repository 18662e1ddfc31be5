// Wired divide-by-3 slice of alder-slice; Q1B and Q2B step 11, 01, 00 on rising edges of CLK.
module alder_div3w_1 (CLK, Q1B, Q2B, VDD, VSS, VPW, VNW);
  input CLK;
  output reg Q1B;
  output reg Q2B;
  inout VDD;
  inout VSS;
  inout VPW;
  inout VNW;

  initial begin
    Q1B = 1'b1;
    Q2B = 1'b1;
  end

  // The unused state 10 goes to 11, so any power-up state joins the cycle within one edge.
  always @(posedge CLK) begin
    Q1B <= ~Q2B;
    Q2B <= ~Q2B | Q1B;
  end

  // In state 00, P_WIR lifts Q1B_INNER from A2 while CLK is low, so Q1B rises before the edge.
  always @(negedge CLK)
    if (!Q1B && !Q2B)
      Q1B <= 1'b1;
endmodule
