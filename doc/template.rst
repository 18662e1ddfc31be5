Slice template
==============

Every row cell of alder-slice is a slice of one height on our own site, AlderSite. The numbers
live in ``alder/template.py``, which the stick compiler, the LEF writer and the later tiler and
checks import. The rule values they rest on are in ``alder/tech.py`` under the rule names of the
IHP SG13G2 design rules. This page gives each number once, with its reason. A number is changed
only together with a written reason here.

Site and tracks
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - item
     - value
     - reason
   * - site width
     - 0.48 um
     - Equal to the kit's CoreSite width and to our Metal2 pin pitch, so slices sit on the same
       column grid as the kit's cells and every site edge is a Metal2 track.
   * - cell height
     - 6.72 um
     - 16 Metal1 and Metal3 tracks of 0.42 um (the technology LEF's pitch) and 14 tracks of
       0.48 um (the Metal3 pitch of the flow's make_tracks). 6.72 um is also twice 3.36 um, the
       macro grid.
   * - Metal2 pin tracks
     - x = 0.48 k
     - Vertical, inside the cell, none on a side, so the router reaches every signal pin on
       Metal2 without a Metal1 detour.

Rails and bias strips
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - item
     - value
     - reason
   * - VDD and VSS rails
     - Metal1, 0.44 um
     - Centred on the top (VDD) and bottom (VSS) edges, as in the kit's cells, so rows share
       them with the mirrored row above and below.
   * - VPW strip
     - Metal3, 0.20 um at y = 1.68 um
     - Over the NMOS half on track 4. 0.20 um is the M3.a width, which leaves both neighbouring
       0.42 um tracks free, and a Via2 fits it with the V2.c and M3.c enclosures.
   * - VNW strip
     - Metal3, 0.20 um at y = 5.04 um
     - Over the PMOS half on track 12, for the same reasons. The bias never shares metal with
       VDD or VSS.

Wells, buried layer and implants
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - item
     - value
     - reason
   * - nBuLay
     - whole slice
     - One continuous buried layer per row, joined by abutment. It meets NBL.a in any cell
       wider than 1 um.
   * - ring strip
     - NWell, 0 to 0.62 um
     - The bottom side of the isolation ring, over nBuLay. Its 0.62 um meets nmosi.d for a lone
       row, and it merges with the mirrored row below into 1.24 um.
   * - PMOS NWell
     - 3.36 um to the top edge
     - The top side of the ring. It lies over nBuLay and merges with the mirrored row above.
   * - lower pSD edge
     - 3.36 um
     - One fixed y in every slice, equal to the NWell edge, so abutted implants merge without
       notches. pSD covers the PMOS half of every cell with P devices.
   * - well overhang
     - 0.43 um
     - In a cell with devices, the PMOS NWell and its nBuLay (3.36 um to the top edge) reach this
       far past both sides of the cell. signoff's lvs extracts each cell alone with Magic, whose
       reading of the kit's GDS treats NWell over nBuLay that holds no 2.28 um square as a small
       deep n-well and reads the P+ Activ in it as a pnpMPA. A cell of three sites (1.44 um) or
       four (1.92 um) would lose its PMOS. In a scratch run of signoff's lvs, 0.425 um was the
       least overhang that made the three-site test inverter match (0.42 um did not), and 0.43 um
       leaves one grid step more. In a row the overhang lies on the PMOS NWell and nBuLay that the
       neighbouring tap, end cap or slice draws already, so the merged wells of the row are the
       same. Cells without devices (tap, end cap) keep their wells inside their boundary.

Device rows
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - item
     - value
     - reason
   * - lowest NMOS Activ
     - 1.24 um
     - nmosi.b asks for 1.24 um of nBuLay around Iso-PWell Activ, and a lone row's nBuLay ends
       at the bottom edge. nmosi.c (0.39 um to the ring strip) then follows.
   * - highest NMOS Activ
     - 2.97 um
     - 0.39 um below the PMOS NWell (nmosi.c). This is also more than the 0.30 um of pSD.j
       from the pSD edge.
   * - lowest PMOS Activ
     - 3.67 um
     - 0.31 um inside the NWell (NW.c). pSD.i (0.30 um) holds with it.
   * - highest PMOS Activ
     - 6.41 um
     - NW.c from the top edge in a lone row. Contacts of nets other than VDD stop lower, so
       their Metal1 keeps M1.e from the VDD rail.
   * - gate contacts
     - y = 3.36 um
     - Track 8, between the rows. A contact there keeps Cnt.e from both rows.
   * - Activ to a cell side
     - 0.12 um
     - Half of Act.b, rounded up, so two abutted cells keep Act.b between their Activ.
   * - transistor Activ to a cell side
     - 0.18 um
     - pSD.c. A tap or end cap beside the cell has no pSD in its PMOS half, so the cell's own pSD
       must enclose its P+ Activ at the side.

Tap and end cap
---------------

The tap ``alder_tap_1`` is two sites wide (0.96 um). Its P+ tie on VPW sits in the isolated
p-well under the VPW strip, inside a pSD island that meets pSD.a and pSD.k, and its N+ tie on VNW
sits in the PMOS NWell under the VNW strip, where pSD is left out. Each tie rises to its strip
through two contacts, a Metal1 pad, two Via1 along the column, a Metal2 cross and two Via2 along
the strip, so that no single lost cut cuts a tie from its strip. A tap whose tie hangs on one
cut passes every check of the tap alone, and body bias would then never reach the row. The
horizontal arm of the Metal2 cross (0.13 to 0.83 um) leaves less than M2.b to a wire on either
side's Metal2 track, so a vertical Metal2 wire on a side of the tap must pass it on another layer
at the height of the strips. A band of pSD, 0.31 um high (pSD.a), runs along the tap's
VDD edge. Without it, a cell with P devices in the mirrored row above, placed diagonally to the
tap's neighbour, would meet that neighbour's pSD at a single corner (pSD.a, pSD.b). The tap keeps the ring strip, the PMOS NWell and nBuLay of
every slice, so it can stand anywhere in a row without opening the ring.

The end cap ``alder_endcap_1`` is five sites wide (2.40 um). From its outer side it holds:

- the P+ substrate tie on VSS, 0.12 um from the side, with Metal1 down to the VSS rail;
- NBL.f (0.50 um) of p-substrate;
- the vertical NWell strip over nBuLay, 0.62 um wide (nmosi.d), which closes the ring from rail
  to rail;
- isolated p-well to the inner side, so the nBuLay edge lies at least 1.12 um from the
  inner side. With Activ at least 0.12 um inside the next cell this gives nmosi.b.

The widths are the least whole numbers of sites that hold these distances. Taps stand at most
28 um apart in a row, which keeps every NMOS within the 20 um of LU.b from a VPW tie of its own
well. The slices themselves hold no well ties.
