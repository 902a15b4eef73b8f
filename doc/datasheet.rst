Datasheet
=========

Gain stages ``cml_stage1`` to ``cml_stage3``
---------------------------------------------

Each of ``cml_stage1``, ``cml_stage2`` and ``cml_stage3`` is one CML gain stage of ``cml_la`` with
shunt peaking (case B), in signal order. An sg13_lv_nmos differential pair is biased by an
sg13_lv_nmos tail whose gate is the port ``vtail``, and each drain reaches vdd through an rppd load
and a shunt spiral on the vdd side of the load. Each takes its sizes and its coil from its own
``[[stage]]`` table of ``specs/cml_la.sizes.toml``, the sizes file that ``specs/cml_la.toml`` names.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input (gates of the pair)
   * - outp, outn
     - output
     - differential output (drains of the pair)
   * - vtail
     - input
     - gate of the tail, set by the bias cell in the chain
   * - vdd
     - supply
     - 1.2 V nominal, 1.14 V to 1.26 V
   * - vss
     - ground
     - sources of the tail and the substrate ring

The three stages are sized by the sizing (see the sizing document) and differ. Each device is drawn
in two-finger units, with a dummy unit at each end of the pair and of the tail.

.. list-table::
   :header-rows: 1

   * - Device
     - ``cml_stage1``
     - ``cml_stage2``
     - ``cml_stage3``
   * - pair, each side
     - W 29.43 um, L 0.3 um, 6 fingers of 4.905 um
     - W 26.72 um, L 0.3 um, 8 fingers of 3.34 um
     - W 13.64 um, L 0.47 um, 4 fingers of 3.41 um
   * - tail
     - W 292.68 um, L 0.175 um, 36 fingers (2.16 mA)
     - W 201.63 um, L 0.225 um, 26 fingers (1.56 mA)
     - W 102.9 um, L 0.375 um, 14 fingers (0.84 mA)
   * - loads (rppd, typical)
     - w 3.58 um, l 3.935 um, 304 ohm
     - w 2.655 um, l 3.375 um, 355 ohm
     - w 3.77 um, l 5.9 um, 424 ohm
   * - shunt spirals (inductor2, w 2 um, s 2.1 um)
     - four turns, d 149.5 um, 5.36 nH, 18.7 ohm
     - four turns, d 126.5 um, 4.38 nH, 17.0 ohm
     - two turns, d 116.5 um, 1.11 nH, 6.7 ohm
   * - rated current
     - 2.5 mA
     - 1.8 mA
     - 1.0 mA
   * - cell
     - 439.72 um by 198.1 um
     - 386.07 um by 175.1 um
     - 324.39 um by 148.7 um

The inductances and resistances are those of the spiral model at typical. The layout is described in
the design notes, and nearly all of each cell's area is the coils' markers.

Every conductor and cut array on the current path is rated for the stage's rated current, the whole
tail current of a fully switched side with margin over the fast corner. The slow test
``test_every_branch_carries_the_op_bench_current_within_its_rating`` (``tests/test_ratings.py``, run
on the sized stages at a5c80f8) found the branches nearest their ratings at the op benches' largest
current at fast.

.. list-table::
   :header-rows: 1

   * - Stage
     - Largest current at fast
     - Branch nearest its rating
     - Carries
     - Rating
   * - ``cml_stage1``
     - 2.267 mA
     - vss bus
     - 2.267 mA
     - 2.5 mA
   * - ``cml_stage2``
     - 1.669 mA
     - output bus, half of a side
     - 0.834 mA
     - 0.9 mA
   * - ``cml_stage3``
     - 0.914 mA
     - vss bus
     - 0.914 mA
     - 1.0 mA

Figures
~~~~~~~

Each stage's rows below are taken from the run that its table names, on the stage's own netlist
with parasitics (see the own extraction) at the three corners. Each stage is benched in a chain of
the three stage cells with cload on stage 3's outputs, so stages 1 and 2 drive the next stage and
stage 3 drives 50 fF alone. Each tail is biased by eight diode-connected copies of its own tail unit
fed with 0.96 mA from an ideal source, so the stage's current follows the corner. Only stage 1 is
benched at the ends of a CTLE's output range. The bw_ratio rows divide by the bandwidth of the same
netlist with every spiral shorted by ``spirals_shorted``. A stretch row gates nothing, and its
status carries the word stretch.

The area is that of the cell's layout, and the ports are listed in the order of its subcircuit.
Their directions are given in the port table above.

``cml_stage1``
^^^^^^^^^^^^^^

.. include:: datasheet/cml_stage1.inc

``cml_stage2``
^^^^^^^^^^^^^^

.. include:: datasheet/cml_stage2.inc

``cml_stage3``
^^^^^^^^^^^^^^

.. include:: datasheet/cml_stage3.inc

Stage 1's input capacitance per side (``stage1_cin``) is the load that the CTLE ahead of the chain
must drive. Its bound is what the smallest first pair that meets the offset target needs. The figure
is read from the input current of stage 1's ac deck at 1 GHz, with stage 2 as its load, so the
Miller term is that of the stage's own gain. A CTLE's output pole stays above 12 GHz when its output
resistance per side is at most 1/(2 pi 12 GHz C), which is 88 ohm at the bound. The sized first pair
meets the bound at every corner (125.4 to 141.9 fF), so that resistance is 100 ohm at tt, 106 ohm
at slow and 93 ohm at fast.

The stages meet their ripple and out-of-band rows, miss the gain rows at some corners (stage 3
everywhere) and miss every bandwidth row. The gain and bandwidth rows are stretch rows of what a stage
of an 18 dB, 12 GHz chain needs. The sizing's attempt 1, and what
limits it, are described in the sizing document.

The wiring of each stage's nets is given in the design notes and in the own extraction document.

Three figure kinds are checked against a second calculation on the schematic at tt. In
``tests/test_stage_bench.py`` the gain is held to gm of the pair against the load's resistance and
gds, and the input capacitance to the pair's capacitances with the Miller term, each within 5 % of
stage 3's ac deck (``stage3_ac``), where the last stage drives cload alone. The tail margin is held within 15 mV to the tail's Vds less the knee of one tail
unit's output characteristic at the bench's gate voltage (the Vds at which its gds has fallen to a
tenth of its value at Vds = 0). The group-delay figure is checked against the closed form of one
pole, and bw_ratio against two single poles, in ``tests/test_figures.py``.

Spiral cell ``spiral``
----------------------

``spiral`` holds the specification's coil alone, between the ports LA, LB and sub, drawn by the
project's own generator in the kit's inductor2 conventions. It passes drc, lvs (through the kit's
KLayout deck) and pex (on its own netlist) under ``signoff run``. Its model and the checks that hold
the model are in the spiral model document. The cell has no bench of its own, so it carries no
rows.

.. include:: datasheet/spiral.inc
