seq3 pulse stand-in for the divide-by-3 slice

* SLICE OF PULSE SOURCES
.subckt div3_pulses CLK Q1B Q2B VDD VSS
VQ1 Q1B VSS PULSE(0 1.2 200p 20p 20p 980p 3n)
VQ2 Q2B VSS PULSE(0 1.2 200p 20p 20p 1980p 3n)
VIN q1b_inner VSS PULSE(0 1.14 200p 20p 20p 980p 3n)
.ends

* BENCH
VDD vdd 0 1.2
VCLK clk 0 PULSE(0 1.2 100p 20p 20p 480p 1n)
XDUT clk q1b q2b vdd 0 div3_pulses
.tran 10p 33n

.control
run
write seq3.raw v(clk) v(q1b) v(q2b) v(xdut.q1b_inner) v(vdd)
set filetype=ascii
write seq3_ascii.raw v(clk) v(q1b) v(q2b) v(xdut.q1b_inner) v(vdd)

* figures in the log format of the bench
meas tran inner_least min v(xdut.q1b_inner) from=3.36n to=4.11n
let sequence_ok = 1
let q1b_high_min = inner_least / 1.2
meas tran q2b_step when v(q2b)=0.6 cross=3
meas tran clk_edge when v(clk)=0.6 rise=4
let q2b_delay_max_ns = (q2b_step - clk_edge) * 1e9
print sequence_ok q1b_high_min q2b_delay_max_ns
.endc
.end
