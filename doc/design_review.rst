Design review findings
======================

These tables are the project's record of the findings of the design review of the architecture (DR-1 to DR-13), of a second reading of the plan (R2-1 to R2-5), of the review after the first cells (RC-1, RC-2) and of the review after the central cells (CC-1, CC-2, and E-1 to E-6 on the changed plan) and of the review of the standby input (S-1 to S-9), with the test or run that covers each. The design review of the architecture gives the full case for each finding in the paragraph under its id, and each fix is described in the architecture plan in the section named in the table.

The build order is in the architecture plan (section Build order). Step 1 brought the template, the stick compiler, the schematics, the LEF writer, alder_tap_1 and alder_endcap_1 through drc, lvs, pex, lef, abutment and original in CI, step 2 brought alder_dff_1 through the same checks, step 3 brought alder_div3w_1, alder_div2_1, the seq3 bench and the P_WIR fault, step 4 brought the characteriser, the Liberty of the three corners and the Verilog models with delays, and step 5 brought the fill slices and the slices block through signoff's routed check. The review after the central cells added step 6, which measures the energy of the central cells against the kit's divider and sizes them for energy with a kept script before the rest of the set is drawn, and every later step moved down by one. We are in step 6. Its first part repaired what that review found in the specification and the faults (the low-supply row at every corner, the project row pwir_low_supply and the tables below). Its second part measures both dividers the same way: the kit's divider through the kit's flow and ``signoff extract``, the ref3 and fmax3 benches with their second reading and a hand calculation, and the energy table of doc/energy.rst. Its third part brought the sizing script of studies/sizing and alder_div2_1 redrawn as a TSPC toggle flip-flop sized by it. Its fourth part brought the standby input of alder_div3w_1, chosen with one reviewer (section Review of the standby input), and the sizing of alder_div3w_1 by the script. The sizing of alder_dff_1 is still to come. Most findings concern parts that do not exist yet, and their rows name the later step that covers them.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 24 10

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Status
   * - DR-1
     - serious
     - The benches printed figures under names that the locked specification did not read, and the goals divided bench figures, which goals cannot see. Every run would have ended in SIGNOFF FAIL. The kit's divider also cannot divide at 2 GHz at ss.
     - The specification was rewritten. Benches print exactly the locked names, energy is taken at 1 GHz, goals divide specification rows, and two binding ref3 rows bound the reference measurement around a schematic-level simulation (2.75 to 3.0 GHz, 88 fJ). The architecture plan, section Benches and studies.
     - ``signoff run --only spec,goals`` in each step that adds a bench (seq3 in step 3, fmax3, ref3 and standby in step 6, seq12 in step 8).
     - Closed for seq3. benches/seq3.sp prints exactly sequence_ok and q1b_high_min, and ``signoff run`` judges div3_sequence, div3_sequence_low_supply, div3_sequence_slow_clock and div3_q1b_margin with them. Its post script, alder/seqraw.py, works out both figures a second way from the raw waveform (the state by counting the crossings of Q1B and Q2B, the least level of Q1B_INNER from the raw points) and fails the run when they disagree, so every run of the bench is compared. tests/test_seqraw.py holds its cases (29 good cycles, a pulse 1 mV under and over VDD/2, a glitch between samples, two unequal least levels in both orders, a run one edge short, missing, garbled and truncated raw files in both formats, and a raw file that ngspice writes). benches/fmax3.sp and benches/ref3.sp print exactly fmax_ghz and energy_fj (and clock_fj), and ``signoff run`` judges ref3_fmax, ref3_energy, div3_fmax and div3_energy with them and computes both goals (doc/energy.rst). Their post script, alder/energyraw.py, reads every run again from the raw files, with its cases in tests/test_energyraw.py. seq12 and standby do not exist yet, and their rows stand in signoff/pending.
   * - DR-2
     - serious
     - On a 2-core machine the full CI run goes past 100 minutes against a limit of 60. The plan's 8-core total of 48 minutes hid this.
     - The budget is held in core-minutes (100 in all), ngspice points are batched in one process per cell and corner, dynamic cells set step_ns, and CI prints each step's wall and CPU time. The architecture plan, section Budget.
     - .ci/run prints the wall and CPU time of each step. A run of .ci/run under ``taskset -c 0,1`` is recorded in the README's table of CI times, and is repeated in each step that adds cost.
     - Closed for steps 1 to 5. In step 5, ``taskset -c 0,1 make block`` took 1.4 core-minutes against the block's 5 (doc/blocks.rst). In step 4, the characterisation of three cells at three corners took 5.3 core-minutes in the 2-core run of .ci/run, with one ngspice process per cell and corner and every point batched in it, and the recheck of constraints and pulse widths 0.5 more, within the 6 that three of the fifteen cells may take from the 30 for characterisation (doc/characterisation.rst, section Time). The whole .ci/run under ``taskset -c 0,1`` is in the README. Timed again in each later step that adds cost.
   * - DR-3
     - serious
     - Q1b of the wired divide-by-3 keeps its 1 only by timing at 1.2 V. Long clock phases (signoff's logic vectors, 100 MHz input) can lose it, and a stopped clock in standby can leave a ratioed stage drawing microamperes where reverse bias is meant to save nanoamperes.
     - Specification rows at 100 MHz with forward bias at every corner, a standby bench with the clock parked under reverse bias, step_ns on dynamic cells, and a static-fed variant (alder_div3s_1) if the paper's topology loses Q1b. The architecture plan, section The wired divide-by-3.
     - Rows div3_sequence_slow_clock and div3_standby, seq3 with 10 ns pauses at each clock level, and ``signoff run --only logic`` on alder_div3w_1. Step 3 (seq3 and the slowest clock) and step 6 (the standby input and its bench).
     - Closed. The standby input and its bench came in step 6: with STBY high the sized alder_div3w_1 draws 0.471 nA at tt with VPW -0.6 V after stopping in any of the three states (doc/cells.rst, section Standby). alder_div3w_1 and alder_div2_1 set step_ns = 2 and pass signoff's logic check at tt, ss and ff. div3_sequence_slow_clock passes at every corner. seq3 at 50 MHz, which holds each clock level for 10 ns, gave sequence_ok 1 at tt with VPW -0.6, 0 and +0.3 V on the extracted netlist (q1b_high_min 0.872, 0.861 and 0.853; ``signoff sim signoff/alder.toml seq3 --corner tt --at fin=5e7 --at vpw=-0.6,0,0.3``, signoff 1.6c, 2026-12-20). The paper's topology keeps Q1b there, so alder_div3s_1 is not drawn. alder_dff_1 still loses Q at ff, 125 C, 1.32 V and 100 MHz with VPW at 0 and +0.3 V, and with D changing just after the rising edge also at ff with VPW -0.6 V and at tt, 125 C, 1.32 V with VPW +0.3 V (doc/cells.rst), which signoff/pending lists. Without standby the parked cell draws up to 0.23 mW at tt through its ratioed stages at the DC operating point of the Liberty of step 4, against the 1 nA of div3_standby.
   * - DR-4
     - major
     - With a guard band of 2.2 um, a kit cell abutting the macro puts its NWell 1.96 um (side) or 1.81 um (top) from our nBuLay, against NBL.d of 2.2 um. Two mirrored kit rows generate nBuLay 2.96 um from ours, against NBL.c of 3.2 um. The default macro halo of 40 um hides both.
     - A guard band of 3.36 um around the rows, holding the P+ substrate tie ring on VSS. The architecture plan, section Macro.
     - DRC of the front-end block, with kit rows placed as close to the macro as the flow allows. Step 9, the front-end block.
     - Open until step 9.
   * - DR-5
     - major
     - Pins on a 3.36 um grid from the origin fall off the routing grid when the macro is flipped (MY, MX or R180) and its size is only a multiple of 0.48 um. A macro 22.08 um wide puts them 0.24 um off the 0.42 um tracks.
     - The macro's width and height are multiples of 3.36 um. The architecture plan, section Macro.
     - The pin-access check on the placed DEF in all four orientations. Step 9, the pin-access check.
     - Open until step 9.
   * - DR-6
     - major
     - A planted pin moved by 0.1 um leaves a track exactly on the edge of the 0.20 um pin, so whether the fault is caught depends on float rounding and on the pin's width.
     - The check works in integer nanometres on the pin shrunk on each side by half a Via2 plus its enclosure, and the fault moves the pin by 0.21 um. The architecture plan, sections Blocks and Faults.
     - Unit cases with a pin on track, 5 nm off, 0.21 um off and a garbled LEF, and the Metal2 pin [[fault]]. Step 9, the pin-access check and its fault.
     - Open until step 9.
   * - DR-7
     - major
     - The slices have Metal2 pins on a 0.48 um pitch, while the platform's make_tracks puts Metal2 on 0.42 um. Six pins in seven are then off track, and each blocks two tracks.
     - Our own make_tracks with Metal2 at 0.48 um, aligned to the row origin, in the slices block. alder/template.py already holds the 0.48 um Metal2 pin pitch, equal to the site width. The architecture plan, sections Slice template and Blocks.
     - Step 5, the slices block: our make_tracks through signoff's routed check. Step 9 adds the pin-access check on every instance pin of the slices block.
     - Closed for step 5, open until step 9 (pin access). blocks/slices/make_tracks.tcl puts Metal2 on 0.48 um from the row origin, the flow routed the slices block with no violation, and signoff's routed check passed it (KLayout deck clean, lvs 108 devices, signoff 1.6c, 2026-12-20; doc/blocks.rst).
   * - DR-8
     - major
     - OpenROAD's tapcell staggers taps as if neighbouring rows shared a well. With taps 28 um apart, an NMOS beside an end cap in an odd row lies about 27 um from a VPW tie of its own well (LU.b allows 20 um), and the kit's deck accepts the VSS tie across the ring instead.
     - Our own tapcell script, with a tap beside each end cap and taps at most 28 um apart in every row, and alder/welltie.py on the macro and the slices block. alder/template.py already holds the 28 um tap pitch and the 20 um well-tie distance. The architecture plan, section Tap and end cells.
     - Step 5, the slices block: our tapcell script and alder/welltie.py, with unit cases at 19.5 um and 20.5 um and an input that lacks a layer, and a run on the slices block. The run on the macro follows in step 8.
     - Closed for step 5, open until step 8 (macro). blocks/slices/tapcell.tcl places end caps at both ends of every row, a tap beside each and taps 26.88 um apart. alder/welltie.py runs in ``make block`` and gave 13.32 um on the slices block (limit 20 um). tests/test_welltie.py holds the cases at 19.5 and 20.5 um, two wells with unequal distances in both orders, a well with no tie and a GDS without nBuLay. The fault tap_tie_cut, a tap whose VPW tie no longer reaches its strip, is caught by the routed check's lvs (doc/blocks.rst).
   * - DR-9
     - major
     - The kit's pdn.tcl connects only VDD and VSS, with Metal1 followpins and top-metal stripes. The macro's rails and its VNW and VPW pins reach nothing, and signoff's macros and grid checks fail.
     - The macro exposes VDD, VSS and VNW as Metal4 stripes and VPW0 to VPW3 on Metal3. The front-end block has its own power grid, with the bias nets as block ports. The architecture plan, sections Macro and Blocks.
     - The layout group of the front-end block's sign-off. Step 9, the front-end block.
     - Open until step 9.
   * - DR-10
     - major
     - signoff also times a block at fast_1p32V_m40C, and the macro had only tt and ss views. A derated tt view would read min-delay paths about 34% slow (the kit's dfrbp_1 runs at 0.67 times its tt delay at ff).
     - ff (1.32 V, -40 C) is a locked corner of the library from the start, and it stands in signoff/alder.limits.toml now. The architecture plan, section Corners and characterisation.
     - The liberty and arcs checks at ff, for the cells in step 4 and for the macro in step 8, and a check by hand that the macro's ratio of clock-to-output delay at ff to tt is near 0.67.
     - Closed for the cells in step 4. lib/alder_ff.lib passes the liberty check and every delay, slew, pin capacitance and compared leakage item of the arcs check at ff (``signoff run``, signoff 1.6c, 2026-12-20), and Q of alder_dff_1 misses one energy item there, listed in signoff/pending. At the centre of each table the ff delay is 0.48 to 0.67 times tt (tests/test_char_checks.py holds it between 0.4 and 0.8). Open for the macro until step 8.
   * - DR-11
     - major
     - The tiler was to write the macro's Liberty from its GDS and LEF alone. Its clock-to-output arcs would have come from no simulation.
     - The macro is characterised from its extracted netlist at every corner, like any cell. The architecture plan, section Macro.
     - The liberty and arcs checks on alder_div12x4. Step 8, the macro.
     - Open until step 8.
   * - DR-12
     - none
     - A slice without well ties was expected to fail LVS with floating bodies.
     - None, because a trial refuted the case. A tapless inverter between a tap and an end cap passed drc, lvs and abutment, and ``signoff extract`` gave its bodies on VPW and VNW.
     - The tap, the end cap, alder_dff_1, alder_div3w_1 and alder_div2_1 pass signoff's drc, lvs, pex, lef and abutment in ``signoff run signoff/alder.toml``. The three slices hold no well tie. tests/test_bodies.py reads build/extracted/CELL.spice of each slice, which ``signoff extract`` writes in ``make extract`` before the unit tests, and asserts that every sg13_lv_nmos has its body on VPW and every sg13_lv_pmos on VNW (8, 22 and 14 devices) (alder/bodies.py, with its own cases for a body on another net, a device line without four nodes and a missing netlist). In a scratch copy of the repository, the compiled test inverter (tests/cases/inv.stick) at five sites passed drc, lvs and abutment, and ``signoff extract`` gave its NMOS body on VPW and its PMOS body on VNW. At three sites its PMOS was read as a pnpMPA, because its NWell over nBuLay was too narrow for Magic (see Review after the first cells). With the well overhang the three-site inverter matched in the trial T-1 below, with the same bodies. signoff/pending keeps the narrow-cell row until a library cell of three or four sites passes.
     - Closed for alder_dff_1, alder_div3w_1 and alder_div2_1 by the test on their extracted netlists. Each later cell with devices gets the same test.
   * - DR-13
     - note
     - The body effect of sg13_lv_nmos is modest (-41 mV at +0.3 V and +61 mV at -0.6 V, at tt and 25 C), which bounds what the bias can gain. No fault.
     - The plan states the figures, and the study reports the measured gains against them. The architecture plan, section Devices and supplies.
     - The bias study. Step 10, the study against the kit's divider.
     - Open until step 10.

Second review of the plan
-------------------------

A later reading of the plan and the specification found five more cases. Nothing was simulated for them. Each is checked when its part is built, and each row that is not yet built is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 16 14

   * - ID
     - Case
     - What must hold
     - Covered by
     - Status
   * - R2-1
     - At 100 MHz input the second divide-by-2 of a channel runs at one sixth of the input rate, so it must hold its dynamic nodes for about 30 ns. That is six times longer than any specification row tests.
     - alder_div2_1 keeps its state through such phases, with keepers or static storage. seq12 also runs at 100 MHz with VPW at +0.3 V at every corner.
     - Step 3 (alder_div2_1) and step 8 (seq12).
     - Open for seq12. alder_div2_1 is now a TSPC toggle flip-flop with no keeper, sized by the sizing script with hold points of 45 ns phases at every locked and skewed corner, at ff with 125 C and at 0.9 V. The project rows div2_hold and div2_hold_hot run benches/div2_hold.sp with 30 ns phases in every ``signoff run``, and the same bench gave q_toggles_ok 1 at all 48 points of the locked and skewed corners with VPW -0.6 and +0.3 V on the extracted netlist (doc/cells.rst gives the commands). Listed in signoff/pending for seq12.
   * - R2-2
     - No parked clock level removes the ratioed current of the wired divide-by-3 in every state. Whichever level the clock is parked at, some state of the counter leaves a ratioed stage conducting.
     - The standby bench measures the settled current after stopping in each of the three states. The cell needs a standby input that switches off the supply path of the dynamic stages and clamps the inputs of the output buffers, or the standby row stays open.
     - Step 6, the standby input and its bench.
     - Closed. alder_div3w_1 has the standby input STBY, and benches/standby.sp measures the settled current after stopping in each of the three states with the clock parked low and high. div3_standby gives 0.471 nA at tt with VPW -0.6 V (doc/cells.rst).
   * - R2-3
     - The ratioed stages are sized only at tt, ss and ff, where NMOS and PMOS move together. A ratioed stage is most at risk when they move apart.
     - seq3 and seq12 also run with the kit's skewed models (sf and fs) at the extremes of supply, temperature and VPW, as bench conditions.
     - Step 3 (seq3) and step 8 (seq12).
     - Open for seq12. signoff/skew.toml adds sf and fs at 1.08 and 1.32 V and at -40 and 125 C as corners for ``signoff sim``. seq3 gave sequence_ok 1 at all 32 points (VPW -0.6 and +0.3 V, 1 GHz and 100 MHz) on the extracted netlist. Listed in signoff/pending.
   * - R2-4
     - The lowest input frequency is never tested on fast silicon when hot, where leakage drains the dynamic nodes fastest. The ff corner runs at -40 C.
     - seq3 and seq12 also run at ff, 125 C, 1.32 V, VPW at +0.3 V and 100 MHz, and the dynamic nodes are sized for this point.
     - Step 3 (seq3) and step 8 (seq12).
     - Open. At this point the extracted alder_div3w_1 reads its sequence, but Q2B rises 6.094 ns after the CLK edge, on leakage (project row div3_edges_hot, signoff 1.6c, 2026-12-22). alder_dff_1 misses it; seq12 is not built. Listed in signoff/pending.
   * - R2-5
     - The plan's only limit on VNW was that it stay at or above VPW and VSS. That allows VNW below VDD at power-up, which forward-biases the source junction of every PMOS.
     - VNW must stay at or above VDD, VPW and VSS at all times, power-up and power-down included.
     - The README's supply table and doc/cells.rst state the limit. Nothing is simulated.
     - Fixed in the documents.

Review after the first cells
----------------------------

A review of the tap and the end cap, after they landed, found two faults in the design and two harmless survivors of a fault draw.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 16 14

   * - ID
     - Case
     - Fix
     - Covered by
     - Status
   * - RC-1
     - A cell of three sites extracted its PMOS as a pnpMPA in signoff's lvs. The cause is the width of the cell, not of the transistor. Magic reads the GDS with the kit's own input rules, which treat NWell over nBuLay that holds no 2.28 um square as a small deep n-well, grow each P+ Activ in it by 1.05 um and read that area as the pnp device. signoff extracts each cell alone, so a cell of three or four sites loses its PMOS. The kit's KLayout deck reads the same layout as sg13_lv_pmos.
     - The PMOS NWell and nBuLay of every cell with devices reach 0.43 um past both sides (alder/template.py, WELL_OVERHANG). doc/template.rst gives the reason.
     - tests/test_compile.py compiles the test inverter at three, four and five sites and checks that every P+ Activ lies in the part of NWell over nBuLay that holds a 2.28 um square (shrunk and grown by 1.14 um). With the overhang set to zero the same check finds the three-site PMOS outside. Trial T-1 below.
     - Fixed in the compiler. The row plan:compiler:narrow_device_cell stays in signoff/pending until a library cell of three or four sites passes signoff's lvs.
   * - RC-2
     - Each tie of alder_tap_1 reached its Metal3 strip through one Via1 and one Via2. A probe that deleted the single Via1 between the VPW tie and its strip passed every check of the cell, because lvs takes the pieces of VPW as joined at the level above and does not judge a tap's ties. Every tap of a row would then leave the isolated p-well floating. A second probe that swapped the names of the two strips on every label layer was caught only because the committed LEF no longer matched.
     - Every step of each tie path holds two cuts: two contacts, two Via1 along the tie column and two Via2 along the strip. The tap keeps its two sites.
     - tests/test_compile.py counts the contacts, Via1 and Via2 between each tie's Activ and its strip. The cut tie and the swapped strips become [[fault]] entries of the slices block, where the routed check compares each transistor's body with its well net.
     - Fixed in the tap. Both faults stand in signoff/pending under FAULTS until the slices block lands.

Trial T-1, a three-site cell through signoff's lvs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is a trial and is not part of CI. A scratch clone of main with the well overhang compiled tests/cases/inv.stick at three sites (1.44 um) to build/gds/alder_inv_test.gds, with its LEF from alder/lef.py. Its schematic was an Hdl21 module written for the trial, with one sg13_lv_pmos (W 1.00 um, L 0.15 um, body VNW) and one sg13_lv_nmos (W 0.50 um, L 0.15 um, body VPW), netlisted by netlist/write_spice.py. alder_inv_test was added to the cells of signoff/alder.toml, and ``signoff run signoff/alder.toml --only drc,lvs,abutment,pex,lef -v`` ran with signoff 1.6c. It reported:

- lvs: alder_inv_test, 2 devices and 6 ports match. The extracted netlist holds X0 as sg13_lv_pmos with its body on VNW and X1 as sg13_lv_nmos with its body on VPW, and no pnpMPA.
- drc: no violation in alder_inv_test, alder_tap_1 or alder_endcap_1.
- abutment: no violation on 10 side-by-side junctions in 6 rows of the three cells.

The lef check of the trial failed for alder_tap_1 only, because the scratch clone still held the tap's LEF from before the two-cut ties. The LEF of the new tap passes in ``signoff run signoff/alder.toml`` on the repository.

Survivors of a fault draw
~~~~~~~~~~~~~~~~~~~~~~~~~

Eight layout faults were drawn at random on the tap and the end cap, and six were caught. The two that passed every check change nothing in the chip. They are listed so that the next draw can be compared with this one.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Why it survives
   * - The Metal1 pin-purpose shape (8/2) of VDD deleted from the tap, its text kept.
     - A pin purpose goes on no mask, and the rail's drawn Metal1 is unchanged. The LEF writer takes pins from the pin shapes under each label and refuses a label on no pin shape, so a tap built from its stick diagram cannot lose the shape.
   * - One of the 17 contacts of the end cap's substrate tie deleted.
     - The substrate tie carries almost no current, and 16 contacts in parallel still tie the substrate to VSS.

Second fault draw
~~~~~~~~~~~~~~~~~

After the central cells, review drew ten layout faults at random over alder_dff_1, alder_div3w_1,
alder_div2_1 and one fill slice, and drc, lvs or abutment caught eight of the ten. The two
survivors below are harmless for the same reason as the end cap's, a contact in parallel with
others on the same diffusion and Metal1.

Both survivors were planted again in a scratch clone of main, by deleting the one contact from the
compiled GDS, and ``signoff run signoff/alder.toml --only drc,lvs,abutment -v`` (signoff 1.6c,
2026-12-21) passed every item, with 8 devices of alder_dff_1 and 14 of alder_div2_1 matched in lvs.
The other eight faults of the draw were not run again, and neither planted cell was extracted or
simulated, so the added drain resistance was not measured.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Why it survives
   * - One of the two contacts on the drain column of the output pMOS of alder_dff_1 (net Q) deleted, the upper one at x 4.29 um, y 4.24 um.
     - The other contact joins the same P+ diffusion to the same Metal1, so Q keeps its connection. lvs compares devices and nets, not contact counts.
   * - One of the four contacts on the drain column of the CLK precharge pMOS of alder_div2_1 (node B) deleted, the top one at x 4.23 um, y 4.88 um.
     - Three contacts remain on the same diffusion and Metal1. Step 6 redraws alder_div2_1 as a TSPC toggle flip-flop, so this column will change.

Review after the central cells
------------------------------

After step 5, a review measured the landed dividers against the kit's divider and found two faults of the plan and of the first sizing (CC-1 and CC-2). One reviewer then read the changed plan and found E-1 to E-6. Design review of the architecture (section Review after the central cells) gives each case in full. That review gave no severity to CC-1 and CC-2, so both are graded here. The figures in CC-1 are the review's own and were not measured by a bench of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Status
   * - CC-1
     - serious
     - On the extracted alder_div3w_1 at tt, 1.2 V and VPW 0, the divider took 171 fJ per input cycle at 1 GHz and 186 uW at 100 MHz, against 88 fJ and 8.9 uW for the kit's divide-by-3 of two sg13g2_dfrbp_1 and an sg13g2_and2_1 at schematic level. About three quarters of it is current through ratioed stages while both of their devices are on. The E-TSPC alder_div2_1 took 217 fJ per cycle at 333 MHz and about 150 uA held with CLK low, where a trial TSPC toggle flip-flop took 7.5 fJ and below 1 nA.
     - Step 6 measures both dividers the same way with the ref3 and fmax3 benches, alder_div2_1 becomes a TSPC toggle flip-flop with no ratioed stage, and a kept sizing script sizes the E-TSPC cells for energy. alder_div3w_1 keeps the paper's topology, and alder_div3t_1 joins the rest of the set as the low-power divider. The architecture plan, section Energy.
     - Step 6: the reference divider with the ref3 and fmax3 benches and an energy table, the TSPC alder_div2_1 with its energy and held-current bench, the sizing script, and alder_div3w_1 and alder_dff_1 sized by it. Step 7 for alder_div3t_1.
     - Measured, open. alder_div3w_1 as sized with its standby input takes 171.2 fJ per input cycle at 1 GHz and tt and divides up to 2.375 GHz, against 105.9 fJ and 2.625 GHz for the kit's divider (``signoff run signoff/alder.toml``, signoff 1.6c, 2026-12-21). The sizing script found no sizing that passes every point, so it never traded sizes for energy (doc/cells.rst). With STBY high it draws 0.471 nA at tt with VPW -0.6 V. The TSPC alder_div2_1 takes 13.99 fJ per input cycle at 333 MHz against 219.8 fJ for the E-TSPC one. signoff/pending lists the stretch misses of alder_div3w_1 and alder_div3t_1.
   * - CC-2
     - serious
     - At 0.9 V and 250 MHz the first sizing of alder_div3w_1 lost the sequence at tt with VPW 0 and +0.3 V and at ff (-40 C) with every VPW. The locked row div3_sequence_low_supply ran only at ss (125 C), where the sequence held, so no run showed it.
     - div3_sequence_low_supply runs at every corner with VPW -0.6, 0 and +0.3 V, and the sizing script of step 6 takes these points. The architecture plan, section Energy.
     - The locked row in every ``signoff run``, and the sizing of alder_div3w_1 in step 6.
     - Open. The sizing script took every low-supply point and found no sizing of 145 candidates that holds them all. As sized, ``signoff run signoff/alder.toml`` (signoff 1.6c, 2026-12-21) gives sequence_ok 0 at 6 of the 9 points (tt and ff), and seq3 also loses the sequence at 0.9 V with the tt, sf and fs models at -40 C (doc/cells.rst, sections Low supply and Sizing). Each failing point stands in signoff/pending with its values.
   * - E-1
     - serious
     - With div3_sequence_low_supply at every corner, the fault pwir_wire would count as caught by a failure at tt or ff, which is not the slow corner that the fault is about.
     - The fault fails the project row pwir_low_supply (seq3 at ss alone, 0.9 V, 250 MHz, VPW 0 and +0.3 V), and its miss stays until that row fails. The architecture plan, section Faults.
     - The fault pwir_wire in signoff/alder.toml with fails = "spec:pwir_low_supply", run in every ``signoff run``.
     - Fixed in the configuration. pwir_low_supply passes on the design (sequence_ok 1 at both points, ``signoff run signoff/alder.toml --only spec -v``, signoff 1.6c, 2026-12-21). The patch of the fault drew no wire in the layout until now, so its runs had simulated the unchanged divider. It now joins both diffusions of P_WIR on Metal1, and tests/test_faults.py checks this in the compiled layout. With the wire the sequence still holds at ss (q1b_high_min 0.822 and 0.810, doc/cells.rst), so the fault stays a miss in signoff/pending.
   * - E-2
     - serious
     - Sizing on schematics with lumped wiring passed sizings of alder_div3w_1 and alder_dff_1 that failed after extraction (Q2B crossed VDD/2 557 to 561 ps after the edge against a sample at 500 ps, and a q_margin of 0.455), partly from coupling to CLK.
     - The sizing script keeps coupling to CLK apart from capacitance to ground, holds margins beyond each row, and accepts a sizing only after compiling it, extracting it with ``signoff extract`` and passing every point on the extracted netlist, repeating until the node capacitances settle. The architecture plan, section Energy.
     - Step 6, the sizing script with its tests (a candidate just past a point's limit, a failing simulation, a garbled netlist) and its runs on alder_div2_1, alder_div3w_1 and alder_dff_1.
     - Closed for alder_div2_1. For alder_div3w_1 no candidate passed every point, so none went through the acceptance on its extraction, and the kept candidate passed the 1 GHz points at ss on the schematic with wiring but lost div3_sequence at ff with VPW 0 V after extraction (doc/cells.rst), the case this finding describes. Open for alder_dff_1. studies/sizing/size.py adds the wiring of the current extraction to each candidate's schematic (capacitance to CLK kept as coupling), holds a margin in each point, and accepts a candidate only after compiling it, extracting it with ``signoff extract`` and passing every point on the extracted netlist, repeating until the wiring settles. tests/test_sizing.py holds its cases. Its run on alder_div2_1 accepted candidate 36 with 13.99 fJ on its extraction, and the wiring settled in one round (doc/cells.rst). Listed in signoff/pending for the other two cells.
   * - E-3
     - serious
     - The CLK pin of alder_div3w_1 (24 fF, about 35 fJ per cycle) sat outside energy_fj, while the kit's clock inverters sit inside sg13g2_dfrbp_1 and count in its energy. A load on the divider's supply would also count as the divider's.
     - Both benches drive CLK through the same CMOS inverter on a supply of its own and give every load its own supply. clock_fj is checked against the pin capacitance times VDD squared, and a project goal compares energy_fj plus clock_fj. The architecture plan, section Energy.
     - Step 6, the ref3 and fmax3 benches with their second reading from the raw waveform, the project rows on clock_fj and the project goal.
     - Closed. Both benches drive CLK through the same inverter on its own supply and give the divider, the driver, an unloaded twin of the driver and each divide-by-2 of the load a supply of its own (benches/divide3.inc). alder/energyraw.py reads clock_fj again from the raw file, and alder/handcalc.py compares it with the CLK pin capacitance of the Liberty times VDD squared after every sign-off (34.9 fJ against 37.7 fJ for alder_div3w_1, 11.2 fJ with the routed CLK wire against 14.0 fJ for the kit's divider, within its factor of 1.4). The rows ref3_clock and div3_clock and the goal energy_with_clock_vs_kit are in signoff/alder.toml, and the goal gave 1.750 against 1.628 for the locked energy_vs_kit (doc/energy.rst).
   * - E-4
     - major
     - The standby input adds series devices to every ratioed fight, but it was to be chosen after the sizing, the macro and the front-end block.
     - The standby input is chosen in step 6 with a reviewer of its own, before alder_div3w_1 is sized, and the sizing runs with it in place. The macro's ports gain STBY0 to STBY3. The architecture plan, sections The wired divide-by-3 and Macro.
     - Step 6, the standby input with benches/standby.sp for the row div3_standby, then the sizing of alder_div3w_1 with STBY held low.
     - Closed. The standby input was chosen with one reviewer (section Review of the standby input below), mended after the review, and in place when alder_div3w_1 was sized with STBY held low. div3_standby is met (0.471 nA at tt with VPW -0.6 V). The macro's ports are still to come with the macro (step 8).
   * - E-5
     - major
     - The plan had no exit if no sizing of the paper's topology meets every point.
     - The sizing script first looks for any sizing that passes every point, with no energy term. If none exists, alder_div3w_1 keeps the best sizing found with each failing point in signoff/pending, the build goes on, and the misses block a release. The architecture plan, section Energy.
     - Step 6, the sizing runs on alder_div3w_1 and alder_dff_1.
     - Closed for alder_div3w_1, open for alder_dff_1. The script's first search has no energy term, and when no candidate passes every point it exits 1, prints the candidate that passed most points with its failing ones, and writes it into the stick diagram and the netlist with --keep-best (tests/test_sizing.py). Its run on alder_div3w_1 found no passing candidate among 145, kept candidate 133, and signoff/pending lists each point that fails on its extraction (doc/cells.rst, section Sizing).
   * - E-6
     - minor
     - The 30 ns hold of the new divide-by-2 was checked only by hand, in runs of div2_hold with ``signoff sim``.
     - Project rows on div2_hold at 16.7 MHz and 333 MHz, VPW -0.6 and +0.3 V, at every corner and at ff with 125 C.
     - Step 6, the project rows in signoff/alder.toml with the TSPC alder_div2_1.
     - Closed. The rows div2_hold (16.7 MHz and 333 MHz, VPW -0.6 and +0.3 V, at every corner) and div2_hold_hot (the same at ff with 125 C) are in signoff/alder.toml and passed in ``signoff run signoff/alder.toml`` (signoff 1.6c, 2026-12-21) on the TSPC alder_div2_1.

Review of the standby input
---------------------------

Design review E-4 asked for the standby input of alder_div3w_1 to be chosen with one reviewer of its own before the divider is sized. The first circuit made RUN with a static inverter from STBY. RUN drove a footer of two nMOS (2 x 1.0 um) under the sources of all six nMOS of the dynamic stages, and two pMOS clamps that pull Q1B_INNER and Q2B_INNER to VDD, so that STBY high cuts every ratioed path and shows state 11 on the outputs. The reviewer worked that circuit through on its schematic at tt, ss and ff, at the nominal supply and at 0.9 V, with VPW -0.6 and +0.3 V: the three stopped states with the clock parked low and high, power-up with STBY held high and low, release into a running and a restarted clock, entry into standby, and the footer's cost in normal running. That was about 1170 ngspice runs of the decks in studies/standby, each on one thread, and studies/standby/review.md gives the tables. The review's runs read a schematic that the repository no longer holds, since the circuit was mended as below, and tests/test_standby_study.py lists the faults found since in the study's scripts (signoff/pending, plan:study:standby_scripts). The findings rest on those runs.

The mend follows the review's own trial (sync_n1a in its note). RUN is made by a latch: ps (gate STBY) and pclk (gate CLK) in series pull it up, so it rises only while CLK is low, and ns (gate STBY) pulls it low at once. n1a, the clocked nMOS of the first stage of flip-flop 1, sits on VSS, so A1 is pulled low whenever CLK is high, as in a running state 11. The review's keeper on RUN is not built. With STBY low and CLK high RUN is held by its charge, which a long high phase could drain, and only the footer would then weaken.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S-1
     - serious
     - After a release at ff, 0.9 V, VPW +0.3 V and -40 C, the first circuit ran the false cycle 11, 00 (a divide by 2) at 100 MHz and lost its sequence at 250 MHz, whatever the phase of the release. From a DC start the same point ran its sequence, so the state left by standby caused it (A1 floating high, A2 held high).
     - The latch and n1a on VSS, sized with the rest of the cell by the sizing script.
     - The project rows div3_release (1 GHz) and div3_release_low_supply (0.9 V, 250 MHz) on benches/standby.sp, at every corner with VPW -0.6 and +0.3 V.
     - Closed at 1.2 V, open at 0.9 V. On the sized cell div3_release passes at tt, ss and ff with VPW -0.6 and +0.3 V (``signoff run signoff/alder.toml``, signoff 1.6c, 2026-12-21). At 0.9 V and 250 MHz the divider releases at ss but does not count at tt and ff at all (CC-2), so div3_release_low_supply stands in signoff/pending.
   * - S-2
     - major
     - STBY falling while CLK was high acted as a clock edge. Both outputs fell 175 to 885 ps after STBY and rose again at the next edge, in 76 of 78 such runs, so Q2B gave the divide-by-2 a pulse timed by STBY.
     - The latch lets RUN rise only while CLK is low.
     - The project row div3_release_quiet (no crossing of VDD/2 by Q1B or Q2B between the fall of STBY and the next rising edge, after each of the six stops), and signoff's logic check, which releases STBY at each level of CLK.
     - Closed. div3_release_quiet passes at all six points in the same run, and the logic check passes at tt, ss and ff with STBY released at both levels of CLK. tests/test_standbyraw.py holds the bench's cases.
   * - S-3
     - major
     - The footer's resistance lifted FOOT to 0.26 to 0.42 V in every cycle. At 0.9 V and 250 MHz clock to Q2B grew up to 2.6 times, and at ff, 0.9 V and 1 GHz the sequence was lost with the footer and held without it.
     - The sizing script sizes the footer (W and L) with the rest of the cell, with the standby devices in place, and n1a no longer passes through it.
     - The points of the sizing run, and the locked and project rows of seq3 on the extracted cell.
     - Open. The sizing run found no candidate that passes every point, with the footer's W and L among the sized sizes (doc/cells.rst, section Sizing). As sized, the footer is 2 x 1.13 um at 0.155 um and 1.09 um at 0.14 um, and the low-supply misses stand in signoff/pending.
   * - S-4
     - minor
     - With the trial mend, ss at 0.9 V, VPW -0.6 V and 250 MHz, STBY 5 to 50 ps before an edge held 00 for two edges with Q2B runts of 0.19 and 0.41 V, and tt at 0.9 V, VPW +0.3 V and 100 MHz showed state 10 after 6 of 9 releases.
     - None beyond the sizing. The state is not kept through standby, and the architecture allows one input cycle to reach the sequence.
     - div3_release_low_supply. A runt that stays short of VDD/2 is not caught by release_quiet.
     - Open with the low-supply misses of S-3.
   * - S-5
     - minor
     - STBY rising shortly after an edge that drops Q2B gives a low pulse on Q2B as long as that delay, since the clamp lifts Q2B_INNER again (100 ps at tt and ff with VPW +0.3 V, a runt to 0.66 V at tt with VPW -0.6 V).
     - None. This is the asynchronous clear doing its work, as in any flip-flop with an asynchronous set, and the Liberty view holds it as the STBY to Q2B arc. The divide-by-2 after the divider may count such a pulse, and the count is not kept through standby in any case. doc/cells.rst says to raise STBY while CLK is low where a whole last output pulse matters.
     - The arcs of STBY in the Liberty files, judged by signoff's arcs check.
     - Accepted and documented.
   * - S-6
     - note
     - The standby current of the first circuit was 0.16 to 3.3 nA in every stopped state at the twelve points, against 32 to 448 uA with the clock parked and STBY low. It was leakage and gate current and did not depend on the state or the parked level.
     - None.
     - The locked row div3_standby (tt, VPW -0.6 V) on benches/standby.sp, which takes the worst of the six stops.
     - Closed. On the sized cell div3_standby gives 0.471 nA at tt with VPW -0.6 V, against its limit of 1 nA, and 0.40 to 6.6 nA at the other corners and VPW limits (doc/cells.rst, section Standby).
   * - S-7
     - note
     - Powered up with STBY held low, the cell drew 25 to 600 uA and left Q2B_INNER and B1 at middle levels. With STBY held high it came up in state 11 everywhere.
     - Hold STBY high through power-up. doc/cells.rst says so.
     - Documented. No bench ramps the supplies.
     - Documented, not covered by a bench.
   * - S-8
     - note
     - In one run (tt, 1.2 V, VPW +0.3 V, from a DC start with the footer) state 10 went to 00, not to 11 as the architecture plan says.
     - Check the claim with a start forced into state 10 at every corner.
     - Not run. The claim rests on the reasoning in the architecture plan (section The wired divide-by-3) and on seq3, which starts from the power-up state 11.
     - Open, named in doc/cells.rst.
   * - S-9
     - note
     - The clamps' leakage into the held nodes at 100 MHz, ff, 1.32 V, 125 C and VPW +0.3 V moved them by less than 2 mV.
     - None.
     - The sizing point hot_fast and the project rows of seq3 at ff and 125 C.
     - Closed.
