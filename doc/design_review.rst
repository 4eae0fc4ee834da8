Design review
=============

Before design work the architecture went to reviewers who had only the specification and the architecture
document, and who reported the faults they could show with a concrete case (rows R1 to R11). A second set of
cases came later from a reading of the same two documents (row S1), one from drawing the first routed
cells (row S2), two from routing fresh draws of generated channels (rows S3 and S4), two from running
the block against the kit's to the densest routing each reaches (rows S5 and S6), three from running
the template deck on 115 copies of built cells, each changed in one feature (rows S7 to S9), one from
the first release 0.2 block (row S10) and one from the tie cells' wrong-state test (row S11). Row U3 came
from the review of the template deck's repair before the work began. Each row gives a failing case, its
severity, the fix (or the reason for none) and what covers it now, or the part it comes with.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With contacts on full-height straps the channel between the rows holds one Metal1 line, which also
       carries the gate contacts. mux2_1 needs three trunks there with a constraint cycle, so the router
       would raise Unroutable on a release 0.1 cell.
     - high
     - Source and drain contacts stack from the row's outer edge (N row on track 1, P row on track 7), so the
       inner tracks stay free. Trunks may use every track that the columns leave free.
     - ``tests/test_router.py`` (generated channels with and without a blocked track, a constraint cycle,
       the density limit on both sides); eftrack_mux2_1 and eftrack_ebufn_2 route and pass drc and lvs in
       ``signoff run signoff/central.toml``
   * - R2
     - P+ Activ 0.24 um inside NWell is NW.e, which applies to ties. NW.c asks 0.31 um. An N row from
       0.25 um puts the end caps of two flipped rows 0.14 um apart (Gat.b 0.18 um).
     - medium
     - N row from 0.27 um, NWell edge at 1.32 um, P row ending at 3.09 um. The edges are frozen since
       mux2_1 and ebufn_2 passed on them.
     - ``signoff run signoff/central.toml``: drc and abutment on every drawn cell, mux2_1 and ebufn_2 among
       them; the frozen values in ``tests/test_template.py``
   * - R3
     - A Via1 landing on track 1 with 0.28 or 0.30 um rails is under M1.b from the rail.
     - low
     - Rails are 0.26 um (0.185 um to a landing on track 1).
     - ``template.problems`` with a 0.27 um and a 0.28 um rail in ``tests/test_template.py``; the
       pin-access deck case is pending (``spec:fault:pin_access_track1``)
   * - R4
     - The first block has no buffer or tie cell, and OpenROAD's repair steps stop with RSZ-0022.
     - high
     - buf_2, tiehi and tielo are release 0.1 cells.
     - eftrack_buf_2, eftrack_tiehi and eftrack_tielo pass every cell check of ``signoff run
       signoff/central.toml``; the block's platform names them for the repair steps, which place 35 buffers
       and 10 tie cells, and the block passes routed (``doc/block.rst``)
   * - R5
     - tapcell with the full spacing starts one distance in and alternates rows, so a cell at a row start
       lies about 38 um from its tie.
     - high
     - The taps get half the in-row spacing, or the core's width less a tap where the core is narrower,
       so every well that two flipped rows share has a tie at most that far from any point of it. The
       first fix also put eftrack_tap_1 at both ends of every row, which took 22 of the block's 28 taps,
       and rows of up to about 40 um need no more than one tap in each even row (row S5).
     - ``block/platform/tapcell.tcl``; the block's 11 rows hold 6 taps, and routed passes the kit's DRC in
       ``signoff run signoff/central.toml``, where LU.a ran with no error. The kit's deck has no LU.b
       rule, so the substrate ties' spacing rests on the tap placement alone
   * - R6
     - Views written straight into the committed folders let ``rebuilt`` compare each file with itself.
     - medium
     - Views are written under ``build/``. ``make views`` copies them. ``[[rebuilt]]`` pairs the two.
     - ``signoff run signoff/central.toml``: rebuilt, and the fault ``tests/faults/stale_lef.patch``
   * - R7
     - The bounce hand check used only the resistive part, 1 to 2% of the bounce, so a doubled inductor
       passed.
     - medium
     - Bounce against R x Ipeak + L x max(di/dt), lead charge against C x VDD, decoupling stated.
     - comes with the supply study (``spec:study:supply:hand_check``, ``spec:fault:supply_inductor_doubled``)
   * - R8
     - A mirror axis taken from the pair itself follows a shifted device, and the halves match again.
     - medium
     - Each pair's axis is stated in the block's frame, and the window includes the pair's wiring.
     - comes with the symmetry deck (``spec:fault:symmetry_shift_x`` and ``_y``)
   * - R9
     - A missing or misspelt template key reads as 0.0 in Ruby, and the deck passes.
     - medium
     - Every reader takes its keys from ``template/keys.yaml`` and fails on a missing or unknown key.
     - Python reader: ``tests/test_template.py`` with ``tests/cases/template_*.yaml``. Ruby reader in
       ``decks/template.drc``: ``tests/test_template_deck.py`` runs the deck on the same cases and on a
       non-numeric value, and each stops the run, which ``eftrack.decks`` reports as a failure. The kit's
       template leaves pSD to each cell (``per_cell``), and the deck reports each kit cell's pSD at the sides.
   * - R10
     - Every side state of every arc on a 7 x 7 grid is about 17,000 ngspice runs, half of CI.
     - medium
     - Slowest side state found at one point, only that state swept. Kit cells characterised once per kit
       version.
     - ``tests/test_characterize.py`` (the slower of two states, in both orders). 938 runs, 90 s of a
       159 s CI run on 8 cores (clean clone of b3ee4c3), in ``doc/characterization.rst``. The kit's cells
       come with ``spec:compare:kit``.
   * - R11
     - At ss the select pair's common-mode window shrinks to 0.50 to 0.74 V with 40 um pairs.
     - medium
     - Tail current and density stated, window at least 0.2 V wide at ss, taken from the ss sweep.
     - comes with the CML block (``spec:study:cml_common_mode``)
   * - S1
     - Neighbouring columns are 0.255 um apart (gate 0.13, contact 0.16, Cnt.f 0.11), while Metal2 needs
       0.41 um from centre to centre. A drain branch and the next gate's branch run side by side 0.055 um
       apart, and two trunks on one track that end and start in neighbouring columns leave 0.045 um between
       landings. A router that only sees conflicts within a column accepts both, and a connectivity test
       finds no short.
     - high
     - The router works on real x positions and refuses any choice whose drawing breaks M1.b, M2.b or V1.b
       between nets (KLayout, Euclidean), so neighbouring columns are judged by geometry. A branch hops in
       Metal2 only past another net's Metal1.
     - ``tests/test_router.py``: every routed generated channel and the case of a gate contact beside a
       diffusion, checked by KLayout's space and width checks and by the networkx connectivity check
   * - S2
     - A branch that must hop in Metal2 straight from a contact (another net's trunk on track 6 over a P
       contact) needs a Metal1 pad of M1.d, 0.43 x 0.21 um. Between contacts 0.51 um apart it comes 0.165
       um from their pads (M1.b 0.18), so the P contact of xb under the pm trunk in mux2_1 had no legal exit.
     - medium
     - The router draws the M1.d pad and refuses a choice where it does not fit. The mux2_1 placement moves
       the neighbours of that contact 0.12 um further out.
     - the router's geometry check; ``signoff run signoff/central.toml``: drc on eftrack_mux2_1
   * - S3
     - ``channels.generated(20261318)``: net n3 has contacts on the N and P rows of column 6 and its trunk on
       a middle track, and foreign Metal1 blocks every step of its branch there. The branch hops in Metal2
       from track 1 to track 6 with a Via1 only at its ends, over its own trunk, which gets none. The
       router's final check judged spacing, shorts and area but not connectivity, so it returned n3 open.
     - high
     - A hop lands on every station of its own net that it passes. Every drawing the search accepts is
       judged for connectivity by geometry (``eftrack.layout.connectivity``), and a complete one goes
       through ``router.check``, which refuses an open or shorted net, so the search goes on.
     - ``tests/test_router.py``: ``test_a_branch_over_its_own_trunk_lands_on_it`` and
       ``test_the_final_check_refuses_an_open_net_and_passes_it_with_its_via`` (the same routing with and
       without that Via1); counts before and after in ``doc/router.rst``
   * - S4
     - ``channels.generated(20262126)``: two Metal2 hops of net n2 in neighbouring columns, 0.255 um apart,
       end and start at one track, and the notch fills between them leave Metal2 0.13 um wide (M2.a
       0.2 um). The drawing check had no width rule, so the routing was returned.
     - medium
     - The drawing check measures each net's merged Metal1 and Metal2 against M1.a and M2.a (Euclidean).
     - ``tests/test_router.py``: ``test_a_notch_fill_that_leaves_metal2_narrow_is_refused`` and
       ``test_the_final_check_refuses_metal2_one_grid_step_under_its_width``
   * - S5
     - The block was compared with the kit's at one target utilisation (50%) and at the floorplan, before
       the flow adds port buffers and taps: 1383.8 against 1776.3 um2, a core 0.78 of the kit's. Run to the
       densest clean routing of each (52% and 62%), our core was 0.95 of the kit's (1366.0 against 1433.4
       um2). Taps and end caps (28 cells, 135.5 um2) and a five-site port buffer took it back, and the
       kit's side had never been routed.
     - high
     - Both sides are placed and routed, each at the densest setting that ``make density-sweep`` finds,
       and compared on the routed figures. Taps stand only where the shared wells need them, one-site fill
       cells end the rows, and the port buffer is eftrack_buf_1.
     - ``make test`` builds both blocks and CI prints both sets of figures with the ratios
       (``make block-figures``); the sweep is in ``doc/reports/density_sweep.md`` and the side-by-side
       figures in ``doc/block.rst``
   * - S6
     - The block without end caps: a row cell keeps its Activ 0.105 um from its sides, so at the core's
       edge a P+ Activ has 0.105 um of NWell and pSD around it. routed failed NW.c (0.31 um) and pSD.c
       (0.18 um) at six row ends, such as (3.41, 19.33).
     - high
     - ``place_endcaps`` puts a one-site eftrack_fill_1 at both ends of every row, which carries NWell and
       pSD on past the cell.
     - ``signoff run signoff/central.toml``: routed on the block
   * - S7
     - A Metal1 box 0.05 um high and one or two sites long on the VDD rail's outer edge (3.490 to 3.540 um)
       passed the template deck in eftrack_mux2_1, eftrack_buf_2, eftrack_ebufn_2 and eftrack_tap_1. The
       rails check measures only the band in which Metal1 covers the whole width. In a flipped row the box
       lies 0.13 to 0.18 um inside the next row, 0.135 um from its track-1 metal (M1.b 0.18 um).
     - medium
     - ``past_rails`` reports any Metal1 past either rail's outer edge, over any part of the width.
     - ``tests/test_template_deck.py``: ``rail_strip_top`` and ``rail_strip_bottom`` (5 nm past) fail and
       ``rail_strip_at_edge`` passes, bare cells with a strip and a pin shape 5 nm past and at each edge,
       and the seen kinds on all four cells; fault ``template_rail_strip`` in ``signoff/central.toml``
   * - S8
     - A 0.62 um square hole in NWell (all four cells) or in pSD (the three logic cells), with the outer
       edges at the template's values, passed. The well_edges check judges only what meets a side.
     - medium
     - ``inner_edges`` compares NWell and pSD with the template's band, and every hole or island that
       meets no side must be one of the inner shapes that the template names for that cell. Only the tap
       cell has any (row U3).
     - ``tests/test_template_deck.py``: ``nwell_hole`` (0.62 um, NW.b), ``psd_hole`` (0.50 um, pSD.b and
       pSD.l) and ``psd_island`` fail, bare cells with a hole, a notch and an island fail, and the seen
       kinds on all four cells; fault ``template_nwell_hole``
   * - S9
     - A signal label with its Metal1 drawing but without its pin shape passed in eftrack_mux2_1,
       eftrack_buf_2 and eftrack_ebufn_2, because the pins check looks only at pin shapes, so that pin's
       grid and bars went unjudged. Sign-off's lvs and lef checks pass it too, because LVS and our LEF
       writer both find the pin through its label.
     - medium
     - ``labels`` requires every label to lie on a pin shape that lies wholly on Metal1, the labels of one
       net (Metal1 joined through Via1 and Metal2) to carry one name, and every pin shape to lie on a
       net that a label names.
     - ``tests/test_template_deck.py``: ``label_without_pin`` and ``label_on_other_net`` fail, bare cells
       with a label on a pin's edge (passes), one database unit off it, without a pin, on a pin partly off
       Metal1, and two names on one net through Metal1 or through Metal2 (fail), and every signal label of
       the three cells with its pin removed; fault ``template_label_without_pin``
   * - S10
     - ``python -m eftrack.block --release 0.2`` refused the block, because the generator took every row
       cell of release 0.2 from ``cells/library.yaml``, which lists eftrack_mux2_2, eftrack_mux2i_1 and
       eftrack_mux4_1 before they are drawn. No netlist that used them could be placed.
     - medium
     - The block of each release uses exactly the row cells that its sign-off configuration lists
       (``signoff/central.toml`` for 0.1, ``signoff/eftrack.toml`` for 0.2), less taps, fill and the
       cells that the flow places. A listed cell left unused, an unlisted cell in the block, a
       configuration that cannot be read or lists no cells, and a listed cell that ``cells/library.yaml``
       does not know or that belongs to a later release still fail.
     - ``tests/test_block.py``: ``test_undrawn_release_0p2_cell_fails`` (a configuration that lists
       mux2_2), ``test_listed_cell_left_unused_fails``, ``test_unlisted_cell_in_the_block_fails`` and the
       configuration cases under ``tests/cases/block/``; routed in ``signoff run signoff/eftrack.toml`` on
       the release 0.2 block
   * - S11
     - With uic, the tie cells' wrong-state test started the models' inner nodes at 0 V, which kicked both
       latches out at once.
     - low
     - The test starts from an operating point. The cells stay as drawn.
     - ``tests/test_tie_cells.py``, tt cases listed
   * - U3
     - eftrack_tap_1 has pSD as a band with a hole around the ntap and an island around the ptap. A deck
       that allows only the hole flags the island's four edges, and one that exempts the whole tap cell
       lets an NWell hole or a second pSD hole through.
     - medium
     - The template lists the tap cell's inner shapes by layer, kind and tie (``tap_inner_shapes: [pSD hole
       around ntap, pSD island around ptap]``), and both template readers read the list strictly. A shape
       matches an entry only when it holds that tie's Activ whole, and each entry is used once. NWell has
       no inner shape in any cell.
     - ``tests/test_template_deck.py``: ``tap_as_drawn`` passes, ``tap_nwell_hole`` and
       ``tap_second_psd_hole`` fail, and bare taps with a hole holding two ntaps, an island with no ptap,
       a second island and an island over NWell fail; the readers in ``tests/test_template.py`` and the
       deck's reader cases
