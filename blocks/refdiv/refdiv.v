// refdiv: the kit's divide-by-3 as a synthesizer team builds it today, for the ref3 bench.
// Two sg13g2_dfrbp_1 count 00, 10, 01 (q0 q1): D0 is the AND of both inverted outputs, D1 is q0.
// The output leaves through an sg13g2_inv_1, as alder_div3w_1's outputs leave through static
// inverters, so Q is the inverse of q1: low for one input cycle in three.
module refdiv (
  input  wire CLK,
  input  wire RESET_B,
  output wire Q
);
  wire d0, q0, q0_n, q1, q1_n;

  sg13g2_dfrbp_1 ff0 (.CLK(CLK), .RESET_B(RESET_B), .D(d0), .Q(q0), .Q_N(q0_n));
  sg13g2_dfrbp_1 ff1 (.CLK(CLK), .RESET_B(RESET_B), .D(q0), .Q(q1), .Q_N(q1_n));
  sg13g2_and2_1 next0 (.A(q0_n), .B(q1_n), .X(d0));
  sg13g2_inv_1 out (.A(q1), .Y(Q));
endmodule
