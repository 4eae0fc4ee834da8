Row template
============

Every eftrack cell is 3.36 um high, 8 Metal1 tracks of 0.42 um, and a whole number of 0.48 um sites wide.
The values live in ``template/eftrack.yaml``, and every reader takes its keys from ``template/keys.yaml``.
Flipped rows share a rail, and since the height is a whole number of tracks the grid survives the flip.

Vertical budget
---------------

.. list-table::
   :header-rows: 1

   * - y (um)
     - what
     - why
   * - -0.13 to 0.13
     - VSS rail, Metal1, full width
     - a landing on track 1 stays 0.185 um clear (M1.b 0.18)
   * - 0.27 up
     - N row, contacts centred on track 1 (0.42)
     - poly end caps of two flipped rows meet Gat.b
   * - 1.26
     - gate contacts on track 3
     - Cnt.e to both rows
   * - 1.32 up
     - NWell and pSD bands
     - NW.d and pSD.j from a 0.74 um N row
   * - down to 3.09
     - P row, contacts centred on track 7 (2.94)
     - Gat.b across the shared VDD rail
   * - 3.23 to 3.49
     - VDD rail, Metal1, full width
     -
   * - up to 3.40
     - top of the NWell and pSD bands
     - NW.c and pSD.i over a P row that reaches 3.09 um

Device rows hang from their contacts at the outer edge of each row. With one contact per column, tracks 2, 4,
5 and 6 (0.84, 1.68, 2.10 and 2.52 um) stay free for wiring. A device that needs more contacts stacks them
inward and gives up the tracks it covers, as eftrack_inv_1 does.

Sides and taps
--------------

Logic cells are tapless. Activ, GatPoly and Metal1 keep half their spacing rule from each side, so any two
cells abut. The pSD band runs the full width of every cell, the tap cell included, because a P+ diffusion near
a side needs pSD.c (0.18 um) from the neighbour. The tap cell, ``eftrack_tap_1``, is three sites wide. It has a
ptap with its own pSD in the N band and an ntap in the P band, where the pSD band has a hole around it. With two
sites the pSD left beside the hole would be 0.30 um wide, under pSD.a. The ties stay off the rails, because a
ptap's pSD under VSS would come within 0.18 um of the NMOS in the flipped row below.

Taps are at most 38.56 um apart in a row (2 x LU.a less the tap width), and every row starts and ends with one.
The build refuses a template whose tap spacing, rail width or track grid disagrees with the kit's rules.

The NWell and pSD edges are frozen at 1.32 um (bottom) and 3.40 um (top), because every later cell must
abut with them. eftrack_mux2_1 and eftrack_ebufn_2, the densest cells of release 0.1, route and pass the
kit's DRC and LVS on them, and inv_1, tap_1 and fill_1 come out unchanged. The bottom edge allows N devices
up to 0.74 um (NW.d, pSD.j) and P devices up to 1.46 um (NW.c, pSD.i). A gate contact on track 4 needs the
P row to end no lower than 1.90 um (Cnt.e), so a column with such a contact holds at most 1.19 um of P
device. ``tests/test_template.py`` holds the frozen values.

Split gates
-----------

A tri-state output stack has columns whose N and P devices take different gate nets (te and TE_B in
eftrack_ebufn_2). Such a column gets two polys that end in the gap between the rows, and each is contacted
there. Two contacts stacked in one column fit at y = 1.23 and 1.71 um with Gat.b between their poly pads
and Cnt.e to both rows, provided the P row ends at 1.93 um or higher.
