Characterisation
================

Every logic cell is characterised by ``python -m eftrack.characterize`` with ngspice 45 in batch, on the
netlist that ``signoff extract signoff/central.toml`` writes (``build/extracted/CELL.spice``). Sign-off
simulates that same netlist again, and other extractions differ from it by more than the 5% that its arcs
check allows, so we never characterise our own extraction. The kit's ``.spiceinit`` is copied beside every
deck to load the PSP models, with ``set num_threads=1`` added. Each run has its own folder under
``build/char/CORNER/CELL/`` and a process pool spreads the runs over a fixed number of workers (``--workers``,
the core count by default). ``make char`` runs the extraction, the characteriser and both view writers.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
     - Liberty
   * - tt
     - ``cornerMOSlv.lib mos_tt``
     - 1.20 V
     - 25 C
     - ``lib/eftrack_typ_1p20V_25C.lib``
   * - ss
     - ``cornerMOSlv.lib mos_ss``
     - 1.08 V
     - 125 C
     - ``lib/eftrack_slow_1p08V_125C.lib``

The corners are read from the locked limits through ``signoff/eftrack.toml``, whose ``[vars]`` name each
corner's Liberty file, so the characteriser and sign-off cannot disagree on them.

Tables
------

Delay and slew tables use the kit's own 7 x 7 template, so our tables compare with the kit's point by point:

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input slew (ns, 20 to 80%)
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - load (pF)
     - 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3

Inputs are straight ramps whose 20 to 80% time is the table's slew. Delays are taken at 50% of the supply
and slews between 20 and 80%, as in the kit's Liberty. The top load is 0.3 pF for every cell, which is the
kit's top load for drive 1. The kit's ebufn_2 tables go to 0.6 pF; ours stop at 0.3 pF and say so with
``max_capacitance``.

Each arc has one run per grid point, in which the input rises and then falls, and both output edges are
measured. Every edge has a window of its full ramp plus 4 ns plus 60 ns per pF of load, and the output must
end within 2% of its rail or the run fails. The largest time step is 9 ps with ``trtol=1``. A 10 ps step
stalled ngspice at the very end of 19 runs with ``Timestep too small``.

Side states
-----------

The side inputs of an arc can be held in several states that all let the output move. For each arc and each
output edge, every such state is simulated at one grid point (0.0966 ns, 0.0234 pF). The slowest is then
swept over the whole grid (design review R10). A multiplexer's data arcs carry ``when`` (``!S`` for A0), and
its select arcs are split by the data inputs that make the output move (``!A0&A1`` rising, ``A0&!A1``
falling).

Three-state outputs
-------------------

``three_state`` comes from the cell's entry in ``cells/library.yaml``. The enable arc starts with the
driver off and the output held at the rail it is not driven to (``.ic``), and its tables are read like any
other arc. A slow enable edge into a light load gives negative delays, because the pull-up's gate is TE_B
itself and the output crosses 50% before TE_B does.

The disable arc is measured with the output held at half the supply by a source, which hides the load. Its
delay runs from the enable pin's 50% point until the driver's current has fallen to 10% of what it drove
before, and its transition is that current's fall from 80 to 20%. Following Liberty, the disable arc's
``cell_rise`` is the output leaving 0 and ``cell_fall`` leaving 1. In eftrack_ebufn_2 the pull-up is turned
off by TE_B directly (5.4 ps at tt, 0.0966 ns) and the pull-down through the TE_B inverter (55.6 ps).

The output's capacitance is measured with the driver off, as charge over swing from a ramp source on the
pin, in every input state that turns the driver off.

Capacitance, energy and leakage
-------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - pin capacitance
     - charge from the input source over each edge, divided by the supply. ``rise_capacitance`` and
       ``fall_capacitance`` are the means over every run at the side-state point and over the sweep, with
       their range.
   * - output ``internal_power``
     - energy from VDD over each edge window, less leakage (the end-of-window supply current times the
       window), less the load's C x VDD\ :sup:`2` on a rising output. Tables over the same 7 x 7 grid.
   * - input ``internal_power``
     - the same energy for an input that toggles while no output moves, with ``when`` naming those states.
       The costliest state at the side-state point is swept over the seven slews. One toggle goes before the
       measured one, because a node between two off devices keeps the charge of its first toggle.
   * - leakage
     - power from every source (supply and inputs) at an operating point, in every input state.
       ``cell_leakage_power`` is their mean.

Units are those of the kit's Liberty: ns, pF, pJ for energy and pW for leakage.

Verilog
-------

``python -m eftrack.views.verilog`` writes ``verilog/eftrack.v`` from the typical Liberty, one module per
cell with its function as ``assign``. Every ``specify`` delay is the table entry at index [1][1] (0.0966 ns,
0.0234 pF), which the file's first lines state. Conditional arcs become ``if`` paths, and a three-state
output gets the six-value path (t01, t10, t0z, tz1, t1z, tz0).

Checks
------

``signoff run signoff/central.toml`` simulates every table again at one grid point and at sharp bends, and
compares capacitance, three leakage states and each pin's rise plus fall energy. It does not simulate
three-state disable tables, and it does not compare an output's capacitance. Those two are ours:

.. list-table::
   :header-rows: 1

   * - figure
     - second method
     - test
   * - disable delay
     - the driver current of a separate ngspice run, written with ``wrdata`` and read with numpy, both edges
     - ``tests/test_char_crosscheck.py``
   * - three-state output capacitance
     - the imaginary part of the output's admittance at 100 MHz (ngspice ``ac``)
     - ``tests/test_char_crosscheck.py``
   * - specify delays
     - the table entry read with a regular expression
     - ``tests/test_verilog.py``
   * - worst delays below
     - the inverter's greatest [1][1] entry read with a regular expression
     - ``tests/test_summary.py``
   * - bus delay (stack study)
     - a bus of one driver against the characteriser's A to Z arc of eftrack_ebufn_2 at tt, within 2%
     - ``tests/test_tristate.py``
   * - bus energy per transition (stack study)
     - eight drivers less one against seven off capacitances x VDD\ :sup:`2` per cycle, within 15%
     - ``tests/test_tristate.py``
   * - handover charge
     - a rising less a falling handover with the drivers apart against the net's C x VDD, within 20%
     - ``tests/test_tristate.py``
   * - energy of each stage (stack study)
     - their sum on each edge against the characteriser's energy of that edge (with the load's C x
       VDD\ :sup:`2` on a rise), within 3%
     - ``tests/test_tristate.py``

Results
-------

The worst delay of any arc at 0.0966 ns and 23.4 fF, from ``python -m eftrack.views.summary`` on the
Liberty of commit b3ee4c3. The kit's figures are read by the same code from its own Liberty, by
interpolation where 23.4 fF is not one of its loads.

.. list-table::
   :header-rows: 1

   * - cell
     - worst arc
     - tt (ps)
     - ss (ps)
     - kit cell
     - kit tt (ps)
     - kit ss (ps)
   * - eftrack_inv_1
     - A to Y, rising
     - 115.4
     - 159.3
     - sg13g2_inv_1
     - 127.4
     - 172.2
   * - eftrack_mux2_1
     - S to X when A0&!A1, falling
     - 223.6
     - 340.8
     - sg13g2_mux2_1
     - 238.0
     - 361.3
   * - eftrack_ebufn_2
     - A to Z, rising
     - 174.7
     - 255.2
     - sg13g2_ebufn_2
     - 154.6
     - 230.0
   * - eftrack_buf_2
     - A to X, falling
     - 117.4
     - 166.0
     - sg13g2_buf_2
     - 128.3
     - 182.0
   * - eftrack_buf_1
     - A to X, rising
     - 141.7
     - 205.4
     - sg13g2_buf_1
     - 149.2
     - 217.9
   * - eftrack_einvn_1
     - A to Z, rising
     - 196.8
     - 294.8
     - sg13g2_einvn_2
     - 112.9
     - 166.3
   * - eftrack_einvn_2
     - TE_B to Z enable, falling
     - 132.0
     - 192.1
     - sg13g2_einvn_2
     - 112.9
     - 166.3
   * - eftrack_mux2i_1
     - S to Y when A0&!A1, rising
     - 252.4
     - 380.9
     - sg13g2_mux2_1
     - 238.0
     - 361.3
   * - eftrack_mux2_2
     - S to X when A0&!A1, falling
     - 217.6
     - 328.1
     - sg13g2_mux2_2
     - 231.9
     - 348.3

The buf_2 row comes from the Liberty of the commit that added the cell, and the buf_1 row from the Liberty
of commit 2578f47, the einvn rows from the Liberty built on commit 61ca1ac, and the mux2i_1 and mux2_2 rows
from that of commit 78ed1f7, all by the same command. The kit's einvn_2 has twice the drive of einvn_1, and
the kit has no einvn_1. Nor has it an inverting multiplexer, so mux2i_1 stands beside sg13g2_mux2_1, whose
output inverter it leaves out. Its worst arc drives the 23.4 fF load from the stacked AOI22 node, and is 14 ps
slower at tt than the kit's two stages. The kit's own
characterisation differs from ours: on the stack study's bench its einvn_2 takes 118.6 ps from A to Z rising at tt
(``doc/cells.rst``). The tie cells have no arcs. Their Liberty holds the function
and one leakage figure (30.1 and 30.9 pW at tt), and their power-up is described in ``doc/cells.rst``.

The kit's ebufn_2 tables have loads of their own (0.0055, 0.0513 pF and so on), so its figures above are
interpolated. Its entries at [1][1], 258.0 and 424.8 ps, are at 54.2 fF. The kit's figures come from its
own characterisation and extraction, so this is not yet a like-for-like comparison. That comes in release
0.2 (``spec:compare:kit``), when the kit's cells go through our characteriser on their own extracted
netlists.

Runs and time
-------------

The characteriser prints its run count and wall time at the end of ``make char``, and ``.ci/run`` prints its
share of the CI wall time. In the CI run on a clean clone of commit b3ee4c3 (8 workers on the machine's 8
cores) it made 938 ngspice runs in 90 s, 56% of the 159 s that the whole CI run took. With buf_2 and the
tie cells, ``make char`` makes 1046 runs (113 s in the run that added them, on the same machine). buf_1 adds
104, for 1150 runs, which took 540 s with ``--workers 3`` on the same machine in the run behind commit
2578f47, while other jobs shared it. einvn_1 and einvn_2 add 720, for 1870 runs, which took 263 s with
``--workers 5`` in the run behind commit 61ca1ac, again on a shared machine. mux2i_1 and mux2_2 add 1046, for
2916 runs, which took 393 s with ``--workers 8`` in the run behind commit 78ed1f7, while a placement search
shared the machine.

.. list-table::
   :header-rows: 1

   * - runs per corner
     - eftrack_inv_1
     - eftrack_mux2_1
     - eftrack_ebufn_2, and each einvn
     - eftrack_buf_2
     - eftrack_buf_1
     - each tie cell
   * - side states at one point
     - 1
     - 6
     - 5
     - 1
     - 1
     - 0
   * - sweeps of the slowest states
     - 49
     - 196
     - 161
     - 49
     - 49
     - 0
   * - leakage states
     - 2
     - 8
     - 4
     - 2
     - 2
     - 1
   * - input toggles with no output moving
     - 0
     - 6 + 21
     - 1 + 7
     - 0
     - 0
     - 0
   * - output capacitance with the driver off
     - 0
     - 0
     - 2
     - 0
     - 0
     - 0

Sweeping every side state instead would take 294 runs per corner for mux2_1 where we take 196. The saving
grows quickly with wider cells (design review R10), which is why the slowest state is chosen first.
