Cells
=====

alder-slice is a set of pitch-matched slices on AlderSite (0.48 um by 6.72 um) and a four-channel
divide-by-12 macro built from them. Every NMOS sits in an isolated p-well, so each row (and each
channel of the macro) can take its own body bias on VPW.

Supplies and bias
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - port
     - use
     - level
   * - VDD
     - PMOS sources, Metal1 rail on the top edge
     - 1.2 V nominal
   * - VSS
     - NMOS sources, Metal1 rail on the bottom edge, substrate ties
     - 0 V
   * - VPW
     - isolated p-well, body of every NMOS, Metal3 strip
     - 0 V, from -0.6 V (reverse) to +0.3 V (forward)
   * - VNW
     - n-well, isolation ring and nBuLay, body of every PMOS, Metal3 strip
     - VDD

Below 1.6 V minus VDD, VPW takes the gate-to-body and drain-to-body voltage of an NMOS past the
1.6 V maximum of the kit's sg13_lv models.

VNW must stay at or above VDD, VPW and VSS at all times, during power-up and power-down as well.
With VNW below VDD, every PMOS source junction is forward biased and injects current into the
isolated p-well and the substrate, which can trigger latch-up. The supply sequence must therefore
raise VNW no later than VDD and lower it no earlier. VPW and VNW never share metal with VDD or
VSS.

Cells built
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - cell
     - size
     - content
   * - alder_tap_1
     - 2 sites
     - P+ tie of the isolated p-well on VPW and N+ tie of the n-well on VNW, each up to its
       Metal3 strip through two contacts, two Via1 and two Via2. It keeps the ring closed on both sides and can stand anywhere in a row.
   * - alder_endcap_1
     - 5 sites
     - Closes the ring at a row end with a vertical NWell strip over nBuLay, and holds a P+
       substrate tie on VSS outside the ring. It is mirrored at the right end of a row and must
       only face outwards.
   * - alder_dff_1
     - 10 sites
     - E-TSPC D flip-flop, rising edge, with a static output inverter. Pins D and CLK (inputs)
       and Q (output) on Metal2. Described below.
   * - alder_div3w_1
     - 36 sites
     - Wired divide-by-3 of two E-TSPC flip-flops and P_WIR, with static buffers to Q1B and Q2B
       and a standby input. Pins CLK and STBY (inputs) and pins Q1B and Q2B (outputs) on Metal2.
       Described below.
   * - alder_div2_1
     - 11 sites
     - Divide-by-2, a TSPC toggle flip-flop whose QB feeds its first stage, with a static
       inverter to Q. Pin CLK (input) and pin Q (output) on Metal2. Described below.
   * - alder_fill_1, alder_fill_2, alder_fill_4
     - 1, 2 and 4 sites
     - No device. Carries the rails, the wells, nBuLay, pSD over the PMOS half and the VPW and
       VNW strips across a gap in a row (LEF class CORE SPACER). The one- and two-site fills meet
       the kit's minimum widths of nBuLay and NWell only beside other cells, as the tap does.

A row is laid as end cap, tap, cells, tap and end cap, with taps at most 28 um apart, and fill in
every gap. The slices hold no well ties of their own. doc/blocks.rst gives a routed block of them.

alder_dff_1
-----------

The flip-flop follows the E-TSPC form that the divide-by-3 of Low Power Counter Design Using
Wired Logic Circuit Technique (Section 2) builds on. Three stages of one pMOS and one nMOS each
store the data on their nodes, and a static inverter drives Q, so no wire loads a dynamic node and
Q reaches the rails. The schematic is netlist/alder_dff_1.py and the layout cells/alder_dff_1.stick.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 12 44

   * - device
     - type
     - W (um)
     - L (um)
     - gate
     - role
   * - p1
     - sg13_lv_pmos
     - 0.30
     - 0.50
     - D
     - pulls A high while CLK is low and D is low
   * - n1
     - sg13_lv_nmos
     - 0.30
     - 0.60
     - CLK
     - holds A low while CLK is high, against p1 when D is low
   * - p2
     - sg13_lv_pmos
     - 1.70
     - 0.13
     - CLK
     - precharges B while CLK is low, against n2 when A is high
   * - n2
     - sg13_lv_nmos
     - 0.60
     - 0.40
     - A
     - discharges B after the rising edge when A was high
   * - p3
     - sg13_lv_pmos
     - 0.60
     - 0.13
     - B
     - pulls QB high while CLK is high and B is low, against n3
   * - n3
     - sg13_lv_nmos
     - 0.30
     - 0.80
     - CLK
     - pulls QB low while CLK is high and B is high
   * - p4, n4
     - inverter
     - 0.80, 0.50
     - 0.13
     - QB
     - static output Q

A is the node of the first stage, B that of the second, and QB that of the third. On the rising
edge A holds the inverse of D from the low phase, B falls if A is high, and QB takes the inverse
of D. QB is held on its own capacitance while CLK is low. Three ratioed conditions set the sizes:
n1 must keep A below the threshold of n2 against p1, p2 must keep B high enough against n2 that p3
stays off, and p3 must lift QB above the threshold of the output inverter against n3. At the edge,
n2 must discharge B before n1 has pulled A down, which is why n1 and n3 are long and weak. Each
ratioed condition draws static current while it lasts.

Operating conditions
~~~~~~~~~~~~~~~~~~~~

- D may change only while CLK is high. A D that rises while CLK is low is not captured, because
  node A, once charged by a low D, is discharged only at the next rising edge. A D that falls
  while CLK is low is captured. In a divider, D comes from a flip-flop on the same clock and
  changes just after the rising edge, so the condition holds there.
- CLK must not stay low longer than its nodes hold. The bench below tests low phases of 5 ns
  (100 MHz).

signoff's logic check runs the cell on its own vectors in signoff/alder.toml, which change D only
while CLK is high, with a step of 2 ns. In a scratch clone without those vectors, ``signoff run
signoff/alder.toml --only logic`` (signoff 1.6c) ran signoff's default vectors with 6 ns steps, and
7 of 48 steps differed at each of tt, ss and ff. At each corner the first of them came after D rose
while CLK was low, which the cell does not capture. The cell's Liberty states this data window
with a setup of a rising D from the falling edge of CLK (doc/characterisation.rst).

Schematic bench
~~~~~~~~~~~~~~~

benches/dff_schematic.sp clocks the flip-flop with 20 ps edges and a 3 fF load on Q, and changes
D a quarter period after each rising edge through the pattern 0 1 1 0 1 0 0 1 1 0 0 0 1 1 1 0.
alder/follow.py reads the waveforms after the run and judges Q over each period from 0.35 of a
period after a rising edge to just before the next one. It prints q_follows_d (1 when Q stays within
10% of the rail that D asked for after all 16 judged edges), q_errors and q_margin (the least share
of VDD by which Q stays off the wrong rail). signoff runs the bench only when a specification row
names it, so it is run by hand with ``signoff sim``.

The table gives q_margin from ``signoff sim signoff/alder.toml dff_schematic --schematic --corner
C --at fin=1e9,1e8 --at vpw=-0.6,0,0.3`` on the schematic, and from the same command without
``--schematic`` on the netlist of ``signoff extract``, run with signoff 1.6c on 2026-12-20.
q_follows_d was 1 at every point.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 16

   * - corner
     - fin
     - VPW (V)
     - schematic
     - extracted
   * - tt
     - 1 GHz
     - -0.6, 0, +0.3
     - 0.973, 0.974, 0.975
     - 0.977, 0.978, 0.979
   * - tt
     - 100 MHz
     - -0.6, 0, +0.3
     - 0.972, 0.973, 0.974
     - 0.977, 0.977, 0.978
   * - ss
     - 1 GHz
     - -0.6, 0, +0.3
     - 0.966, 0.967, 0.969
     - 0.972, 0.972, 0.974
   * - ss
     - 100 MHz
     - -0.6, 0, +0.3
     - 0.967, 0.968, 0.969
     - 0.972, 0.972, 0.974
   * - ff
     - 1 GHz
     - -0.6, 0, +0.3
     - 0.979, 0.980, 0.981
     - 0.983, 0.983, 0.984
   * - ff
     - 100 MHz
     - -0.6, 0, +0.3
     - 0.979, 0.980, 0.981
     - 0.982, 0.983, 0.983

The sizes came from random searches over W and L of the six E-TSPC devices, each candidate
simulated on the schematic in ngspice at the points of the table and at the extra points below.
The scripts of these searches are not kept in the repository. A first sizing passed every point on
its schematic but failed at ss, 1 GHz and VPW -0.6 V on its extracted netlist (q_margin 0.455), because
the wiring of A and B (about 1 fF each) slowed the race at the rising edge. The searches were then
run with 1.0, 0.95 and 0.75 fF added to A, B and QB, and the sizes above were the one candidate
that held every point of the table with those capacitors.

At the extra points the flip-flop does not hold. On its extracted netlist at ff, 125 C, 1.32 V and
100 MHz (``--corner ff --at temp=125 --at vpw=-0.6,0,0.3 --at fin=1e8``), q_follows_d was 1 at
VPW -0.6 V (q_margin 0.979) and 0 at VPW 0 V and +0.3 V (4 errors each, q_margin -0.008 both). In
a 5 ns low phase the leakage of fast silicon at 125 C moves the held nodes across their
thresholds. That holds for the bench's D, which changes a quarter period after the rising edge.
With D changing just after the rising edge, as in a divider, the flip-flop also fails at ff with
VPW -0.6 V and at tt, 125 C, 1.32 V with VPW +0.3 V: a scratch copy of the bench with each D edge
100 ps after the rising edge of CLK, run on the extracted netlist with ``signoff sim
signoff/alder.toml dff_schematic --corner C --at temp=125 --at vdd=1.32 --at fin=1e8 --at
vpw=-0.6,0,0.3`` (signoff 1.6c, 2026-12-22), gave q_follows_d 0 with 4 errors at ff with every VPW
(q_margin -0.009, -0.008 and -0.008) and at tt with VPW +0.3 V (-0.009), and 1 at tt with -0.6 and
0 V (0.976 and 0.977). The committed bench does not run that timing. This is the case R2-4 of the
design review, which the divider benches must meet, and signoff/pending lists it.

alder_div3w_1
-------------

The wired divide-by-3 of Low Power Counter Design Using Wired Logic Circuit Technique (Section 2)
is two E-TSPC flip-flops of the form of alder_dff_1 and one always-on pMOS, P_WIR, in place of the
AND gate and the inverter of the conventional counter. Flip-flop 1 samples Q2B_INNER, so its
output Q1B_INNER takes the inverse. The first stage of flip-flop 2 is pulled high by its data pMOS
when Q2B_INNER is 0 and through P_WIR when Q1B_INNER is 1. The state (Q1b, Q2b) therefore steps
11, 01, 00, and the unused state 10 goes to 11 at the next edge. Q1B and Q2B leave the slice
through static buffers of two inverters, so no wire loads Q1B_INNER or Q2B_INNER. A standby input
(STBY, below) stops the current of the ratioed stages. The schematic is netlist/alder_div3w_1.py
and the layout cells/alder_div3w_1.stick.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 56

   * - devices
     - W (um)
     - L (um)
     - gate
     - role
   * - p1a, n1a
     - 0.30, 0.58
     - 0.32, 0.745
     - Q2B_INNER, CLK
     - first stage of flip-flop 1, node A1. n1a has its source on VSS.
   * - p2a, n2a
     - 1.245, 1.05
     - 0.20, 0.31
     - CLK, A1
     - second stage, node B1
   * - p3a, n3a
     - 1.66, 0.30
     - 0.13, 1.14
     - B1, CLK
     - third stage, node Q1B_INNER
   * - pwir
     - 0.63
     - 0.13
     - VSS
     - P_WIR, from Q1B_INNER to A2
   * - p1b, n1b
     - 0.38, 0.435
     - 0.32, 0.80
     - Q2B_INNER, CLK
     - first stage of flip-flop 2, node A2
   * - p2b, n2b
     - 1.99, 0.47
     - 0.215, 0.135
     - CLK, A2
     - second stage, node B2
   * - p3b, n3b
     - 1.46, 0.665
     - 0.165, 0.605
     - B2, CLK
     - third stage, node Q2B_INNER
   * - pi1, ni1, po1, no1
     - 1.685, 0.30, 0.745, 0.54
     - 0.13
     - Q1B_INNER, Q1
     - buffer to Q1B
   * - pi2, ni2a, ni2b, po2, no2
     - 0.95, 0.58, 0.58, 1.60, 1.05
     - 0.135, 0.32, 0.32, 0.13, 0.13
     - Q2B_INNER, Q2
     - buffer to Q2B. Its first nMOS is two gates, which share the columns of p1a and p1b.
   * - nfa, nfb, nfc
     - 1.13, 1.13, 1.09
     - 0.155, 0.155, 0.14
     - RUN
     - footer from FOOT, the sources of n2a, n3a, n1b, n2b and n3b, to VSS
   * - pc1, pc2
     - 0.30
     - 0.155
     - RUN
     - clamps that pull Q1B_INNER and Q2B_INNER to VDD in standby
   * - ps, pclk, ns
     - 0.60, 1.00, 0.30
     - 0.13
     - STBY, CLK, STBY
     - the latch that makes RUN

The paper argues that P_WIR lets Q1b fall only to the threshold of a pMOS, which reads as a 1 at
low supply. At 1.2 V on sg13_lv_pmos that is not so, and Q1B_INNER keeps its 1 by timing. While
CLK is high in state 11, p3a holds Q1B_INNER up against n3a and against n1b through P_WIR. While
CLK is low, Q1B_INNER floats and shares its charge with A2 through P_WIR. Its buffer input is
large so that the shared level stays high. The same path works the other way in state 00: A2 is
pulled high by p1b while CLK is low and lifts Q1B_INNER through P_WIR, so Q1B rises before the
rising edge that starts state 11. The Verilog model (verilog/alder_div3w_1.v) follows this, and
the seq3 bench samples the state at the end of each high phase of CLK for the same reason.

The sizes come from the sizing script (section Sizing below). The first sizes came from random
searches over W and L on the schematic, whose scripts were not kept, and signoff/pending holds
what they missed until this sizing.

signoff's logic check runs the cell with a step of 2 ns from the power-up state 11, given in
signoff/alder.toml as start values of Q1B_INNER and Q2B_INNER, with STBY at both levels.

Standby
~~~~~~~

No parked level of CLK stops the ratioed current of the divider in every state (design review
R2-2), so the cell has a standby input. STBY high pulls RUN low through ns at once. RUN low opens
the footer, which cuts every pull-down of the dynamic stages but n1a, and turns on the clamps pc1
and pc2, which pull both buffer inputs to VDD. The outputs then show state 11 whatever CLK does,
and no path of the dynamic stages conducts from VDD to VSS. In the Liberty view STBY is an
asynchronous clear of both state variables, with arcs from STBY to Q1B and Q2B.

STBY low lets ps and pclk pull RUN up, but only while CLK is low, so a release never acts as a
clock edge. The divider then counts from state 11 at the first rising edge that comes at least the
recovery time after RUN can rise, and at the next edge otherwise. n1a has its source on VSS, so A1
is pulled low whenever CLK is high in standby, as in a running state 11. RUN has no keeper: with
STBY low and CLK high it is held by its charge, which only a very long high phase could drain.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - rule
     - reason
   * - Hold STBY high while the supplies ramp.
     - With STBY low the ratioed stages come up fighting and draw 25 to 600 uA with nodes at middle
       levels (review finding S-7). With STBY high the cell comes up in state 11.
   * - STBY may fall at any level of CLK.
     - RUN rises only in the next low phase of CLK (review finding S-2).
   * - Raise STBY while CLK is low where the last output pulse must be whole.
     - STBY rising shortly after an edge that drops Q2B lifts Q2B again after that delay, a pulse
       that the next divide-by-2 may count (review finding S-5). The count is not kept through
       standby in any case.
   * - Enter standby from state 00 with CLK low and leave it before a rising edge, and the first
       rising edge after the release is ignored.
     - A1 is left high by state 00 and is not pulled low until CLK rises. The Liberty and Verilog
       model counts that edge, so the logic check would differ there. signoff's own vectors do not
       take this path, alder/char's sequence puts a clock edge in standby before such a release,
       and tests/test_char_checks.py holds the case as a listed xfail (signoff/pending,
       plan:cell:alder_div3w_1:release_from_00).

The table gives benches/standby.sp on the extracted cell as sized, from ``signoff run
signoff/alder.toml`` (signoff 1.6c, 2026-12-21): the worst settled current from VDD and VNW over
the three stops with CLK parked low and over those parked high, and the two release figures. The
locked row div3_standby asks for at most 1 nA at tt with VPW -0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 14 14 14

   * - point
     - CLK low (nA)
     - CLK high (nA)
     - release_ok
     - release_quiet
     - row
   * - tt, VPW -0.6 V
     - 0.471
     - 0.403
     - 1
     - 1
     - div3_standby met
   * - tt, VPW +0.3 V
     - 1.035
     - 0.989
     - 1
     - 1
     -
   * - ss, VPW -0.6 V
     - 1.773
     - 1.544
     - 1
     - 1
     -
   * - ss, VPW +0.3 V
     - 6.475
     - 6.597
     - 1
     - 1
     -
   * - ff, VPW -0.6 V
     - 1.243
     - 1.053
     - 1
     - 1
     -
   * - ff, VPW +0.3 V
     - 1.429
     - 1.187
     - 1
     - 1
     -
   * - ss, 0.9 V, 250 MHz, VPW -0.6 and +0.3 V
     - 1.496, 5.744
     - 1.318, 5.936
     - 1, 1
     - 1, 1
     -
   * - tt and ff, 0.9 V, 250 MHz
     - none
     - none
     - 0
     - 1
     - miss

With the clock parked and STBY low the same cell draws tens to hundreds of microamperes through its
ratioed stages (32 to 448 uA for the first circuit in the review, studies/standby/review.md). At
0.9 V the divider does not count at tt and ff (section Low supply), so its stops do not reach the
three states and the bench gives no current there. signoff/pending lists that point.

The standby bench (benches/standby.sp, post alder/standbyraw.py) loads Q2B with an alder_div2_1
on its own supplies and stops the clock six ways: after 6, 7 and 8 rising edges, parked low and
parked high, which puts the divider in states 11, 01 and 00 at each level. STBY rises one period
after the park and stays high for 32 us. The settled current is the mean of what VDD and VNW
deliver over 100 ns that end 1 ns before STBY falls, and the bench compares it with the 100 ns a
half hold earlier and voids the run when they differ by more than 10% and 0.01 nA. Gear
integration and tight charge and current tolerances keep the mean of a window within 0.1% as the
step limit changes. current_na is the worst of the six stops, the figure of the locked row
div3_standby at tt with VPW -0.6 V. After each stop STBY falls and the clock restarts two periods
later. release_ok is 1 when the states from the second rising edge after the release follow 11,
01, 00 with no state 10, and release_quiet is 1 when neither output crosses VDD/2 between the fall
of STBY and the first rising edge, after all six stops. The project rows div3_release,
div3_release_quiet (1 GHz) and div3_release_low_supply (0.9 V, 250 MHz) judge them at every
corner with VPW -0.6 and +0.3 V. alder/standbyraw.py reads every figure again from the six raw
files. The current still falls slowly at 32 us (by 3 to 6% for each doubling of the hold at tt in
runs by hand on the schematic), so the figure errs high.

Sequence bench
~~~~~~~~~~~~~~

benches/seq3.sp clocks the extracted divide-by-3 at fin with 20 ps edges, with VPW from the
parameter vpw, and loads Q2B with an alder_div2_1 as in the macro, where Q2B clocks the first
divide-by-2. Q1B is no port of the macro and stays open. The deck runs 32 cycles and judges
cycles 1 to 30. It samples Q1B and Q2B at the first simulated point after the midpoint of each
falling edge of CLK, the end of the high phase, and prints sequence_ok (1 when the states step 11,
01, 00 in turn) and q1b_high_min (the least level of Q1B_INNER in each state-11 cycle, from a
quarter period after its rising edge to the next rising edge, as a share of VDD). When no cycle
holds state 11 it prints no q1b_high_min.

The samples cannot tell when Q2B moved between them, so the deck also prints q2b_delay_max_ns, the
latest time from the midpoint of a rising edge of CLK to a crossing of VDD/2 by Q2B before the next
rising edge, over the same cycles. A divider whose Q2B follows its clock gives the clock-to-output
delay, and one whose held node leaks gives a time in the low phase. Each crossing is timed at the
first simulated point after it. When Q2B crosses nowhere the deck prints no q2b_delay_max_ns, and
the row that reads it fails.

alder/seqraw.py runs after each run of the deck (the bench's post in signoff/alder.toml). It reads
the raw file that the deck writes and works out every figure again: the state of each cycle by
counting the crossings of VDD/2 by Q1B and Q2B before the same sample time, with one crossing
at most between samples, the least level from the raw points, and the delay from the interpolated
crossings. It fails the run when the figures disagree (sequence_ok exactly, q1b_high_min within
0.01, q2b_delay_max_ns within a 250th of the period, which covers the deck's lag of one time
step), and when Q2B never crosses.

The specification rows judge the bench at 1 GHz with VPW -0.6, 0 and +0.3 V (div3_sequence), at
0.9 V and 250 MHz with the same three VPW (div3_sequence_low_supply) and at 100 MHz with VPW 0 and
+0.3 V (div3_sequence_slow_clock), each at tt, ss and ff. The project row pwir_low_supply in
signoff/alder.toml runs the bench at ss alone, 0.9 V and 250 MHz, with VPW 0 and +0.3 V, for the
P_WIR fault below. In ``signoff run signoff/alder.toml`` with signoff 1.6c on 2026-12-21, on the
sizes above, sequence_ok was 1 at all 6 points of div3_sequence_slow_clock and both of
pwir_low_supply, 1 at 8 of the 9 points of div3_sequence and 0 at ff with VPW 0 V, and 0 at 6 of
the 9 points of div3_sequence_low_supply (next section). At ff with VPW 0 V the first judged edge
after power-up steps 11 to 00, with q1b_high_min 0.731 in that cycle, and the sequence then holds in
every later cycle, so the cell reaches its sequence one edge later than the architecture plan
claims from that power-up state (design review S-8). The stretch row div3_q1b_margin (at least 0.8
at 1 GHz) read 0.845 at tt, 0.846 at ss and 0.731 at ff, the least over the three VPW values, and
above 0.849 at ff without that first cycle.

Low supply
~~~~~~~~~~

A ratioed stage fails on the ratio of its two devices as well as on speed, so the sequence at
0.9 V is judged at every corner. The first sizing held it at ss but lost it at tt with VPW 0 and
+0.3 V and at ff with every VPW. The sizing script took every low-supply point (section Sizing)
and found no sizing that holds them. As sized, the cell holds the sequence at ss and loses it at
tt and ff with every VPW. signoff/pending lists each failing point with its values.

The table gives seq3 at 0.9 V and 250 MHz on the extracted netlist as sized, from ``signoff sim
signoff/alder.toml seq3 --corner C --at vdd=0.9 --at fin=2.5e8 --at vpw=-0.6,0,0.3`` at tt, ss
and ff, the same at tt with ``--at temp=-40``, and ``signoff sim signoff/skew.toml seq3`` with the
same points at sf_low_cold and fs_low_cold, whose 1.08 V the ``--at vdd=0.9`` replaces (signoff
1.6c, 2026-12-21). Each cell gives sequence_ok and q1b_high_min, or sequence_ok alone where no
judged cycle held state 11. The first three rows are points of the locked row
div3_sequence_low_supply, and the last three are bench conditions.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - models
     - temperature
     - VPW -0.6 V
     - VPW 0 V
     - VPW +0.3 V
   * - tt
     - 25 C
     - 0, 0.855
     - 0, 0.844
     - 0, 0.842
   * - ss
     - 125 C
     - 1, 0.855
     - 1, 0.842
     - 1, 0.835
   * - ff
     - -40 C
     - 0, 0.861
     - 0, 0.854
     - 0, 0.849
   * - tt
     - -40 C
     - 0
     - 0
     - 0
   * - sf
     - -40 C
     - 0, 0.864
     - 0, 0.859
     - 0
   * - fs
     - -40 C
     - 0
     - 0
     - 0

q1b_high_min stays above 0.83 wherever it is measured, so Q1B_INNER is not what fails. The runs
were not taken further to find which stage loses the state.

signoff/skew.toml adds the kit's skewed models as corners for bench runs by hand (design review
R2-3): sf and fs, each at 1.08 V and 1.32 V and at -40 C and 125 C. ``signoff sim
signoff/skew.toml seq3 --corner C --at vpw=-0.6,0.3 --at fin=1e9,1e8`` at each of the eight corners
gave sequence_ok 1 at 28 of the 32 points, with q1b_high_min 0.833 at the least. The four points
with the fs models at 1.08 V and -40 C lose the sequence, at 1 GHz and at 100 MHz with both VPW
limits. The first sizing held all 32.

Hot edges
~~~~~~~~~

Hot fast silicon drains the held nodes fastest (design review R2-4). The project row div3_edges_hot
runs seq3 at tt and ff, 125 C, 1.32 V and 100 MHz with VPW -0.6, 0 and +0.3 V, and asks that
q2b_delay_max_ns stay within 0.5 ns, so that Q2B moves only after a rising edge of CLK. The cell as
sized misses it at four of the six points. The table gives q2b_delay_max_ns on the extracted
netlist at 125 C and 1.32 V, from ``signoff sim signoff/alder.toml seq3 --corner C --at temp=125
--at vdd=1.32 --at fin=F --at vpw=-0.6,0,0.3`` at tt and ff (signoff 1.6c, 2026-12-22). A figure
above 0.5 ns is a Q2B edge in the low phase of CLK.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - input
     - tt, -0.6 V
     - tt, 0 V
     - tt, +0.3 V
     - ff, -0.6 V
     - ff, 0 V
     - ff, +0.3 V
   * - 100 MHz
     - 0.254
     - 0.233
     - 7.754
     - 8.814
     - 6.694
     - 6.094
   * - 125 MHz
     - 0.253
     - 0.237
     - 6.925
     - 7.981
     - 5.773
     - 5.165
   * - 160 MHz
     - 0.265
     - 0.240
     - 0.227
     - 0.227
     - 4.979
     - 4.341
   * - 200 MHz
     - 0.255
     - 0.235
     - 0.225
     - 0.225
     - 4.455
     - 3.765
   * - 250 MHz
     - 0.254
     - 0.238
     - 0.222
     - 0.230
     - 0.206
     - 3.326
   * - 320 MHz
     - 0.257
     - 0.232
     - 0.226
     - 0.226
     - 0.207
     - 2.957
   * - 400 MHz
     - 0.258
     - 0.233
     - 0.223
     - 0.228
     - 0.208
     - 0.198

So at 125 C and 1.32 V the edges of Q2B follow leakage, not the clock, below 160 MHz at tt with
VPW +0.3 V and at ff with VPW -0.6 V, below 250 MHz at ff with VPW 0 V, and below 400 MHz at ff
with VPW +0.3 V. There Q2B rises in the low phase of state 00, and every later stage of a channel
takes its edges from that rise. The samples at the end of each high phase still read 11, 01, 00,
so sequence_ok is 1 at every point of the table. In the high phase of state 00 the ratioed first
stage holds A2 low but above VSS, and when hot that lets n2b drain the floating B2; in the low phase
n2b fights p2b, and p3b charges the floating Q2B_INNER past the buffer's threshold. No run of the
sizing script with these points found a sizing that holds them and keeps the rows that the
committed sizing holds, so signoff/pending lists the row as a miss.

Sizing
~~~~~~

The sizes come from one run of the sizing script with the standby input in place and held low::

   build/venv/bin/python studies/sizing/size.py studies/sizing/alder_div3w_1.toml --workers 7

with seed 3 and the configuration of commit 197066a: 8 random candidates besides the drawn sizes,
then 136 around the candidate that passed most points, in batches of 8 with steps from 0.10 to
0.02 of each range (signoff 1.6c, 2026-12-21, 2719 s on 7 workers). It sizes 25 devices, every one
but the latch that makes RUN, with the clamps held at 0.30 um and sharing the footer's L. Each
candidate is the schematic with the wiring of the extraction at the first sizes, capacitance to CLK
kept apart. Its 75 points, judged in this order, carry a margin beyond each row:

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - group
     - conditions
     - row it stands for
   * - q1b_margin
     - tt, ss and ff, 1 GHz, VPW -0.6, 0 and +0.3 V, sequence_ok 1 and q1b_high_min at least 0.8
     - div3_sequence, div3_q1b_margin
   * - slow_clock
     - tt, ss and ff, 66.67 MHz (phases 1.5 times those of 100 MHz), VPW 0 and +0.3 V
     - div3_sequence_slow_clock
   * - hot_fast
     - ff, 125 C, 1.32 V, 66.67 MHz, VPW +0.3 V
     - design review R2-4
   * - sequence_fast
     - tt, ss and ff, 1.1 GHz, VPW -0.6, 0 and +0.3 V
     - div3_sequence with margin
   * - skewed
     - the eight corners of signoff/skew.toml, 1.1 GHz and 66.67 MHz, VPW -0.6 and +0.3 V
     - design review R2-3
   * - low_supply
     - tt, ss and ff, 0.9 V, 275 MHz, VPW -0.6, 0 and +0.3 V
     - div3_sequence_low_supply, pwir_low_supply
   * - low_supply_cold
     - tt at -40 C, sf_low_cold and fs_low_cold, 0.9 V, 275 MHz, three VPW
     - plan:cell:alder_div3w_1:low_supply_cold

The objective is energy_fj of benches/fmax3.sp at 1 GHz and tt, and the speed figure fmax_ghz of
the same bench, both measured only on a candidate that passes every point. A candidate runs its
points in the order above until one fails, so the first search gains the groups one after another.

No candidate passed every point, so none was minimised for energy or taken through extraction, and
the run kept the best one as the design review (E-5) asks. The table counts the 145 candidates by
the point at which each stopped.

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - first failing point
     - candidates
     - note
   * - q1b_margin at ss, 1 GHz
     - 75
     - the drawn sizes (candidate 0) stop here at VPW -0.6 V
   * - q1b_margin at tt, 1 GHz
     - 48
     -
   * - hot_fast
     - 17
     -
   * - q1b_margin at ff, 1 GHz
     - 4
     -
   * - sequence_fast at ss, 1.1 GHz
     - 1
     - candidate 133, after 19 points

Candidate 133 passed the first 19 points. On every point it failed 23, on the schematic with
wiring: sequence_fast at ss with VPW -0.6 and 0 V, the skewed points with the fs models at 1.08 V
and -40 C (four) and at 1.32 V, 125 C, 66.67 MHz and VPW +0.3 V, seven of the nine low_supply
points (it held ss with VPW -0.6 and 0 V), and all nine low_supply_cold points. Its sizes were
written into the stick diagram and the netlist with the script's write_back, which the option
--keep-best now calls (it was added while the run went). Three changes made it drawable, since the
configuration of that run had no bound for the tracks of the gate contacts: p2b went from 2.095 to
1.99 um, the widest whose contact stays on track 14, the contacts of p3a and pi1 moved to track 14,
and those of p1a and p1b above the prow. A first redraw lengthened p1a, p1b and ni2 from 0.32 to
0.38 um to clear a contact, and lost the sequence at ss and 1 GHz. The redraw that stands keeps
0.32 um. The configuration now bounds each W by its contact's track.

Figures before and after, at tt and 1.2 V on the extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - first sizes, no standby input
     - sized, with standby input
   * - energy_fj at 1 GHz (fmax3)
     - 173.6 fJ
     - 171.2 fJ
   * - clock_fj at 1 GHz (fmax3)
     - 37.7 fJ
     - 43.8 fJ
   * - fmax_ghz (fmax3)
     - 2.19 GHz
     - 2.375 GHz
   * - held current, CLK parked
     - up to 0.23 mW at the DC operating point in the Liberty
     - 0.471 nA in standby (VPW -0.6 V)
   * - area
     - 28 sites, 102.4 um2
     - 36 sites, 129.9 um2

The first column comes from ``signoff run signoff/alder.toml`` at commit 8d8d3f7 and the second
from the same at this commit (signoff 1.6c, 2026-12-21). The footer limits the ratioed currents,
which took 12 to 24% off the energy per cycle at the first sizes in the review's runs, but the
sizing found nothing that passes and so never traded sizes for energy. Nearly all of the 171 fJ is
still current through ratioed stages.

Two earlier runs with seed 3 sized the first standby circuit, whose RUN came from an inverter (16
and 40, then 24 and 120 candidates, 1.1 GHz margins and points in the adaptive order). Neither found
a candidate that passed every point, and the circuit was mended after the review before any was
kept. A third run on the mended circuit was stopped after its first search, when the points were
put in the order above.

P_WIR fault
~~~~~~~~~~~

The fault pwir_wire of signoff/alder.toml replaces P_WIR by a wire in the stick diagram and the
schematic (tests/faults/pwir_wire.patch). It is judged at the slow corner at low supply, as the
architecture plan asks (section Faults), so it must fail the project row pwir_low_supply (seq3 at
ss alone, 0.9 V and 250 MHz). With div3_sequence_low_supply at every corner, a failure at tt or ff
would count as a catch that says nothing of ss (design review E-1).

The patch joins the two diffusions of P_WIR with Metal1 in the stick diagram, and the schematic
keeps the pMOS with both diffusions on Q1B_INNER, so lvs passes and the extracted netlist that the
row simulates holds the wire. On the first sizes the sequence survived the wire at ss, 0.9 V and
250 MHz (q1b_high_min 0.822 and 0.810 at VPW 0 and +0.3 V). On the sized cell, in ``signoff run
signoff/alder.toml --only spec,faults,arcs`` (signoff 1.6c, 2026-12-21), it survives again, with
sequence_ok 1 and q1b_high_min 0.803 at VPW 0 V and 0.792 at +0.3 V, against 0.842 and 0.835 with
P_WIR. signoff/pending therefore still lists the fault as a miss.

An earlier form of the patch renamed A2 to Q1B_INNER in the stick diagram but drew no metal
between the two nets, and the compiler joins diffusions only through routes. The extracted layout
then still held P_WIR, and the fault runs up to 2026-12-21 simulated the unchanged divider, with
the same q1b_high_min as the design to six digits. tests/test_faults.py now compiles the patched
stick diagram and checks that one Metal1 piece reaches the contacts on both sides of P_WIR, and
that none does in the design.

alder_div2_1
------------

The divide-by-2 is a TSPC toggle flip-flop (true single-phase clock, rising edge) whose third-stage
node QB feeds its own first stage, so QB, and with it Q, toggles on each rising edge of CLK. A
static inverter drives Q from QB. In the divide-by-12 chain CLK comes from Q2B of the divide-by-3
or from Q of the divide-by-2 before it.

- Stage 1 (node A): p1 and p2 in series from VDD, gated by QB and CLK, and n1 gated by QB. While
  CLK is low, A is the inverse of QB.
- Stage 2 (node B): p3, gated by CLK, precharges B while CLK is low. n2 and n3 in series, gated by
  A and CLK, discharge it on the rising edge that finds A high.
- Stage 3 (node QB): p4, gated by B, and n4 and n5 in series, gated by CLK and B. While CLK is high
  QB is the inverse of B. While CLK is low n4 and p4 are both off and QB floats.

No stage has its pMOS and nMOS both on in a held state, since p1 and n1 share QB, p3 and n3 share
CLK, and p4 and n5 share B. The cell has no keeper. QB is the node that floats longest (a whole low
phase of CLK), and the rows div2_hold and div2_hold_hot hold it through 30 ns phases.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 10 48

   * - devices
     - W (um)
     - L (um)
     - gate
     - role
   * - p1, p2, n1
     - 0.30, 0.52, 0.30
     - 0.18, 0.15, 0.13
     - QB, CLK, QB
     - first stage, node A, through node X
   * - p3, n2, n3
     - 0.305, 0.45, 0.425
     - 0.13, 0.13, 0.15
     - CLK, A, CLK
     - second stage, node B, through node Y
   * - p4, n4, n5
     - 0.37, 0.31, 0.30
     - 0.13
     - B, CLK, B
     - third stage, node QB, through node Z
   * - p6a, p6b, n6
     - 0.30, 0.30, 0.30
     - 0.13
     - QB
     - output inverter to Q, its pMOS in two gates

The stick diagram has three pieces of two gates each, with one split gate (p1 over n2):

.. code-block:: text

   prow QB p4 VDD p3 B | A p2 X p1 VDD | VDD p6a Q p6b VDD
   nrow VSS n5 Z n4 QB | VSS n3 Y n2 B | A n1 VSS n6 Q

The cell is 11 sites wide (5.28 um by 6.72 um, 35.48 um2 in its LEF), against 20 sites for the
E-TSPC cell with keepers that it replaces. A search over every order of the pieces, made
while drawing it with a scratch script that is not kept, found no order with two pieces and fewer
than four split gates, and none with three pieces and no split gate.

Sizing
~~~~~~

The sizes come from the sizing script, ``build/venv/bin/python studies/sizing/size.py
studies/sizing/alder_div2_1.toml --workers 8`` (seed 2, the drawn sizes and 12 random candidates
in the first search, 24 in the second, 2026-12-21, 1218 s on 8 cores). The script runs every
candidate on the schematic with the wiring of the current layout (capacitance to CLK kept apart)
at 98 points, each beyond its row by a margin:

- div2_hold at 11.1 MHz (45 ns at each level of CLK, 1.5 times the 30 ns of a 100 MHz input) and at
  400 MHz (1.2 times 333 MHz), with VPW -0.6 and +0.3 V, at tt, ss, ff and the eight skewed corners
  of signoff/skew.toml;
- the same two rates at ff with 125 C, and at 0.9 V at all eleven corners;
- the highest rate of Q2B of alder_div3w_1 at each locked corner, raised 1.2 times (875 MHz at tt,
  550 MHz at ss and 1.33 GHz at ff, from fmax3 at 2.19, 1.375 and 3.31 GHz, doc/energy.rst).

It minimises energy_fj of benches/div2_energy.sp at tt and 333 MHz over the candidates that pass
every point, and accepts a candidate only after compiling its stick diagram, extracting it with
``signoff extract`` and passing every point on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - stage of the run
     - result
   * - first search, 13 candidates
     - 7 passed every point. The drawn sizes (every L 0.13 um) passed with 13.57 fJ. Six failed at a cold skewed corner, each with ngspice's "Transient op failed, timestep too small", which the script counts as a failed point. All six had L of 0.17 um or more on several devices.
   * - second search, 24 candidates
     - 22 passed. The least energy was 13.53 fJ (candidate 36), and two failed at speed fs_high_cold with the same ngspice error.
   * - acceptance
     - candidate 36 passed all 98 points on its extracted netlist with 13.99 fJ and was accepted. Its extraction moved no net's wiring by more than 0.019 fF (QB), so the wiring settled in the first round.

The table of all 37 candidates is build/sizing/alder_div2_1/candidates.csv of that run. The energy
of the passing candidates lay between 13.5 and 24.9 fJ, and the search gained little on the drawn
sizes. An earlier run of the same configuration with 24 and 48 candidates (seed 2, 2026-12-21)
passed none, because div2_energy.sp compared a toggle count taken as a mean times a length with
exactly 1, and rounding rejected every candidate at the objective. The bench now allows 1 +- 0.5,
and the run above was made after that repair.

Energy and held current
~~~~~~~~~~~~~~~~~~~~~~~

benches/div2_energy.sp drives CLK through the inverter of fmax3 on its own supply, loads Q with a
second alder_div2_1 on supplies of its own, and prints energy_fj (the energy of VDD, VNW and VPW
per input cycle over 30 cycles at fin) and the settled supply current of VDD and VNW with CLK
parked low and high, with Q at 0 and 1, for 200 ns each (the mean over the last 50 ns).
alder/holdraw.py reads every figure again from the raw file. The bench integrates with Gear's
method, because the trapezoidal rule rang by about a microampere from point to point on the
supply current of a parked cell.

.. list-table:: tt, 1.2 V, 25 C, VPW 0 V, extracted netlists
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - TSPC (this cell)
     - E-TSPC with keepers
     - project target
     - stretch row
   * - energy per input cycle at 333 MHz
     - 13.99 fJ
     - 219.8 fJ
     - 15 fJ
     - div2_energy, met
   * - clock driver's energy per input cycle
     - 4.69 fJ
     - 11.53 fJ
     -
     -
   * - held, CLK low, Q 0
     - 0.10 nA
     - 0.45 nA
     - 10 nA
     - div2_held
   * - held, CLK low, Q 1
     - 0.14 nA
     - 150.8 uA
     - 10 nA
     - div2_held
   * - held, CLK high, Q 0
     - 0.12 nA
     - 66.8 uA
     - 10 nA
     - div2_held
   * - held, CLK high, Q 1
     - 0.64 nA
     - 21.1 uA
     - 10 nA
     - div2_held, met
   * - CLK pin in the tt Liberty
     - 2.89 fF
     - 7.07 fF
     -
     -

The TSPC figures are from ``signoff sim signoff/alder.toml div2_energy --corner tt`` on the sized
cell (signoff 1.6c, 2026-12-21). The E-TSPC figures are from the same bench on the cell before its
redraw, at 333 MHz (signoff sim, 2026-12-21). Both stretch rows of the project, div2_energy (at most
15 fJ) and div2_held (at most 10 nA), are met.

alder/switched.py works out the capacitance that the cell switches per input cycle from its
extracted netlist (each net's capacitors, the gates it drives at W times L times Cox, its
junctions, and for Q the CLK pin of the next divide-by-2), with each of A, B, QB, Q, X, Y and Z
rising once in two input cycles. It gives 7.87 fF (11.33 fJ at 1.2 V) against the bench's
energy_fj over VDD squared, 9.72 fF, a factor of 1.24. That lies past the factor of 1.2 that the
check holds, because the estimate leaves out the gates' overlap capacitance and the current that
flows while both devices of a stage switch. tests/test_switched.py keeps the case as a listed
miss, and signoff/pending names it.

Hold bench
~~~~~~~~~~

benches/div2_hold.sp clocks the extracted divide-by-2 at fin with 50 ps edges and each level of CLK
held for half a period, and loads Q with a second alder_div2_1 as in the macro. alder/toggles.py
reads the raw waveform and prints q_toggles_ok (1 when Q crosses VDD/2 exactly once between each
pair of rising CLK edges over periods 1 to 10) and q_toggles (the crossings counted). The project
rows div2_hold (16.7 MHz and 333 MHz, VPW -0.6 and +0.3 V, at tt, ss and ff) and div2_hold_hot (the
same at ff with 125 C) run it in every ``signoff run``. At 16.7 MHz each level of CLK lasts 30 ns,
as for the second divide-by-2 at a 100 MHz input, and at 333 MHz 1.5 ns, as for the first one at
1 GHz. Ten toggles over ten judged periods is the count that a divide-by-2 must give.

On the sized TSPC cell, ``signoff sim signoff/skew.toml div2_hold --at fin=1.6667e7,3.333e8 --at
vpw=-0.6,0.3`` (signoff 1.6c, 2026-12-21), which runs the locked and the eight skewed corners and
the row at ff with 125 C, gave q_toggles_ok 1 and q_toggles 10 at all 48 points. The E-TSPC cell
before it gave the same at the same 48 points (2026-12-20).

Cells still to build
--------------------

Each of these stands in ``signoff/pending`` until it passes its checks. The requirements below
come from the design review of the architecture and from a second reading of the plan, and they
hold for the design of each cell.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - cell
     - requirement beyond the plan's description
   * - alder_div12x4
     - seq12 runs at 1 GHz and also at 100 MHz with VPW at +0.3 V at every corner, with the
       skewed sf and fs models at the supply, temperature and VPW extremes, and at ff, 125 C,
       1.32 V, VPW +0.3 V and 100 MHz. Its VNW port carries the supply rule above.
