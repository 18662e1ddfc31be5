stand-in of alder_div2_1 in benches/div2_energy.sp, ideal sources and resistors only
* tests/test_holdraw.py adds the deck's lines from .csparam to .endc. Q toggles on every rising edge
* of CLK when qcycles is 2; the current sources set the held current of each park.
.param fin=1e9 tedge=20p period={1/fin} park=20n average=5n vdd=1.2 vpw=-0.6 qcycles=2
.param parked={36*period}

* SUPPLIES: 55 uA from VDD and VNW and 10 uA into VPW while clocking; the driver 30 uA, its twin 10 uA
vdd vdd 0 {vdd}
idd vdd 0 pwl(0 50u {parked+0.5n} 50u {parked+1n} 1.995u {parked+park} 1.995u {parked+park+1n} 15u
+ {parked+2*park} 15u {parked+2*park+1n} 145u {parked+3*park} 145u {parked+3*park+1n} 55u)
vnw vnw 0 {vdd}
rnw vnw 0 240k
vpw vpw 0 {vpw}
rpw vpw 0 60k
vdrv vdrv 0 {vdd}
rdrv vdrv 0 40k
vtwin vtwin 0 {vdd}
rtwin vtwin 0 120k
vss vss 0 0

* LENGTHS IN ns
vperiod period_ns 0 {period*1e9}
vpark_ns park_ns 0 {park*1e9}
vaverage average_ns 0 {average*1e9}

* CLK AND Q: 36 pulses, then CLK up at the end of the first and third park and down at the second's
vclk clk clkpark pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period} 36)
vclkpark clkpark 0 pwl(0 0 {parked+park} 0 {parked+park+tedge} {vdd} {parked+2*park} {vdd}
+ {parked+2*park+tedge} 0 {parked+3*park} 0 {parked+3*park+tedge} {vdd})
vq q qpark pulse(0 {vdd} {0.6*period} {tedge} {tedge} {0.5*qcycles*period-tedge} {qcycles*period} {floor(36/qcycles)})
vqpark qpark 0 pwl(0 0 {parked+park+0.1n} 0 {parked+park+0.1n+tedge} {vdd} {parked+3*park+0.1n} {vdd}
+ {parked+3*park+0.1n+tedge} 0)
