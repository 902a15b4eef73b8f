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
     - W 48 um, L 0.13 um, 12 fingers of 4 um
     - six two-finger units per side in the order ABBA ABBA ABBA, a dummy unit at each end
   * - tail
     - W 40 um, L 0.26 um, 10 fingers of 4 um
     - five two-finger units, a dummy unit at each end
   * - loads
     - rppd, w 2 um, l 1.6 um (242 ohm typical)
     - one per side, above the substrate ring

The inputs, outputs and ``vtail`` run on Metal2 rails across the rows, the tail node is a Metal1
bar between the pair and the tail, and the loads reach their output rails on Metal3. A ptap ring
on vss surrounds both rows. The cell measures 707 um2.

Figures
~~~~~~~

The figures below are for the extracted stage (Magic, resistance and capacitance), with each
output loaded by 50 fF. They were made by ``bash .ci/run`` on a clean clone of commit cd0fd8c,
which runs ``signoff run signoff/cml_la.toml`` whole; the values are from its
``build/signoff/cml_la/spec/values.csv`` and the benches' logs. The tail is biased in the benches
by a diode-connected tail unit fed with 0.5 mA from an ideal source, so the stage's current
follows the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Row
     - tt
     - slow
     - fast
   * - tail Vds, input at the output common mode (V)
     - stage_op
     - at least 0.1, binding
     - 0.310
     - 0.245
     - 0.384
   * - tail Vds, input at vdd - 0.38 V (V)
     - stage_op
     - at least 0.1, binding
     - 0.222
     - 0.162
     - 0.286
   * - tail Vds, input at vdd - 0.27 V (V)
     - stage_op
     - at least 0.1, binding
     - 0.308
     - 0.239
     - 0.377
   * - settling residue from a CTLE-like source (mV)
     - stage_tran
     - at most 1, binding
     - 1.2e-8
     - 1.2e-8
     - 1e-7
   * - output common mode (V)
     - stage_op
     - none
     - 0.933
     - 0.878
     - 0.999
   * - gain at 10 MHz (dB)
     - stage_ac
     - at least 6, stretch
     - 7.13
     - 6.75
     - 7.43
   * - first -3 dB frequency (GHz)
     - stage_ac
     - at least 23.5, stretch (missed)
     - 7.57
     - 6.97
     - 8.11
   * - supply current over 0 and +-0.4 V input (mA)
     - stage_op
     - at most 3.6, stretch
     - 2.24
     - 2.09
     - 2.35
   * - input capacitance per side at 1 GHz (fF)
     - stage_ac
     - at most 50, stretch (missed)
     - 125
     - 119
     - 132
   * - ripple (dB)
     - stage_ac
     - none
     - 0
     - 0
     - 0
   * - peak-to-peak group delay to the -3 dB frequency (ps)
     - stage_ac
     - none
     - 10.7
     - 11.7
     - 10.0

The stage's bandwidth and input capacitance miss their stretch rows. Without peaking the
bandwidth is set by the load and the 50 fF, and extraction adds about 12 fF of wiring to each
output (9.3 GHz on the schematic at tt against 7.6 GHz extracted). The input capacitance is mostly
the Miller and overlap capacitance of the 48 um pair, and it is the bound that the chain's first
stage must be sized under (see the design notes).

Two figure kinds are checked against ngspice's own operating values at tt on the schematic, in
``tests/test_stage_bench.py``: the gain (gm of the pair against the load's resistance and gds,
within 5 % of the bench) and the input capacitance (the pair's capacitances with the Miller term,
within 5 %). The group-delay figure is checked against the closed form of one pole in
``tests/test_figures.py``.
