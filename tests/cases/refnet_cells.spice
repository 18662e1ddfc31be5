* three cells of sg13g2_stdcell with the kit's port order; one header runs onto a second line

.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
.ends

.SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
XN0 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ENDS

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
