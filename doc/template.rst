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

Apart from those two, no NWell or pSD edge lies inside any cell. The template names the tap cell's inner
shapes in ``tap_inner_shapes``, each by layer and kind and by the tie it holds:

.. code-block:: yaml

   tap_inner_shapes: [pSD hole around ntap, pSD island around ptap]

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

Pins
----

A pin is Metal1, and every vertex of a pin shape lies on the 5 nm grid. Where a pin offers a router a place
to land, it does so along a bar: a rectangle at least ``pin_width`` across (0.21 um, a Via1 with its Metal1
enclosure) and at least twice as long as it is wide. A horizontal bar is centred on a Metal1 track and a
vertical bar on a Metal2 column. The cell generator grows every signal pin into such a bar (``grow_pin`` and
the vertical wires). A grown bar is not taken where it would leave a notch under M1.b in its own net's
Metal1, because the router fills notches only in what it draws itself. Contact pads and stubs on a pin net are narrower than ``pin_width``, so they are not bars
and may sit where the devices need them.

Template deck
=============

``decks/template.drc`` checks every top cell of the layouts it is given against a row template. It reads the
template in Ruby through a reader that takes its keys from ``template/keys.yaml`` and stops the run on a
missing, unknown, repeated or wrongly typed key, because Ruby would otherwise read a missing number as 0.0
and the deck would pass. The deck writes a KLayout report database with one category per check, and only at
the end of a run that got through, so a deck that stops leaves no report.

.. list-table::
   :header-rows: 1

   * - category
     - what must hold
   * - ``boundary``
     - one prBoundary box with its lower left corner at the origin (no other check runs without it)
   * - ``height``
     - the boundary is ``height`` high
   * - ``width``
     - the boundary is a whole number of ``site_width`` wide
   * - ``rails``
     - at the bottom and top edges, the Metal1 that runs the full cell width spans exactly ``rail_width``,
       centred on the edge
   * - ``past_rails``
     - no Metal1 lies below the VSS rail's outer edge (y = -``rail_width``/2) or above the VDD rail's
       (``height`` + ``rail_width``/2), over any part of the width
   * - ``well_edges``
     - NWell and pSD meet both sides exactly from their ``_bottom`` to their ``_top`` value
   * - ``inner_edges``
     - every hole or island of NWell and pSD that meets no side is one of the template's inner shapes for
       that cell (``tap_inner_shapes`` for the tap cell, none for any other)
   * - ``pins``
     - no pin is on Metal2, and every signal pin shape has its vertices on ``pin_grid``, holds at least
       one bar, and every bar is
       centred on a Metal1 track (y = k x ``metal1_pitch``) or a Metal2 column
       (x = ``metal2_offset`` + k x ``metal2_pitch``)
   * - ``labels``
     - every Metal1 label lies on a Metal1 pin shape, that pin shape lies wholly on Metal1, the labels on
       one net carry one name, and every pin shape lies on a net that a label names
   * - ``edges_per_cell``
     - information only: where NWell and pSD meet the sides, for a template that leaves them to each cell

A rail is measured as the band around the edge in which Metal1 covers the cell's whole width, so straps that
join the rail do not widen it and a full-width strip that touches it does. A signal pin shape is any shape on
the pin layer (Metal1 purpose pin) that does not cross the top or bottom edge. For the well edges only what
meets a side from inside the cell counts. The tap cell's hole in pSD around its ntap and its ptap implant in
the N band stay inside the cell, and a band that runs on past a side (as the kit's NWell does by 0.24 um)
keeps its edges.

Metal1 past a rail's outer edge lies inside the next row once the rows are flipped. A strip 0.05 um high
on the VDD rail's outer edge of one cell comes 0.13 to 0.18 um into the row above, where that row's
track-1 metal may be 0.135 um away (under M1.b). The rails check cannot see such a strip because it
measures only the band in which Metal1 covers the whole width, so ``past_rails`` looks at all Metal1 beyond
the two outer edges.

For ``inner_edges`` the deck compares each layer with the template's band over the cell's width. A piece
of the band that the layer leaves open is a hole, and a piece of the layer outside the band is an island.
A notch in the band's edge is a hole or an island by this reckoning. Pieces that meet a side belong to
``well_edges``, and every other piece must match one entry of the cell's inner shapes. A shape holds a
tie when it holds one Activ whole and touches no other. That Activ is an ntap when it lies in NWell and a
ptap when it lies outside it. Each entry is used once, so the tap cell as built passes, while an NWell hole
or a second pSD hole in it fails. The deck knows the tap cell by the template's ``tap_cell``, never by a
pattern in its name. A template that leaves the edges to each cell (``per_cell``) has no band to compare
with, so the deck judges no inner edge of that layer.

For ``labels`` the nets come from Metal1 joined through Via1 and Metal2, so a pin shape that reaches its
label only through Metal2 is named. A label whose pin shape was lost
still passes LVS, which reads the label, and our LEF writer still finds the pin, because it takes each pin
from the Metal1 under its label. The pins check judges only pin shapes, though, so that pin's grid and bars
go unjudged, and a tool that takes pins from the pin layer finds none. The copy of eftrack_ebufn_2 in
``label_without_pin`` passed sign-off's lvs and lef checks, while the copy of eftrack_mux2_1 in
``label_on_other_net`` failed both, lvs with A0 and S shorted (``signoff run signoff/central.toml --only
lvs`` and ``--only lef`` on commit 386f3f8, with both copies written over the built cells).

``python -m eftrack.decks template build/gds`` runs the deck (``make decks``). ``eftrack.decks`` starts
KLayout in batch, reads the report back with the klayout module, and counts a run as failed when KLayout
exits non-zero or does not finish, when the report is missing or lacks a category, holds a category the
deck does not have, or leaves out a cell of the layouts given. Every eftrack cell must come out clean.

Cases past each limit
---------------------

``tests/past_limit.py`` writes copies of real cells with one feature moved one grid step (5 nm) past the
template's value, or with one shape added or removed that the template does not allow. Thirteen are faults
in ``signoff/central.toml``: each builds its cell over the built GDS in sign-off's copy of the project, and
the deck must fail naming that check and cell.

.. list-table::
   :header-rows: 1

   * - case
     - cell
     - what is moved
     - check
   * - ``height_tall``, ``height_short``
     - eftrack_inv_1
     - top edge and VDD rail up or down by 5 nm
     - ``height``
   * - ``width_over``, ``width_under``
     - eftrack_mux2_1
     - right edge, rails, NWell and pSD out or in by 5 nm
     - ``width``
   * - ``rail_wide``, ``rail_narrow``
     - eftrack_ebufn_2
     - inner edge of the VSS rail up or down by 5 nm (0.265 and 0.255 um rails)
     - ``rails``
   * - ``nwell_low``, ``nwell_high``
     - eftrack_buf_2
     - NWell's bottom edge down or up by 5 nm
     - ``well_edges``
   * - ``pin_up``, ``pin_down``
     - eftrack_inv_1
     - the A pin's bar up or down by 5 nm
     - ``pins``
   * - ``rail_strip_top``
     - eftrack_mux2_1
     - Metal1 5 nm high over the first site, on the VDD rail's outer edge (3.490 to 3.495 um)
     - ``past_rails``
   * - ``nwell_hole``
     - eftrack_buf_2
     - a 0.62 um square hole in NWell (NW.b) at the middle of the cell and the band
     - ``inner_edges``
   * - ``label_without_pin``
     - eftrack_ebufn_2
     - the Metal1 pin shape under label A removed, the label and the drawing kept
     - ``labels``

Cases beside these run only in the tests. ``rail_strip_bottom`` puts the strip under the VSS rail, and
``rail_strip_at_edge`` draws the top strip 5 nm lower, so that it ends at the rail's outer edge and must
pass. ``psd_hole`` cuts a 0.50 um square hole in pSD of eftrack_mux2_1, the least that pSD.b (0.31 um) and
pSD.l (0.25 um2) allow, and ``psd_island`` adds a 0.50 um square of pSD (pSD.a and pSD.k) below the band
of eftrack_ebufn_2. On eftrack_tap_1, ``tap_as_drawn`` must pass, while ``tap_nwell_hole`` (a 0.62 um NWell
hole) and ``tap_second_psd_hole`` (a second 0.50 um pSD hole) must fail. The tap has no room for a further
hole that keeps NW.a or pSD.a, so both sit midway between its own pSD hole and the top of the band. No
case with a hole or island was run through the kit's DRC, and those over devices would fail it. They are
cells for the template deck alone. ``label_on_other_net`` moves label A0 of eftrack_mux2_1 onto the S pin.

``tests/test_template_deck.py`` runs every case, the thirteen above and further ones (a rail short of a side
by one step, a rail off centre, pSD edges, a vertical bar either side of its column, a pin off the 5 nm grid,
a pin with no bar, a missing or shifted boundary), and requires that exactly the named check fires. Bare cells
hold bars just long enough and just too short, full-width strips beside the rails that must not be taken
for them, strips one step past each outer edge and at it, labels on a pin's edge and one database unit off
it, two names joined through Metal2 (and the same with one Via1 missing, which passes), a pin shape with no
label, one named through Metal2 (passes) and the same with one Via1 missing (fails), and NWell and pSD
holes, notches and islands. Bare taps named as the template's tap cell check the matching of inner shapes:
the tap's two shapes pass, and a hole with two ntaps, an island without a ptap, a second island and an
island over NWell fail. The kinds that the first version of the deck let through are drawn again on every
cell they were seen in (24 copies of eftrack_mux2_1, eftrack_buf_2, eftrack_ebufn_2 and eftrack_tap_1) and
each must be caught. The same file covers the Ruby reader (missing, unknown, repeated, garbled and
non-numeric keys, wrong inner shapes, and a list where one value is needed) and the runner (a missing
report, an unknown or missing category, a deck that exits non-zero or hangs).

The kit's library
-----------------

``template/sg13g2_stdcell.yaml`` is the kit's row template, written by ``python -m eftrack.kit_template`` from
the kit's cell LEF, technology LEF and GDS. The kit's rails are 0.44 um on a 3.78 um row, its Metal2 columns
lie on the site edges (offset 0), and NWell meets the sides of every kit cell from 1.75 to 4.17 um. The 1.615 um
NWell edge of sg13g2_mux4_1 is a notch inside the cell and does not reach a side. pSD meets the sides in two
bands (the ptap band under VSS and the P band), so its edges are left to each cell, as are the contact
tracks and the taps, which every kit cell carries inside, with ``tap_inner_shapes`` left to each cell as
well. ``make kit-study`` runs the deck over the kit's 84
cells and writes ``build/reports/kit_template.md``. The committed copy in ``doc/reports/kit_template.md``
names the run that made it. Its findings are reported and never gate CI. With NWell fixed at 1.75 um the
deck finds NWell edges inside 14 kit cells (13 flip-flops, latches and clock gates, and sg13g2_mux4_1), where NWell steps
below or above the band over part of the width. No kit cell has Metal1 past its rails or a label off its
pin.
