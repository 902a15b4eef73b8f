Design notes
============

Gain stage
----------

Tail headroom
~~~~~~~~~~~~~

The tail must stay in saturation, so its headroom is stated as its margin over its own saturation
voltage (the model's vdss), not as a fixed Vds. Each stage's op deck (``stage1_op`` to
``stage3_op``) reads that voltage from a probe: a copy of that stage's own tail unit, written into
the deck by the generator, with its gate on the tail's gate net and its drain held at the tail node
by a unity voltage source. The units inside the stage cannot be probed after extraction,
because extraction renumbers them. The probe's source sits on ideal ground, so the drop along the
extracted vss bus is not subtracted from the margin. From its sheet resistance, the 3 um Metal1 bus of about
40 um at 110 mohm/sq drops about 2 mV at 2.2 mA with the current spread along it, and at most
4 mV if it all ran the full length; no run has measured it.

The hand sizings below came before the sizing (see the sizing document), which now sets every stage's
sizes under the same headroom constraint at every corner, input level and crossing. The binding case
is the slow corner with the input at the low end of a CTLE's output range (vdd - 0.38 V = 0.76 V). There the tail node sits at the input level less the pair's Vgs, and a
wider tail lowers its vdss only slowly once it nears weak inversion. The first sizing (a 48/0.13 um
pair and a 40/0.26 um tail) put the tail 0.15 V into triode there, and even a 320 um tail leaves it
10 mV short with the 48 um pair. The pair is therefore widened to 80 um at the same current, which
lowers its Vgs, and the tail is made 320/0.2 um, which runs at about 7 uA/um. The table below is the
op bench at the slow corner on the schematic for each candidate, with the reference scaled to draw
the stage's current. It is made by ``python studies/stage_headroom.py``.

.. include:: stage_headroom.inc

The wider pair raises the slow corner's gain after extraction from 6.75 dB (the first sizing, by
``bash .ci/run`` on commit cd0fd8c) to the datasheet's figure, and it costs bandwidth, because its
input capacitance loads the stage before it. In the chain only the first stage sees the CTLE's
levels. The later stages take their input from the stage before, whose output common mode at slow
(in the datasheet) lies about 0.09 V above the CTLE's low end, so the optimiser may taper them to narrower pairs under the same
margin rule. The isolated p-well pair, which would gain about 35 mV of Vgs at slow, is not used yet.

Layout
~~~~~~

The pair is drawn in two halves mirrored about the cell's vertical axis. The units driven by inp,
whose drains are outn, fill the left half, and those driven by inn, whose drains are outp, fill
the right half, each a row of two-finger units with a dummy unit at its outer end. The right half
is the left half's mirror image with the nets exchanged, so every conductor of outp has its twin on
outn, and the two sides extract alike to the printed digit. The tail row below is mirrored the same
way, with one unit on the axis where its count is odd. A ptap ring on vss bounds both rows, so
every N+ region lies well within the kit's latch-up distance of 20 um to a substrate tie (LU.b).
The ring carries no current. The tail's sources return on a vss bus of their own, which joins the
ring at one end.

From the bottom up the core holds the vss bus, the vtail rail on the tail's gate pads, the tail
row, the tail bar, the input rails on the pair's gate pads, the pair row and the two output buses
on Metal3. Each gate's contact pad takes one Via1 to the rail laid over the pads, so no gate line
runs to a rail. Each drain rises on its own Metal1 stripe past the gates' ends to a pad with its
Via1 cuts, and a Metal2 strap takes it up to its half's bus. Each load sits above the ring over the
middle of its half's bus, joined to it by a short Metal3 strap, so each bus carries half of its
side's current. The inputs and the outputs of the two halves never run side by side, and no shield
is needed: outp and outn couple through 0.07 fF.

The halves give up the common centroid of an interleaved pair. Over a row of about 40 um a linear
process gradient offsets the two halves' thresholds by its gradient times half the row, which is
small beside the random mismatch that the offset budget covers. Interleaving would force the two
output buses to cross once, and a mirror image that exchanges the nets cannot hold a crossing, so
the two sides would no longer extract alike.

Every conductor and cut array on the current path is sized for the stage's rated current
(``rated_current`` in ``specs/cml_la.sizes.toml``, 3 mA), which is the whole tail current through one
side at the fast corner with the stage fully switched. The generator draws the vss bus, the tail
bar, the buses, the load straps, the heads' cut arrays and the vdd rail from the ratings of the
kit's process specification (section 2.15, Maximum Current Densities). A unit whose current is
within its stripes' Metal1 rating (0.36 mA) keeps to the PCell's stripes. A heavier one is strapped
along its stripes: the drain on Metal1, Metal2 and Metal3 and each source on Metal1 and Metal2,
each with a column of cuts, and its gate rail then lies on Metal3 above the source straps. The
straps widen with the current up to what fits between the stripes. The only parts the generator
cannot size are the kit PCells' own: the rppd body (1.2 mA per um of width) and each head's contact
bar, so a stage's rated current is at most what its loads allow (``fixed_rating_ma``), 3.3 mA for
the 4 um loads.

Wiring between stages
~~~~~~~~~~~~~~~~~~~~~

In the chain each output and the next stage's input of the same side form one node, and at the
slow corner every femtofarad on it costs bandwidth. The wiring of such a node is the capacitance on
the output net and on the input net other than the devices' own, from the own extraction at the
typical style, and it must be at most 10 fF per side, with the two sides within 2 %. The pair's
stripes couple to its sources inside the fingers (outp and inp to the tail node), which grows with
the device and is counted with it in the sizing model, so that part is printed apart and left out
of the bound. ``tests/test_wiring.py`` prints every net and fails a node past the bound.

.. list-table::
   :header-rows: 1

   * - Layout
     - outp, less its stripes
     - inp, less its stripes
     - Node per side
   * - rails across the whole row over a vdd plane, with shields (commit 6d6e775)
     - 28.5 fF
     - 14.3 fF
     - 42.9 fF
   * - mirrored halves, drains strapped along their stripes (first attempt, not committed)
     - 6.1 fF
     - 4.8 fF
     - 10.9 fF
   * - mirrored halves, drains through a pad above the gates (commit f766c32)
     - 5.15 fF
     - 4.05 fF
     - 9.20 fF

The first row takes the totals of the extraction document at commit 6d6e775 less each net's
coupling to the tail node (8.19 fF and 9.72 fF), read from the same netlist with
``pember_peak.extraction.wiring``. The last row was printed by ``python -m pytest -s tests/test_wiring.py -k
nodes`` at commit f766c32, and the first attempt was extracted with ``python -m pember_peak.extraction.extract``
from a scratch copy of its layout that the project does not keep. In the second, the drain's Metal1 no longer runs widened beside the
gates, which took the pair's gate-drain coupling from 1.88 to 1.12 fF. The node stays above the
5 fF aim. Most of what is left is each net's capacitance to the substrate (3.5 fF on outp, 0.76 fF of
it the load body's half, and 2.9 fF on inp), and the pair's own gate-drain coupling, which a smaller
pair from the sizing will reduce.

Shunt-peaked layout
~~~~~~~~~~~~~~~~~~~

When the specification chooses case B, ``pember-peak build`` draws the stage with the coil of the
stage's own coil as the shunt spiral of each side, placed on the vdd side of its load. The schematic
adds ``XLSA vdd topn vss inductor2`` and ``XLSB vdd topp vss inductor2``, and the loads then run
from topn and topp to outn and outp. The substrate under each marker is the stage's vss. The lead
stubs just outside each marker carry TopMetal2 labels with the schematic's nets (vdd on LA, topn
or topp on LB), because the own extraction cuts the coil bodies out and names the nets from them.

Each coil sits beside its own side of the stage, outn's on the left and outp's on the right, with
its leads pointing at the stage and its stubs ending at the stage's edge, 2 um outside the marker.
The left coil is turned a quarter turn, and the right coil is its mirror image, so the leads and
drops of the two sides are alike and of equal length. LA is the lower lead on both sides, because
the kit's deck assigns LA and LB by position (of two ports at the same x, the lower is LA), not by
their texts. Neither the deck nor ``signoff`` tells LA from LB in the comparison, so
``tests/test_stage_layout_peaked.py`` holds the orientation by connectivity: each LA stub reaches
the vdd rail and each LB stub its own load's top head.

LA runs to a drop onto a Metal2 vdd rail that crosses the stage above both top heads. LB passes
above it and turns down to a drop onto its load's top head, which now carries a Metal2 pad of its
own. Each drop is a 2.1 um square stack from TopMetal2 to Metal2 with one TopVia2, four TopVia1
cuts and nine cuts each of Via4, Via3 and Via2, sized from ``rated_current`` like the rest of the
stage. Nothing but each coil's own body lies inside its marker.

The coil centres are 152.9 um apart, so the coils' outlines are 68.3 um apart and the markers
48.3 um. The filament sum of the two coils as drawn gives a mutual inductance of 7.9 pH against
1.643 nH each, a coupling of +0.0048, well under the 0.02 below which coupling is neglected. The
figures are printed by ``python -m pytest -s tests/test_stage_layout_peaked.py -k coupling`` (run at
commit 3274cf1, on the stage landed before the sizing). That cell measured 257.5 um by 104.6 um
(26,932 um2), almost all of it the two markers; the sized cells are listed in the datasheet.

The branches added by case B that come nearest their ratings at 3 mA are these. The vdd rail of
case A, 1.5 um wide, is replaced by the 2.1 um rail above the heads, so the tightest branches of
the whole stage stay those of case A.

.. list-table::
   :header-rows: 1

   * - Branch
     - Drawn
     - Rating
   * - Via2, Via3 and Via4 of each drop, top head Via1
     - 9 cuts each
     - 3.6 mA
   * - vdd rail, top head pad (Metal2), drop pads on Metal3 to Metal5
     - 2.1 um
     - 4.2 mA
   * - TopVia1 of each drop
     - 4 cuts
     - 5.6 mA
   * - TopVia2 of each drop and of each crossing in the coil
     - 1 cut
     - 10 mA

Bias reference
~~~~~~~~~~~~~~

The stage benches bias each stage's tail from eight diode-connected copies of its own tail unit fed
with 0.96 mA, so each tail mirrors its reference about two and a half times. The reference stands
in for the bias cell, and its stiffness decides the ring row, because the switching tails kick the
tail gate and the tails' current recovers only as fast as the reference holds it. A reference of
one unit at 0.12 mA leaves 13.70 mV of residue late in a step at tt on the schematic (``python -m
pytest -s tests/test_stage_bench.py -k soft`` at commit c40c249). With one reference shared by a
stage and its load stage, four units left 1.281 mV at slow on the extracted stage (``-k four_unit``
at commit 6d6e775). Since each stage has a reference of its own, four units leave 0.020 mV there,
so that case no longer fails and stands as a listed miss until the bias cell restates the stiffness
it needs on the chain. The bias cell must hold each ``vtail`` at least as stiffly as the eight-unit
reference.

Interface to the CTLE
---------------------

The chain sits behind a CTLE whose output stage is a CML stage with a like load. The chain must
work with what that stage delivers, and the rules below hold for the chain's first stage. Each is
benched on ``cml_stage1`` today, driving stages 2 and 3 as the chain does. The chain's own benches
come with the chain, and until then each case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
     - Bench and row
   * - input common mode
     - A CTLE with a fixed tail current delivers vdd - 0.38 V to vdd - 0.27 V (a 0.325 V drop
       with 16 % resistor spread), whatever the chain's own level. The tail must stay in
       saturation at both ends, at every corner and crossing.
     - ``stage1_op.tail_margin_ctle_lo`` and ``_hi``, rows ``stage1_tail_margin_ctle_lo`` and
       ``_hi`` (binding), beside the Vds rows ``stage1_tail_vds_ctle_lo`` and ``_hi``
   * - common-mode stability
     - Driven from a CTLE-like source (240 ohm in series with 1.8 nH to vdd, 20 fF per side),
       through full-scale differential steps and steps of the source's current of plus and minus
       16 %, the output must settle to at most 1 mV peak-to-peak over the last 1 ns of each 3 ns
       step, in differential and in common mode. A differential ``.ac`` cannot show a
       common-mode oscillation, so this bench is run wherever the ac bench is.
     - ``stageN_tran.ring_mv`` at each stage's outputs, rows ``stage1_ring`` to ``stage3_ring``
       (binding)
   * - small-signal stability
     - A full-scale step drives the chain into limiting and hides a stage whose small-signal input
       conductance has turned negative. After the large steps, a 10 mV differential step must
       settle within 1 % of its final value in at most 1 ns, and each stage's differential input
       conductance must stay positive from 10 MHz to 100 GHz.
     - ``stageN_tran.settle_ns`` and ``stageN_ac.gin_min_ms``, rows ``stage1_settle`` to
       ``stage3_settle`` and ``stage1_gin`` to ``stage3_gin`` (binding)
   * - input capacitance
     - Stage 1's input capacitance per side at 1 GHz, at the chain's own input level, must be at
       most 150 fF at every corner, so that a CTLE can drive it.
     - ``stage1_ac.cin_ff``, row ``stage1_cin``

The sizing holds that bound as a hard constraint, and the sized first pair (29.43/0.3 um) meets the
row at every corner (see the datasheet), where the earlier 80/0.13 um pair missed it.

Any isolated p-well pair that a later sizing uses must carry its well junction in the netlist that
the transient bench runs on, because that junction loads the tail node in common mode.
