Slices block
============

The slices block shows that the row cells route in a real OpenROAD flow and that the block passes
the kit's DRC and LVS. It holds two divide-by-12 channels (alder_div3w_1, alder_div2_1,
alder_div2_1) and one alder_dff_1, with taps, end caps and fill placed by the flow. ``make block``
builds it with OpenROAD-flow-scripts, and ``signoff run`` judges it in its routed check
([routed] in signoff/alder.toml).

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - file
     - content
   * - blocks/slices/slices.v
     - the structural netlist (SYNTH_NETLIST_FILES), since the library has no general gates
   * - blocks/slices/config.mk
     - the flow's settings: die and core, our LEF, Liberty and GDS in place of the kit's cells
   * - blocks/slices/tapcell.tcl
     - end caps and taps, row by row
   * - blocks/slices/make_tracks.tcl
     - routing tracks, Metal2 on 0.48 um from the row origin
   * - blocks/slices/pdn.tcl
     - the supply grid and the block pins of VDD, VSS, VPW and VNW
   * - blocks/slices/constraint.sdc
     - clocks, input slews and output loads

Flow
----

The flow runs on a copy of its ihp-sg13g2 platform that ``make`` takes into build/platform, so
nothing of the platform enters the repository. The placement site is AlderSite, passed on the
command line because the platform's config.mk sets CoreSite without ``?=``. The kit's cells stay
in the flow's LEF and Liberty, which the resizer needs to start, but none is placed: the netlist
is final, the library has no buffer or tie cell yet, and the settings skip every step that would
add a cell (tie fan-out repair, port buffers, timing repair after clock tree synthesis and after
global routing, and timing-driven global placement). The end caps and taps come from our own
script, and the flow fills the remaining gaps with alder_fill_4, alder_fill_2 and alder_fill_1,
so every row carries its wells, buried layer, rails and bias strips from end to end.

.. list-table::
   :header-rows: 1
   :widths: 24 40

   * - item
     - value
   * - die
     - 69.6 by 40.32 um
   * - core
     - from (4.8, 6.72) to (64.8, 33.6) um, four rows of 125 sites
   * - rows
     - alternating R0 and MX, as the flow makes them
   * - routing layers
     - Metal2 to Metal5

Taps and end caps
-----------------

Each row has its own isolated p-well, closed by the ring strip, the PMOS NWell and the end caps,
so no row may use a tap of its neighbour. OpenROAD's tapcell staggers taps from row to row as if
rows shared a well (design review DR-8). blocks/slices/tapcell.tcl instead places, in every row,
an end cap at each end (the right one mirrored, MY in an R0 row and R180 in an MX row), a tap
beside each end cap, and as many taps between them as keep every pair of neighbours at most
28 um apart, each on the site grid. In the block the taps stand 26.88 um apart.

alder/welltie.py measures, in the block's GDS, the longest distance from N+ Activ in an isolated
p-well to a P+ tie with a contact in the same well, and fails above the 20 um of LU.b (the plan's
reading of the latch-up rule, WELL_TIE_MAX in alder/template.py). It takes the wells as nBuLay less
NWell, and measures the vertices and points every 0.25 um along each edge of N+ Activ. It checks
geometry, not nets, so a tie that lost its wire to VPW still counts; the routed check's lvs
catches that case (fault tap_tie_cut below). ``make block`` runs it on every build.

Tracks and grid
---------------

The slices' Metal2 pins lie on x = 0.48 k from each cell's origin, and every cell sits on a site
of 0.48 um, so blocks/slices/make_tracks.tcl puts the Metal2 tracks on a 0.48 um pitch from the
row origin (design review DR-7). The platform's own script puts them on 0.42 um, which leaves six
pins in seven off track. The other layers keep the platform's tracks.

blocks/slices/pdn.tcl joins the Metal1 rails (VDD, VSS) and the Metal3 strips of every row (VPW,
VNW) with Metal4 stripes, 0.6 um wide, one of each net every 19.2 um, which run to the die edge
and end in block pins of all four nets. The Metal3 stripes lie on the cells' strips. A row at R0
has VPW 1.68 um and VNW 5.04 um above its lower edge and a mirrored row the reverse, so each net
has two sets of Metal3 stripes with the pitch of a pair of rows.

Results
-------

``make block`` on 2026-12-20 placed 108 instances (7 from the netlist, 8 end caps, 12 taps and the
fill) and routed them with no violation in the router. alder/welltie.py gave 13.32 um as the
longest distance, against the limit of 20 um. In ``signoff run signoff/alder.toml`` with signoff
1.6c on 2026-12-20, the routed check passed: the block uses every row cell as now drawn, the
kit's KLayout deck finds no violation, and lvs matches 108 devices.

Under ``taskset -c 0,1``, ``make block`` took 77 s of wall time and 83 s of CPU, 1.4
core-minutes, against the plan's 5 for the block (design review DR-2).

Faults of the block
-------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 30

   * - fault
     - patch
     - result
   * - tap_tie_cut
     - every tie column leaves out the two Via2 of its VPW tie, so the tap's P+ tie no longer
       reaches the strip
     - caught by the routed check's lvs: the NMOS bodies of each row lie on a well that VPW does
       not reach
   * - tap_strips_swapped
     - every cell with a tie column names its VPW strip VNW and the reverse, and its ties after
       the strips they reach
     - not caught by the routed check, a miss in signoff/pending: only labels inside the tap
       change, the metal is the same, and the block's grid lays its own stripes
   * - tap_strips_swapped_lef
     - the same patch, built as views
     - caught by the committed-LEF comparison, where the tap's VPW and VNW pins trade places
