Datasheet
=========

Gain stages ``cml_stage1`` to ``cml_stage3``
---------------------------------------------

Each of ``cml_stage1``, ``cml_stage2`` and ``cml_stage3`` is one CML gain stage of ``cml_la`` with
shunt peaking (case B), in signal order. An sg13_lv_nmos differential pair is biased by an
sg13_lv_nmos tail whose gate is the port ``vtail``, and each drain reaches vdd through an rppd load
and a shunt spiral on the vdd side of the load. Each takes its sizes and its coil from its own
``[[stage]]`` table of ``specs/cml_la.toml``. Until the sizing sets them, the three hold the same
values, below.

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

The layout is described in the design notes. Each cell measures 257.5 um by 104.6 um (26,932 um2),
nearly all of it the coils' markers.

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

The figures below are for each stage's own netlist with parasitics (see the own extraction), at
the three corners. They were made by ``bash .ci/run`` with an empty HOME on a clean clone of commit
3274cf1, which runs ``signoff run signoff/cml_la.toml`` whole; the values are from its benches'
logs. Each stage is benched in a chain of the three stage cells with cload on stage 3's outputs, so
stages 1 and 2 drive the next stage and stage 3 drives 50 fF alone. Each tail is biased by eight
diode-connected copies of its own tail unit fed with 0.96 mA from an ideal source, so the stage's
current follows the corner. Only stage 1 is benched at the ends of a CTLE's output range. The
shorted figures are the same netlist with every spiral shorted by ``spirals_shorted``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Stage
     - tt
     - slow
     - fast
   * - tail margin over vdss, input at its own level (V)
     - at least 0, binding
     - 1
     - 0.188
     - 0.096
     - 0.283
   * - tail margin over vdss, input at its own level (V)
     - at least 0, binding
     - 2
     - 0.188
     - 0.096
     - 0.283
   * - tail margin over vdss, input at its own level (V)
     - at least 0, binding
     - 3
     - 0.188
     - 0.096
     - 0.283
   * - tail margin over vdss, input at vdd - 0.38 V (V)
     - at least 0, binding
     - 1
     - 0.111
     - 0.026
     - 0.195
   * - tail margin over vdss, input at vdd - 0.27 V (V)
     - at least 0, binding
     - 1
     - 0.198
     - 0.112
     - 0.284
   * - tail Vds, input at its own level (V)
     - at least 0.1, binding
     - 1
     - 0.337
     - 0.260
     - 0.413
   * - tail Vds, input at its own level (V)
     - at least 0.1, binding
     - 2
     - 0.337
     - 0.260
     - 0.413
   * - tail Vds, input at its own level (V)
     - at least 0.1, binding
     - 3
     - 0.337
     - 0.260
     - 0.413
   * - tail Vds, input at vdd - 0.38 V (V)
     - at least 0.1, binding
     - 1
     - 0.259
     - 0.191
     - 0.325
   * - tail Vds, input at vdd - 0.27 V (V)
     - at least 0.1, binding
     - 1
     - 0.347
     - 0.276
     - 0.414
   * - settling residue behind a CTLE-like source (uV)
     - at most 1000, binding
     - 1
     - 0.3
     - 0.7
     - 0.2
   * - settling residue behind a CTLE-like source (uV)
     - at most 1000, binding
     - 2
     - 1.6
     - 4.4
     - 1.0
   * - settling residue behind a CTLE-like source (uV)
     - at most 1000, binding
     - 3
     - 5.3
     - 14.5
     - 3.2
   * - settling of a 10 mV step within 1 % (ns)
     - at most 1, binding
     - 1
     - 0.642
     - 0.682
     - 0.626
   * - settling of a 10 mV step within 1 % (ns)
     - at most 1, binding
     - 2
     - 0.749
     - 0.805
     - 0.722
   * - settling of a 10 mV step within 1 % (ns)
     - at most 1, binding
     - 3
     - 0.771
     - 0.833
     - 0.738
   * - least input conductance, 10 MHz to 100 GHz (uS)
     - at least 0, binding
     - 1
     - 0.0
     - 0.0
     - 0.0
   * - least input conductance, 10 MHz to 100 GHz (uS)
     - at least 0, binding
     - 2
     - 0.0
     - 0.0
     - 0.0
   * - least input conductance, 10 MHz to 100 GHz (uS)
     - at least 0, binding
     - 3
     - 0.0
     - 0.0
     - 0.0
   * - output common mode (V)
     - none
     - 1
     - 0.918
     - 0.850
     - 0.989
   * - output common mode (V)
     - none
     - 2
     - 0.918
     - 0.850
     - 0.989
   * - output common mode (V)
     - none
     - 3
     - 0.918
     - 0.850
     - 0.989
   * - supply current over 0 and +-0.4 V input (mA)
     - at most 3.6, stretch
     - 1
     - 2.31
     - 2.12
     - 2.49
   * - supply current over 0 and +-0.4 V input (mA)
     - at most 3.6, stretch
     - 2
     - 2.39
     - 2.21
     - 2.56
   * - supply current over 0 and +-0.4 V input (mA)
     - at most 3.6, stretch
     - 3
     - 2.39
     - 2.21
     - 2.56
   * - gain at 10 MHz (dB)
     - at least 6, stretch
     - 1
     - 8.53
     - 8.52
     - 8.76
   * - gain at 10 MHz (dB)
     - at least 6, stretch
     - 2
     - 8.53
     - 8.52
     - 8.76
   * - gain at 10 MHz (dB)
     - at least 6, stretch
     - 3
     - 8.53
     - 8.52
     - 8.76
   * - first -3 dB frequency (GHz)
     - at least 23.5, stretch (missed)
     - 1
     - 2.25
     - 2.02
     - 2.41
   * - first -3 dB frequency (GHz)
     - at least 23.5, stretch (missed)
     - 2
     - 2.06
     - 1.85
     - 2.20
   * - first -3 dB frequency (GHz)
     - at least 23.5, stretch (missed)
     - 3
     - 7.89
     - 6.42
     - 9.69
   * - the same with every spiral shorted (GHz)
     - none
     - 1
     - 2.19
     - 2.05
     - 2.25
   * - the same with every spiral shorted (GHz)
     - none
     - 2
     - 2.02
     - 1.90
     - 2.08
   * - the same with every spiral shorted (GHz)
     - none
     - 3
     - 6.07
     - 5.49
     - 6.58
   * - bw_ratio
     - at least 1.5, stretch (missed)
     - 1
     - 1.03
     - 0.99
     - 1.07
   * - bw_ratio
     - at least 1.5, stretch (missed)
     - 2
     - 1.02
     - 0.97
     - 1.06
   * - bw_ratio
     - at least 1.5, stretch (missed)
     - 3
     - 1.30
     - 1.17
     - 1.47
   * - peak-to-peak group delay to the -3 dB frequency (ps)
     - none
     - 1
     - 49.0
     - 53.9
     - 46.3
   * - peak-to-peak group delay to the -3 dB frequency (ps)
     - none
     - 2
     - 42.3
     - 47.3
     - 39.1
   * - peak-to-peak group delay to the -3 dB frequency (ps)
     - none
     - 3
     - 10.8
     - 13.4
     - 8.0
   * - input capacitance per side at 1 GHz (fF)
     - none
     - 1
     - 239
     - 228
     - 255
   * - input capacitance per side at 1 GHz (fF)
     - none
     - 2
     - 240
     - 228
     - 256
   * - input capacitance per side at 1 GHz (fF)
     - none
     - 3
     - 262
     - 252
     - 277
   * - ripple (dB)
     - at most 1.0, stretch
     - 1
     - 0
     - 0
     - 0
   * - ripple (dB)
     - at most 1.0, stretch
     - 2
     - 0
     - 0
     - 0
   * - ripple (dB)
     - at most 1.0, stretch
     - 3
     - 0
     - 0
     - 0

The shunt spiral of 1.664 nH barely peaks these stages. Shunt peaking wants an inductance of about
0.4 R\ :sup:`2` C, several nH for the 242 ohm loads against the next stage's input, and the
spiral's own capacitance on the load's top node takes back part of what it gives. Into the next
stage at slow, stage 2 is 3 % slower than with its spirals shorted. The bandwidth rows miss in both
loads, as without peaking, and the choice of the spirals and of the pair widths waits for the
sizing. The input capacitance is no row of the specification (see the design notes).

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
KLayout deck) and pex (on its own netlist) under ``signoff run``, and measures 11,156 um2. Its
model and the checks that hold the model are in the spiral model document.
