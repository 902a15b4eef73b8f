Datasheet
=========

Gain stage ``cml_stage``
------------------------

``cml_stage`` is one CML gain stage of ``cml_la`` with shunt peaking (case B). An sg13_lv_nmos
differential pair is biased by an sg13_lv_nmos tail whose gate is the port ``vtail``, and each
drain reaches vdd through an rppd load and a shunt spiral on the vdd side of the load. Its sizes
and its coil come from ``specs/cml_la.toml``.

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
     - ten two-finger units per side in the order ABBA repeated five times, a dummy unit at each end
   * - tail
     - W 320 um, L 0.2 um, 40 fingers of 8 um
     - twenty two-finger units, a dummy unit at each end
   * - loads
     - rppd, w 4 um, l 3.465 um (242 ohm typical)
     - one per side, above the substrate ring
   * - shunt spirals
     - inductor2, w 2 um, s 2.1 um, d 56 um, four turns (1.664 nH and 11.9 ohm typical by the model)
     - one beside each side of the stage, between vdd (LA) and the load's top head (LB)

From the bottom up, the core holds the vss bus, the ``vtail`` rail, the tail row, the tail bar, the
input rails between two vss shields, the pair row, and the output rails on Metal3 over a vdd plane
with a vdd line between them. The loads sit above the ring, and the two coils beside the core with
their markers 62.2 um apart. The cell measures 271.4 um by 104.6 um (28,388 um2), nearly all of it
the coils' markers.

Every conductor and cut array on the current path is rated for 3 mA, the whole tail current of a
fully switched side with margin over the fast corner. The op bench draws 2.55 mA at the fast corner
on the schematic (``tests/test_ratings.py`` at commit 86146aa), and at that current the branches
nearest their ratings are these.

.. list-table::
   :header-rows: 1

   * - Branch
     - Drawn
     - Carries
     - Rating
   * - vss bus, tail bar (Metal1)
     - 3.0 um
     - 2.55 mA
     - 3.0 mA
   * - output rails (Metal3)
     - 1.5 um
     - 2.55 mA
     - 3.0 mA
   * - rppd head contact bar
     - 3.86 um, rated as 11 cuts
     - 2.55 mA
     - 3.3 mA
   * - load head Via1 and Via2, the spiral drops' Via2 to Via4
     - 9 cuts each
     - 2.55 mA
     - 3.6 mA
   * - pair drain stripe (Metal1)
     - 0.16 um
     - 0.25 mA
     - 0.36 mA
   * - tail drain stripe (Metal1)
     - 0.16 um
     - 0.13 mA
     - 0.36 mA

Figures
~~~~~~~

The figures below are for the stage's own netlist with parasitics (see the own extraction), at
the three corners. They were made by ``bash .ci/run`` with an empty HOME on a clean clone of commit
b881a47, which runs ``signoff run signoff/cml_la.toml`` whole; the values are from its
``build/signoff/cml_la/spec/values.csv`` and the benches' logs. The tail is biased in the benches by
eight diode-connected tail units fed with 0.96 mA from an ideal source, so the stage's current
follows the corner. ``stage_ac`` and ``stage_tran`` drive a like stage whose outputs carry 50 fF,
as the first two stages of the chain are loaded. ``stage_ac_last`` drives 50 fF alone, as the last
stage is loaded. The shorted figures are the same netlist with both spirals shorted by
``spirals_shorted``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Row
     - tt
     - slow
     - fast
   * - tail margin over vdss, input at the output common mode (V)
     - stage_op
     - at least 0, binding
     - 0.188
     - 0.096
     - 0.283
   * - tail margin over vdss, input at vdd - 0.38 V (V)
     - stage_op
     - at least 0, binding
     - 0.111
     - 0.026
     - 0.195
   * - tail margin over vdss, input at vdd - 0.27 V (V)
     - stage_op
     - at least 0, binding
     - 0.198
     - 0.111
     - 0.284
   * - tail Vds, input at the output common mode (V)
     - stage_op
     - at least 0.1, binding
     - 0.337
     - 0.260
     - 0.413
   * - tail Vds, input at vdd - 0.38 V (V)
     - stage_op
     - at least 0.1, binding
     - 0.259
     - 0.191
     - 0.324
   * - tail Vds, input at vdd - 0.27 V (V)
     - stage_op
     - at least 0.1, binding
     - 0.346
     - 0.276
     - 0.414
   * - settling residue from a CTLE-like source, into a like stage (mV)
     - stage_tran
     - at most 1, binding
     - 0.017
     - 0.040
     - 0.005
   * - output common mode (V)
     - stage_op
     - none
     - 0.918
     - 0.850
     - 0.989
   * - supply current over 0 and +-0.4 V input (mA)
     - stage_op
     - at most 3.6, stretch
     - 2.31
     - 2.12
     - 2.48
   * - gain at 10 MHz, into a like stage (dB)
     - stage_ac
     - at least 6, stretch
     - 8.54
     - 8.53
     - 8.77
   * - first -3 dB frequency, into a like stage (GHz)
     - stage_ac
     - at least 23.5, stretch (missed)
     - 1.82
     - 1.62
     - 1.98
   * - the same with the spirals shorted (GHz)
     - stage_ac
     - none
     - 1.80
     - 1.66
     - 1.88
   * - bw_ratio, into a like stage
     - stage_ac
     - at least 1.5, stretch (missed)
     - 1.01
     - 0.97
     - 1.05
   * - peak-to-peak group delay to the -3 dB frequency, into a like stage (ps)
     - stage_ac
     - none
     - 48.0
     - 53.8
     - 43.8
   * - gain at 10 MHz, into 50 fF (dB)
     - stage_ac_last
     - at least 6, stretch
     - 8.54
     - 8.53
     - 8.77
   * - first -3 dB frequency, into 50 fF (GHz)
     - stage_ac_last
     - at least 23.5, stretch (missed)
     - 6.13
     - 5.01
     - 7.52
   * - the same with the spirals shorted (GHz)
     - stage_ac_last
     - none
     - 5.06
     - 4.51
     - 5.59
   * - bw_ratio, into 50 fF
     - stage_ac_last
     - at least 1.5, stretch (missed)
     - 1.21
     - 1.11
     - 1.35
   * - peak-to-peak group delay to the -3 dB frequency, into 50 fF (ps)
     - stage_ac_last
     - none
     - 13.6
     - 16.5
     - 10.8
   * - input capacitance per side at 1 GHz, into 50 fF (fF)
     - stage_ac_last
     - none
     - 282
     - 275
     - 296
   * - ripple (dB)
     - stage_ac, stage_ac_last
     - at most 1.0, stretch
     - 0
     - 0
     - 0

The shunt spiral of 1.664 nH barely peaks this stage. Shunt peaking wants an inductance of about
0.4 R\ :sup:`2` C, several nH for the 242 ohm loads against the next stage's input, and the
spiral's own capacitance on the load's top node takes back part of what it gives. Into a like
stage at slow the peaked stage is 3 % slower than the shorted one. The bandwidth rows miss in both
loads, as without peaking, and the choice of the spiral and of the pair width waits for the sizing.
The input capacitance is no row of the specification (see the design notes).

The wiring capacitances below are read from the stage's own netlist at the typical style by
``tests/test_wiring.py`` (``python -m pytest -s tests/test_wiring.py -m slow`` at commit
6d6e775). Each figure is the sum over every capacitor on the net, to any other net. The own
extraction document gives the same nets at the slow and fast corners' styles.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
   * - inp
     - 24.06
   * - inn
     - 24.11
   * - outp
     - 36.73
   * - outn
     - 36.96
   * - between outp and outn
     - 0.161

About 21 fF of each output's wiring is to vdd (21.10 fF on outp and 21.15 fF on outn, printed by
the same test): the Metal3 rail over the plane, and the fingers and plane around each drain line.

Three figure kinds are checked against a second calculation on the schematic at tt. In
``tests/test_stage_bench.py`` the gain is held to gm of the pair against the load's resistance and
gds, and the input capacitance to the pair's capacitances with the Miller term, each within 5 % of
``stage_ac_last``. The tail margin is held within 15 mV to the tail's Vds less the knee of one tail
unit's output characteristic at the bench's gate voltage (the Vds at which its gds has fallen to a
tenth of its value at Vds = 0). The group-delay figure is checked against the closed form of one
pole, and bw_ratio against two single poles, in ``tests/test_figures.py``.

Spiral cell ``spiral``
----------------------

``spiral`` holds the specification's coil alone, between the ports LA, LB and sub, drawn by the
project's own generator in the kit's inductor2 conventions. It passes drc, lvs (through the kit's
KLayout deck) and pex (on its own netlist) under ``signoff run``, and measures 11,156 um2. Its
model and the checks that hold the model are in the spiral model document.
