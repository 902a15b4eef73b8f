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
