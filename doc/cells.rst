Cells
=====

Every eftrack cell is generated from its CDL schematic and placement in ``cells/``. The devices of each
logic cell have the same total width per type as the nearest kit cell (``tests/test_cells.py``), so area and
delay compare like for like. The tie cells are the exception, described below.

Areas
-----

The areas are sign-off's ``area_um2`` figures from ``signoff run signoff/central.toml``. The kit's are the
SIZE of the nearest cell in the kit's LEF (3.78 um rows). The aim of 0.75 of the kit's area applies to the
multiplexer and tri-state cells.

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

eftrack_mux2_1
--------------

The select core is a complementary AOI22 (xb = !(A0 & sb | A1 & S)), followed by a diffusion break and two
inverters that make sb from S and X from xb. The gate order sb, A0, A1, S lets both rows share every core
gate. S drives its two gates through one poly bridge across the break, and the router wires pm, xb and sb.
No gate order lets the core share a rail column with the inverters in both rows, so the break costs one
contact pitch.

Two branches use Metal2. xb leaves its P contact straight into Metal2, past the pm trunk on track 6, down
to its own trunk on track 2. sb climbs from its N contact at the break, past the xb trunk and the S pin, to
its trunk on track 5. Pins are grown after routing to two clear on-grid landings each. None of the 9-site
placements tried for this cell routed with two such landings on every input, so the cell is 10 sites wide
and the aim of 0.75 stays open in ``signoff/pending``.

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
Ours rely on leakage to leave the wrong state, which is slow but certain. From both nodes at the wrong
rail with VDD steady, L_HI crossed VDD/2 after 0.70 us at tt and 0.24 us at ss, and L_LO after 41 ns and
30 ns (ngspice on the extracted netlists, 10 fF load). On a supply ramp both cells follow the right rail
from the start. ``tests/test_tie_cells.py`` runs both cases at both corners, with a 100 ns supply ramp and
a 5 us limit for leaving the wrong state.

Both outputs are in Metal1 on track 5 (tiehi) or track 2 (tielo), with landings on Metal2 columns 0 and 1.
The cells are three sites wide, two thirds of the kit's area.
