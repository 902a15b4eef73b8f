Specification file
==================

The tool takes its specification from a TOML file, ``specs/cml_la.toml`` by default, which
``pember_peak.inputs.spec.load()`` reads into a typed ``Spec``. Every quantity is written as a string with
its unit (``"50 fF"``, ``"-40 C"``), and the record holds it in the unit without prefix (F, V, A,
Hz, H, dB and degrees C). The prefixes a, f, p, n, u, m, k, M and G are accepted, and dB and C take
none.

Tables
------

.. list-table::
   :header-rows: 1

   * - Table
     - Field
     - Unit
     - Meaning
   * - ``supply``
     - ``nominal``, ``min``, ``max``
     - V
     - the supply and its range
   * - ``temperature``
     - ``min``, ``max``
     - C
     - the junction temperature range
   * - ``interface``
     - ``cload``
     - F
     - the load on each output
   * - ``interface``
     - ``full_scale``
     - V
     - the full-scale differential input
   * - ``targets``
     - ``gain``, ``bandwidth``, ``ripple``
     - dB, Hz, dB
     - the least gain and bandwidth, and the most in-band ripple
   * - ``targets``
     - ``offset``
     - V
     - the most input-referred offset at 3 sigma
   * - ``targets``
     - ``current_budget``
     - A
     - the most supply current of the chain and its bias
   * - ``peaking``
     - ``case``, ``l_p``, ``k``
     - none, H, none
     - the peaking choice of every stage (below)
   * - ``[[stage]]``, three in signal order
     - widths, lengths, finger counts, ``rated_current``
     - um (``"80u"``), mA (``"3m"``)
     - each stage's sizes until the optimiser sets them; they are drawn as ``cml_stage1`` to
       ``cml_stage3``
   * - ``[[stage]]``
     - ``l_s``
     - H
     - the stage's shunt inductance, within 1 % of its coil's model inductance
   * - ``[stage.spiral]``
     - ``w``, ``s``, ``d``, ``nr_r``
     - um, turns
     - the stage's shunt coil; the cell ``spiral`` holds stage 1's

The targets must equal the limits of the locked specification, and ``tests/test_spec.py`` holds
them to ``signoff/cml_la.limits.toml``, together with the supply, temperature and load of its
corners.

Checks
------

The file is refused, and nothing is written, when a table or field is unknown or missing, a value
is not a string with the expected unit, or a value that must be positive is zero or negative. Every
quantity but the temperatures must be above zero. The supply's ``min``, ``nominal`` and ``max``
must rise in that order, the temperature's ``min`` must lie below its ``max`` and above absolute
zero, and the full-scale input must fit within twice the lowest supply. Each message names the
field, such as ``interface.cload: '50 pH' is not in F``.

Peaking choice
--------------

The peaking network of a stage follows the 70-GHz transformer-peaking paper (Jin and Hsu, "A
Miniaturized 70-GHz Broadband Amplifier in 0.13-um CMOS Technology", Section II). L_P runs from the
drain to the next gate, L_S is in series with the load, and k is their signed coupling, positive
for the transformer polarity.

.. list-table::
   :header-rows: 1

   * - Case
     - Name
     - L_P
     - L_S
     - k
   * - A
     - none
     - 0
     - 0
     - 0
   * - B
     - shunt
     - 0
     - above 0
     - 0
   * - C
     - shunt-series
     - above 0
     - above 0
     - 0
   * - D
     - symmetric transformer
     - equal to L_S
     - above 0
     - above 0
   * - E
     - asymmetric T-coil
     - above 0, unlike L_S
     - above 0
     - below 0
   * - F
     - asymmetric transformer
     - above 0, unlike L_S
     - above 0
     - above 0

In every case k must lie strictly between -1 and 1. The stage generator draws cases A and B, and
``pember-peak build`` refuses any other case with a message that says so.

Sizes the generator draws
-------------------------

The stage generator draws every stage in the range below, which is the range the sizing searches.
``tests/test_stage_range.py`` builds a grid of it with the generator's own size and rating checks,
and a covering set of its points runs through ``signoff run --only drc,lvs`` from ``make
range-sweep`` outside CI (see the table below).

.. list-table::
   :header-rows: 1

   * - Part
     - Range
   * - pair, each side
     - W 10 to 120 um, L 0.13 to 0.5 um
   * - tail
     - W 40 to 500 um, L 0.13 to 0.5 um
   * - loads
     - 100 to 400 ohm at widths of 1 to 4 um
   * - shunt coils
     - 1 to 6 turns, inner diameter 20 to 150 um
   * - rated current
     - at most what the loads allow

A few points of the range are the kit's to refuse. A load shorter than the kit's least rppd length
(Rppd.e, 0.5 um) cannot be drawn, which leaves out 100 and 150 ohm at 1 um and 100 ohm at 1.5 um. A
coil of two or more turns needs an inner diameter of at least 25.26 um at w = 2 um for its
crossings, as the kit's own inductor3 needs 25.84 um. The rated current is bounded by the load
PCell's own parts, the rppd body's 1.2 mA per um of width and each head's contact bar, which give
0.9 mA at 1 um and 3.3 mA at 4 um. The finger counts are the sizing's to choose: every finger is
at most 10 um, and the grid gives each unit at most 1 mA, under what a strapped unit carries at
the least length.

The covering set below runs each point through ``signoff run --only drc,lvs`` in a scratch project
of its own, on its own extracted netlist. Each size's least and greatest value appears at least
once, with the landed stage and the planning study's middle stage among the points, and the table
names the commit of its run.

.. include:: stage_range.inc
