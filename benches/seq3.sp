* alder_div3w_1: Q1b and Q2b step 11, 01, 00 over 30 input cycles at fin
* The state is sampled at the end of each high phase of CLK, because Q1b may rise through P_WIR
* in the low phase that ends state 00. Cycle 0 is left out as the power-up cycle.
.param tedge=20p period={1/fin}

vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 {vpw}
vclk clk 0 pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
vperiod period_ns 0 {period*1e9}

* STBY held low, so the divider runs
xdut clk vss q1b q2b vdd vss vpw vdd alder_div3w_1
* LOADS AS IN THE MACRO
* Q2B clocks the channel's first divide-by-2; Q1B is no port of the macro and stays open.
xload q2b load_q vdd vss vpw vdd alder_div2_1

.tran {period/500} {32*period}

.control
run
write seq3.raw v(clk) v(q1b) v(q2b) v(xdut.q1b_inner) v(vdd)

* STATES AND THE HELD LEVEL OF Q1B_INNER, FROM THE SIMULATED POINTS
* Each output is sampled at the first point at or after the falling edge's midpoint, the end of
* the high phase. Masks pick the points of a window.
let vd = v(vdd)[0]
let period = v(period_ns)[0] * 1e-9
let edge = 10e-12
let points = length(time)
let ok = 1
let found = 0
let low = vd
let previous = -1
let k = 1
while k le 30
  let sample = floor(mean(time lt (k + 1) * period + edge) * points + 0.5)
  let state = 2 * (v(q1b)[sample] gt vd / 2) + (v(q2b)[sample] gt vd / 2)
  if state eq 2
    let ok = 0
  end
  if previous ge 0
    let expected = 1 * (previous eq 3) + 3 * (previous eq 0)
    if state ne expected
      let ok = 0
    end
  end

  * Q1b holds its 1 from a quarter period after the edge that sets state 11 to the next edge.
  if state eq 3
    let from = (k + 0.75) * period + edge
    let to = (k + 1.5) * period + edge
    let held = vecmin(v(xdut.q1b_inner) + 10 * ((time lt from) + (time gt to)))
    if held lt low
      let low = held
    end
    let found = 1
  end
  let previous = state
  let k = k + 1
end

* Without a cycle in state 11 there is no held 1 to measure, so q1b_high_min is left out.
echo "sequence_ok = $&ok"
if found eq 1
  let share = low / vd
  echo "q1b_high_min = $&share"
else
  echo "no cycle of 1 to 30 holds state 11"
end

* LATEST CROSSING OF Q2B AFTER A RISING EDGE
* Each crossing of VDD/2 is timed at the first point at or after it, from the midpoint of the last
* rising CLK edge before that point. Cycles 1 to 30 run from the edge at 1.5 periods to the one at 31.5.
let last = points - 1
let now = time[1,last]
let above = v(q2b) gt vd / 2
let crossed = above[1,last] ne above[0,last - 1]
let judged = (now ge 1.5 * period + edge) * (now lt 31.5 * period + edge)
let since = now - 0.5 * period - edge
let delay = since - floor(since / period) * period

* Without a crossing there is nothing to time, so q2b_delay_max_ns is left out.
if vecmax(crossed * judged) gt 0
  let latest = vecmax(delay * crossed * judged) * 1e9
  echo "q2b_delay_max_ns = $&latest"
else
  echo "Q2B crosses VDD/2 nowhere in cycles 1 to 30"
end
.endc
.end
