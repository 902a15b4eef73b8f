Chain model
===========

The sizing judges a candidate chain on a small-signal model of its differential half circuit, in
``pember_peak.model``. The model takes each stage's devices from the gm/ID tables at the stage's own
operating point, its load from the kit's rppd model, its coils from the spiral model and its wiring
from the fits of the generator's extracted layouts. It is evaluated at a corner and an input level
in tens of milliseconds, and it is held to the extracted stages that ``signoff`` simulates.

Operating point
---------------

Each stage's tail is a mirror of the benches' stand-in reference, eight of the stage's own tail units
at iunit (0.12 mA) each, so the stage current follows the tail node through the tail's output
conductance. ``model.op`` solves the tail node of each stage for its input common mode: the pair's
two halves, each at Vgs = Vin - Vtail, Vsb = Vtail and its drain voltage, carry the current that the
tail units give at Vds = Vtail. The tail's sources sit above the vss pin by the tail current times
r_vss, the ground net's fitted wire resistance, which degenerates the tail against the reference. The drop of each side is half that current times the load path,
which is the rppd in the form that the own extraction writes it (postsim=1, the heads less their
contacts), the coil's series resistance and the fitted wire resistance of the load's path. The output
level of stage k is the input level of stage k + 1. Stage 1's input is either the chain's own output
level, found by iteration as the benches find it, or an end of the CTLE's output range (vdd - 0.38 V
and vdd - 0.27 V).

The headroom sum of each stage follows from the solution:

    drop(k - 1) + Vgs(k) + lift(tail k) + vdss(tail k) + margin = vdd

where lift is the tail sources' rise over the vss pin and vdss is the tables' value for one tail finger at the reference's gate voltage and the tail's
Vds. ``op.headroom_faults`` lists every stage and case with a margin under a floor, and
``op.least_margin`` gives the least margin over cases.

Half circuit
------------

The differential half circuit holds, for each stage, the elements in the table. The tables are looked
up at each device's own finger width and length, in the single-finger form that the own extraction
writes. Nodes that are AC
ground in differential mode (vdd, vss, the tail node apart from its wire) are ground.

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Value
   * - gate wire
     - input pin and gates
     - r_gate of the resistance fit
   * - transconductance, gds
     - drains and sources
     - the tables' gm and gds of the side (finger width and length of the pair)
   * - source degeneration
     - sources and ground
     - half of r_source, the tail net's wire between the two sides
   * - Cgd, Cgs, Cgg - Cgs - Cgd
     - gate to drain, source and ground
     - the tables' capacitances, so the Miller effect comes out of the nodal solve
   * - Cdd - Cgd
     - drains and ground
     - the tables' drain capacitance with the drawn junction
   * - output T
     - drains, load head and output pin
     - r_drain, r_load and r_out of the resistance fit
   * - stripes
     - gates and drains to ground
     - in_stripe and out_stripe of the wiring fit
   * - wiring
     - input pin, output T, gate to drain, gate to the other drain
     - in_ground + 2 in_across, out_ground + 2 out_across, miller, cross
   * - load
     - load head and top head
     - the rppd, with its end capacitance as the extraction writes it
   * - coil
     - top head to vdd
     - r_top, then the 2-pi model (L, R, across, to the substrate through its resistance)

The last stage drives cload (50 fF). Every capacitance of the wiring fit is taken at the corner's
extraction style. The wire resistances are taken at the typical style at every corner, because the
own extraction writes Magic's wire resistance at the default style whatever the corner.

With every coil shorted the top head is joined to ground through the supply's wire, which gives the
response from which bw_ratio is taken. The same figure functions as the benches' post scripts give
gain_db, bw_ghz, ripple_db, oob_peak_db, gd_var_ps and the input capacitance per side (cin_ff at
1 GHz) of each stage and of the chain. With a CTLE-like drive the chain's input is fed through
250 ohm in series with a given coil, with 20 fF on the CTLE's node, and the chain's figures behind
it are reported as well.

The nodal solve is written out as a SPICE netlist of the same elements and run in ngspice by the
tests, which agree with the solve within 1e-4 at the slow corner, with and without the CTLE drive.

Against the extracted stages
----------------------------

The model is held to the stage points of ``make stage-points``: three-stage chains of one stage size,
each stage drawn, extracted by the own extraction and benched by ``signoff``. Stage 1 and stage 2
drive a like stage and stage 3 drives cload. The bounds are 0.3 dB of gain and 5 % of bandwidth;
the table comes from ``make model-check``.

.. include:: model_check.inc

Time per evaluation
-------------------

``python studies/model_benchmark.py`` evaluates the landed chain at the three corners and the three
input levels, each with its response with the coils shorted and its response behind a CTLE, and
prints the time per point. No test times it. At commit 855c7a3 (``python studies/model_benchmark.py
--rounds 3``) it gave a median of 114 ms and at most 320 ms per point on eight cores shared with
other runs. Most of the time goes to the nodal solve at 801 frequencies.
