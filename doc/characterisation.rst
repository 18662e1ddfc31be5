Characterisation
================

The Liberty views lib/alder_tt.lib, lib/alder_ss.lib and lib/alder_ff.lib are written by alder/char
from the netlists that ``signoff extract`` leaves in build/extracted, so the tables describe the
same netlist that the sign-off simulates. ``make models`` builds them in build/lib with the Verilog
models in build/verilog, ``make commit-models`` copies both into lib/ and verilog/, and the
[[rebuilt]] entries of signoff/alder.toml compare the committed files with the built ones in every
sign-off run. The corners are the three locked ones.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 12 10

   * - corner
     - models
     - VDD
     - temperature
     - VPW
   * - tt
     - mos_tt
     - 1.20 V
     - 25 C
     - 0 V
   * - ss
     - mos_ss
     - 1.08 V
     - 125 C
     - 0 V
   * - ff
     - mos_ff
     - 1.32 V
     - -40 C
     - 0 V

How the tables are measured
---------------------------

Each cell at each corner runs in one ngspice process in pipe mode (``ngspice -p``), with one
thread, in its own folder under build/char. ``python -m alder.char`` starts one worker per core
and gives each worker one cell and corner at a time. Within a process the load is changed with
``alterparam`` and ``reset``, and each input waveform with ``alter`` on its pwl source, so every
point of a cell and corner shares one start-up and one model load.

Inputs are straight ramps whose 20% to 80% time is the table's input slew, so the ramp lasts the
slew over 0.6 and its midpoint is the edge. Delays are taken between 50% points and output slews
between 20% and 80%, as the library's thresholds state. The sign-off's arcs check uses the same
driver waveform and thresholds, read from the library. The decks use Gear integration with a
charge tolerance of 1e-16 C, far below ngspice's default of 1e-14 C, which on nodes of a few fF
left the steps so long that output slews came out up to 4 ps long at ff.

.. list-table::
   :header-rows: 1
   :widths: 20 40

   * - axis
     - points
   * - input slew (20% to 80%)
     - 0.02, 0.08 and 0.20 ns
   * - output load
     - 1, 5 and 20 fF

The input slew stops at 0.20 ns because alder_div2_1 toggles twice on one rising edge at ff when
the clock ramp is slower. A probe of each cell at slews of 0.10 to 0.30 ns with 1 fF (a scratch
script over alder.char's arc run, not kept) found every cell working at tt and ss up to 0.30 ns,
and alder_div2_1 at ff working at 0.20 ns and failing at 0.25 ns. Every input pin states
``max_transition : 0.2``. That probe ran on the E-TSPC alder_div2_1 before it was redrawn as a
TSPC toggle flip-flop, and the TSPC cell has not been probed past 0.20 ns.

Each cell has a sequence of input vectors, one every step_ns (2 ns, from signoff/alder.toml), that
passes every timing arc. An arc's delay and slew are those of its slowest occurrence in the
sequence. The dividers start from their ``start`` values in signoff/alder.toml, which the Liberty
takes as state 0.

Arcs and constraints
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 24 42

   * - cell
     - arcs
     - constraints
   * - alder_dff_1
     - CLK rising to Q rising and falling
     - setup and hold of D, minimum pulse width of CLK
   * - alder_div2_1
     - CLK rising to Q rising and falling
     - minimum pulse width of CLK
   * - alder_div3w_1
     - CLK rising to Q1B falling, CLK falling to Q1B rising, CLK rising to Q2B rising and falling
     - minimum pulse width of CLK

The flip-flop captures a D that falls while CLK is low, but not a D that rises while CLK is low
(doc/cells.rst). Its Liberty states this data window with a setup from the rising edge for a
falling D (``setup_rising``, fall_constraint) and a setup from the falling edge for a rising D
(``setup_falling``, rise_constraint), and a hold after the rising edge for both. A static timer
therefore flags a rising D that arrives after CLK has fallen.

A constraint is searched by bisection on the offset between the data edge and the clock edge, to
10 ps. An offset passes while the output switches within 1.10 times its delay at an offset half a
clock phase from the edge, and then holds until the next edge. The search runs from -0.4 ns to
that reference offset. The hold of a rising D passes even at -0.4 ns, since a D that rises before
the edge is not captured anyway, so it is written as -0.4 ns. Each other constraint is written 10%
of its size beyond the boundary found. The centre of each table is searched over the whole range,
and the other eight points within 0.1 ns of it, widening where the boundary lies outside.

The minimum pulse width of CLK is searched by bisection to 10 ps at an input slew of 0.02 ns and
1 fF. One pulse is shortened in each run, at every position of the cell's sequence (each state of
a divider, and each output edge of the flip-flop), and the run passes while the output levels at
the end of the next three steps equal those of the run with full pulses. The greatest width over
the positions, plus 10%, is written.

Pin capacitance, leakage and energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pin capacitance is the charge that the input's source delivers over each step with an edge,
divided by VDD, averaged over the rising and over the falling edges of the sequence at 0.08 ns and
1 fF. The capacitance attribute is the mean of the two.

Leakage is given for every state of pin levels that the sequence settles in. It is the total power
from all sources at a DC operating point with the inputs held and every node seeded with the
run's voltage at the end of that state's step. Where the operating point loses the state (an
output on the other side of VDD/2, as a dynamic node decays), the figure is the supply power over
the last 0.2 ns of the step in the run, which is what the running cell draws there, written as 0
where the tail of the edge's current leaves it below zero. cell_leakage_power is the mean over
the states.

The ratioed E-TSPC stages draw static current whenever a pMOS and an nMOS of one stage are both
on. This current, not junction leakage, sets most of the leakage figures. The highest states are
0.19 mW for alder_dff_1 and 0.51 mW for alder_div3w_1 at tt (state CLK low, Q1B high, Q2B low),
against 0.57 nW, the cell_leakage_power of the kit's sg13g2_dfrbp_1 in its typical Liberty. At ff
the same state of alder_div3w_1 draws 0.94 mW. The TSPC alder_div2_1 has no ratioed stage. Its
figures at tt are 8.0 to 10.1 nW in three states and 4.6 uW with CLK and Q high, where the
operating point loses the state and the last 0.2 ns of the step still carry the edge's current.
Parked for 200 ns in benches/div2_energy.sp the cell settles to 0.10 to 0.64 nA (doc/cells.rst),
so these Liberty figures stand high, and signoff/pending lists them.

The internal energy of a step is the supply energy (VDD and VNW) from the start of its input ramp
to the start of the next, less the settled power at the end of the step over the whole window,
less load times VDD squared for each output that rises. Because the step windows tile the run,
internal energy and settled power add up to what the supplies gave. An input pin's energy is that
of its edges that switch no output. An output arc's energy is that of the steps in which it
occurs, less the energy of its input pin's own edge, shared equally where two outputs switch in
one step.

Liberty form of the dividers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

alder_div2_1 is one ``ff`` group, IQ with next_state IQN. alder_div3w_1 holds two ``ff`` groups,
IQ1 with next_state Q2B and IQ2 with next_state IQ1 & Q2B, with Q2B = IQ2N and
Q1B = !IQ1 | (IQ2 & !CLK). The last term is the rise of Q1B while CLK is low in state 00, when
P_WIR lifts Q1B_INNER from A2. It is a combinational arc from the falling edge of CLK. From state
0, which is Q1B and Q2B high, the states step 11, 01, 00 as the cell does.

The architecture plan asks for a statetable or an ff_bank for the dividers. A statetable with the
same table and Q1B as a state_function read in OpenSTA 3.1.0 without a warning, but Yosys 0.69
stopped on it with ``ERROR: Missing function on output Q1B`` (``read_liberty`` without -lib), and
an ff_bank needs a bus of next states, which a counter without a data input does not have. Two
``ff`` groups read in both without a warning. A first version whose IQ1 read IQ2, declared after
it, drew ``Warning 1130 ... next_state references unknown port IQ2`` from OpenSTA, so IQ1 reads the
output Q2B instead. signoff/pending keeps the plan's form as a row of its own. The tap and the end
cap are cells with area and supply pins only.

Verilog models
--------------

alder/verilog.py writes verilog/CELL.v from the tt Liberty. It models each ``ff`` group as a
register on its clock edge and each output as its Liberty function. A cell with a ``start`` in
signoff/alder.toml starts its state at 0, and the flip-flop starts unknown. The specify block takes
each delay from the centre of its tt table (0.08 ns, 5 fF), each setup and hold from the centre of
its table, the larger of rise and fall, and each pulse width from its attribute. The liberty check
of the sign-off compares them with the tables.

Results
-------

In ``signoff run signoff/alder.toml`` with signoff 1.6c on 2026-12-20, on the Liberty of this
step, the logic and liberty checks passed at tt, ss and ff (OpenSTA and Yosys read each file with
no complaint, and every arc, setup and hold was present). The arcs check passed 98 of 101 items:
every delay and slew, pin capacitance and compared leakage state, and 12 of 15 energies. The three
energies that fail are listed in signoff/pending with their values.

alder_div2_1 was then redrawn as a TSPC toggle flip-flop and characterised again (``make models``,
2026-12-21). Its rows in the table below are from that Liberty. In ``signoff run
signoff/alder.toml`` (signoff 1.6c, 2026-12-21) the logic, liberty and arcs checks passed for it at
every corner, and the arcs check passed 97 of 100 items, the three misses being those above.

.. list-table:: Centre of each table (0.08 ns, 5 fF); rise / fall where two
   :header-rows: 1
   :widths: 16 8 16 14 10 14

   * - cell
     - corner
     - clock to output (ps)
     - CLK pulse high / low (ps)
     - CLK pin (fF)
     - mean leakage (uW)
   * - alder_dff_1
     - tt
     - Q 154 / 71
     - 71 / 206
     - 7.53
     - 66.8
   * - alder_dff_1
     - ss
     - Q 254 / 149
     - 113 / 333
     - 7.14
     - 30.7
   * - alder_dff_1
     - ff
     - Q 102 / 39
     - 54 / 122
     - 7.99
     - 128
   * - alder_div2_1
     - tt
     - Q 180 / 232
     - 105 / 71
     - 2.89
     - 1.16
   * - alder_div2_1
     - ss
     - Q 285 / 368
     - 172 / 105
     - 2.80
     - 0.45
   * - alder_div2_1
     - ff
     - Q 124 / 153
     - 71 / 54
     - 2.98
     - 3.25
   * - alder_div3w_1
     - tt
     - Q1B 416 / 227, Q2B 137 / 262
     - 113 / 198
     - 24.1
     - 174
   * - alder_div3w_1
     - ss
     - Q1B 665 / 389, Q2B 254 / 442
     - 198 / 324
     - 22.9
     - 85.5
   * - alder_div3w_1
     - ff
     - Q1B 276 / 147, Q2B 79 / 174
     - 79 / 130
     - 25.6
     - 333

The Q1B rise of alder_div3w_1 is measured from the falling edge of CLK. The flip-flop's setup of a
falling D is 495, 685 and 393 ps at tt, ss and ff, its setup of a rising D from the falling edge
-84, -134 and -65 ps, and its hold of a falling D -134, -212 and -99 ps.

Checks against a second calculation
-----------------------------------

The sign-off simulates delays, slews, pin capacitance, leakage and energy again. The figures it
does not simulate, and the units of the tables, are checked here.

- Constraints and pulse widths. The sign-off does not simulate ``min_pulse_width``, and does not
  simulate the flip-flop's setup and hold, because its logic check runs on configured vectors.
  alder/char/recheck.py runs each of them again at the centre of its table, in plain decks of its
  own with ngspice's ``.meas`` and its own stimulus, and requires that the cell works at the
  written value and fails 30% short of it. ``make recheck`` runs it at tt in CI. On 2026-12-20,
  ``python -m alder.char.recheck lib/alder_C.lib --corner C`` passed every figure at each of tt,
  ss and ff. The hold of a rising D, at the search floor, still holds 30% short of it, as it must.
- Pin capacitance (tests/test_char_checks.py). The gate charge of each device on the pin from W,
  L and the kit's oxide thickness (2.24 nm nMOS, 1.97 nm pMOS) over a swing from a 0.45 V
  threshold to VDD, plus the extracted wiring of the net, gives 8.3 fF for the flip-flop's CLK
  against 7.53 fF in Liberty. The four pins (the CLK of each cell and the flip-flop's D) give
  ratios of 0.70 to 0.92, and the test holds them between 0.55 and 1.35, so a factor of 2 either
  way fails.
- Energy units and the load (tests/test_char_checks.py). Across the load axis every output's
  internal energy moves by less than a quarter of the load's CV2 step (19 fF at VDD), which a slip
  between pJ and fJ, a load axis in the wrong unit, or a CV2 taken twice or not at all would break.
- Corners (tests/test_char_checks.py, design review DR-10). At the centre of each table the ff
  delay is 0.48 to 0.67 times the tt delay (0.67 for the kit's dfrbp_1) and the ss delay 1.6 to
  2.1 times.

Energy items that fail
~~~~~~~~~~~~~~~~~~~~~~

The arcs check compares each output's rise plus fall energy at one grid point. It fails for Q of
alder_dff_1 at ff (8.3 fJ in Liberty, 17.9 fJ in the check) and for Q2B of alder_div3w_1 at ss
(9.6 fJ against 20.5 fJ) and ff (14.1 fJ against 55.5 fJ). At these edges the static current of
the ratioed stages changes by up to half a milliwatt (941 uW before and 447 uW after the rising
edge from state 00 of alder_div3w_1 at ff), so the energy of an edge depends on where its window
opens. In a trial, windows that opened 0.1 ns before each edge's midpoint passed those three items
and failed three others (tt Q of alder_dff_1 and tt Q2B of alder_div3w_1 among them). alder/char
keeps its windows at the start of the input ramp, where they tile the run.

Time
----

In the run of .ci/run under ``taskset -c 0,1`` on 2026-12-20 at commit b619635 (README, section CI
times), the characteriser's workers counted 321 s of CPU for three cells at three corners, 5.3
core-minutes, and ``python -m alder.char.recheck lib/alder_tt.lib`` took 28 s of CPU on one core
in a run by hand the same day. Together they stay within the 6 core-minutes that three of the fifteen cells may take from
the plan's 30 for characterisation, with little to spare. ``taskset -c 0,1 make models`` alone,
with one worker for each allowed core, took 164 s of wall time and 320 s of CPU in a later run on
the same day, and 268 s of CPU in an earlier one with a worker for each of the machine's eight
cores, so the figure moves by about a fifth from run to run. A first version, with bisection to
5 ps and recheck decks at a 10 ps time step, took 5.7 core-minutes in a 2-core run of .ci/run and
0.9 for the recheck by hand, over that share, so both were coarsened. Between the two versions every
written constraint and pulse width moved by 5 ps or less, within the 10% margin added to it.
