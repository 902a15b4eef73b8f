Sizing
======

``pember_peak.sizing`` sizes the three stages of the chain on the chain model (see the chain model's
document) with a seeded differential evolution from scipy, writes the sizes file
``specs/cml_la.sizes.toml`` from which every view of the stages is generated, and verifies its best
candidates at transistor level in ngspice. The search is bounded by counts: members per variable,
generations and ngspice runs, never by time.

Search space
------------

Each stage has ten variables, so the chain has thirty. Every size is written on the kit's 5 nm grid,
and a chain that cannot be drawn or lies outside the range over which the wiring and its resistance
were fitted is refused and ranks last.

.. list-table::
   :header-rows: 1

   * - Variable
     - Range
     - Drawn as
   * - pair width per side
     - 10 to 120 um
     - two-finger units, at least one unit per 0.9 mA and at most one per 0.15 mA of rated current,
       at most 20 fingers
   * - pair length
     - 0.13 to 0.5 um
     -
   * - pair finger width
     - 1.25 to 10 um
     - the side's width follows from the finger count and the finger width
   * - load width
     - 1 to 4 um
     - at least the rated current over 1.2 mA/um
   * - drop
     - 0.22 to 0.45 V
     - the rppd length that gives this drop at the tail's nominal current, at the typical sheet
   * - tail units
     - 4 to 23
     - each unit mirrors iunit (0.12 mA) from the stand-in reference
   * - tail finger width
     - 1.25 to 10 um
     - at least 40 um of tail in all
   * - tail length
     - 0.13 to 0.5 um
     -
   * - coil turns
     - 1 to 6
     - 2 um TopMetal2 at 2.1 um spacing
   * - coil inner diameter
     - 20 to 150 um
     - at least the generator's least diameter for the turns

The rated current of a stage, for which every wire is drawn, is the tail's nominal current times
1.15, rounded up to 0.1 mA and at least 0.9 mA.

Peaking case B is searched. Case C is accepted as a choice and refused by name, because the stage
generator and the model hold only the shunt coil.

Bias
----

The sizing assumes the bias of the benches' stand-in reference at every corner: each tail mirrors
eight of its own units at iunit, so the stage current follows the tail node and neither a drop nor a
gain is held. The bias cell that realises a held drop or a held gain comes later, and the sizing must
be run again on its model.

Constraints and objective
-------------------------

Every candidate is evaluated at the three locked corners, each with stage 1's input at the chain's own
output level and at both ends of the CTLE's output range (nine cases), and its headroom also at four
crossings (ss, wcs, -40 C, 1.14 V; ff, bcs, 85 C, 1.26 V; sf, bcs, 85 C, 1.14 V; fs, wcs, -40 C,
1.26 V), each at the three input levels.

.. list-table::
   :header-rows: 1

   * - Hard constraint
     - Bound
     - Where
   * - tail margin of the headroom sum
     - at least 0 V
     - every stage, case and crossing
   * - supply current at full-scale input
     - at most 11.5 mA
     - the three corners at the chain's level, with the stand-in reference's 2.88 mA counted
   * - input-referred offset at 3 sigma
     - at most 8 mV
     - the three corners, from the kit's four mismatch terms and the rppd's
   * - stage 1's input capacitance per side
     - at most 150 fF
     - every case
   * - the gain's highest rise over its 10 MHz value up to 100 GHz
     - at most 1.0 dB
     - every stage and the chain, every case

A candidate that breaks a hard constraint ranks below every candidate that breaks none. Among the
rest, the objective is the worst normalised margin over the nine cases of the chain's gain against
18.3 dB, its bandwidth against 12.6 GHz, its ripple against 0.9 dB and its bw_ratio against 1.6, so
that a point that misses shows by how much. The chain's bandwidth behind a CTLE-like network (250 ohm
and stage 1's own coil, 20 fF) at slow adds a small secondary pull. The search sweeps 201 frequencies
from 10 MHz to 100 GHz, and the chosen point is judged again at 801.

Verification
------------

The best three distinct members of the last population are simulated at transistor level at the
three corners, two ngspice runs a corner, in at most 200 runs in all. Each stage is written in the own
extraction's form (every finger its own device with its drawn junctions, the rppd as extracted),
with the fitted wiring and wire resistance as elements where the model places them, and benched by
the generated benches. The record lays ngspice's figures beside the model's.

Attempt 1
---------

The first attempt ran ``python -m pember_peak.sizing.search specs/cml_la.toml --seed 1 --population 5
--generations 60 --jobs 7 --sizes specs/cml_la.sizes.toml --record data/sizing/attempt1.json --verify
/tmp/attempt1/verify`` at commit 4b63f65. It made 9,150 evaluations of the model in 1,240 s on seven
cores and 18 ngspice runs to verify its three finalists, against the 4,500 to 8,500 transistor-level
runs of each planning search (``python studies/sizing_benchmark.py``). Every one of the 150 members of
its last population meets every hard constraint. The record in ``data/sizing/attempt1.json`` holds the
point, its figures on the model at every case and the verification beside them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Pair
     - Tail
     - Load
     - Coil
   * - 1
     - 29.43/0.3 um, 6 fingers a side
     - 292.68/0.175 um, 36 fingers, 2.16 mA
     - 3.58 by 3.935 um
     - 4 turns, d 149.5 um, 5.36 nH
   * - 2
     - 26.72/0.3 um, 8 fingers a side
     - 201.63/0.225 um, 26 fingers, 1.56 mA
     - 2.655 by 3.375 um
     - 4 turns, d 126.5 um, 4.38 nH
   * - 3
     - 13.64/0.47 um, 4 fingers a side
     - 102.9/0.375 um, 14 fingers, 0.84 mA
     - 3.77 by 5.9 um
     - 2 turns, d 116.5 um, 1.11 nH

On the model the chain reaches 10.1 dB and 2.56 GHz at slow (12.5 dB and 3.17 GHz at tt, 15.0 dB and
4.16 GHz at fast), with no ripple, bw_ratio 1.29 to 1.83, stage 1's input capacitance 119 to 143 fF per
side, 6.7 to 7.5 mA of supply current at full-scale input with the stand-in reference's 2.88 mA
counted, and 7.1 to 8.0 mV of offset at 3 sigma. The worst margin is the bandwidth at slow with
stage 1's input at the CTLE's low end (2.51 GHz, -0.80 of 12.6 GHz). Behind a CTLE-like network at slow
the chain reaches 2.33 GHz. The point is limited by the offset and input-capacitance bounds together:
8 mV at 3 sigma needs a first pair of about 9 um2 of gate, and its capacitance then loads stage 1's
input up to the 150 fF bound, so the gain is bought with a drop and a length that cost bandwidth.

The three cells were drawn from the sizes file, extracted and benched by a whole ``signoff run
signoff/cml_la.toml`` at commit e564cd4. They pass drc, lvs, pex, lef and rebuilt, and every stage
row of the specification was simulated on the extracted netlists. The table gives each stage's figures
into its real successor (stage 3 into cload) from the model, from the transistor-level verification of
the best finalist and from the extracted cells (``python studies/sizing_record.py``).

.. include:: sizing_attempt1.inc

The verification and the extracted cells agree within 3 % of bandwidth and 0.02 dB of gain on every
stage at every corner, so the fitted wiring describes the drawn cells. The model itself reads the sized
stages slower than ngspice does on the same elements, at tt by 3 % on stage 1, 6 % on stage 2 and 14 %
on stage 3, where on the landed stage and the stage points it agreed within 5 %. The devices' figures agree
with a direct operating point within 0.4 %, so the cause lies in the half circuit and is not found yet.
Attempt 2, which refits the wiring on the drawn cells and sizes again, is not run.
