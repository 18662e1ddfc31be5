* div2_energy: energy per input cycle and held supply current of alder_div2_1, driven and loaded as in fmax3
* One run at fin: 36 clock pulses, then CLK parked low, high, low and high for 200 ns each.
* energy_fj, the energy from the divider's own supplies (VDD, VNW and VPW) per input cycle over 30
* input cycles, and clock_fj, the energy per input cycle from the clock driver's supply less that of
* its unloaded twin; both only when Q toggles once on each rising edge of CLK in that window.
* held_low_q0_na, held_low_q1_na, held_high_q0_na and held_high_q1_na, the current that VDD and VNW
* deliver with CLK parked at a level and Q at a value, averaged over the last 50 ns of the park, and
* held_na, the largest of the four. Each park's levels are read from the waveform and printed as
* "park N: CLK c, Q q". alder/holdraw.py reads every figure again from div2_energy.raw.
.param fin=3.333e8
.param tedge=20p period={1/fin} park=200n average=50n

* SUPPLIES: the divider, the clock driver, its unloaded twin and the load each have their own
vdd vdd 0 {vdd}
vnw vnw 0 {vdd}
vpw vpw 0 {vpw}
vdrv vdrv 0 {vdd}
vtwin vtwin 0 {vdd}
vload vload 0 {vdd}
vpwload vpwload 0 {vpw}
vss vss 0 0

* LENGTHS IN ns, FOR alder/holdraw.py
vperiod period_ns 0 {period*1e9}
vpark_ns park_ns 0 {park*1e9}
vaverage average_ns 0 {average*1e9}

* CLOCK: an ideal ramp into a CMOS inverter, whose output is CLK; CLK rises at (k + 0.5) periods
* for k up to 35 and falls at 36 periods. vpark in series then raises CLK at the end of the first
* park, lowers it at the end of the second and raises it at the end of the third.
vin clkin parked pulse({vdd} 0 {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period} 36)
vpark parked 0 pwl(0 0 {36*period+park} 0 {36*period+park+tedge} {-vdd}
+ {36*period+2*park} {-vdd} {36*period+2*park+tedge} 0 {36*period+3*park} 0 {36*period+3*park+tedge} {-vdd})
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=8u l=0.13u ng=4
xdrvn clk clkin vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xtwinp twin clkin vtwin vtwin sg13_lv_pmos w=8u l=0.13u ng=4
xtwinn twin clkin vss vss sg13_lv_nmos w=4u l=0.13u ng=2

xdut clk q vdd vss vpw vnw alder_div2_1
* LOAD AS IN THE MACRO: the next divide-by-2, on a supply of its own
xload q load_q vload vss vpwload vload alder_div2_1

.csparam fin = {fin}
.csparam park = {park}
.csparam average = {average}
* Gear integration: the trapezoidal rule rings by about a microampere from point to point on the
* supply currents of a parked cell, around a mean a thousand times smaller
.option method=gear
.tran {period/100} {36*period+4*park}
.option klu

.control
run
write div2_energy.raw v(clk) v(q) v(vdd) v(vpw) v(period_ns) v(park_ns) v(average_ns) i(vdd) i(vnw) i(vpw) i(vdrv) i(vtwin)
let p = v(period_ns)[0] * 1e-9
let vd = v(vdd)[0]
let half = vd / 2
let points = length(time)
let index = vector(points - 1)
let t_a = time[0, points - 2]
let t_b = time[1, points - 1]

* DIVIDE BY 2: Q crosses VDD/2 once in the input period after each of the 30 rising crossings of
* CLK inside the energy window, each crossing of CLK interpolated
let t0 = 6.25 * p
let t1 = 36.25 * p
let clk_up = v(clk) ge half
let rise = clk_up[1, points - 1] * (1 - clk_up[0, points - 2]) * (t_b ge t0) * (t_a le t1)
let q_up = v(q) ge half
let turn = abs(q_up[1, points - 1] - q_up[0, points - 2])
let found = 0
let good = 1
let from = -1
while found lt 30
  let next = vecmin(index + 1e9 * (1 - rise * (index gt from)))
  if next ge 1e9
    let good = 0
    break
  end
  let a = v(clk)[next]
  let b = v(clk)[next + 1]
  let at = time[next] + (half - a) / (b - a) * (time[next + 1] - time[next])
  * a count taken as a mean times the length carries rounding, so it is compared with 1 +- 0.5
  let toggles = mean(turn * (t_b ge at) * (t_b lt at + p)) * (points - 1)
  if abs(toggles - 1) gt 0.5
    let good = 0
  end
  let from = next
  let found = found + 1
end
if vecmax(rise * (index gt from)) gt 0
  let good = 0
end
echo "divides by 2: $&good"

* ENERGY PER INPUT CYCLE OVER 30 CYCLES FROM 6.25 PERIODS
* The window's ends lie a quarter period from the clock edges. Each charge is a trapezoidal sum over
* the simulated points, as in benches/divide3.inc; a supply that delivers energy has a negative charge.
if good eq 1
  let width = (t_b - t_a) * (t_a ge t0) * (t_b le t1) * (points - 1) / 2
  let q_vdd = mean(width * (i(vdd)[0, points - 2] + i(vdd)[1, points - 1]))
  let q_vnw = mean(width * (i(vnw)[0, points - 2] + i(vnw)[1, points - 1]))
  let q_vpw = mean(width * (i(vpw)[0, points - 2] + i(vpw)[1, points - 1]))
  let q_drv = mean(width * (i(vdrv)[0, points - 2] + i(vdrv)[1, points - 1]))
  let q_twin = mean(width * (i(vtwin)[0, points - 2] + i(vtwin)[1, points - 1]))
  let vp = v(vpw)[0]
  let energy = -(vd * (q_vdd + q_vnw) + vp * q_vpw) / 30 * 1e15
  let clock = -vd * (q_drv - q_twin) / 30 * 1e15
  echo "energy_fj = $&energy"
  echo "clock_fj = $&clock"
else
  echo "error: Q does not toggle once on each rising edge of CLK, so the energy is not measured"
end

* HELD CURRENT OF EACH PARK
* The mean over the last 50 ns of the current that VDD and VNW deliver. VPW is left out: the corners
* hold it at 0 V, where it delivers no power, and the junction current it takes in comes from the two.
* Q is 0 or 1 only when it stays on one side of VDD/2 for the whole of that time.
let held = 0 * vector(4)
let seen = 0 * vector(4)
let slots = vector(4)
let delivered = -(i(vdd) + i(vnw))
let k = 0
while k lt 4
  let stop = 36 * p + (k + 1) * park
  let start = stop - average
  let inside = (t_a ge start) * (t_b le stop)
  let span = mean(inside * (t_b - t_a))
  let current = mean(inside * (t_b - t_a) * (delivered[0, points - 2] + delivered[1, points - 1]) / 2) / span * 1e9
  let level = v(q)[0, points - 2]
  let lowest = vecmin(level + 10 * (1 - inside))
  let highest = vecmax(level - 10 * (1 - inside))
  let clock_level = mean(v(clk)[0, points - 2] * inside) / mean(inside) ge half
  let number = k + 1
  if lowest ge half
    let slot = 2 * clock_level + 1
    echo "park $&number: CLK $&clock_level, Q 1"
  else
    if highest lt half
      let slot = 2 * clock_level
      echo "park $&number: CLK $&clock_level, Q 0"
    else
      let slot = -1
      echo "park $&number: CLK $&clock_level, Q unsettled"
    end
  end
  let pick = slots eq slot
  let held = held * (1 - pick) + pick * current
  let seen = seen + pick
  let k = k + 1
end

let low_q0 = held[0]
let low_q1 = held[1]
let high_q0 = held[2]
let high_q1 = held[3]
if seen[0] eq 1
  echo "held_low_q0_na = $&low_q0"
end
if seen[1] eq 1
  echo "held_low_q1_na = $&low_q1"
end
if seen[2] eq 1
  echo "held_high_q0_na = $&high_q0"
end
if seen[3] eq 1
  echo "held_high_q1_na = $&high_q1"
end
if vecmin(seen) eq 1
  let largest = vecmax(held)
  echo "held_na = $&largest"
else
  echo "error: the four parks did not hold each level of CLK with each value of Q once"
end
.endc
.end
