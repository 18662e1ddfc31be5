# alder-slice

alder-slice is a cell library and a divider macro for IHP SG13G2. Its first product is a
four-channel divide-by-12 macro built from pitch-matched slices on our own site, AlderSite
(0.48 um by 6.72 um). Each channel is the wired-logic E-TSPC divide-by-3 counter of Low Power
Counter Design Using Wired Logic Circuit Technique (Section 2), followed by two divide-by-2
stages. The NMOS devices sit in an isolated p-well, so each channel can take body bias.

Leaf cells are written as stick diagrams (`cells/*.stick`, described in `doc/stick.rst`) and
compiled to GDS with klayout.db. Schematics are Hdl21 modules (`netlist/`) written out as SPICE
with ihp-hdl21. The slice template is in `alder/template.py` and `doc/template.rst`, and the
cells and their supply rules are in `doc/cells.rst`.

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | builds every view (GDS, LEF, SPICE) and the kit's divider (`make refdiv`), runs `signoff run signoff/alder.toml`, then the hand calculation of the energy figures (`alder/handcalc.py`) |
| `make test` | builds the views, extracts the cells (`signoff extract`), runs the unit tests, characterises the cells (`make models`), runs the constraints and pulse widths again (`make recheck`), builds the slices block (`make block`) and the kit's divider, then the same sign-off and hand calculation |
| `make refdiv` | places and routes the kit's divide-by-3 (`blocks/refdiv`) with OpenROAD-flow-scripts on the kit's own ihp-sg13g2 platform, writes its schematic (`alder/refnet.py`) and extracts it with `signoff extract signoff/refdiv.toml` for the ref3 bench |
| `make block` | places and routes the slices block (`blocks/slices`) with OpenROAD-flow-scripts on a copy of its ihp-sg13g2 platform in `build/platform`, and runs the well-tie check on its GDS |
| `make models` | writes the Liberty of tt, ss and ff into `build/lib` with `alder/char`, from the extracted netlists, and the Verilog models into `build/verilog` |

`make commit-views` copies the built SPICE and LEF into `spice/` and `lef/` after a change to a
stick diagram, a schematic or a generator, and `make commit-models` copies the built Liberty and
Verilog into `lib/` and `verilog/`. The committed views are generated files. The sign-off compares
them with the ones just built, so they can't drift from their generators.

## Tools the project needs

- `signoff`, the project's sign-off command. It runs DRC and LVS with the kit's decks,
  extraction, the abutment and LEF checks, the locked specification and the rest. Only a run whose
  last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
  listed in `signoff/pending`.
- Python 3.11 (`python3.11`). `make` creates two venvs in `build/`: `build/venv` with klayout and
  pytest (`requirements.txt`), and `build/venv-hdl21` with hdl21 7.0.0 and ihp-hdl21 7.0.0
  (`netlist/requirements.txt`).
- KLayout, Magic, Netgen and ngspice, which the sign-off runs, and the IHP SG13G2 kit under
  `PDK_ROOT`.
- OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD, Yosys and KLayout, for the slices
  block and the kit's divider, and Icarus Verilog and Yosys, which the unit tests of the Verilog
  models run.

## Supplies

| port | use | level |
|---|---|---|
| VDD | PMOS sources, Metal1 rail at the top edge | 1.2 V |
| VSS | NMOS sources, Metal1 rail at the bottom edge, substrate ties | 0 V |
| VPW | isolated p-well, body of every NMOS, Metal3 strip | 0 V, from -0.6 V to +0.3 V |
| VNW | n-well, ring and nBuLay, body of every PMOS, Metal3 strip | VDD |

Below 1.6 V minus VDD, VPW takes the gate-to-body and drain-to-body voltage of an NMOS past the
1.6 V maximum of the kit's sg13_lv models.

VNW must stay at or above VDD, VPW and VSS at all times, including power-up and power-down.
Otherwise the PMOS source junctions are forward biased and can trigger latch-up.

## Repository

| folder | content |
|---|---|
| `alder/` | template, rule values, stick reader and compiler, LEF writer, bench readers (`follow.py`, `seqraw.py`, which works out the seq3 figures again from the raw waveform, `energyraw.py`, which does the same for fmax3 and ref3, `toggles.py` for the divide-by-2 and `holdraw.py` for its energy and held currents), the hand calculations of the energy figures from Liberty (`handcalc.py`) and of the divide-by-2's switched capacitance (`switched.py`), the schematic writer of the kit's divider (`refnet.py`), body check of extracted netlists (`bodies.py`), well-tie distance check of a GDS (`welltie.py`), Liberty reader (`liberty.py`) and Verilog writer (`verilog.py`) |
| `blocks/slices/` | the slices block: netlist, flow settings, our tapcell, make_tracks and grid scripts; `doc/blocks.rst` describes it |
| `studies/sizing/` | the sizing script (`size.py`) and its configuration for each cell it sizes; doc/cells.rst gives its runs |
| `blocks/refdiv/` | the kit's divide-by-3 as a team builds it today, for the ref3 bench; `doc/energy.rst` describes it |
| `alder/char/` | the characteriser (`python -m alder.char`) and `recheck.py`, which runs the constraints and pulse widths again in decks of its own; `doc/characterisation.rst` describes both |
| `netlist/` | Hdl21 cell modules, the device helpers they share (`devices.py`) and `write_spice.py`, which writes `spice/` |
| `benches/` | ngspice decks that `signoff` runs (`signoff sim` on the schematic while sizing) |
| `cells/` | one stick diagram per leaf cell |
| `spice/`, `lef/`, `lib/`, `verilog/` | committed views: schematics, abstracts, Liberty of tt, ss and ff, Verilog models |
| `signoff/` | `alder.limits.toml` (the locked specification), `alder.toml`, `skew.toml` (the kit's skewed corners for bench runs by hand), `refdiv.toml` (the kit's divider, for `signoff extract`), `pending` |
| `tests/` | pytest; `tests/cases` for our own inputs, `tests/fixtures` for files from elsewhere, `tests/faults` for the fault patches that `signoff run` plants in a copy |
| `doc/` | template, stick format, cells, characterisation, the slices block, energy against the kit's divider and the design review table |

## Status

The tap `alder_tap_1`, the end cap `alder_endcap_1`, the E-TSPC flip-flop `alder_dff_1`, the
wired divide-by-3 `alder_div3w_1` and the TSPC divide-by-2 `alder_div2_1` pass the sign-off's drc,
lvs, pex, lef and abutment checks, and the three slices pass original and logic. The seq3 bench
(`benches/seq3.sp`) runs the divide-by-3 on its extracted netlist for the specification rows
div3_sequence, div3_sequence_low_supply and div3_sequence_slow_clock, and the div2_hold bench runs
the divide-by-2 with 30 ns and 1.5 ns clock phases in the project rows div2_hold and div2_hold_hot.
The sizing script (`studies/sizing`) sized `alder_div2_1`, which takes 13.99 fJ per input cycle at
333 MHz and at most 0.64 nA held (doc/cells.rst). `alder_div3w_1` has a standby input, STBY,
chosen with a reviewer by simulation (`studies/standby`, doc/design_review.rst): with STBY high it
draws 0.471 nA at tt with VPW -0.6 V after stopping in any state (`benches/standby.sp`), and at 1.2 V it
reaches its sequence within one input cycle of STBY falling, with no output pulse before the first edge. The sizing script found no sizing of the divider that passes every
point, so it keeps the best of 145 candidates, and the points it misses (0.9 V at tt and ff, the fs
models at -40 C, and div3_sequence at ff with VPW 0 V after power-up) stand in `signoff/pending`.
At 125 C and 1.32 V the divider's Q2B rises on leakage in the low phase of the clock, not after a
clock edge, below 160 MHz at tt with VPW +0.3 V and at ff with VPW -0.6 V, below 250 MHz at ff with
VPW 0 V and below 400 MHz at ff with VPW +0.3 V (project row div3_edges_hot, a listed miss;
doc/cells.rst, section Hot edges).
doc/cells.rst gives the circuits, their operating
conditions and their bench results. The three slices have Liberty views at tt, ss and ff
(`lib/`), which pass the sign-off's liberty check and its arcs check but for four energy items,
and Verilog models with delays from the tt tables (`verilog/`); doc/characterisation.rst gives
how they are measured and their figures. The fill slices `alder_fill_1`, `_2` and `_4` close the gaps in a row, and the slices block
(`blocks/slices`, doc/blocks.rst) places and routes every row cell with OpenROAD and passes the
sign-off's routed check. The fmax3 and ref3 benches measure alder_div3w_1 and the kit's divide-by-3
(`blocks/refdiv`, built by the kit's flow) the same way, and doc/energy.rst gives their energy per
input cycle and highest frequency. As sized, alder_div3w_1 takes 171.2 fJ per input cycle at
1 GHz against the kit divider's 105.9 fJ. Everything
else the plan asks for is listed in `signoff/pending` with its reason, and CI prints that list.

## CI times

`.ci/run` prints the wall and CPU time of each step. The budget of the whole run is 100
core-minutes.

The figures below come from one run of `.ci/run` on a fresh clone of main under
`taskset -c 0,1`, with an empty HOME and CI=true, on 2026-12-22, at commit dfaf0b4, which adds the
project row div3_edges_hot (six runs of seq3 at 100 MHz). CPU time is user plus system time of the
step and its children.

| step | wall | CPU | core-minutes | budget (core-minutes) |
|---|---|---|---|---|
| set-up (`make venvs`) | 30 s | 29 s | 0.49 | 3 |
| views (`make views`) | 12 s | 13 s | 0.22 | 2 |
| test (`make test`: extraction, unit tests, characterisation, recheck, slices block, kit's divider, sign-off and hand calculation) | 812 s | 1395 s | 23.3 | 73 (extraction 2, unit tests 2, characterisation 30, slices block 5, kit's divider 4, sign-off 30) |
| whole run | 855 s | 1438 s | 24.0 | 100 |

In that run the sign-off's spec check took 416 s of wall time, its arcs check 98 s, its faults
83 s and its logic check 69 s, running side by side. The standby bench runs six transients of
32 us for each of its 13 points. The characteriser's workers counted 285 s of CPU (4.7
core-minutes) for three cells at three corners, of which alder_div3w_1 took 212 s. The run at
commit 691015a, with the same characterisation and no div3_edges_hot, took 1271 s of wall time and
2192 s of CPU, with a spec check of 661 s, and its characteriser's workers counted 437 s of CPU,
333 s of it for alder_div3w_1; what made that run slower was not looked into. The run at commit
f90bfd1, before the standby input, took 788 s of wall time and 1307 s of CPU, with a spec check of
348 s. `make refdiv` was timed alone in a clone of commit d8b070a under `taskset -c 0,1`: 55 s of
wall time and 61 s of CPU (1.0 core-minute) for the flow, the schematic and the extraction. The
recheck and `make block` were not timed on their own.
