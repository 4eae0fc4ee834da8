Bus-multiplexer block
=====================

The bus-multiplexer (``busmux``) is the first block built from our cells. It selects one of four 8-bit
sources onto an internal tri-state bus and drives that bus to its outputs. Two sources reach the bus through
a multiplexer tree and two through tri-state drivers of their own, so the block uses every row cell of the
release and shows them placed, routed and checked together. Its netlist is written by ``eftrack.block`` from
``cells/library.yaml`` and is placed and routed by OpenROAD-flow-scripts on our own platform.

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
     - one TopMetal1 strap each

The block is combinational. ``out`` follows ``src[sel]`` and is 0 while ``clear`` is high, whatever ``sel``
is.

Structure
---------

Each bit has a slice of seven cells, and five cells are shared by all bits:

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

The netlist is generated with ``python -m eftrack.block --release 0.1 -o FILE``. The generator takes the
cells of the given release and of those before it, and fails if a row cell (kind logic, tiehi or tielo) is
left unused, if it instantiates a cell that ``cells/library.yaml`` does not list or that belongs to a later
release, if an instance's pins differ from the cell's function in the list, or if the list cannot be read.
Release 0.2 therefore fails until the block uses its cells. The committed ``block/busmux/busmux.v`` must
equal what ``make block`` writes to ``build/block/busmux/busmux.v``. ``tests/test_block.py`` checks this,
reads the netlist with Yosys, and simulates it in Icarus Verilog with models written from the functions in
``cells/library.yaml``. The testbench runs 40 random sets of sources through all eight values of ``sel`` and
``clear``, and fails on a wrong output or an ``x`` or ``z`` on ``bus``. A netlist with one ``src3`` driver
on the wrong enable must fail it.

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
it, under M2.b (0.21 um). The first grid with straps across the core failed the kit's DRC exactly there. The
rails are therefore joined only over the two columns of end caps, which hold no Metal2. A TopMetal1 strap of
the layer's least width (1.64 um) runs over each column, VDD on the left and VSS on the right, and reaches
past the core by the 0.2 um it is wider than the tap cell. The straps are the block's supply pins.

Taps are placed by ``tapcell`` with ``eftrack_tap_1`` as both tap and end cap, at half the template's
spacing (19.28 um). tapcell puts its first tap one distance into the row and alternates rows, so a row gets
a tap every 38.56 um, and the end caps put a tie at both ends of every row (design review R5).

.. list-table::
   :header-rows: 1

   * - setting
     - cells
   * - tie cells for repair
     - ``eftrack_tiehi L_HI``, ``eftrack_tielo L_LO``
   * - buffer for repair and port buffers
     - ``eftrack_buf_2 A X``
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

``make block`` builds the cells, writes the netlist into ``build/block/busmux/`` and runs the whole flow in
that one folder, with ``NUM_CORES`` set to what ``nproc`` gives unless it is given on the command line. The
flow's own results go to ``build/block/busmux/results/eftrack/busmux/base/``, and ``6_final.odb`` and
``6_final.gds`` are copied to ``build/block/busmux/``. It runs ``make char`` and ``make platform``
first, so the flow reads the Liberty of the cells as they were just built. ``make test`` runs it before
pytest and sign-off. Synthesis is skipped (``SYNTH_NETLIST_FILES``),
because the netlist is already mapped. The detailed router's seed is fixed (``OR_SEED = 1``), and two runs
gave the same database at every step.

Two steps of the flow would change the netlist, so the block's own hook (``block/busmux/keep.tcl``, run after
the netlist is read) prevents them:

* ``eliminate_dead_logic`` follows one driver of each net back from the outputs. In the first kit run it
  deleted the ``src2`` and ``src3`` drivers of every bit with their enables (21 instances), and the cell
  area that sizes the core fell from 912.6 to 566.1 um2. Every net with several drivers is marked
  ``dont_touch``, which keeps all its drivers (``block/platform/tristate.tcl``).
* Global placement removes every buffer and then buffers the ports again. The nets from ``out_buffer_N`` to
  ``out`` are marked ``dont_touch`` and ``BUFFER_PORTS_ARGS = -inputs``, so our buf_2 keep driving the
  outputs and the flow buffers only the inputs. Marking the buffers themselves does not work, because
  ``global_connect`` then skips them and their supply pins stay off VDD and VSS.

The flow's repair steps put cells into the netlist as well:

.. list-table::
   :header-rows: 1

   * - cell
     - from the netlist
     - from the flow
   * - eftrack_inv_1, eftrack_mux2_1, eftrack_ebufn_2
     - every instance
     -
   * - eftrack_buf_2
     - the 8 output buffers
     - one buffer on each of the 35 inputs (``buffer_ports``)
   * - eftrack_tiehi, eftrack_tielo
     - one per constant input
     - ``repair_tie_fanout`` replaces each with a new one beside its load
   * - eftrack_tap_1
     -
     - ``tapcell``, as tap and end cap
   * - eftrack_fill_1
     -
     - filler placement after routing

The layout is signed off by ``signoff run signoff/central.toml --only routed`` with

.. code-block:: toml

   [routed]
   odb = "build/block/busmux/6_final.odb"
   gds = "build/block/busmux/6_final.gds"

which checks that every row cell is in the block as now drawn, and runs the kit's DRC deck and LVS on the
final GDS. The flow writes the block's pins as pin shapes only, and signoff adds them as drawn metal and
labels from the database, so the GDS needs no change.

The kit comparison
------------------

``make block-kit`` writes the same netlist with each cell replaced by the nearest kit cell that
``cells/library.yaml`` names (``python -m eftrack.block --release 0.1 --kit``), and runs the kit's own
ORFS platform up to the floorplan in ``build/block/busmux_kit/``, at the same utilisation and aspect ratio.
The generator checks that each kit cell has the same pins, from the kit's Liberty. The kit run gets the same
``dont_touch`` on the bus nets, and core margins on the kit's grid (3.78 um rows, 0.48 um sites) so that the
core is not snapped smaller. It is not part of CI.

The densest setting
-------------------

The two platforms are compared at the densest core utilisation (``CORE_UTILIZATION``) that each places and
routes clean, rather than at one shared setting. ``make density-sweep`` finds it. It builds the cells and both
netlists, and then runs ``python -m eftrack.sweep`` once per side:

.. code-block:: sh

   python -m eftrack.sweep --side ours --start 40 --stop 80 --step 2 --workers 4 --cores 2
   python -m eftrack.sweep --side kit --start 40 --stop 80 --step 2 --workers 4 --cores 2
   python -m eftrack.sweep --write

Each setting gets a whole flow run of its own in ``build/sweep/<side>/<utilisation>/``, with the setting
given on the flow's command line (``CORE_UTILIZATION=54``), where it overrides the value in ``config.mk`` and
``kit.mk``. The sweep checks this in every run from the utilisation that the floorplan prints. The router's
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
``finish__design__instance__area`` less ``finish__design__instance__area__class:fill_cell``. Note that the
report gives ``finish__design__instance__area`` twice, first from the cell usage with the fill and then from
the design area without it. The sweep takes the value that equals the sum of the cell classes, and checks the
difference against ``finish__design__instance__area__stdcell``, so a change in either figure stops the sweep
instead of skewing the comparison. ``--write`` puts both tables in ``doc/reports/density_sweep.md`` with the
commit each side ran on, and writes the chosen settings as ``export CORE_UTILIZATION = N`` in
``block/busmux/density.mk`` and ``block/busmux/kit_density.mk``. The sweep is not part of ``make test``.

Results
-------

The figures of our platform come from the CI run on a clean clone of commit 0a9a095 (``make block`` with
8 cores, within ``make test``), read from the flow's ``6_report.json`` and ``6_finish.rpt`` and from the
final database. Those of the kit platform come from ``make block-kit NUM_CORES=2`` on the same commit.
The routed check is that CI run's ``signoff run signoff/central.toml``.

.. list-table::
   :header-rows: 1

   * - figure
     - eftrack platform
     - kit platform
   * - core (um)
     - 37.44 x 36.96 (11 rows of 78 sites)
     - 42.72 x 41.58 (11 rows of 89 sites)
   * - core area (um2)
     - 1383.8
     - 1776.3
   * - utilisation at floorplan (asked 50%)
     - 51.9%
     - 51.4%
   * - die (um)
     - 44.61 x 44.61
     -
   * - utilisation after routing, with taps and port buffers
     - 82.1% (1135.4 um2)
     -
   * - worst setup slack, slow corner, 4.0 ns period
     - 1.06 ns
     -
   * - routed check
     - 784 devices match, no DRC violation
     -
   * - time in the flow's steps (``make block``)
     - 11 s
     - under 1 s

``make block`` records the flow's whole wall time in ``build/block/busmux/flow_seconds``, which CI prints.
It was 56 s in the CI run on a clean clone of commit 54478a7, 13 s of them in the flow's steps and the
rest in starting its tools, and the whole CI run took 272 s.

Our core is 0.78 of the kit's at the same utilisation, the same ratio as the cell areas of the two
netlists (717.7 against 912.6 um2), since both cores are sized from the netlist's cell area.

.. list-table::
   :header-rows: 1

   * - cell
     - instances after routing
   * - eftrack_mux2_1
     - 18
   * - eftrack_ebufn_2
     - 24
   * - eftrack_buf_2
     - 43 (8 output buffers, 35 input buffers)
   * - eftrack_inv_1
     - 1
   * - eftrack_tiehi
     - 2
   * - eftrack_tielo
     - 8
   * - eftrack_tap_1
     - 28 (22 end caps, 6 row taps)
   * - eftrack_fill_1
     - 154

The worst path runs from ``sel[1]`` through its input buffer, ``src2_enable_mux`` and a ``src2`` driver to
``clear_mux_6`` and ``out_buffer_6``. It arrives at 2.14 ns, 1.34 ns after the 0.8 ns input delay, against
3.2 ns required. The detailed router ended with no violation.

Sign-off does not time the block, so ``tests/test_block_path.py`` simulates this path again. It reads the
path from ``6_finish.rpt``, chains the extracted netlists of its five cells in ngspice at the slow corner,
loads each net with the capacitance that OpenSTA printed (less the next cell's pin), and holds the side
inputs at the levels that let the edges through. The bus node starts at the other rail, as an enable arc
does in the tables. ngspice gave 1.283 ns against OpenSTA's 1.34 ns, and the test allows 10%. The test
fails if the worst path is no longer this chain of cells and edges, so a new path needs a new bench.

The power grid is the weak point for larger blocks. With straps only over the end caps, every row is fed
from its two ends along 0.26 um of Metal1, which is fine at 37 um but not across a wide core. Straps across
the core need cells whose Metal2 stays at least 0.36 um from a rail centre, which mux2_1 and ebufn_2 do not.
