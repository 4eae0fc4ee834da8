Cells
=====

Every eftrack cell is generated from its CDL schematic and placement in ``cells/``. The devices have the
same total width per type as the nearest kit cell (``tests/test_cells.py``), so area and, later, delay
compare like for like.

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
