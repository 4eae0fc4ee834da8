Channel router
==============

``eftrack.layout.router`` wires the nets of a logic cell that its placement lists under ``route``. Each
cell has an N row and a P row of devices. Trunks run horizontally on Metal1 on the tracks between the rails
(tracks 2 to 6), branches run vertically at the columns, and a Via1 joins the two wherever a branch changes
layer. A column is a source, drain or gate-contact position. Terminals sit on track 1 (N contacts), track 7
(P contacts) and tracks 3 or 4 (gate contacts), and every Metal1 shape that the cell already holds (pads,
rail straps, pins) is passed in as an obstacle.

Algorithm
---------

Each net is split into subnets between its terminal columns, which gives a dogleg at every terminal. The
vertical constraint graph has an edge wherever two nets share a column with one net's terminals wholly above
the other's. A cycle in it is broken with one more dogleg, placed inside the longest subnet of the cycle at
the column or half column with the fewest other terminals near it. Before any track is chosen, every column
is checked for density. When more nets cross a column than there are tracks that no other net's Metal1
takes, the router raises ``Unroutable`` with the column, its x, the density and the free track count.

Subnets are then assigned in left-edge order (left end first). Each takes the first track that keeps the
drawing clean and connected, trying the tracks nearest its own terminals first. When a subnet finds no track,
the search backs up to the subnet before it. One assignment is bounded by a count of tries (400 by default).

When an assignment finds no track for some subnet, the router tries again with one more dogleg, which splits
a subnet at a column or a half column inside it. The sites it offers are inside the subnet that found no
track, or inside any other subnet, and a site where more than two groups of other nets lie within reach of
its branch (0.41 um, a Metal2 branch and its spacing) is not offered. The rest go in this order: fewest
such groups, columns before half columns, the subnet that found no track and the subnets of other nets that
share its stretch before the rest, sites inside that stretch first, then nearest its ends. The new
assignments run breadth first, so every choice of one dogleg comes before any of two. They are bounded by
a count (16 by default), and a channel holds at most 8 doglegs in all. A cell's placement can raise that
count with ``dogleg_tries``, though no drawn cell needs it.

The site order was chosen with ``tests/dogleg_study.py``, which tries every single-dogleg site (every subnet,
crowded or not) on each channel whose first assignment finds no track. On 044da64,
``tests/dogleg_study.py 0 40 20261000 100`` (seeds 0 to 39, the tests' channels, and 20261000 to 20261099,
open and blocked) found 102 such channels, 26 of which route with one dogleg somewhere. The router's order
reaches 10 of them with its first site, 16 within 4, 18 within 8 and 24 within 16; one routes only through a
site the router does not offer. On seeds that bore on no choice of the order,
``tests/dogleg_study.py 20262000 200`` on 044da64 found 115 such channels, 28 of which route with one
dogleg; the order reaches 9 with its first site, 17 within 4, 23 within 8, 25 within 16 and all 28 within 32.

When every choice has been tried or a count is spent, the router raises ``Unroutable`` and returns no
wiring. The error says why in ``why`` and in its text: ``density`` (more nets cross a column than it has
free tracks), ``cycle`` (a constraint cycle that the doglegs did not break) or ``search`` (every track and
dogleg choice tried, or their counts spent, naming the net that found no track first).

Final check
-----------

A drawing is accepted only when it is connected as well as clean. Connectivity is found from the geometry
alone with ``eftrack.layout.connectivity`` (Metal1 and Metal2 join where they touch, Via1 joins the two),
over the obstacles and the new shapes together. While the search runs, each group's terminals and the ends
of its placed trunks must lie in one piece of its own net. A complete assignment goes through the same
check as ``router.check(channel, rules, shapes)``: every terminal of a net in one piece, no piece holding two
nets (or a net and an obstacle without one) that the obstacles alone did not, the spacing, width and area
rules, and the channel's sides. A choice that fails is refused and the search goes on, so ``route()`` never
returns an open or shorted net.

Branches
--------

A branch is drawn in Metal1 wherever the column is free. Where another net's Metal1 lies within M1.b of the
branch, the branch hops over it in Metal2 with a Via1 at each end, so Metal2 is used only where Metal1
cannot pass. A hop that passes one of its own net's trunks or terminals on the way gets a Via1 there as well,
so the trunk joins it. A hop that starts on a contact pad with no Metal1 step beside it gets a pad of M1.d area
(0.43 x 0.21 um). That pad does not fit between two contact pads 0.51 um apart, so a contact that must hop
at once needs wider neighbours, as the P contact of ``xb`` in eftrack_mux2_1 has. Short hops are lengthened
to M2.d. Notches between shapes of one net are filled.

Spacing between columns
-----------------------

Columns are closer together than the Metal2 pitch. A gate column is 0.255 um from the next source or drain
column, while two Metal2 branches need 0.41 um from centre to centre (M2.a and M2.b). The router works on
real x positions and judges every partial drawing by geometry. The drawing is merged per net with KLayout,
and a choice is refused when it brings two nets within M1.b, M2.b or V1.b (Euclidean), shorts them, leaves
a net's Metal1 or Metal2 narrower than M1.a or M2.a (Euclidean, so two hops of one net that meet at a corner
through notch fills are caught), leaves a polygon under M1.d or M2.d, or comes within half a spacing of the
cell's side. Conflicts between
neighbouring columns are left to this check rather than to the constraint graph, because there one branch
can hop in Metal2 past the other's Metal1.

Tests
-----

``tests/test_router.py`` routes 40 generated channels of 13 columns, each with four nets of two or three
terminals, once open and once with a blocked stretch of one track (``tests/channels.py``, seeds 0 to 39).
Every channel that routes is checked apart from the router by ``channels.problems()``:
``eftrack.layout.connectivity`` joins the shapes by geometry alone (networkx) and its connected pieces must
equal the nets given, and KLayout's space and width checks and an area check must find nothing. The
channels that do not route are listed misses in the test (``UNROUTED``, with the reason the router gives);
they show as xfailed, and one that starts to route fails the test until it leaves the list. A ``density``
miss is certain for this router, whose trunks are all Metal1. A ``search`` miss has no known wiring, and
whether one exists is not decided here: a model that admits every routing this router can draw could show
some of them impossible under any number of doglegs, but no such model is built in the project.

Counts
~~~~~~

``tests/router_bench.py FIRST COUNT`` routes seeds FIRST to FIRST + COUNT - 1, open and blocked, and counts
what comes back: routed clean, wrong (a routing that ``channels.problems()`` faults), or unroutable with its
reason. It is a benchmark, not a timed test. "Before" is the router of e7437a1 run by the same script from
4c6274c, where it reports unroutable without a reason; "after" is the router of 4c6274c.

.. list-table:: Generated channels before and after (``tests/router_bench.py``)
   :header-rows: 1

   * - seeds
     - channels
     - before: routed / wrong / unroutable
     - after: routed / wrong / unroutable (density, search)
   * - 0 to 39, the tests' channels
     - open
     - 30 / 0 / 10
     - 34 / 0 / 6 (0, 6)
   * - 0 to 39, the tests' channels
     - blocked
     - 19 / 0 / 21
     - 21 / 0 / 19 (3, 16)
   * - 20261000 to 20261399
     - open
     - 311 / 11 / 78
     - 350 / 0 / 50 (0, 50)
   * - 20261000 to 20261399
     - blocked
     - 188 / 3 / 209
     - 230 / 0 / 170 (19, 151)
   * - 20262000 to 20262199
     - open
     - 161 / 6 / 33
     - 178 / 0 / 22 (0, 22)
   * - 20262000 to 20262199
     - blocked
     - 105 / 2 / 93
     - 120 / 0 / 80 (12, 68)

No channel came back with a constraint cycle left. Every "wrong" routing before was an open net except one,
20262126 open, whose Metal2 hops of one net in neighbouring columns met through notch fills 0.13 um wide; the
width rule in the drawing check came from that channel. Seeds 0 to 39 and 20261000 to 20261099 were used to
choose the dogleg site order above, 20261257 and 20261318 are test cases that shaped the dogleg search and
the landing on a passed trunk, and 20262126 found the width fault; the rest of the last two draws bore on no
choice. After, 107 routings on the three draws used doglegs (to break a cycle or after a
failed assignment): 106 used one and one used two.

The cells' routed nets (mux2_1, ebufn_2, buf_2, tiehi and tielo) come out of the router of 4c6274c with the
same shapes as from the router of e7437a1: each drawn cell's sorted shape list, built by
``eftrack.layout.cell.build``, was compared whole between the two in a one-off run that the project does
not keep. ``signoff run signoff/central.toml`` signs the cells off as before.

The same file holds the cases on each side of the limits. Five crossing nets on five tracks route, and six
raise ``Unroutable`` (``density``) with density 6 and 5 free tracks. A constraint cycle routes with a dogleg,
a stack of constraints deeper than the tracks is refused (``cycle``), and one try is not enough (``search``).
``generated(20261318)``, whose net n3 hops in Metal2 past its own trunk, comes back clean with a Via1 on that
trunk; with that Via1 removed, the final check reports n3 open, and a bridge between two nets is reported
as a short. A Metal2 hop one grid step under M2.a is refused. ``generated(20261257)`` routes with one
dogleg, and with one assignment fewer than it took, it is unroutable with its count spent. The dogleg sites
go least crowded first, with the crowded end of the channel on the left and, mirrored, on the right; a site
with three other groups within reach is not offered and one with two is. Nets that each lie in one column
route with branches alone, and a count below zero is refused.

One case comes from a cell. The channel of a clocked-inverter eftrack_mux2_1 in eight sites
(``tests/cases/router_mux2_1_clocked/``), a select form tried for the release 0.2 multiplexers, needs its
select nets S and sb to cross each other and the xb column. With 64 dogleg choices it routes after 51
assignments, and the routing adds no problem to those of the placement's own Metal1. Within the default 16 it
is a listed miss (``search``). Garbled channels fail with a clear
error: a terminal on a column that does not exist, a net with one terminal, two nets on one terminal, no
tracks, and columns out of order.
