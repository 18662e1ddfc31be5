* alder_dff_1: Q follows D over 16 rising edges of CLK at fin
* D changes a quarter period after each rising edge, while CLK is high.
.param tedge=20p period={1/fin}

vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 {vpw}
vclk clk 0 pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
* pattern 0 1 1 0 1 0 0 1 1 0 0 0 1 1 1 0, one bit per period from 0.75 periods
vd d 0 pwl(0 0
+ {1.75*period} 0 {1.75*period+tedge} {vdd}
+ {3.75*period} {vdd} {3.75*period+tedge} 0
+ {4.75*period} 0 {4.75*period+tedge} {vdd}
+ {5.75*period} {vdd} {5.75*period+tedge} 0
+ {7.75*period} 0 {7.75*period+tedge} {vdd}
+ {9.75*period} {vdd} {9.75*period+tedge} 0
+ {12.75*period} 0 {12.75*period+tedge} {vdd}
+ {15.75*period} {vdd} {15.75*period+tedge} 0)

xdut d clk q vdd vss vpw vdd alder_dff_1
cq q 0 3f

.tran {period/400} {17.5*period}
.control
run
wrdata dff_schematic.txt v(clk) v(d) v(q)
.endc
.end
