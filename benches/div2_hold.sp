* alder_div2_1: Q toggles once on each rising edge of CLK, with each level of CLK held for half a period
* At a 100 MHz input the second divide-by-2 of a channel sees about 30 ns at each level (fin 16.7 MHz here).
.param tedge=50p period={1/fin}

vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 {vpw}
vclk clk 0 pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})

xdut clk q vdd vss vpw vdd alder_div2_1
* LOAD AS IN THE MACRO: the next divide-by-2
xload q load_q vdd vss vpw vdd alder_div2_1

.tran {period/400} {12*period}

.control
run
write div2_hold.raw v(clk) v(q) v(vdd)
.endc
.end
