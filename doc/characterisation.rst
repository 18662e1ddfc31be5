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
sequence. The CLK arcs of alder_div3w_1 lengthen after shorter clock phases, and the tables hold
for 2 ns phases; at 1 GHz the CLK to Q2B rise at ss exceeds its table by more than 5 %. The
dividers start from their ``start`` values in signoff/alder.toml, which the Liberty takes as state
0.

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
     - CLK rising to Q1B falling, CLK falling to Q1B rising, CLK rising to Q2B rising and falling,
       STBY rising to Q1B and Q2B rising
     - recovery and removal of STBY falling against CLK rising, minimum pulse width of CLK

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
a divider, each output edge of the flip-flop, and for alder_div3w_1 the first low phase after a
release while CLK is high), and the run passes while the output levels at the end of the next
three steps equal those of the run with full pulses. The greatest width over the positions, plus
10%, is written. A position is first run at the greatest width of its kind found so far, and it
is searched only where that run fails, since it cannot widen the figure otherwise.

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
0.19 mW for alder_dff_1 and 0.35 mW for the sized alder_div3w_1 at tt (state CLK and STBY low, Q1B
high, Q2B low), against 0.57 nW, the cell_leakage_power of the kit's sg13g2_dfrbp_1 in its typical
Liberty. At ff the same state of alder_div3w_1 draws 0.63 mW. The TSPC alder_div2_1 has no ratioed
stage. Its figures at tt are 8.0 to 10.1 nW in three states and 4.6 uW with CLK and Q high, where the
operating point loses the state and the last 0.2 ns of the step still carry the edge's current.
Parked for 200 ns in benches/div2_energy.sp the cell settles to 0.10 to 0.64 nA (doc/cells.rst),
so these Liberty figures stand high, and signoff/pending lists them. For alder_div3w_1 the
operating point settles floating nodes that a parked cell holds for microseconds, so its
leakage_power in state 11 stands well below what the parked cell draws, and a power estimate from
it is low.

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

The standby input of alder_div3w_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

STBY high opens the footer under the dynamic stages and clamps Q1B_INNER and Q2B_INNER high, so
both outputs show 1 (doc/cells.rst). RUN, which drives the footer and the clamps, falls at once
when STBY rises and rises again only while CLK is low, so STBY may fall at any level of CLK and
the release takes effect from the next low phase.

.. list-table::
   :header-rows: 1
   :widths: 10 12 50

   * - pin
     - direction
     - Liberty
   * - CLK
     - input
     - ``clock : true``, clocks both ``ff`` groups, minimum pulse widths
   * - STBY
     - input
     - ``clear`` of both ``ff`` groups, recovery and removal against the rising edge of CLK
   * - Q1B
     - output
     - function ``!IQ1 | (IQ2 & !CLK)``, a ``preset`` arc from STBY rising
   * - Q2B
     - output
     - function ``IQ2N``, a ``preset`` arc from STBY rising

Both ``ff`` groups carry ``clear : "STBY"``, which holds IQ1 and IQ2 at 0 while STBY is high. State
0 shows Q1B and Q2B high, so the arcs from STBY to the outputs are rises. Liberty readers take a
``clear`` arc as a fall of the output and a ``preset`` arc as a rise, whatever the ``ff`` group
calls its pin, and OpenSTA builds no edge at all for a ``clear`` arc that holds a rise table,
without a warning. The two arcs are therefore ``preset`` arcs with ``timing_sense :
positive_unate`` and a ``cell_rise`` and ``rise_transition`` table each. alder/char refuses a
``clear`` arc to a rising output and a ``preset`` arc to a falling one before it starts a run.

After the eight clock edges of the count, the sequence of the cell enters and leaves standby four
times. Every step ends at the output levels that the Liberty view gives (Q1B, Q2B), and a run that
ends elsewhere stops the characterisation.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 44

   * - steps
     - inputs
     - outputs
     - covers
   * - 9 to 11
     - STBY rises, falls, CLK rises
     - 11, 11, 01
     - entry in state 01 with CLK low, release with CLK low
   * - 12 to 17
     - STBY rises, falls, CLK falls, rises, falls, rises
     - 11, 11, 11, 01, 01, 00
     - entry in state 01 and release within one high phase of CLK
   * - 18 to 26
     - STBY rises, CLK falls, rises, STBY falls, CLK falls and the count
     - 11, 11, 11, 11, 11, 01, 01, 00, 10
     - entry in state 00 with CLK high, a clock edge in standby, release with CLK high
   * - 27 to 33
     - STBY rises, CLK rises, falls, STBY falls, CLK rises, falls, rises
     - 11, 11, 11, 11, 01, 01, 00
     - entry in state 00 with CLK low, release with CLK low after a clock edge in standby

A release straight after an entry in state 00 with CLK low, with no rising edge of CLK in
standby, is left out of the sequence, because the cell does not do there what the Liberty view
and the Verilog model say (see below).

Recovery and removal of STBY are searched like the setup of the flip-flop, by bisection to 10 ps on
the offset between STBY falling and a rising edge of CLK, from -0.4 ns to a reference offset. Each
run enters standby from state 01 with CLK high and gives CLK three more rising edges, the first of
them in standby.

- Recovery is the least time by which STBY must fall before that first edge for the edge to count.
  The reference offset is half a step before the edge. A run passes while Q1B falls at the edge
  within 1.10 times its delay at the reference offset and the next steps end at 01, 01, 00.
- Removal is the least time by which STBY must fall after that first edge for the edge to count
  as one in standby. The reference offset is 1.5 steps after the edge, in the next low phase. A run
  passes while the outputs stay at 11 through that edge and the next falling one, and Q1B falls at
  the second edge within 1.10 times its delay at the reference offset.
- In both searches no output may cross VDD/2 from the start of the step before the first edge
  other than once for each change of those levels, so a glitch between two samples fails the run.

Removal comes out negative, because a STBY that falls while CLK is high always leaves the edge
before it in standby, and one that falls shortly before the edge still does. The release window
lies between the two figures. alder/char stops where recovery plus removal is zero or less at
any point of the tables, as no offset could then satisfy both. Each figure is written 10% of its
size beyond the boundary found, so the written removal is nearer to zero than the boundary. The
centre of each table is searched over the whole range, the middle row and column within 0.1 ns of
the centre, and each corner within 20 ps of the centre plus the steps of its row and column away
from it. Release runs take an internal time step of up to 0.2 ns. In a trial of 32 pairs of runs at
ss and ff their judged delays came out within 1.1 ps of those at 0.1 ns, and the centre of both
tables at tt came out the same.

The sequence settles in two standby states, CLK low and CLK high with STBY high, and its six
running states now carry ``!STBY`` in their ``when`` conditions. The energy rule of the cell is
that edges of CLK count only before STBY first rises, while the edges of STBY count wherever they
come. Clock edges in standby and the first edges after a release would otherwise change the
weights of the count's states in the CLK arcs. The fall of STBY switches no output, so its energy
is the pin's ``fall_power``. It comes out below zero at every corner (-5 to -23 fJ at tt), because
the ratioed static current of the running cell sets in over the step after the release and the
rule charges the step with the settled power over its whole window. STBY has no ``rise_power``
of its own, as each entry in the sequence switches an output and its energy goes to the preset
arcs.

The cell misses the first rising edge of CLK after one release. When standby is entered in state
00 (outputs 10 with CLK low) and STBY falls again before CLK has risen, A1 still holds the sample
taken before the entry, flip-flop 1 takes that sample at the first edge, and Q1B stays high where
the Liberty view and the Verilog model give 01. A clock edge in standby pulls A1 low through n1a
and removes the fault.

- In a run of alder/char's bench on the extracted netlist at the first sizes (0.02 ns slews, 1 fF),
  Q1B_INNER stayed at 0.90 V of 1.2 V at tt, 0.73 V of 1.08 V at ss and 1.07 V of 1.32 V at ff
  after that edge. At the second edge tt gave 00 as the model does, ss gave 00 after Q1B had
  fallen in the low phase between the edges, and ff gave 01.
- signoff's logic check with these vectors in a scratch configuration
  (build/char_mend/mend_vectors.toml) failed at tt, ss and ff. After the release the cell gave
  11, 01, 00 at the next three rising edges where the model gives 01, 00, 11, so each output
  differed in 4 of 21 steps. The same vectors with a clock edge in standby agreed.
- tests/test_char_checks.py holds the case at tt as a strict expected failure, beside the release
  after a clock edge in standby, which passes.

These runs were made at the first sizes and were not repeated on the sized cell. The fault still
stands as a listed miss in signoff/pending (row plan:cell:alder_div3w_1:release_from_00).

signoff's logic check on its own walk passed the cell at every corner at the first sizes, and every
item of logic passed again on the sized cell. The cleared state is one state in the Liberty view
whichever state the entry came from, and in that walk (read from its decks at the first sizes) the
one entry in state 00 with CLK low was followed by a rising edge of CLK before STBY fell. The
decks of the run on the sized cell were not read.

Verilog models
--------------

alder/verilog.py writes verilog/CELL.v from the tt Liberty. It models each ``ff`` group as a
register on its clock edge and each output as its Liberty function. An ``ff`` group with a
``clear`` is a register on the clock edge or the rising clear, held at 0 while the clear is high.
A cell with a ``start`` in signoff/alder.toml starts its state at 0, and the flip-flop starts
unknown. The specify block takes each delay from the centre of its tt table (0.08 ns, 5 fF), each
setup, hold, recovery and removal from the centre of its table, the larger of rise and fall, and
each pulse width from its attribute. A recovery or removal names the edge of its table
(``$removal(negedge STBY, posedge CLK, -0.103)``). The negative removal is written as it stands,
as the negative setup and hold of the flip-flop are, and Icarus Verilog compiled it in the
sign-off's logic check. The liberty check of the sign-off compares them with the tables.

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

alder_div3w_1 was then resized by the sizing script, redrawn and characterised again with ``make
models`` (alder.char in the signoff 1.6c environment, 2026-12-21, log in build/models_sized.log)
on the extracted netlist of the sized cell. Its rows in the table below are from that Liberty. The
same run wrote the tables of alder_dff_1 and alder_div2_1 again, and they did not change. The
sign-off of the sized cell is given at the end of the standby figures below.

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
     - Q1B 367 / 266, Q2B 197 / 258
     - 105 / 181
     - 26.6
     - 106
   * - alder_div3w_1
     - ss
     - Q1B 620 / 462, Q2B 333 / 425
     - 181 / 299
     - 25.4
     - 53.3
   * - alder_div3w_1
     - ff
     - Q1B 242 / 170, Q2B 101 / 173
     - 79 / 113
     - 28.1
     - 222

The Q1B rise of alder_div3w_1 is measured from the falling edge of CLK. The flip-flop's setup of a
falling D is 495, 685 and 393 ps at tt, ss and ff, its setup of a rising D from the falling edge
-84, -134 and -65 ps, and its hold of a falling D -134, -212 and -99 ps. The rows of alder_div3w_1
above are those of the sized cell with its standby input.

Standby input of the sized cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from lib/, as ``make models`` wrote it for the sized cell on 2026-12-21 (see
above), at the centre of each table (0.08 ns, 5 fF). The pulse widths of CLK are in the table above.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 18 12 18

   * - corner
     - recovery (ps)
     - removal (ps)
     - STBY to Q1B / Q2B (ps)
     - STBY pin (fF)
     - standby leakage, CLK low / high (nW)
   * - tt
     - 210
     - -103
     - 497 / 506
     - 2.35
     - 0.68 / 0.89
   * - ss
     - 294
     - -139
     - 786 / 798
     - 2.30
     - 2.97 / 2.90
   * - ff
     - 150
     - -79
     - 331 / 334
     - 2.41
     - 1.59 / 2.49

Over the tables recovery runs from 168 to 293 ps at tt, 250 to 387 ps at ss and 111 to 221 ps at
ff, and removal from -62 to -160 ps, -89 to -219 ps and -43 to -114 ps. Both grow with the slew of
either pin.

Before the sizing script resized it, the cell with the mended standby input was characterised at
its first sizes with ``python -m alder.char build/char_mend/lib --cell alder_div3w_1 --extracted
build/char_mend/extracted --workers 2``, on a copy of build/extracted/alder_div3w_1.spice as
``signoff extract`` had written it from the mended layout. lib/ never held that Liberty. In that
run the low pulse of CLK was set by the low phase in state 00 (240 ps at tt), and the first low
phase after a release while CLK is high needed 105 ps at tt in a search of that position alone.
The Liberty gives only the greatest width, and the position that sets it in the sized cell was
not looked up.

The Liberty files of the sized cell were checked in ``signoff run signoff/alder.toml`` (signoff
1.6c, 2026-12-21), whose printed output is build/signoff_full_sized.txt.

- liberty passed 105 of 105 items.
- logic passed 25 of 25 items, with alder_div3w_1 run from its configured start. Its walk was not
  read again for the sized cell. At the first sizes it did not hold the release of the section
  above that the cell misses.
- arcs passed 116 of 120 items. The four misses are energies, that of Q2B of alder_div3w_1 at
  tt, ss and ff and that of Q of alder_dff_1 at ff, described below. Every other item passed. In
  a scratch run of the same check at the first sizes (build/char_mend/mend.toml), the items of the
  cell held every delay and slew, the STBY arcs among them, the capacitance of CLK and STBY, and
  recovery and removal at each corner. The printed output gives no figure for an item that
  passes, so the margins of recovery and removal were not read for the sized cell. By its notes
  the check compared no leakage state that the DC operating point loses, and simulated no energy
  of the CLK and STBY pins of alder_div3w_1, since no allowed input sequence shows them.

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
  On 2026-12-21 it passed every figure at tt, ss and ff on the files of lib/ with alder_div3w_1
  taken from the run at its first sizes (130 and 240 ps for the pulses of its CLK at tt, logs in
  build/char_mend). It has not been run on the Liberty of the sized cell (105 and 181 ps at tt).
  Its pulse runs hold STBY low.
  Recovery and removal of STBY are left to the sign-off's arcs check, which simulates them.
- Pin capacitance (tests/test_char_checks.py). The gate charge of each device on the pin from W,
  L and the kit's oxide thickness (2.24 nm nMOS, 1.97 nm pMOS) over a swing from a 0.45 V
  threshold to VDD, plus the extracted wiring of the net, gives 8.3 fF for the flip-flop's CLK
  against 7.53 fF in Liberty. The four pins (the CLK of each cell and the flip-flop's D) give
  ratios of 0.70 to 0.92, and the test holds them between 0.55 and 1.35, so a factor of 2 either
  way fails. The ratio of CLK of the sized alder_div3w_1 (26.6 fF in Liberty) was not computed
  again.
- Energy units and the load (tests/test_char_checks.py). Across the load axis every output's
  internal energy moves by less than a quarter of the load's CV2 step (19 fF at VDD), which a slip
  between pJ and fJ, a load axis in the wrong unit, or a CV2 taken twice or not at all would break.
- Corners (tests/test_char_checks.py, design review DR-10). At the centre of each table the ff
  delay is 0.51 to 0.69 times the tt delay (0.67 for the kit's dfrbp_1) and the ss delay 1.6 to
  2.1 times, in the three files of lib/ with the sized alder_div3w_1.

Energy items that fail
~~~~~~~~~~~~~~~~~~~~~~

The arcs check compares each output's rise plus fall energy at one grid point (0.02 ns, 1 fF). In
the sign-off of the sized cell it fails for Q of alder_dff_1 at ff (8.3 fJ in Liberty, 17.9 fJ in
the check) and for Q2B of alder_div3w_1 at tt (-5.4 fJ against -7.7 fJ), ss (-2.3 fJ against
5.8 fJ) and ff (-8.4 fJ against 2.0 fJ). At these edges the static current of the ratioed stages
changes, so the energy of an edge depends on where its window opens. Before the standby input,
Q2B failed at ss (9.6 fJ against 20.5 fJ) and ff (14.1 fJ against 55.5 fJ), and the static power
of alder_div3w_1 at ff fell from 941 uW before to 447 uW after the rising edge from state 00. That
step was not measured again on the sized cell, whose running states at ff lie between 0 and 632 uW
in its Liberty. In a trial on the cell before its standby input, windows that opened 0.1 ns
before each edge's midpoint passed the three items that failed then and failed three others (tt Q
of alder_dff_1 and tt Q2B of alder_div3w_1 among them). alder/char keeps its windows at the start
of the input ramp, where they tile the run. In the sized cell's Liberty the rise plus fall energy
of Q2B is below zero at every corner. Its static current differs from state to state by more than
the switching energy, and the rule subtracts the settled power at the end of each step over the
whole window. The energy rule of the clear pin does not touch these items, since they come from
the clock edges of the count before the first entry into standby, so the change follows the
circuit.

Time
----

alder_div3w_1 with its standby input is now the longest job. In ``make models`` on the sized cell
(2026-12-21, build/models_sized.log) its worker counted 130 s of CPU at tt, 117 s at ss and 134 s
at ff (173, 173 and 174 ngspice runs), 381 s or 6.4 core-minutes, which alone is over the 6
core-minutes that the plan gives the three cells. alder_dff_1 took 29 to 33 s a corner and
alder_div2_1 9 to 10 s, so three cells at three corners counted 504 s of CPU, 8.4 core-minutes.
The log gives no wall time and does not say what else ran on the machine. At the first sizes, in
the run of build/char_mend, the worker of alder_div3w_1 counted 110 s of CPU at tt, 106 s at ss and
126 s at ff (175, 170 and 173 ngspice runs), on a machine that a sizing run shared. A profile of
the tt job at the first sizes split 118 s of CPU into 25 s for the nine arc runs, 21 s for the
pulse searches, 65 s for 132 release runs and the rest for the operating points. The sized cell
was not profiled. The first version with the clear pin took 164 to 176 s a corner on the
schematic. The release runs were cut from eight steps to seven, take an internal step of up to
0.2 ns, and search the corners of each table from the centre plus the steps of their row and
column. The pulse search runs a position once at the widest pulse found so far.

Before the standby input, in the run of .ci/run under ``taskset -c 0,1`` on 2026-12-20 at commit
b619635 (README, section CI times), the characteriser's workers counted 321 s of CPU for three cells
at three corners, 5.3 core-minutes, and ``python -m alder.char.recheck lib/alder_tt.lib`` took 28 s
of CPU on one core in a run by hand the same day. Together they stayed within the 6 core-minutes
that three of the fifteen cells may take from the plan's 30 for characterisation, with little to
spare. ``taskset -c 0,1 make models`` alone, with one worker for each allowed core, took 164 s of
wall time and 320 s of CPU in a later run on the same day, and 268 s of CPU in an earlier one with a
worker for each of the machine's eight cores, so the figure moves by about a fifth from run to run.
A first version, with bisection to 5 ps and recheck decks at a 10 ps time step, took 5.7
core-minutes in a 2-core run of .ci/run and 0.9 for the recheck by hand, over that share, so both
were coarsened. Between the two versions every written constraint and pulse width moved by 5 ps or
less, within the 10% margin added to it.
