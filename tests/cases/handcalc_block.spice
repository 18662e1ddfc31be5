* refdiv as Magic names its nets: 1 fF from each net to the rails, plus couplings to the
* cells' inner nets, which are left out
.subckt refdiv CLK Q RESET_B VDD VSS
X0 q0 xff0_net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 q0 VSS 1e-15
Cw1 q0 xff1_db 0.5f
Cw2 q0_n VDD 0.6f
Cw3 VSS q0_n 0.4f
Cw4 q1 VSS 1f
Cw5 xout_net1 q1 2f
Cw6 q1_n VSS 1.0e-15
Cw7 d0 VSS 1f
Cw8 Q VSS 0.001p
Cw9 CLK VSS 2f
Cw10 CLK xff0_clkneg 0.3f
Cw11 xff1_clkpos CLK 0.3f
.ends
