* sizing_energy: stand-in for the energy bench of alder_div2_1, with the drive and load of div2_hold
* energy_fj is the energy from the divider's own supplies (VDD, VNW and VPW) per input cycle over ten
* cycles after the first two.
.param tedge=50p period={1/fin}

vdd vdd 0 {vdd}
vnw vnw 0 {vdd}
vpw vpw 0 {vpw}
vload vload 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})

xdut clk q vdd vss vpw vnw alder_div2_1
xload q load_q vload vss vpw vload alder_div2_1

.tran {period/400} {12*period}
.meas tran q_vdd integ i(vdd) from={2*period} to={12*period}
.meas tran q_vnw integ i(vnw) from={2*period} to={12*period}
.meas tran q_vpw integ i(vpw) from={2*period} to={12*period}
.meas tran energy_fj param='-(vdd*(q_vdd+q_vnw)+vpw*q_vpw)/10*1e15'
.end
