Cells
=====

Every eftrack cell is generated from its CDL schematic and placement in ``cells/``. The devices of each
logic cell have the same total width per type as the nearest kit cell (``tests/test_cells.py``), so area and
delay compare like for like. The tie cells are one exception, described below. eftrack_einvn_1 is another,
because the kit has no einvn_1. It has the TE_B inverter of sg13g2_einvn_2 and half of its output stack. The
kit has no inverting multiplexer either, so eftrack_mux2i_1 has the devices of sg13g2_mux2_1 without its
output inverter.

Areas
-----

The areas are sign-off's ``area_um2`` figures from ``signoff run signoff/central.toml``. The release 0.2 cells
are not in that configuration, and their figures are from ``signoff run signoff/eftrack.toml --only
drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,goals`` on 78ed1f7. The kit's are the SIZE of the nearest
cell in the kit's LEF (3.78 um rows). The aim of 0.75 of the kit's area applies to the multiplexer and
tri-state cells.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (um2)
     - nearest kit cell
     - kit area (um2)
     - ratio
     - against the aim of 0.75
   * - eftrack_inv_1
     - 3
     - 4.838
     - sg13g2_inv_1
     - 5.443
     - 0.889
     -
   * - eftrack_mux2_1
     - 10
     - 16.128
     - sg13g2_mux2_1
     - 18.144
     - 0.889
     - 2.52 um2 over (the aim is 13.608 um2)
   * - eftrack_ebufn_2
     - 8
     - 12.902
     - sg13g2_ebufn_2
     - 18.144
     - 0.711
     - met, 0.70 um2 under
   * - eftrack_buf_2
     - 5
     - 8.064
     - sg13g2_buf_2
     - 9.072
     - 0.889
     -
   * - eftrack_buf_1
     - 4
     - 6.451
     - sg13g2_buf_1
     - 7.258
     - 0.889
     -
   * - eftrack_tiehi
     - 3
     - 4.838
     - sg13g2_tiehi
     - 7.258
     - 0.667
     -
   * - eftrack_tielo
     - 3
     - 4.838
     - sg13g2_tielo
     - 7.258
     - 0.667
     -
   * - eftrack_einvn_2
     - 6
     - 9.677
     - sg13g2_einvn_2
     - 16.330
     - 0.593
     - met, 2.57 um2 under
   * - eftrack_einvn_1
     - 5
     - 8.064
     - sg13g2_einvn_2
     - 16.330
     - 0.494
     - met, 4.18 um2 under
   * - eftrack_mux2i_1
     - 8
     - 12.902
     - sg13g2_mux2_1
     - 18.144
     - 0.711
     - met, 0.71 um2 under
   * - eftrack_mux2_2
     - 10
     - 16.128
     - sg13g2_mux2_2
     - 19.958
     - 0.808
     - 1.16 um2 over (the aim is 14.969 um2)

eftrack_mux2_1
--------------

The select core is a complementary AOI22 (xb = !(A0 & sb | A1 & S)), followed by a diffusion break and two
inverters that make sb from S and X from xb. The gate order sb, A0, A1, S lets both rows share every core
gate. S drives its two gates through one poly bridge across the break, and the router wires pm, xb and sb.
No gate order lets the core share a rail column with the inverters in both rows, so the break costs one
contact pitch.

Two branches use Metal2. xb leaves its P contact straight into Metal2, past the pm trunk on track 6, down
to its own trunk on track 2. sb climbs from its N contact at the break, past the xb trunk and the S pin, to
its trunk on track 5. Pins are grown after routing to two clear on-grid landings each. The cell is 10 sites
wide, and the aim of 0.75 stays open in ``signoff/pending``. The next section gives the forms and placements
that were searched for a smaller cell.

Select form of the two-input multiplexers
-----------------------------------------

Two forms of the select circuit were tried for eftrack_mux2_1, each with the kit's device sizes. The AOI22 form
above shares every core gate between the rows. The clocked-inverter form has two stacks into one node, xb,
with the enable devices at the rails, which is the circuit of sg13g2_mux2_1. Its enable gates are split: the
A0 stack takes sb on its n-channel device and S on its p-channel device, and the A1 stack the reverse. So S
and sb must cross each other between the stacks, and both must also cross the xb column between the data
gates. Transmission gates were not tried, because an input would then drive the select node through the
gate, and its load and delay would depend on its driver.

Both schematics were characterised without parasitics by ``python -m eftrack.characterize`` at both corners
on fa10f10, the clocked form from ``cells/options/eftrack_mux2_1_clocked.cdl``. The table gives the worst
side state of each arc at 0.0966 ns and 23.4 fF at tt.

.. list-table::
   :header-rows: 1

   * - arc
     - AOI22 rise / fall (ps)
     - clocked rise / fall (ps)
     - AOI22 energy, rise + fall (fJ)
     - clocked energy, rise + fall (fJ)
   * - A0 to X
     - 173.3 / 194.3
     - 174.3 / 195.3
     - 16.0
     - 16.4
   * - A1 to X
     - 188.8 / 210.4
     - 174.1 / 195.3
     - 19.8
     - 16.4
   * - S to X (A0 high, A1 low)
     - 201.2 / 221.8
     - 210.8 / 232.1
     - 23.5
     - 25.7

The clocked form evens out A0 and A1, but its slowest arc, S to X, is 10 ps slower than the AOI22's at tt
and 15 ps slower at ss (351.4 ps against 336.8 ps on the fall). It would not be faster even if it fitted.

Placements were searched with ``python -m eftrack.layout.search``, each from a committed search space in
``cells/search/tried/`` with its count and seed (``make searches-tried``, run on f811523 and the commits up to
f8ab78f, none of which changed the search, the builder or the spaces). A draw that the builder refuses for poly
spacing has contacts too close to another gate, and one refused past a side does not fit the width. None drew a
cell that routed with two landings on every pin.

.. list-table::
   :header-rows: 1

   * - search space
     - form and width
     - draws
     - refused, by kind
   * - ``eftrack_mux2_1_clocked_8.yaml``
     - clocked-inverter, 8 sites
     - 3000
     - 2926 poly spacing, 55 unroutable, 19 with a pin short of two landings
   * - ``eftrack_mux2_1_clocked_9.yaml``
     - clocked-inverter, 9 sites
     - 4000
     - 3395 poly spacing, 529 unroutable, 76 with a pin short of two landings
   * - ``eftrack_mux2_1_aoi22_9.yaml``
     - AOI22, 9 sites
     - 4000
     - 2480 unroutable, 1044 poly spacing, 261 with a pin short of two landings, 215 past a side
   * - ``eftrack_mux2_1_aoi22_mirrored_9.yaml``
     - AOI22 with the core mirrored (S gate first), 9 sites
     - 3000
     - 1541 poly spacing, 1271 unroutable, 141 with a pin short of two landings, 47 past a side

In the clocked form the channel between the rows needs two crossings. The router finds them only past its
default count of 16 dogleg choices: one 8-site channel routes after 51 assignments
(``tests/test_router.py`` holds it as a case at both counts). Even then, the xb column and the S and sb
hops block the Metal2 columns around the data gates. A landing on a track next to another net's trunk needs
0.43 um from the trunk's centre (half the trunk, the landing's Metal1 with its end cap, and M1.b), and the
tracks are 0.42 um apart, so A0 and A1 found no second landing.

So mux2_1 keeps its AOI22 form at 10 sites, and the same form serves the other two. eftrack_mux2i_1 is the
AOI22 core and S inverter without the output inverter. Its search, ``cells/search/eftrack_mux2i_1.yaml``,
found 22 clean 8-site placements in 3000 draws. eftrack_mux2_2 adds a second output finger to the mux2_1
core. Of 3000 10-site draws in ``cells/search/eftrack_mux2_2.yaml``, one routed with two landings on every
pin. Nine sites, the aim for mux2_2, would leave the mux2_1 core seven, where its own search in nine found
none.

eftrack_mux2i_1
---------------

The columns are those of mux2_1 up to the S inverter, and Y is the AOI22 output. The search picked draw 2112
of ``cells/search/eftrack_mux2i_1.yaml``, the least Metal2 of the 22 that built. The sb and A0 contacts are
on track 3 and A1's on track 4. One S contact beside the core's S gate bridges both S gates in poly across
the diffusion break, as in mux2_1. The router wires pm on track 6, sb on track 5 from its gate to its column
past the break, and Y on track 2 from its n-channel contact. At its p-channel column Y climbs in Metal2 past
the sb and pm trunks to its contact, which is the cell's only Metal2.

The cell is eight sites wide, 0.711 of sg13g2_mux2_1. Its output is the stacked AOI22 node, so it drives
less than mux2_1's output inverter, and the kit has no cell of its function to set beside it.

eftrack_mux2_2
--------------

mux2_2 is the mux2_1 core and S inverter followed by an output inverter of two fingers (0.74 um and 1.12 um
each, the kit's 1.48 um and 2.24 um) on either side of X, with a rail column at each end. One xb contact over
the last rail column bridges both output gates in poly under X. The search picked draw 79 of
``cells/search/eftrack_mux2_2.yaml``, the only one of 3000 that built. The router wires pm on track 6, sb on
track 5, and xb on track 2 from the AOI22 columns to its contact. X climbs in Metal2 from its n-channel
contact past the xb trunk to its p-channel contacts.

The cell is ten sites wide, 0.808 of sg13g2_mux2_2, and stands in ``signoff/pending`` over the aim.

eftrack_ebufn_2
---------------

An A inverter (ab), a two-finger output stack and a TE_B inverter (te) share one row of diffusion. In each
finger the enable device sits next to the output: N is VSS, ab, te, Z and P is VDD, ab, TE_B, Z. The
enable columns are split gates, with te on the N device and TE_B on the P device. Both enable contacts stand
over the Z column in the gap between the rows, each bridging the two fingers in poly, and the internal stack
nodes carry no contacts, so the gates there sit Gat.b apart. Z climbs in Metal2 from its N contact, past
the enable contacts and the te, TE_B and ab trunks, to Metal1 on track 6, where its pin is grown. The output devices are two fingers of 0.74 um (N) and 1.12 um (P), the width
of the kit's sg13g2_ebufn_2 stack, because a row holds at most 0.74 um of N device and, with gate contacts
on track 4, 1.19 um of P device.

eftrack_einvn_2
---------------

The cell is ebufn_2 without its A inverter: a two-finger output stack, then the TE_B inverter (te, 0.42 um N
and 0.64 um P) on the right, sharing the rail column of the second finger. In each finger the enable device
sits next to the output, so N is VSS, A, te, Z and P is VDD, A, TE_B, Z, and the internal stack nodes carry
no contacts. As in ebufn_2, both enable contacts stand over the Z column in the gap between the rows (te at
y = 1.23 um, TE_B at 1.71 um), each bridging the two split gates in poly. A has a contact at each of its gates,
on track 3 left of the first and on track 4 right of the second, and the TE_B contact is on track 4, 0.15 um
right of its gate.

The router wires A, te, TE_B and Z. A's trunk is on track 2, and its right-hand contact drops to it in Metal2
past the te trunk on track 3. That trunk runs from the te enable contact to the te column, which climbs from
it in Metal2, past the TE_B contact and trunk, to track 6 and on to its P contact. TE_B runs on track 5. Z climbs in Metal2 from its N
contact, past both enable contacts, to track 6 and meets its P contact there. The A, TE_B and Z pins are grown
leftwards along tracks 2, 5 and 6 to Metal2 columns 0 and 1.

The placement starts at x = 0.345 um rather than the least 0.255 um. From the least origin, Z's Metal2 lies
0.355 um from column 1, less than the 0.41 um that a landing needs, so TE_B and Z found no two clear landings.
Six sites is the least width, because the eleven columns at their least pitches, with the Activ margin at both
sides, take 2.66 um and five sites are 2.40 um. The output devices are two fingers of 0.74 um (N) and 1.12 um
(P), the kit's 1.48 um and 2.24 um per device, as in ebufn_2.

eftrack_einvn_1
---------------

einvn_1 is one finger of the einvn_2 stack with the same TE_B inverter. The column order is te, TE_B gate, the
shared VSS and VDD column, A gate, the uncontacted stack node, the split enable gate (te on N, TE_B on P) and
Z. With a single finger there is no second gate to bridge, and both enable contacts stand 0.16 um right of
the split gate, 0.11 um short of the Z column (te at y = 1.23 um, TE_B at 1.71 um). The TE_B contact is on
track 4, 0.245 um right of its gate, so te keeps M1.b from it and is one Metal1 bar from its N to its P
contact. A's contact is on track 3, 0.09 um left of its gate, where it keeps Gat.b from the split gate and,
diagonally, from the TE_B contact. The rail column stands 0.265 um right of its least pitch to make room for
both.

te runs from its bar along track 2 to its enable contact, and TE_B along track 4 from its gate contact to its
enable contact. Z climbs in Metal2 from its N contact past both enable contacts to track 5 and on in Metal1 to
its P contact. A's pin lands on Metal2 columns 1 and 2 on track 3, between the te and TE_B trunks, and TE_B's
on the same columns on track 4. Z's pin is grown along track 7 from its P contact to columns 3 and 4.

The cell is five sites wide. At their least pitches the seven columns take 1.84 um of the 1.92 um of four
sites, but none of about 5,300 four-site placements that were built (rail column, split gate and Z
positions, contact offsets, tracks and end caps) routed with two clear landings on every pin. A's contact
can only sit between the te and TE_B trunks, so its pin must land on track 3. With the TE_B contact near its
gate, te hops in Metal2 past it, and te's landing pad on track 3 comes within M1.b of A's bar. Moving the TE_B
contact clear, as here, moves the rail column 0.265 um right, and four sites leave 0.08 um to spare. Where
Z's Metal2 hop past the enable contacts starts at its N contact, it also needs an M1.d pad 0.43 um long,
which at the right-hand side of four sites comes within M1.b / 2 of the side.

Output stack of the three-state cells
-------------------------------------

The three tri-state cells share one output stack design: in each finger the enable device sits next to Z
and the data device at the rail, with the kit's total device widths. We chose it from the stack study,
``make stack-study``, which runs every option on its netlist from ``signoff extract`` beside the kit's cell,
with the characteriser's benches at 0.0966 ns and 23.4 fF. Its tables at both corners are in
``doc/reports/stack_study.md``. The options are our cells as drawn, two cells drawn in the kit's order
(data devices next to Z, enables at the rails) and one with narrower enable devices, all in
``cells/options/``. The figures below are at tt, from that report's run on commit fc52f11.

.. list-table::
   :header-rows: 1

   * - option
     - sites
     - A to Z rise / fall (ps)
     - A to Z energy, rise + fall (fJ)
     - off capacitance (fF)
     - bus of 8, delay rise / fall (ps)
     - bus of 8, energy per transition (fJ)
   * - eftrack_ebufn_2 (enable next to Z)
     - 8
     - 174.7 / 158.0
     - 25.1
     - 3.02
     - 235.4 / 202.1
     - 44.8
   * - eftrack_ebufn_2_data_out (kit's order)
     - 8
     - 165.1 / 149.6
     - 21.2
     - 5.67
     - 244.1 / 237.5
     - 56.0
   * - sg13g2_ebufn_2
     - 
     - 158.2 / 143.1
     - 18.7
     - 5.56
     - 216.4 / 230.0
     - 53.5
   * - eftrack_einvn_2 (enable next to Z)
     - 6
     - 127.1 / 107.5
     - 11.5
     - 3.05
     - 188.3 / 151.8
     - 38.1
   * - eftrack_einvn_2_narrow_enable (0.55 / 0.84 um enables)
     - 7
     - 136.2 / 114.5
     - 10.2
     - 2.50
     - 194.4 / 157.7
     - 34.7
   * - eftrack_einvn_2_data_out (kit's order)
     - 7
     - 119.4 / 98.5
     - 6.1
     - 5.02
     - 184.7 / 176.8
     - 44.3
   * - sg13g2_einvn_2
     - 
     - 118.6 / 98.4
     - 5.9
     - 5.85
     - 179.2 / 189.7
     - 47.3

The A to Z energy is Liberty's internal energy, from VDD less leakage and less the load's C x VDD\ :sup:`2`.
We sum the rise and the fall because an inverter's falling edge returns charge to VDD. On a bus, seven
released drivers of the same cell load the active one, with their A at the level of the greater off
capacitance, and the energy is the whole supply energy per transition, load included.

With the enables next to Z, every A edge also swings the two internal stack nodes and the enable devices'
channels, because those stay joined to Z through the enabled devices. The study runs the A to Z edges again
with each p-channel stage on its own supply. In ebufn_2 the output stack draws 47.8 fJ on a rising edge
against the kit's 41.5 fJ (33.7 fJ of it charges the load). The A inverter draws 14.2 fJ against 13.5 fJ on a
falling edge, and coupling to Z moves 2.1 fJ back and forth through the TE_B inverter. So the stack order
accounts for about 6 of the 6.5 fJ per cycle that ebufn_2 spends beyond the kit's, and the same order
gives the 1.1 times longer delays, since the rail device must first recharge the stack node.

The kit's order keeps those nodes at the rails while the driver is on, and our data_out options come within 5%
of the kit's delay and 3 to 14% of its energy. But a released driver in that order shows Z its data
devices and, when A turns them on, the stack node behind them, so Z's off capacitance is 5.0 to 5.7 fF
against 3.0 fF with the enables next to Z. On a bus every released driver adds that capacitance to the
active one's load. With four drivers the two orders come out about even (0.93 and 0.96 of the kit's energy
for einvn_2), and with eight the enables next to Z give 0.81 of the kit's energy and 0.80 of its fall delay,
where the kit's order gives 0.94 and 0.93. The enable order also disables faster (7.8 ps for the pull-up of
einvn_2, against 18.7 ps), draws less charge in a handover, and fits einvn_2 in six sites, where the option in the kit's
order needed seven (in six, A's pin found no two landings clear of Z's Metal2 and the te contacts).

Narrower enable devices lower the off capacitance to 2.50 fF and the bus energy by 9%, but slow A to Z by 7%
and need seven sites, because a diffusion between devices of unequal width needs the wider stepped pitch.
Wider devices are not possible, since each finger already holds the most device that its row allows. So the
family keeps the enables next to Z at the kit's widths, and ebufn_2 is not redrawn. What this order costs, A
to Z delay and energy above the kit's when a cell drives a net alone, stands in ``signoff/pending``.

Handover
~~~~~~~~

``tests/test_tristate.py`` drives one net (23.4 fF) from two drivers of one cell, one released on the edge
that turns the other on, and measures the charge drawn from VDD over each handover. The same handover with
the drivers 1 ns apart has no overlap, so the difference is the contention, which the test holds under 10%
of the net's own C x VDD (the load and both drivers' off capacitance). At tt the rising handover of
eftrack_ebufn_2 draws 40.4 fC, 39.1 fC with the drivers apart, against a net charge of 35.3 fC. The pull-up of
every cell is released by TE_B directly, in 5 to 8 ps, and the pull-down through the TE_B inverter, in 55 to
61 ps. So in a rising handover the outgoing pull-down lets go about 50 ps after the incoming pull-up starts,
and that overlap costs at most 1.6 fC at tt and 1.0 fC at ss.

eftrack_buf_2
-------------

The two output fingers sit on either side of X, with VSS and VDD columns at both ends, and the A inverter
(0.64 um N, 1.0 um P) shares the right-hand rail column. X is a Metal1 bar on Metal2 column 1 from its N to
its P contact. One poly bar under that bar joins both output gates to the ab contact, which stands over the
middle rail column on track 4, so ab needs no Metal2. A's contact is on track 3, 0.12 um left of its gate,
and the ab column sits 0.38 um right of the gate. Both offsets keep Gat.b to the ab contact's poly and M1.b
between A's landing on Metal2 column 3 and the ab bar. A's pin lands on columns 2 and 3. The output fingers
are 0.74 um (N) and 1.12 um (P), the kit's 1.48 um and 2.24 um in two fingers, as in ebufn_2.

eftrack_buf_1
-------------

buf_1 is there for the flow to place, on the block's inputs and in repair, so the block netlist does not name
it. Its devices are the kit's sg13g2_buf_1 sizes: an A inverter of 0.55 um (N) and 0.84 um (P) and a
one-finger output inverter of 0.74 um and 1.12 um. The column order is X, ab gate, the shared VSS and VDD
column, A gate, ab. X sits at the left edge as a Metal1 bar on Metal2 column 0, and the router takes ab from
its column at the right edge along track 4 to the ab contact. That contact stands over the rail column, 0.16
um right of its gate, to keep M1.b from the X bar. A's contact is on track 3, 0.1 um left of its gate, and A's
pin lands on Metal2 columns 1 and 2. The A gate and the ab column are spread out as in buf_2, so that A's
landing bar keeps M1.b from the ab route and Gat.b holds between the two contacts' poly.

The cell is four sites wide. Three sites cannot hold it, because five contacted columns at the 0.255 um
contact-to-gate pitch, with the Activ margin at both sides, take 1.53 um of the 1.44 um.

Tie cells
---------

Each tie cell is one split gate between a rail column and an output column, with two devices that hold
each other on. No gate connects to a rail.

In eftrack_tiehi the p-channel device (1.0 um) drives L_HI from VDD. Its gate is nlo, which an n-channel
device (0.5 um) pulls to VSS, and the gate of that device is L_HI itself. nlo has nothing to pull it up,
and its drain junction and the n-channel device's leakage pull it down, so L_HI = 1 is the only state that
holds. eftrack_tielo is the mirror image: a 0.74 um n-channel device drives L_LO to VSS, its gate nhi is
held at VDD by a 0.5 um p-channel device, and that device's gate is L_LO.

The kit's cells use four devices, with a diode-connected device that sets the inner node from the start.
Ours rely on leakage alone to leave the wrong state, which is slow. From both nodes held at the wrong rail,
starting from an operating point with VDD steady, neither cell leaves it within 5 us at tt, and it is
slower still when cold. On a supply ramp both cells follow the right rail from the start.
``tests/test_tie_cells.py`` runs both cases at both corners, with a 100 ns supply ramp and a 5 us limit
for leaving the wrong state. Its wrong-state cases fail that limit at tt and are listed misses in
``signoff/pending``.

Both outputs are in Metal1 on track 5 (tiehi) or track 2 (tielo), with landings on Metal2 columns 0 and 1.
The cells are three sites wide, two thirds of the kit's area.
