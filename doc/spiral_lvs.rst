Spiral layout and LVS
=====================

Each spiral of the chain is drawn by ``pember_peak.spirals.layout`` from a ``Spiral`` record (w, s,
d and nr_r in um) and recognised by the kit's KLayout LVS deck as one inductor2 device. The cell
``spiral`` holds stage 1's coil of the specification (w 2 um, s 2.1 um, d 149.5 um, four
turns) as the instance XL1 between the ports LA, LB and sub. ``pember-peak build`` writes its
schematic to ``cells/spiral.spice`` and its layout to ``build/gds/spiral.gds``.

Coil
----

The coil is centred on the origin. Its turns are octagons on TopMetal2 with flats along the axes.
Turn k (0 innermost) has its inner flats d + 2k(w + s) apart, so the outermost turn spans
d + 2 nr_r w + 2 (nr_r - 1) s across the flats. The 45-degree sides of each turn are placed on the
5 nm grid with their width and spacing rounded up, so that a diagonal is at most 3.5 nm wider than
w and no two diagonals are closer than s.

Each turn is split into a left and a right half. The ports leave the bottom flat of the outermost
turn, and the path crosses inwards to the next turn alternately on the top and the bottom flats,
turns round in the closed innermost turn and comes back out through the other halves. At a
crossing, a TopMetal2 band at 45 degrees joins the left half of the inner turn to the right half of
the outer one, and a TopMetal1 band under it joins the other two halves through one TopVia2 array
at each end. The array has one cut for w under 3.86 um and two by two from there to 5.82 um. Both
bands are at least w wide, and the cut ends of TopMetal2 lie at least s from the band.

The kit's deck reads the four parameters from the shapes inside the IND marker, and the generator
draws each to be read exactly.

.. list-table::
   :header-rows: 1

   * - Parameter
     - The deck reads
     - The generator draws
   * - nr_r
     - the number of separate TopMetal2 polygons
     - one polygon for each turn, the halves of a turn being joined by a band or by the closed
       innermost turn
   * - w
     - the narrowest TopMetal2, edge to facing edge
     - every track, band and lead at least w wide
   * - s
     - the closest two TopMetal2 edges
     - turns s apart on the flats, the port gap s wide, and nothing closer
   * - d
     - the extent of TopMetal1 and TopMetal2 across the side away from the ports, less
       2 nr_r w and 2 (nr_r - 1) s
     - both ports on the bottom edge of the marker, and no metal beyond the outer flats

The marker is an octagon 10 um outside the outer flats. The same octagon is drawn on PWell:block
and on the nofill layers of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2. The texts
inductor2 and the instance name (XL1) are placed on the TEXT layer at the centre. Both leads run
on TopMetal2 from the bottom flat of the outermost turn to 2 um past the marker's bottom edge.
Each carries an IND pin that straddles the marker's edge by 1 um with its IND text (LA on the left,
LB on the right), and a TopMetal2 pin and label outside the marker. A p+ substrate tap of 1 um
square in the lower left corner of the cell carries the Metal1 label sub.

Refused inputs
--------------

The build checks the coil before anything is written, and refuses it with an ``InputError`` that
names the field. The least d depends on w and s, and on whether the coil has more than one turn.
The innermost crossing of a multi-turn coil must fit on the innermost flat, and a single turn needs
room only for the port gap and its leads.

.. list-table::
   :header-rows: 1

   * - Field
     - Refused when
   * - spiral.w
     - under TM2.a (2.00 um), under TM1.a (1.64 um), or under the 1.9 um of a TopVia2 with its
       enclosures
   * - spiral.s
     - under TM2.b (2.00 um) or TM1.b (1.64 um)
   * - spiral.w, spiral.s
     - off the 5 nm grid
   * - spiral.d
     - off the 10 nm grid, or too small for the crossings (the message gives the least d)
   * - spiral.nr_r
     - not a whole number, or under one

.. list-table::
   :header-rows: 1

   * - w
     - s
     - Least d, one turn
     - Least d, two or more turns
   * - 2 um
     - 2 um
     - 10.46 um
     - 24.82 um
   * - 2 um
     - 2.1 um
     - 10.70 um
     - 25.26 um
   * - 4 um
     - 2 um
     - 16.11 um
     - 41.12 um

Geometry check
--------------

``make spiral-check`` runs ``python -m pember_peak.spirals.check build/gds/spiral.gds
specs/cml_la.toml``, which holds every spiral in the GDS to the model (stage 1's coil as XL1).
A spiral is found as an IND marker that holds a TEXT label matching inductor2, and is named by
the other TEXT label inside the marker. Each is measured from the TopMetal2 inside its marker.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured as
     - Tolerance
   * - turns
     - the number of separate TopMetal2 polygons, which must also equal the tracks that the
       horizontal centre line crosses on each side
     - exact
   * - w
     - each track width on the centre line, and the narrowest TopMetal2 as the deck reads it
     - one grid step, 0.005 um
   * - s
     - each gap between tracks on the centre line, and the closest two TopMetal2 edges
     - one grid step, 0.005 um
   * - d
     - the gap across the centre between the innermost tracks
     - 0.05 um

Where a parameter has several measured values, the one furthest from the model is compared. Each
difference is printed as one line that names the spiral and the parameter, for example "spiral
XL1: 3 turns measured, the model has 4", and the command exits with 1. A spiral that the model
expects and the GDS lacks, a spiral in the GDS that the model does not hold, and a spiral drawn
twice fail in the same way. A missing or unreadable GDS, or one with more than one top cell, exits
with 2. A clean GDS prints the spiral's parameters and exits with 0.

``tests/test_spiral_check.py`` draws coils with the generator and holds the check to these rules:
w and s one grid step off and d 0.04 um off pass, w and s two grid steps off, d 0.06 um off, one
turn more or less and a nick that leaves 1.99 um of one track fail, and so do a missing GDS, a
garbled GDS, a GDS whose spiral is named XL2 and an empty GDS.

LVS sweep
---------

Fourteen coils were drawn into a scratch project outside the repository and passed through
``signoff`` 1.6c. The coils are listed in ``tests/cases/spirals/sweep.toml`` and cover the
corners of one to six turns, w of 2 to 4 um and d of 20 to 150 um, two coils between the corners
(one of them at w 3.335 um, s 2.005 um and d 47.32 um, off the round numbers), and the
specification's coil. A coil of two or more turns at d 20 um is refused by the generator
(it needs 24.82 um at w 2 um and 41.12 um at w 4 um), so those corners were drawn at the least
round d that fits.

.. code-block:: sh

   python tests/cases/spirals/make_sweep.py /tmp/spiral_sweep
   cd /tmp/spiral_sweep && signoff run signoff/spiral_sweep.toml --only lvs,drc -j 3 -v

The run was made at commit efe053f. Every coil passed both checks. For each, drc printed "no
violation", and lvs printed "1 devices and 3 ports match", with the note that the cell was
extracted by the kit's KLayout deck for its inductor2, and passed the port order "as the
configuration's ports". The two checks took 18 s and 41 s for all fourteen cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - nr_r
     - w (um)
     - s (um)
     - d (um)
     - drc
     - lvs
   * - spiral_n1_w2_s2_d20
     - 1
     - 2
     - 2
     - 20
     - pass
     - pass
   * - spiral_n1_w4_s2_d20
     - 1
     - 4
     - 2
     - 20
     - pass
     - pass
   * - spiral_n1_w2_s2_d150
     - 1
     - 2
     - 2
     - 150
     - pass
     - pass
   * - spiral_n1_w4_s4_d150
     - 1
     - 4
     - 4
     - 150
     - pass
     - pass
   * - spiral_n2_w2_s2_d25
     - 2
     - 2
     - 2
     - 25
     - pass
     - pass
   * - spiral_n2_w4_s2_d42
     - 2
     - 4
     - 2
     - 42
     - pass
     - pass
   * - spiral_n6_w2_s2_d25
     - 6
     - 2
     - 2
     - 25
     - pass
     - pass
   * - spiral_n6_w4_s2_d42
     - 6
     - 4
     - 2
     - 42
     - pass
     - pass
   * - spiral_n6_w2_s2_d150
     - 6
     - 2
     - 2
     - 150
     - pass
     - pass
   * - spiral_n6_w4_s4_d150
     - 6
     - 4
     - 4
     - 150
     - pass
     - pass
   * - spiral_n3_w3_s3_d80
     - 3
     - 3
     - 3
     - 80
     - pass
     - pass
   * - spiral_n5_w2p5_s3_d100
     - 5
     - 2.5
     - 3
     - 100
     - pass
     - pass
   * - spiral_n3_w3p335_s2p005_d47p32
     - 3
     - 3.335
     - 2.005
     - 47.32
     - pass
     - pass
   * - spiral_n4_w2_s2p1_d56
     - 4
     - 2
     - 2.1
     - 56
     - pass
     - pass

No coil of the sweep failed, so no sweep miss stands in the pending list.

``signoff`` compares the extracted w, s, d and nr_r with the schematic's within 1 %, where the
deck's own device class allows 5 % on w, s and d and leaves nr_r out. To confirm that the comparison
catches each parameter, the specification's coil was run against four wrong schematics with
``signoff run signoff/neg.toml --only lvs`` in a second scratch project. Each failed with "only in
the layout" naming the drawn device and "only in the schematic" naming the wrong one.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Off by
     - lvs
   * - d=57u
     - 1.8 %
     - fail
   * - nr_r=3
     - one turn
     - fail
   * - w=2.03u
     - 1.5 %
     - fail
   * - s=2.13u
     - 1.4 %
     - fail

The kit's own inductor2 PCell is no reference for coils of more than one turn. Drawn with three
turns at w 2 um, s 2.1 um and d 30 um and read by the same deck (``klayout -b -r sg13g2.lvs`` in
flat mode), it comes back as d 45.582 um and s 2.097 um. At one turn it is read as drawn.

The spiral cell under signoff
-----------------------------

In ``signoff run signoff/cml_la.toml``, the cell ``spiral`` passes drc ("no violation") and lvs ("1
devices and 3 ports match", port order as configured). ``signoff`` extracts with Magic, which has no
inductor2, so the configuration names the project's own netlist ``build/own/spiral.spice`` as the
cell's ``extracted``, and pex passes on it with "140.2 fF and 2 resistors of wiring". The committed
``cells/spiral.spice`` equals the rebuilt one, and the area figure is 39,650 um2. These results are
from ``bash .ci/run`` on a clean clone of commit afe51d1, whose run ends SIGNOFF OPEN on the six
spec items that ``signoff/pending`` lists.

Nearly all of the 140.2 fF is the coil's own network at typical, as the table of the Verilog-A
models gives it: cacross 42.37 fF, csub 59.56 fF and csi twice 18.95 fF, 139.8 fF in all. The
remaining 0.4 fF is Magic's capacitance of the metal that the cut of the coil's body leaves (0.11 fF
from LA to LB and 0.14 fF from each port to sub in ``build/own/spiral.spice``, made by ``make
build`` at 4257b70). The two resistors are the substrate resistances rsub, and the coil's r is
inside its inductor2 instance.

Planted fault
-------------

``tests/cases/faults/spiral_turn_removed.patch`` makes the generator draw one turn fewer than its
model. Its [[fault]] entry rebuilds the layout with ``make build`` and runs ``make spiral-check``,
which must print "spiral XL1: 3 turns measured, the model has 4". ``signoff run
signoff/cml_la.toml --only faults`` passes it with "the command exited with 2 and printed 'spiral
XL1: 3 turns measured, the model has 4'", and the same command on an unpatched copy prints the
clean result and exits with 0.
