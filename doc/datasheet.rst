Datasheet
=========

Gain stages ``cml_stage1`` to ``cml_stage3``
---------------------------------------------

Each of ``cml_stage1``, ``cml_stage2`` and ``cml_stage3`` is one CML gain stage of ``cml_la`` with
shunt peaking (case B), in signal order. An sg13_lv_nmos differential pair is biased by an
sg13_lv_nmos tail whose gate is the port ``vtail``, and each drain reaches vdd through an rppd load
and a shunt spiral on the vdd side of the load. Each takes its sizes and its coil from its own
``[[stage]]`` table of ``specs/cml_la.sizes.toml``, the sizes file that ``specs/cml_la.toml`` names.
Until the sizing sets them, the three hold the same values, below.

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

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Drawn as
   * - pair, each side
     - W 80 um, L 0.13 um, 20 fingers of 4 um
     - ten two-finger units per side, inp's in the left half and inn's in the right, a dummy unit
       at each end
   * - tail
     - W 320 um, L 0.2 um, 40 fingers of 8 um
     - twenty two-finger units in two mirrored halves, a dummy unit at each end
   * - loads
     - rppd, w 4 um, l 3.465 um (242 ohm typical)
     - one per side, above the substrate ring over the middle of its output bus
   * - shunt spirals
     - inductor2, w 2 um, s 2.1 um, d 56 um, four turns (1.664 nH and 11.9 ohm typical by the model)
     - one beside each side of the stage, between vdd (LA) and the load's top head (LB)

The layout is described in the design notes. Each cell measures 257.5 um by 104.6 um, nearly
all of it the coils' markers.

Every conductor and cut array on the current path is rated for 3 mA, the whole tail current of a
fully switched side with margin over the fast corner. The op decks draw at most 2.56 mA per stage at
the fast corner (stage 3, ``bash .ci/run`` on a clean clone of commit 3274cf1), and at that current
the branches nearest their ratings are these.

.. list-table::
   :header-rows: 1

   * - Branch
     - Drawn
     - Carries
     - Rating
   * - vss bus, tail bar (Metal1)
     - 3.0 um
     - 2.56 mA
     - 3.0 mA
   * - output bus (Metal3), half of a side each way from its tap
     - 0.75 um
     - 1.28 mA
     - 1.5 mA
   * - load strap (Metal3)
     - 1.5 um
     - 2.56 mA
     - 3.0 mA
   * - rppd head contact bar
     - 3.86 um, rated as 11 cuts
     - 2.56 mA
     - 3.3 mA
   * - load head Via1 and Via2, the spiral drops' Via2 to Via4
     - 9 cuts each
     - 2.56 mA
     - 3.6 mA
   * - pair drain stripe (Metal1)
     - 0.16 um
     - 0.26 mA
     - 0.36 mA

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
resistance per side is at most 1/(2 pi 12 GHz C), which is 88 ohm at the bound. The 80/0.13 um pair
misses the bound at every corner, and with its figures above that resistance is 55, 58 and 52 ohm at
tt, slow and fast. The row is printed as a stretch row until the sizing holds the bound as a hard
constraint, and the miss stands in ``signoff/pending`` (``pember-peak-miss:stage1_input_capacitance``).

The shunt spiral of 1.664 nH barely peaks these stages. Shunt peaking wants an inductance of about
0.4 R\ :sup:`2` C, several nH for the 242 ohm loads against the next stage's input, and the
spiral's own capacitance on the load's top node takes back part of what it gives, so stages 1 and
2 are about as fast as with their spirals shorted. The bandwidth rows miss in both loads, as
without peaking, and the choice of the spirals and of the pair widths waits for the sizing.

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
