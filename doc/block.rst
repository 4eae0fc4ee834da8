Bus-multiplexer block
=====================

The bus-multiplexer (``busmux``) is the first block built from our cells. It selects one of four 8-bit
sources onto an internal tri-state bus and drives that bus to its outputs. Two sources reach the bus through
a multiplexer tree and two through tri-state drivers of their own, so the block uses every row cell of the
release and shows them placed, routed and checked together. There is one block per release, with the same
ports and function. Each netlist is written by ``eftrack.block`` from the row cells that the release's
sign-off configuration lists, and is placed and routed by OpenROAD-flow-scripts on our own platform.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - bits
     - function
   * - ``src0``, ``src1``, ``src2``, ``src3``
     - input
     - 8 each
     - the four sources
   * - ``sel``
     - input
     - 2
     - source number driven onto the bus
   * - ``clear``
     - input
     - 1
     - when high, ``out`` is 0
   * - ``out``
     - output
     - 8
     - the selected source, or 0 while ``clear`` is high
   * - ``VDD``, ``VSS``
     - supply
     -
     - a Metal2 and Metal3 ring each

The block is combinational. ``out`` follows ``src[sel]`` and is 0 while ``clear`` is high, whatever ``sel``
is.

Structure
---------

In release 0.1 each bit has a slice of seven cells, and five cells are shared by all bits:

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - per
     - what it does
   * - ``tree_mux_N``
     - eftrack_mux2_1
     - bit
     - ``src0`` or ``src1`` by ``sel[0]``
   * - ``tree_driver_N``
     - eftrack_ebufn_2
     - bit
     - drives the tree onto ``bus`` while ``sel[1]`` is low
   * - ``src2_driver_N``, ``src3_driver_N``
     - eftrack_ebufn_2
     - bit
     - drive ``src2`` and ``src3`` onto ``bus``
   * - ``clear_tie_N``
     - eftrack_tielo
     - bit
     - the 0 that ``clear`` selects
   * - ``clear_mux_N``
     - eftrack_mux2_1
     - bit
     - ``bus`` or 0 by ``clear``
   * - ``out_buffer_N``
     - eftrack_buf_2
     - bit
     - drives ``out``
   * - ``sel0_inverter``
     - eftrack_inv_1
     - block
     - ``sel[0]`` inverted
   * - ``src2_enable_tie``, ``src3_enable_tie``
     - eftrack_tiehi
     - block
     - the 1 that keeps the ``src2`` and ``src3`` drivers off while ``sel[1]`` is low
   * - ``src2_enable_mux``, ``src3_enable_mux``
     - eftrack_mux2_1
     - block
     - active-low enables, ``sel[0]`` and its inverse while ``sel[1]`` is high

The enables give exactly one driver per bus bit for every value of ``sel``, so the bus never floats and
never has two drivers once ``sel`` has settled. For example, ``sel = 2`` turns off the tree drivers through
``sel[1]``, and ``src2_enable_mux`` passes ``sel[0] = 0`` to the ``src2`` drivers while ``src3_enable_mux``
passes 1 to the ``src3`` drivers.

Release 0.2 adds eftrack_einvn_1, eftrack_einvn_2, eftrack_mux2i_1 and eftrack_mux2_2, and the block puts
each of them where it does useful work. The tree becomes a mux2i_1, and an einvn_2 drives its inverted
output back onto the bus. ``src2`` reaches the bus through an eftrack_inv_1 and an einvn_1, while ``src3``
keeps its ebufn_2. Every source thus passes an even number of inversions, and the bus carries ``src[sel]``
as in release 0.1. The clear mux becomes a mux2_2, which drives ``out`` at drive 2 as the buf_2 did, so the
slice needs no output buffer. The two buf_2 serve the select nets instead, ``sel[0]`` into the eight tree
muxes and ``clear`` into the eight clear muxes. The slice has seven cells, and seven are shared:

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - per
     - what it does
   * - ``tree_mux_N``
     - eftrack_mux2i_1
     - bit
     - ``src0`` or ``src1`` by ``sel[0]``, inverted (``tree_b``)
   * - ``tree_driver_N``
     - eftrack_einvn_2
     - bit
     - drives ``tree_b`` inverted onto ``bus`` while ``sel[1]`` is low
   * - ``src2_inverter_N``
     - eftrack_inv_1
     - bit
     - ``src2`` inverted (``src2_b``)
   * - ``src2_driver_N``
     - eftrack_einvn_1
     - bit
     - drives ``src2_b`` inverted, which is ``src2``, onto ``bus``
   * - ``src3_driver_N``
     - eftrack_ebufn_2
     - bit
     - drives ``src3`` onto ``bus``
   * - ``clear_tie_N``
     - eftrack_tielo
     - bit
     - the 0 that ``clear`` selects
   * - ``clear_mux_N``
     - eftrack_mux2_2
     - bit
     - drives ``bus``, or 0 while ``clear`` is high, onto ``out``
   * - ``sel0_buffer``, ``clear_buffer``
     - eftrack_buf_2
     - block
     - ``sel[0]`` to the tree muxes (``sel0_buffered``) and ``clear`` to the clear muxes (``clear_buffered``)
   * - ``sel0_inverter``, ``src2_enable_tie``, ``src3_enable_tie``, ``src2_enable_mux``, ``src3_enable_mux``
     - eftrack_inv_1, eftrack_tiehi, eftrack_mux2_1
     - block
     - as in release 0.1

The enables and their decoders are those of release 0.1, so again exactly one driver is on for every value
of ``sel``. No enable passes a new buffer. ``sel0_buffered`` reaches only the tree muxes, which sit behind
the tree drivers, so the buffer delays the value on the bus but never the choice of driver. ``sel[1]`` is
left unbuffered because it turns the tree drivers off and switches the decoders at the same moment. A buffer
in front of the tree drivers alone would hold them on for its own delay after a ``src2`` or ``src3`` driver
had turned on. The decoders keep the unbuffered ``sel[0]`` as well.

The path from ``sel`` through a driver's enable to ``out``, which is the worst path of release 0.1, is one
stage shorter, because the mux2_2 drives ``out`` itself. The path from ``sel[0]`` through the tree gains
``sel0_buffer`` and loses the output buffer, so it keeps its five stages counting the flow's input buffer.
The block has 63 instances before the flow adds its own, against 61. The flow would remove the two select
buffers unless the block's hook keeps them, as described under Running the flow.

The netlist is generated with ``python -m eftrack.block --release 0.1 -o FILE``, or ``--release 0.2``. The
block of each release must use exactly the row cells that the release's sign-off configuration lists in
``[library] cells``, ``signoff/central.toml`` for release 0.1 and ``signoff/eftrack.toml`` for release 0.2,
less the taps, the fill and the cells that the flow places (``placed_by: flow`` in ``cells/library.yaml``,
which is buf_1). These configurations list only drawn cells, while ``cells/library.yaml`` lists every cell
of the library, drawn or not. ``--config`` names another configuration. The generator fails if

* a listed cell is left unused, or the block instantiates a cell that is not listed,
* the configuration cannot be read, has no ``[library] cells``, or lists a cell that ``cells/library.yaml``
  does not know or that belongs to a later release,
* an instance's pins differ from the cell's function in ``cells/library.yaml``, or that list cannot be
  read.

An earlier generator took every row cell of the release from ``cells/library.yaml`` and refused release 0.2
for mux2_2, mux2i_1 and mux4_1 while they were undrawn (design review S10). Once a cell is drawn and added
to ``signoff/eftrack.toml``, the release 0.2 block fails until it uses the cell, and so does the routed check.
Of the release 0.2 row cells, only mux4_1 is still undrawn.

The committed netlists, ``block/busmux/busmux.v`` and ``block/busmux_0p2/busmux.v``, must equal what ``make
block`` writes into ``build/block/``, which the rebuilt checks of ``signoff/central.toml`` and
``signoff/eftrack.toml`` compare. ``tests/test_block.py`` reads the netlist of each release with Yosys and
simulates it in Icarus Verilog with models written from the functions in ``cells/library.yaml``. The
testbench runs 40 random sets of sources through all eight values of ``sel`` and ``clear``, and fails on a
wrong output or an ``x`` or ``z`` on ``bus``. A netlist with one ``src3`` driver on the wrong enable must
fail it, in either release, and so must a release 0.2 netlist with an ebufn_2 as one tree driver, which
inverts ``src0`` and ``src1`` on that bit.

Platform
--------

The platform lives in ``block/platform/`` and is modelled on the kit's own ORFS platform
(``$FLOW_HOME/platforms/ihp-sg13g2``). Our LEF, GDS and Liberty are read from ``build/``, so the flow always
places the cells as they were just built. ``make platform`` copies the kit's technology LEF, KLayout
technology file, layer properties and layer map from ``$PDK_ROOT/ihp-sg13g2``, and the parasitics
(``setRC.tcl``), RCX rules and FastRoute settings from the kit's ORFS platform, into ``build/platform/``.
None of them is committed. The technology LEF under ``$PDK_ROOT`` differs from the ORFS platform's copy in a
few values, such as the TopMetal1 pitch (3.28 against 2.28 um), and ours follows the kit. The site has a LEF
of its own (``eftrack_site.lef``), which the flow reads as its standard-cell LEF before the cells.

The platform scripts take the pitches, rail width, tap cell and tap spacing from
``build/platform/template.tcl``, which ``make platform`` writes with ``python -m eftrack.template`` from
``template/eftrack.yaml``. The template is thus read by the same strict reader as the cell generator, and a
missing, unknown or ill-typed key stops the build before the flow starts.

.. list-table::
   :header-rows: 1

   * - layer
     - direction
     - tracks (um)
   * - Metal1
     - horizontal
     - y = 0.42 k, x = 0.24 + 0.48 k
   * - Metal2
     - vertical
     - x = 0.24 + 0.48 k, y = 0.42 k
   * - Metal3 to TopMetal2
     -
     - as in the kit's platform

Metal1 and Metal2 share their crossings, so every Via1 landing that a cell keeps free lies on a track of
both layers. The core margin is 3.36 um, a whole number of sites and of Metal1 tracks, so the rows start on
the track grid. Signals are routed on Metal2 to Metal5.

The supply grid has Metal1 rails of the template's width (0.26 um) on every row. mux2_1 and ebufn_2 run
Metal2 to 0.275 um from a rail, and the Metal2 pad of a via stack on that rail would then lie 0.13 um from
it, under M2.b (0.21 um). The first grid with straps across the core failed the kit's DRC exactly there, so
no strap crosses the rows. The rails run on into the core margin instead, to a ring of Metal2 (the sides)
and Metal3 (top and bottom), 1.0 um wide with 0.4 um between VDD and VSS and 0.5 um from the core. Each
rail meets its ring at both ends with a Via1, so every row is fed from both ends. The ring is the block's
supply pins, and it lies inside the 3.36 um margin, so the die is the same size as before. The signal pins
at the die's edge reach the core across the ring on the other layer (Metal2 pins over the Metal3 sides of
the ring, Metal3 pins over its Metal2 sides).

Rows that share a rail are flipped, so each NWell and each strip of substrate is shared by two rows, and a
tap in either row ties it. ``block/platform/tapcell.tcl`` places ``eftrack_tap_1`` with ``place_tapcells``,
which puts its first tap one distance into the even rows and two distances into the odd ones, then one every
two distances. Along each shared well that gives a tie every distance. The distance is half the template's
spacing (19.28 um), so that the ends of a row are within LU.a (20 um) of a tie, or the core's width less a
tap where the core is narrower, so that a narrow core still gets a tap in each even row. A core up to about
40 um wide therefore has one tap in each even row and none in the odd ones, except that place_tapcells also
gives an odd top row a tap, since the substrate above it is its own (6 taps in the block's 10 rows). The first
block used the tap cell as an end cap as well, which put 22 taps at the row ends on top of 6 in the rows
(design review R5). A narrower tap does not fit the template. Drawn two sites wide, eftrack_tap_1 leaves
0.30 um of pSD either side of the hole around its ntap, under pSD.a (0.31 um), and ``signoff run
signoff/central.toml --only drc,abutment`` failed it, so the tap stays three sites wide.

A row cell keeps its Activ only half of Act.b (0.105 um) from its sides. At the core's edge that leaves
too little NWell and pSD around a P+ Activ (NW.c 0.31 um, pSD.c 0.18 um), and a block without end caps
failed the kit's DRC there. ``place_endcaps`` therefore puts an ``eftrack_fill_1`` (one site) at both ends
of every row, which carries both layers on past the cell. The flow counts these row ends as fill, and the
figures below count them with the placed cells.

.. list-table::
   :header-rows: 1

   * - setting
     - cells
   * - tie cells for repair
     - ``eftrack_tiehi L_HI``, ``eftrack_tielo L_LO``
   * - buffer for repair and port buffers
     - ``eftrack_buf_1 A X``
   * - kept from synthesis and resizing
     - ``eftrack_tap_1``, ``eftrack_fill_1``
   * - fill
     - ``eftrack_fill_1``
   * - corners
     - ``slow`` (``eftrack_slow_1p08V_125C.lib``) and ``typ`` (``eftrack_typ_1p20V_25C.lib``)

No cell has an antenna diode, and our LEF gives no antenna areas, so antenna repair is off and the flow's
antenna check has nothing to find. The routed check leaves antennas out as well.

Running the flow
----------------

``make block`` builds the cells, writes the netlists of both releases, and then runs the whole flow for each
block in a folder of its own, ``build/block/busmux/`` for release 0.1 and ``build/block/busmux_0p2/`` for
release 0.2, with ``NUM_CORES`` set to what ``nproc`` gives unless it is given on the command line. Both
netlists are written before either flow starts, so a release that the generator refuses stops the build
at once. The flow's own results go to ``results/eftrack/busmux/base/`` and ``results/eftrack/busmux_0p2/base/``
in these folders, and ``6_final.odb`` and ``6_final.gds`` are copied up beside the netlist. The release 0.2
block has a configuration of its own, ``block/busmux_0p2/config.mk``, with the design nickname
``busmux_0p2``. It differs from ``block/busmux/config.mk`` only in its netlist and its density include, and
it uses the release 0.1 block's constraints and netlist hook. ``make block`` runs ``make char`` and ``make
platform`` first, so the flow reads the Liberty of the cells as they were just built. ``make test`` runs it before
pytest and sign-off. Synthesis is skipped (``SYNTH_NETLIST_FILES``),
because the netlist is already mapped. The detailed router's seed is fixed (``OR_SEED = 1``), and two runs
gave the same database at every step.

Two steps of the flow would change the netlist, so the block's own hook (``block/busmux/keep.tcl``, run after
the netlist is read) prevents them:

* ``eliminate_dead_logic`` follows one driver of each net back from the outputs. In the first kit run it
  deleted the ``src2`` and ``src3`` drivers of every bit with their enables (21 instances), and the cell
  area that sizes the core fell from 912.6 to 566.1 um2. Every net with several drivers is marked
  ``dont_touch``, which keeps all its drivers (``block/platform/tristate.tcl``).
* Global placement removes every buffer and then buffers the ports again. The nets that our buf_2 drive are
  marked ``dont_touch`` (``out`` from ``out_buffer_N`` in release 0.1, ``sel0_buffered`` and
  ``clear_buffered`` in release 0.2), and ``BUFFER_PORTS_ARGS = -inputs``, so the buf_2 stay where the
  netlist puts them and the flow buffers only the inputs. Marking the buffers themselves does not work,
  because ``global_connect`` then skips them and their supply pins stay off VDD and VSS.

The flow's repair steps put cells into the netlist as well:

.. list-table::
   :header-rows: 1

   * - cell
     - from the netlist
     - from the flow
   * - eftrack_inv_1, eftrack_mux2_1, eftrack_ebufn_2, and in release 0.2 eftrack_einvn_1, eftrack_einvn_2,
       eftrack_mux2i_1 and eftrack_mux2_2
     - every instance
     -
   * - eftrack_buf_2
     - the 8 output buffers in release 0.1, the ``sel[0]`` and ``clear`` buffers in release 0.2
     -
   * - eftrack_buf_1
     -
     - one buffer on each of the 35 inputs (``buffer_ports``), and the buffers that ``repair_design`` adds
   * - eftrack_tiehi, eftrack_tielo
     - one per constant input
     - ``repair_tie_fanout`` replaces each with a new one beside its load
   * - eftrack_tap_1
     -
     - ``place_tapcells`` along the shared wells
   * - eftrack_fill_1
     -
     - ``place_endcaps`` at both ends of every row, and filler placement after routing

Our Liberty gives every output pin a ``max_transition`` of 2.5074 ns, the last slew of its tables, and the
library a ``default_max_fanout`` of 8, the kit's own limit. ``repair_design`` therefore splits ``sel[0]`` and
``sel[1]``, which have 10 loads each, with one buffer each, as it does on the kit's cells. Before these
limits, nothing in our Liberty asked for that, and ``sel[1]`` drove 10 loads through its input buffer.

The release 0.1 layout is signed off by ``signoff run signoff/central.toml --only routed`` with

.. code-block:: toml

   [routed]
   odb = "build/block/busmux/6_final.odb"
   gds = "build/block/busmux/6_final.gds"

and the release 0.2 layout by ``signoff run signoff/eftrack.toml --only routed``, whose ``[routed]`` names
``build/block/busmux_0p2/``. The check finds every row cell of the configuration in the block as now
drawn, and runs the kit's DRC deck and LVS on the final GDS. It reads the cells from the committed LEF, so
a newly drawn cell must be in ``lef/eftrack.lef`` (``make views``) before its block can pass. The flow writes the block's pins as pin shapes only, and signoff adds them as drawn metal and
labels from the database, so the GDS needs no change.

The kit comparison
------------------

``make block-kit`` writes the release 0.1 netlist with each cell replaced by the nearest kit cell that
``cells/library.yaml`` names (``python -m eftrack.block --release 0.1 --kit``), and places and routes it on
the kit's own ORFS platform (``$FLOW_HOME/platforms/ihp-sg13g2``) in ``build/block/busmux_kit/``. The
generator checks that each kit cell has the same pins, from the kit's Liberty. Like ``make block``, it runs
the whole flow, records the flow's wall time in ``flow_seconds`` and copies ``6_final.odb`` and
``6_final.gds`` into that folder. The design settings are in ``block/busmux/kit.mk``. ``make test`` runs
it, so CI builds both blocks.

The settings that are ours by choice and not by platform are the same on both sides:

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - ``CORE_UTILIZATION``
     - each side's own densest clean setting, from ``block/busmux/density.mk`` and
       ``block/busmux/kit_density.mk``, which ``make density-sweep`` writes; the command line can override
       it on both sides (``make block-kit CORE_UTILIZATION=60``)
   * - ``CORE_ASPECT_RATIO``
     - 1
   * - ``PLACE_DENSITY``
     - 0.85
   * - ``CORNERS``
     - ``slow typ``
   * - ``BUFFER_PORTS_ARGS``
     - ``-inputs``
   * - ``OR_SEED``
     - 1
   * - constraints
     - ``block/busmux/constraint.sdc``
   * - netlist hook (``POST_SYNTH_TCL``)
     - ``block/busmux/keep.tcl``

The hook finds the bus nets by their drivers and the output buffers by instance name, so it marks the same 8
bus nets and 8 output nets on the kit cells. It reads ``tristate.tcl`` from our platform by path, because
the kit platform has no such script. Everything else is the kit platform's own: tie cells, fill cells
(``sg13g2_fill_1``, ``sg13g2_fill_2``, ``sg13g2_decap_4`` and ``sg13g2_decap_8``), antenna repair, the port
and repair buffer (``sg13g2_buf_1``), routing layers and parasitics. The kit has no tap or end cap cells, so
its tapcell step only cuts the rows. Its Liberty limits fanout to 8, so the flow buffers ``sel[0]`` and
``sel[1]``, which have 10 loads each.

The kit platform's power grid is a TopMetal1/TopMetal2 ring (two 5 um rings 2 um apart, 4.5 um from the core),
Metal1 rails on every row, and TopMetal1 and TopMetal2 straps 2.2 um wide at a 75.6 um pitch and a 13.6 um
offset. A VDD and VSS pair of those straps needs a core at least 53.6 um across, and the kit's block is 37.44
x 34.02 um at its densest clean setting. The block therefore uses ``block/busmux/kit_pdn.tcl``, the kit's
script with the strap pitch and offset halved (37.8 and 6.8 um). One VSS and one VDD strap then cross the core
in each direction, 18.9 um apart, in any core at least 28 um wide and high. Layers, widths and the ring are
the kit's.

The ring reaches 16.5 um past the core, so the core margins are 18.9 um (5 rows) at the bottom and top and
18.72 um (39 sites) at the sides. They are whole rows and sites of the kit's grid (3.78 um rows, 0.48 um
sites), so the core is not snapped smaller, and they leave about 2 um between the ring and the die edge.
With the ring 0.3 um from the edge, the via stacks from the rails into the ring took the Metal3 tracks of
the pins on the left edge, and the detailed router needed many more iterations to clear them.

The flow sizes the core from the utilisation and then fills it with whole rows, rounding down. A kit row is
3.78 um high against our 3.36 um, so the kit core can lose more of its height to this rounding, and its
utilisation at floorplan lies further above the one asked. For example, 55% asks for a core 40.7 um high,
which holds 10 kit rows (37.8 um), so the core is 7% lower than asked.

The densest setting
-------------------

The two platforms are compared at the densest core utilisation (``CORE_UTILIZATION``) that each places and
routes clean, rather than at one shared setting. ``make density-sweep`` finds it. It builds the cells and the three
netlists, and then runs ``python -m eftrack.block.sweep`` once per side, the release 0.1 block on our
platform (``ours``) and on the kit's (``kit``), and the release 0.2 block on ours (``ours_0p2``):

.. code-block:: sh

   python -m eftrack.block.sweep --side ours --start 40 --stop 80 --step 1 --workers 4 --cores 2
   python -m eftrack.block.sweep --side kit --start 40 --stop 80 --step 1 --workers 4 --cores 2
   python -m eftrack.block.sweep --side ours_0p2 --start 40 --stop 80 --step 1 --workers 4 --cores 2
   python -m eftrack.block.sweep --write

Each setting gets a whole flow run of its own in ``build/sweep/<side>/<utilisation>/``, with the setting
given on the flow's command line (``CORE_UTILIZATION=54``), where it overrides the value in the block's
configuration. The sweep checks this in every run from the utilisation that the floorplan prints. The router's
seed is the one in the configuration. Up to ``--workers`` runs go at a time, each with ``NUM_CORES`` set to
``--cores``. A setting is clean when all of these hold:

* the flow exited 0 and wrote ``6_report.json``,
* detailed placement reported no violation (``3_5_place_dp.json``),
* detailed routing ended with no violation (``detailedroute__route__drc_errors`` in ``5_2_route.json``).

A run that stops in a step, such as a failed detailed placement or global routing that overflows, is recorded
with the step and the first error line it printed. A detailed route that leaves violations is recorded under
``5_2_route`` with the first violation in ``5_route_drc.rpt``. The densest setting is the greatest clean one.
A failed setting below it is marked in the table, because it shows that a clean result is not monotonic in the
utilisation. A sweep with no clean setting fails. So does a run whose flow finished but whose metrics cannot
be read, and such a run is never counted either way.

The table of each side gives the core area and the placed cell area from ``6_report.json``, the route's
violation count and the wall time of the flow command. The placed cell area is
``finish__design__instance__area`` less ``finish__design__instance__area__class:fill_cell``, so unlike the
figures under Results it leaves out the fill cells at our row ends. Note that the
report gives ``finish__design__instance__area`` twice, first from the cell usage with the fill and then from
the design area without it. The sweep takes the value that equals the sum of the cell classes, and checks the
difference against ``finish__design__instance__area__stdcell``, so a change in either figure stops the sweep
instead of skewing the comparison. ``--write`` needs the summaries of all three sides. It puts their tables
in ``doc/reports/density_sweep.md`` with the commit each side ran on, and writes the chosen settings as
``export CORE_UTILIZATION = N`` in ``block/busmux/density.mk``, ``block/busmux/kit_density.mk`` and
``block/busmux_0p2/density.mk``. The first line of each names the command that wrote it and the sweep it
came from. ``block/busmux_0p2/config.mk`` reads its include with ``-include``, so that the first sweep of
that block could run before the file existed. Without the include the floorplan has no size and stops. The
sweep is not part of ``make test``.

Results
-------

``make block-figures`` prints the figures of the two release 0.1 runs side by side, with the ratios of ours
to the kit's for the core area and the placed cell area, and then those of the release 0.2 run, which has no
kit block beside it. CI runs it after ``make test``. It runs ``python -m eftrack.block.figures
build/block/busmux build/block/busmux_kit`` and ``python -m eftrack.block.figures build/block/busmux_0p2``,
which take the platform and design from each run's ``results/`` folder, reads the flow's ``6_report.json``, ``5_2_route.json`` and ``flow_seconds``,
and run OpenSTA themselves for the slack, power and IR drop (see the next section). A figure that is
missing or cannot be read stops them with an error. The placed cell area is the flow's
``finish__design__instance__area``, which leaves the fill out, checked against the per-class areas, plus
the fill cells that stand at our row ends, which the flow counts as fill.

Every block is built at the densest clean setting that ``make density-sweep`` found
(``doc/reports/density_sweep.md``). All three sides were swept again once eftrack_mux2i_1 and eftrack_mux2_2
were drawn and the release 0.2 netlist used them, from 50 to 75% with ``--workers 3 --cores 2`` on a machine
shared with other work. The release 0.2 block was swept on commit 78ed1f7, and the release 0.1 block on both
platforms on commit 8490f9d, whose one uncommitted change was to ``doc/cells.rst``, which the flow does not
read. The release 0.1 block keeps its densest settings (63% on our platform, 64% on the kit's), and the
release 0.2 block is densest at 62%, with a failed detailed placement at 60% below it.

The figures below are what ``make block-figures`` printed for the runs of ``make block NUM_CORES=4`` and
``make block-kit NUM_CORES=4`` on commit db2c450, again with ``doc/cells.rst`` changed, and with the cells,
their Liberty and the platform built beforehand from the same sources (``make -o char -o platform``). The
release 0.1 figures are those of the runs before the multiplexers were added, to the last digit, except the
wall times.

.. list-table::
   :header-rows: 1

   * - figure
     - release 0.1, eftrack platform
     - release 0.1, kit platform
     - release 0.1, ours / kit
     - release 0.2, eftrack platform
   * - densest clean ``CORE_UTILIZATION``
     - 63%
     - 64%
     -
     - 62%
   * - core (um)
     - 33.6 x 33.6 (10 rows of 70 sites)
     - 37.44 x 34.02 (9 rows of 78 sites)
     -
     - 31.2 x 30.24 (9 rows of 65 sites)
   * - core area (um2)
     - 1129.0
     - 1273.7
     - 0.886
     - 943.5
   * - placed cell area without fill (um2)
     - 1017.7
     - 1181.2
     - 0.862
     - 896.7
   * - the netlist's cells after tie repair (um2)
     - 717.7
     - 912.6
     - 0.786
     - 617.7
   * - buffers added by the flow
     - 37 eftrack_buf_1, 238.7 um2
     - 37 sg13g2_buf_1, 268.5 um2
     - 0.889
     - 35 eftrack_buf_1, 225.8 um2
   * - taps
     - 6, 29.0 um2
     - none
     -
     - 5, 24.2 um2
   * - fill cells at the row ends
     - 20, 32.3 um2
     - none
     -
     - 18, 29.0 um2
   * - routed wirelength (um)
     - 1390
     - 2254
     - 0.617
     - 1372
   * - routing DRC errors
     - 0
     - 0
     -
     - 0
   * - worst setup slack, slow corner, 4.0 ns period (ns)
     - 1.012
     - 0.882
     -
     - 1.162
   * - power, typ corner (uW)
     - 47.75 (25.98 internal, 21.76 switching, 0.015 leakage)
     - 58.14 (29.68 internal, 28.45 switching, 0.016 leakage)
     - 0.821
     - 40.83 (18.90 internal, 21.92 switching, 0.012 leakage)
   * - worst IR drop at that power, VDD and VSS (mV)
     - 0.308 and 0.166
     - 0.143 and 0.172
     -
     - 0.206 and 0.096
   * - flow wall time, 4 cores (s)
     - 62
     - 99
     -
     - 61

Our core is 0.886 of the kit's and our placed cells 0.862, against an aim of 0.85 for both, so both stand
in ``signoff/pending``. The netlist's own cells are 0.786 of the kit's, mostly from ebufn_2 (0.711 of
sg13g2_ebufn_2). The overheads take part of that back: our taps and row ends (61.3 um2) have no
counterpart in the kit's block, whose cells hold their own ties, and mux2_1 and buf_1 are 0.889 of the
kit's cells. The core moves in whole rows, so the densest setting of each side depends on where its rows
fall. Ours has 10 rows at 63% and would need 9 rows of about 93% to go further, and the kit's block went
from 10 to 9 rows between 63% and 64%.

An earlier version of this page gave our core as 0.78 of the kit's. That compared the two floorplans at 50%,
before the flow added port buffers and taps, which were 58% of the netlist's area on our side and 29% on
the kit's. At the densest routing each side then reached, our core was 0.95 of the kit's (1366.0 against
1433.4 um2). Design review row S5 keeps that case.

.. list-table::
   :header-rows: 1

   * - cell
     - instances after routing, release 0.1
     - release 0.2
   * - eftrack_mux2_1
     - 18
     - 2 enable decoders
   * - eftrack_mux2i_1
     -
     - 8
   * - eftrack_mux2_2
     -
     - 8
   * - eftrack_ebufn_2
     - 24
     - 8
   * - eftrack_einvn_1
     -
     - 8
   * - eftrack_einvn_2
     -
     - 8
   * - eftrack_buf_2
     - 8 output buffers
     - 2 select buffers
   * - eftrack_buf_1
     - 37 (35 input buffers, 2 from ``repair_design``)
     - 35 input buffers
   * - eftrack_inv_1
     - 1
     - 9
   * - eftrack_tiehi
     - 2
     - 2
   * - eftrack_tielo
     - 8
     - 8
   * - eftrack_tap_1
     - 6
     - 5
   * - eftrack_fill_1
     - 20 at the row ends, and the filler
     - 18 at the row ends, and the filler

The worst path runs from ``sel[1]`` through its input buffer (``input13``, an eftrack_buf_1 with seven
loads), ``src2_enable_mux`` and a ``src2`` driver to ``clear_mux_1`` and ``out_buffer_1``. It arrives at
2.19 ns, 1.39 ns after the 0.8 ns input delay, against 3.2 ns required.

Sign-off does not time the block, so ``tests/test_block_path.py`` simulates the release 0.1 path again. It reads the
path from ``6_finish.rpt``, chains the extracted netlists of its five cells in ngspice at the slow corner,
loads each net with the capacitance that OpenSTA printed (less the next cell's pin), and holds the side
inputs at the levels that let the edges through. The bus node starts at the other rail, as an enable arc
does in the tables. ngspice gave 1.334 ns against OpenSTA's 1.39 ns, and the test allows 10%. The test
fails if the worst path is no longer this chain of cells and edges, so a new path needs a new bench.

The release 0.2 block has 63 cells in its netlist against 61, but they take 100.0 um2 less than release
0.1's (617.7 against 717.7 um2). Per bit, the mux2i_1 of the tree (8 sites) and the mux2_2 that clears and
drives ``out`` (10 sites) replace two mux2_1 and a buf_2 (25 sites), and einvn_2 (6 sites) and einvn_1 with
its inv_1 (8 sites) replace two ebufn_2 (16 sites). Its densest core is 9 rows of 65 sites, 943.5 um2, which
is 0.84 of release 0.1's and 0.74 of the kit's release 0.1 block, though the two netlists differ. The flow
added its 35 input buffers and, unlike in release 0.1, none in ``repair_design``. The power at typ is 15% lower
(40.83 against 47.75 uW), mostly in internal power (18.90 against 25.98 uW).

Its worst path runs from ``sel[1]`` through ``input12`` (an eftrack_buf_1 with six loads),
``src3_enable_mux``, an ebufn_2 (``src3_driver_3``) and ``clear_mux_3``, the mux2_2 that drives
``out[3]``. It arrives at 2.04 ns, 1.24 ns after the input delay, one cell shorter than the release 0.1 path
because the mux2_2 drives the output itself. The path has no ngspice bench of its own yet.

Power and IR drop
-----------------

The flow's own ``finish__power__total`` reads 0 on both platforms, because OpenROAD reports zero power for
every corner after the first one in a process. ``6_finish.rpt`` of our run shows 38.4 uW at the slow corner
and 0 at typ. We therefore run OpenSTA ourselves, one corner per process.

``block/power.tcl`` reads the final database with the typ Liberty alone (ours from the ``build/lib`` beside
the run, the kit's from its ORFS platform), the run's ``6_final.sdc`` and the ``6_final.spef`` that the flow
extracted. Every input toggles in 10% of the 4.0 ns cycles of the virtual clock with a duty of 0.5
(``set_power_activity -input -activity 0.1 -duty 0.5``), which is also OpenSTA's default, and the internal
nets get their activity through the cell functions. The same process then runs ``analyze_power_grid`` on VDD
at 1.2 V and on VSS at that power. ``block/slack.tcl`` reads the run in the same way with the slow Liberty
alone and reports the worst setup slack. A run without a SPEF is estimated from placement with the
platform's ``setRC.tcl``, and the figures then say so. Both scripts stop if an instance other than a tap,
end cap or fill has no cell in the Liberty, since it would count as no power and no delay.

Run with the slow Liberty instead, ``power.tcl`` gives 38.37 uW and worst drops of 0.246 mV on VDD and
0.134 mV on VSS, which are the flow's own figures for its first corner, and ``slack.tcl`` gives the flow's
slow path. ``tests/test_blockfigures.py`` checks both against the flow's reports.

The switching power is checked by hand at one net. The input buffer on ``sel[1]`` (``input13``) drives seven
loads, and OpenSTA gives its net 47.6 fF, the larger of its rise and fall capacitance, which is the one
OpenSTA uses for power. 1/2 x 47.6 fF x (1.2 V)² x 0.1 x 250 MHz is 0.857 uW, which is OpenSTA's
switching power of the buffer to four digits. The test allows 2%.

The ring feeds every rail from both ends. A current I spread evenly along a rail of resistance R then drops
I R / 8 at its middle, against I R / 2 at the far end of a rail fed from one end, and a rail inside the
block serves the two rows that share it. The flow writes the resistances of the platform's ``setRC.tcl``
into the database, and ``analyze_power_grid`` uses these: Metal1 at 1.367 ohm/sq (8.55e-3 kohm/um at the
0.16 um Metal1 width) and 2 ohm per via cut. The kit's technology LEF gives 0.135 ohm/sq for Metal1 and 20
ohm per Via1 cut instead.

The IR figure is checked against a model of each rail by itself. ``tests/cases/block_figures/rail_loads.tcl``
takes every instance's power at typ from OpenSTA, the rail of each net that the instance stands on and its
centre along the rail, and the two Metal2 sides of each net's ring. ``eftrack.block.figures.rail_worst_drop``
then solves each rail as a chain of Metal1 pieces between its loads, fed at both ends through one Via1. For
our block the model gives a worst drop of 0.281 mV on VDD and 0.290 mV on VSS, and ``analyze_power_grid``
gives 0.308 mV, on the same VDD rail (y = 20.16 um). The test allows 25% between the two worst figures,
which still catches a factor of 2, a rail fed from one end (4) or the LEF's Metal1 (10). Rail by rail the two
do not agree so well. ``analyze_power_grid`` gives the VSS rails a third to a half of the model's drop (0.086
against 0.290 mV on the rail at y = 16.8 um), and its VDD profile has steps that the rail alone cannot give,
such as 0.093 mV across the first 0.48 um of that VDD rail, where the model has 0.02 mV. The per-net
comparison is a listed miss in ``tests/test_blockfigures.py``. We take the model as the better guide to the
rails and ``analyze_power_grid``'s worst figure as no more than indicative.

Rows fed only from their ends are the limit for larger blocks. Straps across the core need cells whose
Metal2 stays at least 0.36 um from a rail centre, which mux2_1 and ebufn_2 do not. With
``eftrack.block.figures.width_for_drop`` at our block's power density (42.3 nW/um2 at the activity above),
rails fed from both ends reach 1% of VDD (12 mV) at a block width of 277 um with the ``setRC.tcl`` values,
and 810 um with the LEF's. Fed from one end, as the first grid fed each net, they would reach it at 138 um.
Our blocks must therefore stay under about 270 um wide at this activity, or get straps across the core once
the cells leave room for them.
