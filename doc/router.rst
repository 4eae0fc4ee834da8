Channel router
==============

The router is not built yet. This is the description it will be built to.

Each logic cell has an N row and a P row of devices. The router wires them with Metal1 trunks on the
horizontal tracks between the rails and Metal2 branches at the columns, with Via1 at every junction. A column
is a source, drain or gate position of either row. Every column states which tracks its own contacts occupy,
and a trunk passes a column only on a track that the column leaves free. Gate contacts on track 3 are fixed
terminals.

Spacing between columns
-----------------------

Columns are closer together than the Metal2 pitch. A gate column is 0.255 um from the next source or drain
column (half the gate, Cnt.f and half a contact), while two Metal2 branches need 0.41 um from centre to centre
(M2.a and M2.b), and two Via1 landings on one track need their own length plus M1.b. So the router works on
real x positions, never on column indices:

* a branch occupies the x interval of its Metal2 plus M2.b on each side, and two branches whose intervals
  overlap conflict even when they belong to different columns;
* a trunk occupies the x interval from its first to its last landing, each landing with its end caps and
  M1.b beyond, so two trunks on one track that end and start in neighbouring columns conflict;
* the vertical constraint graph and the density count are built from these intervals.

The router tests check the drawn shapes for these spacings as well as for connectivity.

Failure
-------

When the density at any x exceeds the free tracks there, the router raises ``Unroutable`` with the column
and the density, and returns no partial wiring.
