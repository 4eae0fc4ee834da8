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
drawing clean, trying the tracks nearest its own terminals first. When a subnet finds no track, the search
backs up to the subnet before it. The search is bounded by a count of tries (400 by default). When the count
runs out, or when every choice has been tried, the router raises ``Unroutable`` and returns no wiring.

Branches
--------

A branch is drawn in Metal1 wherever the column is free. Where another net's Metal1 lies within M1.b of the
branch, the branch hops over it in Metal2 with a Via1 at each end, so Metal2 is used only where Metal1
cannot pass. A hop that starts on a contact pad with no Metal1 step beside it gets a pad of M1.d area
(0.43 x 0.21 um). That pad does not fit between two contact pads 0.51 um apart, so a contact that must hop
at once needs wider neighbours, as the P contact of ``xb`` in eftrack_mux2_1 has. Short hops are lengthened
to M2.d. Notches between shapes of one net are filled.

Spacing between columns
-----------------------

Columns are closer together than the Metal2 pitch. A gate column is 0.255 um from the next source or drain
column, while two Metal2 branches need 0.41 um from centre to centre (M2.a and M2.b). The router works on
real x positions and judges every partial drawing by geometry. The drawing is merged per net with KLayout,
and a choice is refused when it brings two nets within M1.b, M2.b or V1.b (Euclidean), shorts them, leaves
a polygon under M1.d or M2.d, or comes within half a spacing of the cell's side. Conflicts between
neighbouring columns are left to this check rather than to the constraint graph, because there one branch
can hop in Metal2 past the other's Metal1.

Tests
-----

``tests/test_router.py`` routes 40 generated channels of 13 columns, each with four nets of two or three
terminals, once open and once with a blocked stretch of one track. Every channel that routes is checked
independently of the router. ``eftrack.layout.connectivity`` joins the shapes by geometry alone (networkx),
and its connected pieces must equal the nets given. KLayout's space and width checks and an area check must
find nothing. On the last run, 30 of the 40 open channels and 19 of the 40 blocked ones routed
(``pytest tests/test_router.py``). The others are listed misses in the test. Each of them was reported
unroutable after every track choice had been tried, and with 20,000 tries allowed instead of 400 none of
them routed either. They mark the limit of this model, which splits trunks only at terminals and cycles. No
wiring is known for them, but none is proven impossible.

The same file holds the cases on each side of the limits. Five crossing nets on five tracks route, and six
raise ``Unroutable`` with density 6 and 5 free tracks. A constraint cycle routes with a dogleg, a stack of
constraints deeper than the tracks is refused, and one try is not enough. Garbled channels fail with a clear
error: a terminal on a column that does not exist, a net with one terminal, two nets on one terminal, no
tracks, and columns out of order.
