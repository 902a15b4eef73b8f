Wiring fit
==========

The chain's small-signal model takes the wiring of each stage from a fit to the stage generator's
own extracted layouts, at each extraction style. ``make wiring-fit`` builds every point of the
covering set of the sizing's range (see :doc:`specification`, Sizes the generator draws) with the
range sweep's own build: the schematic, the layout, the spiral model library and the own
extraction with resistance. It reads each netlist at the typical, worst and best styles with
``pember_peak.extraction.wiring``, splits it into the quantities below and fits each quantity by
least squares at each style. It runs two points at a time and removes their scratch projects
afterwards unless ``--scratch`` names a folder to keep. It writes ``data/wiring/points.csv`` (the
measured figures of every point and style), ``data/wiring/fit.csv`` (the coefficients, the
residuals, the fitted range and the layout constants) and the tables below, and it is
not part of ``make check``.

``pember_peak.extraction.wiring_fit.load`` reads the fit, and ``Fit.stage(sizes, coil, style)``
gives every quantity of one side of a stage in F at the typical, worst or best style, with no coil
for case A.

Quantities
----------

Every quantity is one side's wiring in fF, taken as the mean of the two sides. The two halves of
the stage are mirror images, and the largest difference between the sides over every quantity,
point and style is 0.000 % (the column side_mismatch_percent of the points file).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Capacitance (outp side)
   * - out_ground
     - all of outp's wiring other than its coupling to inp, inn, outn and tail: to vss (the
       substrate), to topp (vdd in case A), to vtail
   * - in_ground
     - all of inp's wiring other than its coupling to outp, outn, inn and tail
   * - out_stripe
     - outp to tail
   * - in_stripe
     - inp to tail
   * - out_across
     - outp to outn
   * - in_across
     - inp to inn
   * - miller
     - inp to outn, because inp drives the units whose drains are outn
   * - cross
     - inp to outp

The extraction gives one coupling between outp and the tail net, so the coupling inside the pair's
fingers cannot be told apart from that of the tail bar near the drains. All of it counts as stripes,
as in the bound on the wiring between stages (see :doc:`design`, Wiring between stages).

Terms
-----

Each quantity is a sum of terms of the stage's sizes, each with its own coefficient at each style.
A unit is strapped where its current, the rated current over its row's units, is above what its
Metal1 stripes carry alone (0.36 mA), so that the generator straps its drain and sources along the
fingers on Metal2 and Metal3. The study reads the stripe gap and the unit pitch from the kit's
nmos PCell at two gate lengths and stops if either does not follow the gate length as the terms
take it.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - one
     - 1
   * - units
     - the pair's two-finger units per side (pair_fingers / 2)
   * - strapped, tail_strapped
     - 1 where the pair's (the tail's) units are strapped, else 0
   * - gap
     - the drain-to-source Metal1 gap, pair_l + 0.22 um
   * - finger_w
     - pair_w / pair_fingers
   * - row
     - one half's row of pair units, units (1.48 um + 2 pair_l)
   * - case_a
     - 1 for a stage without shunt coils, else 0
   * - products and quotients
     - as named, for example strapped*pair_w/pair_l, in um

The terms of each quantity follow the structures that carry it. The stripe coupling is a coefficient
per um of pair width (per side) that falls with the gap and rises by a factor of 2.7 to 3.4 where
the units are strapped, because the straps run beside each other along the fingers. The input's
ground wiring grows with the gate area (pair_w*pair_l) and with the length of the input rail (row).
The tail moves only the input's quantities, through its strapping, which puts the tail bar on Metal2
and Metal3 beside the input rail. The coil's size moves none of them. The points "greatest pair,
least tail" and "most turns at least d, most current" differ in their coil (one turn at 20 um
against six turns at 25.26 um) and their tail, and their output quantities agree within 0.006 fF at
every style, because the coil's own capacitance lies on topp and vdd in its 2-pi network. Whether
the stage has coils at all does matter: the smallest stage of case A ("case A, least sizes") carries
0.198 fF less out_ground and 0.124 fF more out_across than its twin of case B ("narrowest load at
its most current") at typical. out_across has a term of its own for case A, and out_ground leaves
the difference in its residual.

No quantity takes more than five terms, which leaves at least 10 of the 15 points to spare.
``Fit.stage`` refuses, naming the size, any stage with a size outside the range of the fitted
points. Besides the sizes of the range (pair_w 10 to 120 um, pair_l 0.13 to 0.5 um, tail_w 40 to 500
um, load_w 1 to 4 um, load_l 0.505 to 5.9 um, rated_current 0.9 to 3.3 mA, coil d 20 to 150 um and 1
to 6 turns) this holds the finger width to 1.25 to 10 um, the pair's finger count to 2 to 20 and its
current per unit to 0.15 to 0.9 mA, and the tail's length, finger count and current per unit to
those of the points. A missing or garbled fit file, an unknown style and an unknown quantity are
refused as well.

Points and figures
------------------

The figures below come from ``make wiring-fit`` at commit 6ca72b0. A residual is the fitted value
less the measured one at a point of the fit, and the last column gives the worst error at a point
when that point is left out of the fit, each point in turn.

.. include:: wiring_fit.inc

Limits
------

in_ground, out_stripe, in_across and miller hold every point within 10 % at every style. The others
do not. At the worst style, out_ground misses by at most 0.134 fF ("long narrow pair, short wide
tail") and by at most 11.0 % (of the 1.20 fF of "narrowest load at its most current"), and in_stripe
by at most 0.182 fF ("least pair, greatest tail") and 16.3 % (of the 0.87 fF of "long narrow pair,
short wide tail"). out_across spans 0.028 to 0.367 fF and misses the landed stage by 20.4 % (0.080
fF fitted against 0.067 fF at typical). cross stays under 0.03 fF at every point and style, and its
residual of 0.001 fF is up to 34 % of its smallest figures.

Only three of the 15 points (the landed stage, "narrowest load, longest devices" and "narrowest
load, one turn at least d") have unstrapped pair units, and only two are case A, so the terms that
tell those apart rest on few points. Left out of the fit, the landed stage's out_stripe misses by
0.349 fF and the Miller coupling of "narrowest load, longest devices" by 0.346 fF at typical.

inp's ground wiring grows with the gate area by 0.091 fF per um² at typical. The device model counts
its own gate capacitance apart from it, and whether the two overlap was not checked.

Wire resistance
---------------

The chain's model takes each stage's wire resistance from a second fit, made in the same way.
``make resistance-fit`` builds every point of the covering set with the range sweep's own build,
runs Magic's resistance pass on the cut layout once more at each extraction style, reduces each
netlist's wire resistors to the lumped resistances below and fits each of them at each style by
least squares. It writes ``data/wiring/resistance_points.csv`` (every reduced figure of every
point and style), ``data/wiring/resistance_fit.csv`` (the coefficients, the residuals, the fitted
range, the layout constants and the kit rules that the terms need) and the tables below. It takes
about 30 s on two workers and is not part of ``make check``.
``pember_peak.extraction.resistance_fit.load`` reads the fit, and ``Fit.stage(sizes, coil, style)``
gives a ``StageResistance`` of one side in ohm at the typical, worst or best style, with no coil for
case A. It refuses the sizes outside the fitted range in the same way as the wiring fit.

Reductions
~~~~~~~~~~

A wire resistor is one of Magic's resistors whose two nodes lie on one net, as
``wiring.net_name`` maps them (outp.n3 and outp.t6 are both outp). The elements of each coil's
2-pi network are passed over by their names, and any other resistor between two nets stops the
reduction. Magic writes each single-finger device with its drain and source in either order and
names each terminal after a piece of its net, so every terminal is found by its net. A pair device
has its gate on inp or inn and its other terminals on that side's output and on tail, a tail device
has its gate on vtail and its channel on tail and vss, and each load has one head on its output and
the other on its top net (on vdd in case A). A pin is the node of its net's own name, and so is each
coil's stub, where the own extraction puts its label.

Each reduction is a nodal solve of one net's resistor network, with one node grounded and currents
drawn at the terminals. Where the terminals of a set are spread over the net, each draws current in
proportion to its device's width, and the reduction is the power over the square of the current.
A shorted form ties every terminal of a set to one node instead. A node that wire resistors do not
join to the rest of its net, a terminal that cannot be found and a conductance matrix that is
singular (condition number over 10\ :sup:`12`) stop the study, naming the node, device or net.

.. list-table::
   :header-rows: 1

   * - Figure
     - Network (outp side in brackets)
     - Fitted
   * - r_gate
     - inp (inn), from the pin to the gates of the units it drives, spread
     - yes
   * - r_gate_shorted
     - the same with the gates tied
     - no
   * - r_drain, r_load, r_out
     - outn (outp), a T from one inner node to the drains, the load's output head and the pin
     - yes
   * - r_drain_shorted
     - outn, from the load's output head to the drains tied
     - no
   * - r_out_shorted
     - outn, from the pin to the drains tied
     - no
   * - r_top
     - topn (topp), from the coil's LB stub to the load's top head, 0 in case A
     - yes
   * - r_vdd
     - vdd, from the pin to the coil's LA stub, or to the load's top head in case A
     - yes
   * - r_source
     - tail, from the sources of side A to those of side B, each side spread
     - yes
   * - r_source_shorted
     - the same with each side's sources tied
     - no
   * - r_tail
     - tail, from every pair source to the tail devices' drains (common mode only)
     - no
   * - r_vss
     - vss, from the tail devices' sources, spread, to the pin
     - yes

The T of the output net is exact for the three terminals. r_load is the rise of the pin over the
load's head while the drains pass their current to the load, so it is the resistance that the
load's current shares with the pin. r_drain is the rest of the resistance from the drains to the
load, and r_out the rest of that from the pin to the load. The two-point forms with the drains tied
come close to the sums of the arms (5.09 ohm against r_drain + r_load and 1.77 ohm against
r_drain + r_out at the landed stage).

r_gate is fitted in its spread form. To first order in frequency, a resistor network that charges
the gates of equal units presents the spread form in series with their whole capacitance, both at
the pin and in the delay to the mean gate voltage that sets the drain current, because every gate
draws current in proportion to its width. The shorted form ties the gates and so leaves out part of
each unit's own branch, which carries that unit's current alone, so it is a lower bound. On the
landed stage the two forms come to 3.90 and 3.70 ohm at typical. Each side of the half circuit is
degenerated by half of r_source.

r_vss carries the whole tail current, so it is a figure of the stage and not of a side. It raises the
tail devices' sources above the vss pin and so degenerates the tail against its reference, whose
gate voltage is set without any wiring. The tail devices' bulk terminals reach the pin through the
substrate ring, which carries no current, so r_vss raises the sources above their bulk as well.

Every figure other than r_source, r_source_shorted, r_tail and r_vss is the mean of the two sides.
The sides agree within 0.07 ohm at every point and style, except r_vdd of case A (below). At the
landed stage the study solves every reduction of every style again in ngspice
(``resistance.SpiceSolver``, an operating point of the net's resistor network alone) and stops if
any differs by more than 1 %. The tests hold a stage written for them (``tests/cases/resistance/hand.spice``)
to figures worked out in the test and to ngspice, and the landed stage's inp and vss nets, cut from its
netlist, to ngspice.

Extraction styles
~~~~~~~~~~~~~~~~~

Magic's resistances differ between the styles: Metal1 is 0.110, 0.135 and 0.085 ohm/sq, Metal2 to
Metal5 0.088, 0.103 and 0.073 ohm/sq, a poly contact 15, 20 and 8 ohm and a Via1 to Via4 9, 20 and
5 ohm at ``ngspice()``, ``ngspice(hrhc)`` and ``ngspice(lrlc)``. The own extraction's netlist
carries the typical style's resistance alone, at every corner. The study's own run at the typical
style gives the same network as that netlist, and the study stops where a figure of the two differs
by more than one part in a million.

Resistance terms
~~~~~~~~~~~~~~~~

Each quantity is a sum of terms of the stage's sizes, with strapped, units, finger_w and row as in
the wiring fit, light = 1 - strapped, case_b = 1 - case_a and rated the rated current in mA.
tail_units is the tail's two-finger units (tail_fingers / 2) and tail_row their row,
tail_units (1.48 um + 2 tail_l). The
load's path is counted in cuts, as the generator draws them for the load's width and the rated
current: contacts is the contact bar of an rppd head in minimum cuts, head_via1 and head_via2 the
Via1 and Via2 cuts on a head's pad, and each drop from a coil's lead to the Metal2 under it holds
1 TopVia2 and drop_topvia1, drop_via4, drop_via3 and drop_via2 cuts. The study takes the rppd's
head width (load_w - 0.04 um), head height (0.3 um) and contact bar (load_w - 0.14 um) from the
kit's PCell at two sizes and stops if they do not hold. It also stops where any count differs from
the drawn layout at any point.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Terms
   * - r_gate
     - 1/units, strapped/units, row
   * - r_drain
     - finger_w/units, strapped/(finger_w*units), light/units
   * - r_load
     - one, 1/contacts, 1/head_vias (1/head_via1 + 1/head_via2)
   * - r_out
     - one, load_w
   * - r_top
     - case_b, case_b/contacts, case_b*top_vias (1/head_via1 + 1/drop_via4 + 1/drop_via3 +
       1/drop_via2), case_b/drop_topvia1
   * - r_vdd
     - case_a*(1/contacts+1/head_via1)
   * - r_source
     - row/rated, strapped/(finger_w*units), finger_w/units
   * - r_vss
     - tail_row/rated, 1/tail_units

The coefficients of the cut terms come out near Magic's resistance of one cut. At typical r_top
takes 15.9 ohm a contact, 8.9 ohm a Via and 2.1 ohm a TopVia1, and 21.2, 19.8 and 3.8 ohm at the
worst style (Magic's 20, 20 and 4 ohm). A gate unit costs 23.8 ohm, and 9.1 ohm more where it is
strapped. An unstrapped drain costs 19.0 ohm a unit and a strapped one 15.9 ohm over its finger
width in um, each with 0.16 ohm more per um of finger width. The vss bus is drawn on Metal1, 1 um
wide per mA of rated current, so r_vss grows with the tail's row over the rated current. It takes
0.041 ohm per um of row per mA at typical, 0.38 of the bus's resistance along the row, and 2.38 ohm
per tail unit for each unit's own source stripes and contacts. No quantity takes more than four
terms, which leaves at least 11 of the 15 points to spare.

Resistance figures
~~~~~~~~~~~~~~~~~~

The figures below come from ``make resistance-fit`` at commit 4ff0ea0. A residual is the fitted
value less the measured one at a point of the fit, and the last column of the fit's table gives the
worst error at a point when that point is left out of the fit.

.. include:: resistance_fit.inc

Limits of the resistance fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The landed stage's load path carries 10.5 ohm at typical (r_load 3.4 ohm and r_top 7.1 ohm) and
20.4 ohm at the worst style, against the coil's own 11.9 ohm at typical. r_vdd is 0 in case B because Magic
names every piece that carries a vdd label vdd and ext2spice ties them. The pin on the vdd rail and
the two LA stubs, which the own extraction labels vdd, are therefore one node of the netlist. Magic's
own resistance file of the landed stage (its ``.res.ext``, from a run kept with ``--scratch``)
holds 4.7 and 5.8 ohm between a node of the rail and two of those pieces. The fit follows the
netlist, and the layout has that resistance in series with each coil.

Magic puts the output's pin node at a corner of its pin on the bus, and r_out and the split between
r_drain and r_load depend on where that corner lies. r_out stays under 0.4 ohm at every point and
style and is fitted within 0.2 ohm, so its relative residual of over 400 % says nothing of its use.

r_drain misses the landed stage by 0.27 ohm at typical (16 % of 1.69 ohm) and 0.78 ohm at the worst
style, and r_source by 0.22 ohm (29 % of 0.74 ohm). Only three points have unstrapped pair units,
and the landed stage is one of them. r_vdd of case A rests on the two case-A points and one term, and
its sides differ by up to 0.79 ohm at typical (2.47 and 3.26 ohm on "case A, greatest sizes and
current"), because Magic puts the node of the rail's pin at one end of the rail. In differential mode each
side sees half of the resistance between the two top heads, which the study does not record.

r_vss is fitted within 0.072 ohm (4.9 %) at typical and misses "shortest load at 2 um" by 0.100 ohm
(12.7 %) at the worst style. It takes one cost per tail unit whether the units are strapped or not,
and only five points have strapped tail units. The landed stage's r_vss is fitted 0.022 ohm high
at typical (0.637 against 0.614 ohm). The bus's width follows the rated current, while the drop on
r_vss follows the current that the stage carries.
