* ref3: highest input frequency and energy per input cycle of the kit's divide-by-3, measured as fmax3 measures alder_div3w_1
* fmax_ghz: the highest input frequency at which its output Q has a period of three input periods over
* 30 input cycles, found by bisection in a fixed count of steps; it is measured when no fin is
* given, as for the row ref3_fmax. With a fin, one run at fin gives energy_fj, the energy from
* the divider's own supply (VDD) per input cycle, and clock_fj, the energy per input
* cycle from the clock driver's supply less that of its unloaded twin, and div2_first_fj and
* div2_second_fj, the energy per input cycle of the two divide-by-2 stages of the load. benches/fmax3.sp has the
* same driver and load, and both take their measurements from benches/divide3.inc.
.param fin=0
.param tedge=20p period={fin > 0 ? 1/fin : 1n}

* The divider is blocks/refdiv, two sg13g2_dfrbp_1, an sg13g2_and2_1 and an sg13g2_inv_1 placed and
* routed by OpenROAD-flow-scripts and extracted by `signoff extract signoff/refdiv.toml`.
.include $ROOT/build/extracted/refdiv.spice

* SUPPLIES: the divider, the clock driver, its unloaded twin and the load each have their own.
* The kit's cells have no well pins, so vnw and vpw of benches/divide3.inc feed nothing here.
vdd vdd 0 {vdd}
vnw vnw 0 {vdd}
vpw vpw 0 {vpw}
vdrv vdrv 0 {vdd}
vtwin vtwin 0 {vdd}
vload vload 0 {vdd}
vload2 vload2 0 {vdd}
vpwload vpwload 0 {vpw}
vss vss 0 0
vperiod period_ns 0 {period*1e9}

* CLOCK: an ideal ramp into a CMOS inverter, whose output is CLK; CLK rises at (k + 0.5) periods
vin clkin 0 pulse({vdd} 0 {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
xdrvp clkpin clkin vdrv vdrv sg13_lv_pmos w=8u l=0.13u ng=4
xdrvn clkpin clkin vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xtwinp twin clkin vtwin vtwin sg13_lv_pmos w=8u l=0.13u ng=4
xtwinn twin clkin vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* the charge into CLK, for the second reading of clock_fj
vclk clkpin clk 0

* RESET_B is low for the first input period, from a source of its own
vreset reset_b 0 pwl(0 0 {period} 0 {period+tedge} {vdd})
xdut clk out reset_b vdd vss refdiv
* LOAD AS IN THE MACRO: the output clocks the channel's two divide-by-2 stages, each on a supply of its own
xload out load_q vload vss vpwload vload alder_div2_1
xload2 load_q load_q2 vload2 vss vpwload vload2 alder_div2_1

.include $ROOT/benches/divide3.inc
.end
