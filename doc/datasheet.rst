Datasheet
=========

Gain stage ``cml_stage``
------------------------

``cml_stage`` is one CML gain stage of ``cml_la`` without peaking (case A). An sg13_lv_nmos
differential pair is biased by an sg13_lv_nmos tail whose gate is the port ``vtail``, and each
drain reaches vdd through an rppd load. Its sizes come from ``specs/cml_la.toml``.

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

From the bottom up, the cell holds the vss bus, the ``vtail`` rail, the tail row, the tail bar, the
input rails between two vss shields, the pair row, and the output rails on Metal3 over a vdd plane
with a vdd line between them. The loads sit above the ring, each over a strap bay at one side of
the rows. The cell measures 2481 um2.

Every conductor and cut array on the current path is rated for 3 mA, the whole tail current of a
fully switched side with margin over the fast corner. The op bench draws 2.57 mA at the fast corner
on the schematic (``tests/test_ratings.py`` at commit ff19e7f), and at that current the branches
nearest their ratings are these.

.. list-table::
   :header-rows: 1

   * - Branch
     - Drawn
     - Carries
     - Rating
   * - vss bus, tail bar (Metal1)
     - 3.0 um
     - 2.57 mA
     - 3.0 mA
   * - output rails (Metal3), vdd rail (Metal2)
     - 1.5 um
     - 2.57 mA
     - 3.0 mA
   * - rppd head contact bar
     - 3.86 um, rated as 11 cuts
     - 2.57 mA
     - 3.3 mA
   * - load head Via1 and Via2, vdd head Via1
     - 9 cuts each
     - 2.57 mA
     - 3.6 mA
   * - pair drain stripe (Metal1)
     - 0.16 um
     - 0.26 mA
     - 0.36 mA
   * - tail drain stripe (Metal1)
     - 0.16 um
     - 0.13 mA
     - 0.36 mA

Figures
~~~~~~~

The figures below are for the extracted stage (Magic, resistance and capacitance). They were made
by ``bash .ci/run`` with an empty HOME on a clean clone of commit ff19e7f, which runs ``signoff
run signoff/cml_la.toml`` whole; the values are from its ``build/signoff/cml_la/spec/values.csv``
and the benches' logs. The tail is biased in the benches by four diode-connected tail units fed
with 0.48 mA from an ideal source, so the stage's current follows the corner. ``stage_ac`` and
``stage_tran`` drive a like stage whose outputs carry 50 fF, as the first two stages of the chain
are loaded. ``stage_ac_last`` drives 50 fF alone, as the last stage is loaded.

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
     - 0.195
     - 0.108
     - 0.286
   * - tail margin over vdss, input at vdd - 0.38 V (V)
     - stage_op
     - at least 0, binding
     - 0.110
     - 0.027
     - 0.194
   * - tail margin over vdss, input at vdd - 0.27 V (V)
     - stage_op
     - at least 0, binding
     - 0.197
     - 0.112
     - 0.283
   * - tail Vds, input at the output common mode (V)
     - stage_op
     - at least 0.1, binding
     - 0.344
     - 0.272
     - 0.416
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
     - 0.413
   * - settling residue from a CTLE-like source, into a like stage (mV)
     - stage_tran
     - at most 1, binding
     - 0.220
     - 0.287
     - 0.155
   * - output common mode (V)
     - stage_op
     - none
     - 0.927
     - 0.865
     - 0.993
   * - supply current over 0 and +-0.4 V input (mA)
     - stage_op
     - at most 3.6, stretch
     - 2.36
     - 2.18
     - 2.54
   * - gain at 10 MHz, into a like stage (dB)
     - stage_ac
     - at least 6, stretch
     - 8.25
     - 8.09
     - 8.60
   * - first -3 dB frequency, into a like stage (GHz)
     - stage_ac
     - at least 23.5, stretch (missed)
     - 2.22
     - 2.08
     - 2.30
   * - peak-to-peak group delay to the -3 dB frequency, into a like stage (ps)
     - stage_ac
     - none
     - 40.4
     - 43.0
     - 38.7
   * - gain at 10 MHz, into 50 fF (dB)
     - stage_ac_last
     - at least 6, stretch
     - 8.25
     - 8.09
     - 8.60
   * - first -3 dB frequency, into 50 fF (GHz)
     - stage_ac_last
     - at least 23.5, stretch (missed)
     - 5.55
     - 5.06
     - 5.99
   * - peak-to-peak group delay to the -3 dB frequency, into 50 fF (ps)
     - stage_ac_last
     - none
     - 14.6
     - 16.0
     - 13.6
   * - input capacitance per side at 1 GHz, into 50 fF (fF)
     - stage_ac_last
     - none
     - 223
     - 215
     - 236
   * - ripple (dB)
     - stage_ac, stage_ac_last
     - none
     - 0
     - 0
     - 0

The stage misses its bandwidth rows in both loads. Without peaking the bandwidth is set by the load
resistance against the next stage's input, which is mostly the Miller and overlap capacitance of its
80 um pair. The input capacitance is no row of the specification (see the design notes).

The wiring capacitances below come from ``signoff extract`` on the same layout, read by
``tests/test_wiring.py`` (``python -m pytest -s tests/test_wiring.py`` at commit ff19e7f). Each
figure is the sum over every capacitor on the net, to any other net.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
   * - inp
     - 24.06
   * - inn
     - 24.11
   * - outp
     - 35.90
   * - outn
     - 36.13
   * - between outp and outn
     - 0.161

About 15 fF of each output's wiring is to vdd: the Metal3 rail over the plane, and the fingers and
plane around each drain line. That is the price of keeping the outputs apart.

Three figure kinds are checked against a second calculation on the schematic at tt. In
``tests/test_stage_bench.py`` the gain is held to gm of the pair against the load's resistance and
gds, and the input capacitance to the pair's capacitances with the Miller term, each within 5 % of
``stage_ac_last``. The tail margin is held within 15 mV to the tail's Vds less the knee of one tail
unit's output characteristic at the bench's gate voltage (the Vds at which its gds has fallen to a
tenth of its value at Vds = 0). The group-delay figure is checked against the closed form of one
pole in ``tests/test_figures.py``.
