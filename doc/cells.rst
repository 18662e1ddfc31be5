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

A row is laid as end cap, tap, cells, tap and end cap, with taps at most 28 um apart. The slices
hold no well ties of their own.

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
   * - alder_dff_1
     - E-TSPC D flip-flop with a static output stage. Sized on the schematic at tt, ss and ff with
       VPW at -0.6, 0 and +0.3 V.
   * - alder_div3w_1
     - Wired divide-by-3 of Low Power Counter Design Using Wired Logic Circuit Technique
       (Section 2). Its ratioed stages are sized and run with the skewed sf and fs models at the
       supply, temperature and VPW extremes, and at ff, 125 C, 1.32 V, VPW +0.3 V and 100 MHz,
       as bench conditions beside the three locked corners. The standby bench reads the settled
       supply current after the clock stops in each of the three states. If no parked clock level
       stops the ratioed current, the cell gets a standby input that switches off the supply path
       of its dynamic stages and clamps the inputs of its output buffers.
   * - alder_div2_1
     - Clocked at a third and a sixth of the input frequency, so at 100 MHz input the second
       divide-by-2 of a channel holds its state through phases of about 30 ns. It must keep its
       state through such phases (keepers or static storage), at every corner and at VPW +0.3 V.
   * - alder_div12x4
     - seq12 runs at 1 GHz and also at 100 MHz with VPW at +0.3 V at every corner, with the
       skewed models and on fast silicon at 125 C as for alder_div3w_1. Its VNW port carries the
       supply rule above.
