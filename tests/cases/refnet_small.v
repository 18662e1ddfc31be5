// blocks/refdiv as the flow writes it in 6_final.v: ports listed by name, one declaration a line,
// pins in the flow's order rather than the kit's
module refdiv (CLK,
    Q,
    RESET_B);
 input CLK;
 output Q;
 input RESET_B;

 wire d0;
 wire q0;
 wire q0_n;
 wire q1;
 wire q1_n;

 sg13g2_dfrbp_1 ff0 (.RESET_B(RESET_B),
    .D(d0),
    .Q(q0),
    .Q_N(q0_n),
    .CLK(CLK));
 sg13g2_dfrbp_1 ff1 (.RESET_B(RESET_B),
    .D(q0),
    .Q(q1),
    .Q_N(q1_n),
    .CLK(CLK));
 /* the next state of ff0 */
 sg13g2_and2_1 next0 (.A(q0_n),
    .B(q1_n),
    .X(d0));
 sg13g2_inv_1 out (.Y(Q),
    .A(q1));
endmodule
