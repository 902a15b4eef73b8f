Design review
=============

The findings below were raised on the plan of ``cml_la`` before design work started, on its later
changes, and on the stages as they were built. Each finding is listed with the fix that the design carries and the test or run that
covers it. A finding whose test belongs to a part that is not built yet says so, and that part
stands in ``signoff/pending`` until it is built.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - At ss, wcs, 85 C and 1.14 V the planning point leaves 0.030 V across the tail, so a loop
       that holds tail current cannot add current.
     - high
     - The current-holding loop is dropped. The stage (80/0.13 um pair, 320/0.2 um tail, 4 by
       3.465 um rppd loads) keeps its tail above its own vdss at every corner, in the common
       p-substrate (see R17).
     - The binding margin rows ``stage_tail_margin``, ``_ctle_lo`` and ``_ctle_hi`` and the Vds
       rows on the extracted stage at tt, slow and fast under ``signoff run``. The sizing test that
       rejects a point breaking the headroom sum comes with the optimiser, and the slow-cold
       crossing run with the crossings study; neither is built yet.
   * - R2
     - The bandwidth figure took the highest -3 dB crossing, which lands on the series spiral's
       resonance.
     - high
     - ``bw_ghz`` is the first downward crossing, the sweep ends at 100 GHz, ripple stops at the
       last maximum below ``bw_ghz``, and ``oob_peak_db`` is printed.
     - ``tests/test_figures.py`` on a stored response with an out-of-band peak above its first
       crossing, which expects the first crossing.
   * - R3
     - The spirals' own capacitance was budgeted 2.5 to 6 times too low.
     - high
     - The 2-pi capacitances come from the bundle expression of each coil (see R23), the shunt
       spiral sits on the vdd side of the load, and the B or C choice is made with that
       capacitance in the model.
     - ``tests/test_spiral_model.py`` holds each swept coil's capacitance to the 2-D solve within
       10 %, and the spiral model document records Magic's value beside it. The peaked stage (case
       B) carries its spirals' capacitance in its own netlist, with the shunt spiral on the vdd
       side, and is benched at three corners under ``signoff run``. The sizing's recorded B and C
       comparison is not built yet.
   * - R4
     - The offset budget left out the kit's length mismatch, which does not shrink with area.
     - high
     - Offset is budgeted with all four kit terms and the rppd spread, and the first pair is
       lengthened as well as widened.
     - Not built yet: the 40-sample offset row, the larger Monte Carlo run and the hand check of
       one sample come with the chain.
   * - R5
     - Fixed tail current makes the gain follow the resistor corner.
     - medium
     - The bias holds the load drop under a ceiling set by the headroom (see R13).
     - Not built yet: it comes with the bias cell and the crossings run.
   * - R6
     - Magic drops the IND marker on reading GDS, so the own extraction could not find the
       spirals.
     - medium
     - The spiral bodies are cut from a copy of the GDS with klayout.db before Magic reads it, the
       stubs are labelled with the schematic's nets, and each coil is written back from its 2-pi
       model beside Magic's netlist.
     - ``tests/test_extract.py`` holds the cut copy to keep every stub label and each written
       element to the model, and refuses a coil without its marker and a marker without its coil.
       The spiral cell and the peaked stage pass pex on the own netlist under ``signoff run``.
   * - R7
     - ngspice ``.pz`` returns only half of the poles of a peaked stage.
     - medium
     - Z_T(s) is compared with the complex ``.ac`` response point by point, and a ``.pz``
       iteration-limit warning counts as a failure.
     - Not built yet: it comes with the Z_T(s) invariant.
   * - R8
     - A shorted output voids the gain bench instead of failing its row.
     - medium
     - ``gain_db`` is 20 log10 of the magnitude floored at 1e-12.
     - ``tests/test_figures.py`` on a stored response with its outputs tied, which expects a low
       gain and no error.
   * - R9
     - A fault entry needs a row that passes on the clean design, and ``bw_ratio`` is too close to
       catch the halved inductors.
     - medium
     - The halved-inductor fault names ``spec:bw``, and each fault entry stays in
       ``signoff/pending`` while its row is open.
     - Not built yet: the fault entries come with the parts they guard.
   * - R10
     - The supply current was measured only at balance.
     - medium
     - ``idd_ma`` is the largest current over differential inputs of 0 and plus and minus full
       scale (0.4 V).
     - Each stage's op deck takes the largest current over the three inputs, and the rows
       ``stage1_idd`` to ``stage3_idd`` are run at every corner. The chain's op bench is not built
       yet.
   * - R11
     - The spirals alone exceed the core-area stretch row.
     - low
     - The row prints unmet in the first release.
     - Not built yet: the ``core_area`` stretch row needs the chain's layout.
   * - R12
     - Two reviewers expected ``signoff`` LVS to read each spiral as a wire.
     - not reproduced
     - A one-spiral trial cell passed ``signoff`` LVS with the kit's KLayout deck, and the project's
       own coil is drawn so that the deck reads its w, s, d and nr_r exactly.
     - The cell ``spiral`` passes drc and lvs under ``signoff run``, and the sweep of 14 coils in
       the spiral layout document (turns 1 to 6, w 2 to 4 um, d 20 to 150 um) passes both.

Findings of the bias review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - R13
     - Neither bias reaches 18 dB at the sf, bcs, 85 C, 1.14 V crossing within the headroom, and a
       gain loop there has no operating point.
     - high
     - The gain loop has a drop ceiling set by the headroom at the lowest supply, and the chain
       is sized to meet 18 dB at that ceiling everywhere.
     - Not built yet: the bias cell's start-up and stability benches and the crossings run.
   * - R14
     - The cold crossing's bandwidth loss was put down to a fixed gain-bandwidth product, which
       the runs do not bear out.
     - medium
     - The explanation is withdrawn, and each crossing's bandwidth is a sizing constraint.
     - Not built yet: the crossings run on the sized chain.
   * - R15
     - The sf crossing's ripple of 2.2 dB was neither mended nor listed.
     - medium
     - Ripple is held at 0.9 dB at every corner and crossing in the sizing.
     - Not built yet: the crossings run. The ripple figure itself is tested in
       ``tests/test_figures.py``.
   * - R16
     - The sizing row and the headroom rule disagreed on where headroom is checked.
     - medium
     - The constraints are checked at every corner and crossing with the bias's own drop.
     - Not built yet: the sizing test that rejects a point breaking the constraint at bcs.

Cases from the second review
----------------------------

A second review of the plan, made by reading only, raised three cases at the CTLE interface.
Each was run on the stage's own netlist at the three corners by ``bash .ci/run`` on a clean clone
of commit b881a47, which runs ``signoff run signoff/cml_la.toml`` whole.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - What the stage showed
     - Where it stands
   * - The input capacitance is not bounded, so offset can grow the first pair until the CTLE
       cannot drive it.
     - The case holds. The 80/0.13 um pair presents 275 to 296 fF per side at 1 GHz into 50 fF
       (the last stage's ac bench), mostly Miller and overlap capacitance.
     - Open. The row ``stage1_cin`` bounds stage 1's input capacitance at 150 fF per side at
       every corner, and the 80/0.13 um pair misses it (see the datasheet). The row is a
       stretch row, and the miss is listed in ``signoff/pending``, until the sizing holds the
       same bound as a hard constraint (R43), and the plan's stretch row ``bw_from_ctle``
       stands in ``signoff/pending`` until the chain's bench is built.
   * - The benches take the input common mode from the chain's own output, which a CTLE with
       a fixed tail current does not track.
     - With the input at vdd - 0.38 V, the low end of a CTLE's output range, the stage's tail
       sits at 0.191 V at the slow corner, 0.026 V above its own vdss.
     - Met on the stage by the binding rows ``stage_tail_vds_ctle_lo``, ``_hi`` and the margin
       rows. The chain's benches at both ends come with the chain and are listed in
       ``signoff/pending``.
   * - A chain that oscillates in common mode passes every differential row.
     - The stage driven from a CTLE-like source (240 ohm and 1.8 nH loads) settles to 5 to 40 uV
       peak-to-peak late in each full-scale and common-mode step (``stage_ring``). The stage's
       pair sits in the common p-substrate, so no isolated-well junction is left out of its
       netlist. The same bench with a cross-coupled pair and a 2 nH tank added across the outputs
       fails the ring row (``tests/test_stage_bench.py``), so it does fail on a stage that
       oscillates.
     - Met on the stage by the binding row ``stage_ring``. The chain with its spirals, at every
       corner and crossing, is listed in ``signoff/pending``.

Findings of the first-stage review
----------------------------------

Two reviewers read the landed ``cml_stage`` (case A) and probed it with ngspice on the schematic
and on the extracted netlist at the slow corner. The stage was repaired before the spiral work.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - R17
     - The tail headroom row (Vds at least 0.1 V) passed a tail in triode: 0.245 V against a
       vdss of 0.320 V at slow, and 0.162 V with the input at vdd - 0.38 V.
     - high
     - Each stage's op deck prints the tail's margin over a probe unit's vdss at the output level,
       and stage 1's also at both ends of a CTLE's range. The pair is widened to 80 um and the tail made 320/0.2 um, so
       the margin holds at every corner. The Vds rows stay.
     - The binding rows ``stage1_tail_margin`` to ``stage3_tail_margin``,
       ``stage1_tail_margin_ctle_lo`` and ``stage1_tail_margin_ctle_hi`` (at least 0 V) on the extracted stage at tt, slow and fast
       under ``signoff run``. ``tests/test_stage_bench.py`` holds the margin at tt to the knee
       of one tail unit's output characteristic in a second simulation (within 15 mV), and shows
       a tail in triode at slow giving a negative margin. ``studies/stage_headroom.py`` records
       the sizes tried.
   * - R18
     - The stage benches loaded each output with 50 fF, which only the last stage sees.
     - high
     - Each stage is benched in a chain of the three stage cells with cload on stage 3, so stages
       1 and 2 drive their successors and stage 3 drives cload alone.
     - The stretch rows ``stage1_bw`` to ``stage3_bw`` at tt, slow and fast under ``signoff
       run``. Both miss, and the miss ``stage_bandwidth`` in ``signoff/pending`` states the
       loaded figures.
   * - R19
     - Narrow metal carried more than the kit's current-density ratings: tail drain stripes,
       the ptap ring as the only vss path, and the rppd heads and their vias.
     - high
     - The generator sizes every conductor and cut array for ``rated_current`` (3 mA), draws a
       vss bus apart from the substrate ring, and refuses a size whose fixed parts cannot carry
       that current. The tail's 20 units carry 0.15 mA per drain stripe, and the loads are 4 um
       wide.
     - ``tests/test_ratings.py`` holds every branch of the drawn stage against its rating at the
       op bench's supply current at the fast corner, fails a current just past the tightest
       branch, and refuses a rated current just past the load heads' contacts.
   * - R20
     - The output rails ran side by side (3.38 fF across the outputs), and inn ran beside the
       tail bar (11.6 fF against 9.5 fF on inp).
     - medium
     - The inputs run between vss shields with every gate line crossing both rails. The outputs
       run on Metal3 over a vdd plane with a vdd line between them, and vdd fingers separate
       neighbouring drain lines.
     - ``tests/test_wiring.py`` runs ``signoff extract`` on the freshly drawn stage and asserts
       that inp and inn, and outp and outn, agree within 5 % and that the outputs couple through
       less than 0.5 fF. Stored netlists just past each bound, in both orders, fail.
   * - R21
     - The figure scripts accepted cut-short data: an ac response cut at 9.44 GHz, and a
       transient with hold = 4 ns that shows windows 1 to 5 only.
     - medium
     - The ac figures refuse a sweep that does not end at 100 GHz, ``ring_mv`` refuses a run
       that does not show exactly its windows, and each transient deck stops after its last hold.
     - ``tests/test_figures.py`` on a stored response cut at 9.44 GHz and a stored transient
       with hold = 4 ns over the old 21 ns stop, each failing with the file named.
       ``tests/test_stage_bench.py`` runs a transient deck with another hold and finds every
       window.
   * - R22
     - Two tests repeated what ``signoff`` checks: the committed schematic against the generated
       one, and the port labels.
     - low
     - The two tests are removed. ``signoff`` holds the committed views to the rebuilt ones and
       checks the ports in LVS.
     - None, by design.

Findings on the spiral capacitance and the plan's second changes
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - R23
     - Magic's extraction of a coil drawn as plain metal counts every turn as an isolated line, so
       2-pi capacitances taken from it double for a multi-turn coil.
     - high
     - The capacitance to substrate comes from the bundle expression (each side of the octagon as
       the bundle of its turns, plate term and the fringe of its two outer edges), with heights
       and permittivities read from the kit's stack file. Magic's value is kept beside it as an
       upper bound.
     - ``tests/test_spiral_model.py`` holds the expression to a 2-D finite-difference solve within
       10 % for 1, 2, 4 and 6 lines (within 3.4 %) and for every swept coil (within 3.5 %). The
       finding's own 2-D figures (81.5 and 34.6 aF/um) match a solve with the permittivity of the
       oxide everywhere, without the nitride and air above TopMetal2 that the project's solve
       holds. Magic 8.3.629 gives 46.5 to 60 aF/um of track on the swept coils, not 68.8.
   * - R24
     - No coil of four or more turns at minimum width can pass a test that holds the model between
       half of Magic's value and Magic's value.
     - high
     - Each coil's model is tested against the 2-D solve, and Magic's value is recorded beside it.
       The half-of-Magic floor is ``signoff``'s, on a cell's whole netlist.
     - The spiral model tests and the spiral model document, where the model is 0.54 of Magic's
       value at the specification's coil and 0.48 to 0.50 at six turns and w 2 um. The peaked
       stage and the spiral cell pass pex on their own netlists under ``signoff run``, where the
       floor applies to each cell's whole netlist.
   * - R25
     - The feasibility conclusion came from a point that breaks the ripple bound at the crossings,
       and a compact layout makes that worse.
     - high
     - The gap is restated with the crossings held, and a peaking network chosen for the least
       sensitivity to the resistor corner comes first in the order of measures.
     - Not built yet: the sizing's recorded attempts with each crossing's ripple as a constraint,
       and the crossings run, come with the optimiser and the crossings study.
   * - R26
     - The headroom rule used a stage's own drop, but its gate sits at the previous stage's output
       level.
     - high
     - The rule reads the previous stage's drop with this stage's Vgs and its tail's vdss.
     - The stage's margin rows take the input at the stage's own output level and at both ends of a
       CTLE's range. The chain's op bench with a margin row per stage, and the sizing test on a
       tapered point, are not built yet.
   * - R27
     - The halved-inductor fault patched the model's expression, which does not reach the netlist
       that ``signoff`` simulates.
     - medium
     - The fault patches the expression that writes each spiral's inductance into the extracted
       netlist, and its build re-extracts the unchanged GDS.
     - Not built yet: the fault entry comes with the own extraction, once ``spec:bw`` passes on the
       clean design.
   * - R28
     - A stage benched into a like stage carries the wrong load once the stages are tapered.
     - medium
     - Each stage bench drives the cell that follows it in the chain, loaded as in the chain.
     - Each stage's decks drive the stage cells that follow it, each loaded as in the chain, and the
       generator writes them from each stage's own sizes, so a tapered chain is benched as drawn.
       Today the three stages hold the same sizes.

Findings on the peaked stage and the plan's third changes
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - R30
     - The own extraction with resistance counted every coupling capacitor twice, once as written
       and once as capacitance to vss (57.1 fF on outp of the case-A layout, 26.7 fF of it to vss,
       against 35.9 fF from ``signoff extract``).
     - high
     - Every capacitor comes from a capacitance-only pass of the same extraction, and the
       resistance pass contributes resistors and devices. Both run on the flattened layout, so the
       device terminals sit on the resistor networks.
     - ``tests/test_extract_stage.py`` holds every net's total in the rc netlist to the c
       netlist's within 1 %, and outp and outn of the case-A layout to ``signoff extract``'s within
       2 %. ``tests/test_drain_resistance.py`` finds every pair drain on its output net's network,
       and one drain's resistance to its load within 20 % of a hand sum.
   * - R31
     - Extracted pair devices carried the model's default junction areas, and the two outputs
       differed (27.3 and 46.9 fF of drain junction at slow).
     - high
     - The areas were lost where ext2spice wrote each net's lumped area on one finger of the
       hierarchical read. On the flattened layout each finger carries its drawn area and perimeter.
     - ``tests/test_junctions.py`` at the slow corner's operating point: 15.16 fF on outp and on
       outn of the extracted stage, against 15.12 fF on the schematic (at commit 6d6e775).
       ``signoff extract`` of a spiral-free cell was not found to lose areas, because it extracts
       the flattened layout.
   * - R32
     - A failed Magic run passed as a fresh extraction.
     - medium
     - Every netlist of an earlier run is removed first. A non-zero exit, an error in Magic's log
       or a netlist left unwritten fails the extraction with the log's path, and the scratch
       folder is removed unless one is given.
     - ``tests/test_extract.py`` with stand-in Magic commands that exit 1, that exit 0 and write
       nothing over an earlier run, and that report an error.
   * - R42
     - The own extraction wrote nominal wiring capacitance at every corner.
     - medium
     - Each capacitor is written at its typical value with a scale that ``cap_cpara`` sets to the
       hrhc or lrlc style's value, and each coil's capacitances follow TopMetal2's ratio.
     - ``tests/test_extract_stage.py`` holds each port net's total at the worst and best styles to
       its ratio in Magic's passes within 1 %, reads outp at slow in ngspice, and fails a netlist
       simulated without ``cap_cpara``.
   * - R37
     - The spiral's inductance read 21 to 26 % below the kit PCells' stated estimates, and about
       8 % below a filament sum of the drawn centre line at the specification's coil.
     - high
     - The cause is the metal's thickness: the model takes the partial self inductance of 3 um
       TopMetal2 bars 2 um wide, where the kit's figures and that filament sum count the metal as
       a sheet. A volume sum that cuts every bar into filaments of equal current agrees with the
       model, and the model keeps its thickness term.
     - ``tests/test_spiral_model.py`` holds the model to the project's filament sum within 5 %
       over the sweep, that sum to the volume sum within 5 %, and the kit's estimates to the volume
       sum without thickness within 10 %. The model against the kit's estimates within 10 % stays
       as the listed miss ``pember-peak-miss:spiral_kit_inductance`` (-26 % and -21 %).
   * - R33
     - The stage's wiring was ten times what the bandwidth allows: about 36 fF on each output net
       and 24 fF on each input net after R30, about 60 fF on a node between stages.
     - high
     - The stage is drawn as two mirrored halves, each collecting its drains on a short bus with its
       load over the bus's middle and its gates on a rail laid over their pads, with no vdd plane
       and no shields. A node between stages carries 9.20 fF per side, the two sides equal.
     - ``tests/test_wiring.py`` prints every net of the extracted stage and fails a node past
       10 fF per side or sides more than 2 % apart; stored netlists just past each bound, in both
       orders, fail. The design notes record the attempts.
   * - R34
     - The generator refused the sizes that the sizing needs: the spiral leads' drops beside a load
       narrower than about 3.1 um, and a 0.16 um drain stripe carrying 1.1 mA.
     - high
     - Each load's drops sit over its top head whatever the load's width, the loads keep clear of
       the axis by the drops and their own outline, and a unit past its stripes' rating is
       strapped along them by width on Metal2 and Metal3. The rated current is bounded only by the
       load PCell's own parts.
     - ``tests/test_stage_range.py`` builds a grid of the range with the generator's own checks,
       and ``make range-sweep`` runs a covering set of 15 points, the landed and the planning
       middle stages among them, through ``signoff`` drc and lvs (the specification document's
       table).
   * - R39
     - The 10 fF wiring bound counted the pair's own finger-stripe coupling, which grows with width.
     - medium
     - The coupling of the output and input nets to the tail node is set apart and printed beside
       the node's figure.
     - ``tests/test_wiring.py`` prints 10.9 fF of stripe coupling per node beside the 9.20 fF of
       wiring.
   * - R41
     - A sweep over every corner of the sizing's range cannot run in CI.
     - medium
     - The generator's own rule and rating checks run over a grid of the range in the tests, and
       a covering set runs through ``signoff`` from a make target outside CI.
     - ``tests/test_stage_range.py`` and ``make range-sweep`` (78 s on 8 workers).
   * - R35
     - The stage benches hard-coded their tail reference and their vdss probe, so they would go
       stale when the tail's sizes moved.
     - high
     - The generator writes every deck that names a device size from the specification, with a
       title line that names it, and ``signoff``'s [[rebuilt]] holds the committed decks to the
       built ones. Each stage's probe and reference are copies of its own tail unit.
     - ``tests/test_benches.py`` changes each stage's tail length and finger width in a copy of the
       specification and finds the probe and the reference of every deck following, and every
       title naming the generator.
   * - R36
     - One stage size served all three positions, so every stage was sized for the CTLE's low
       input level.
     - high
     - The specification holds a size per stage, drawn as ``cml_stage1`` to ``cml_stage3``. Only
       stage 1's rows take the CTLE's input range; stages 2 and 3 take their input from the stage
       before. Each stage is benched into its real successor, and stage 3 into cload.
     - ``tests/test_spec.py`` reads three stages and refuses another count, and the rows of each
       stage under ``signoff run``. The three stages hold the same sizes until the sizing writes
       its own.
   * - R38
     - Stage 1's tail current, and with it stage 1's output level, follows stage 1's input level
       from the CTLE, so stages 2 and 3 do not see the level that their tails were sized for. At
       slow a tail set for 2.86 mA runs about 8 % under that current at the CTLE's low end and 5 %
       over it at the high end, which leaves up to 0.7 dB of gain unjudged and moves stage 2's
       input by about 20 mV.
     - high
     - The chain model solves every stage's operating point with stage 1's input at the chain's
       own output level or at either end of the CTLE's range (``op.ctle_levels``, and
       ``op.chain_op`` with ``vin``), so stage 1's drop and the level that stages 2 and 3 see
       follow stage 1's input. The sizing (``pember_peak.sizing``) holds its constraints at all
       three levels at every corner, and the chain's benches will run at all three with every row
       bound at each.
     - Stage 1's Vds and margin rows at both ends of the CTLE's range
       (``stage1_tail_vds_ctle_lo`` and ``_hi``, ``stage1_tail_margin_ctle_lo`` and ``_hi``) on
       the extracted stage at tt, slow and fast under ``signoff run``. Stages 2 and 3 are benched
       only with stage 1 at the chain's own level, which stands in ``signoff/pending``
       (``pember-peak-miss:ctle_common_mode``). ``tests/test_model_headroom.py`` holds the
       model's margin to the op bench at the chain's own level only, and no test holds the model
       at the CTLE's ends yet. The sizing judges every candidate at the three levels
       (``sizing.judge``), and its record gives the margins of each stage at each
       (``data/sizing/attempt1.json``). The chain's op, ac and offset benches at three levels are
       not built yet.
   * - R40
     - Stage 1's input capacitance was only reported, though the CTLE that drives it is a like
       CML stage with a load of a few hundred ohm. At slow an 80/0.13 um pair presents about
       194 fF per side with its Miller term, a pole near 3.1 GHz behind 266 ohm, which a bench
       driven from an ideal source cannot show.
     - high
     - The plan's stretch row ``bw_from_ctle`` (the chain's bandwidth driven through a like
       stage's output network, at least 12 GHz) is written in the configuration, and that
       bandwidth is a secondary objective of the sizing. The chain model reports stage 1's input
       capacitance per side (``cin_ff``) and the chain's figures behind 250 ohm, a coil and
       20 fF on the CTLE's node.
     - The binding row ``stage1_cin`` (at most 150 fF per side) on the extracted stage at tt,
       slow and fast under ``signoff run``. The sized stage 1 reads 125.4 to 141.9 fF (the whole
       run of commit e564cd4), where the earlier 80/0.13 um pair read 228 to 255 fF.
       ``tests/test_model_ngspice.py`` holds the model's half circuit with the CTLE drive to
       ngspice on the same network within 1e-4 at slow. Nothing measures the drawn chain behind a
       CTLE yet. The row ``bw_from_ctle`` stands in ``signoff/pending`` until its bench
       ``ac_ctle`` is built. The sizing carries it as a secondary objective, and its attempt 1
       reaches 2.33 GHz behind the network at slow on the model.
   * - R43
     - Fed from an ideal source, a sizing buys stage 1's headroom at the CTLE's low end with a
       first pair so large that no CTLE can drive it. A planning chain that met 12.4 GHz and
       17.9 dB at slow had a first pair of about 1 pF per side and fell to 0.61 GHz behind
       250 ohm. A search driven through a CTLE-like network throughout found at best about
       9.6 GHz at slow.
     - high
     - Stage 1's input capacitance is a hard constraint of the sizing, at most 150 fF per side at
       every corner and input level. The chain's bandwidth behind a CTLE-like network is the
       stretch row ``bw_from_ctle`` and a secondary objective (see R40). The datasheet states
       the CTLE output resistance that the input needs, 88 ohm per side at the bound.
     - ``tests/test_sizing.py`` takes a case just inside and just past the bound (149.9 and
       150.1 fF). The sizing reads ``cin_ff`` from the chain model at each corner and input level,
       and the binding row ``stage1_cin`` holds the drawn stage under ``signoff run``.
       ``bw_from_ctle`` stands in ``signoff/pending`` until its bench is built.
   * - R44
     - The ripple figure stops at the bandwidth, so a case-C chain that meets the ripple row can
       still resonate out of band. Planning chains rose 12 to 22 dB above their 10 MHz gain
       between 25 and 36 GHz, near the series coils' own resonance.
     - high
     - ``oob_peak_db`` is the highest gain from ``bw_ghz`` to 100 GHz over the gain at 10 MHz,
       and it must be at most 1.0 dB. Each stage holds it in a project row (``stage1_oob_peak`` to
       ``stage3_oob_peak``), and the chain will hold it in a row of its own at every corner and
       input level once its bench exists. The chain model computes it for every stage and for the
       chain with the benches' figure functions, and the sizing holds the gain's highest rise
       over its 10 MHz value up to 100 GHz, in and out of band, to 1.0 dB as a hard constraint.
     - ``tests/test_figures.py`` on a stored response that resonates at 58.4 GHz above its first
       crossing, which expects the first crossing and an out-of-band peak over 0.5 dB. The rows
       ``stage1_oob_peak`` to ``stage3_oob_peak`` at tt, slow and fast under ``signoff run``; the
       sized stages read -3.00 to -3.04 dB in the whole run of commit e564cd4.
       ``tests/test_sizing.py`` takes a case just inside and just past the sizing's bound
       (0.995 and 1.005 dB). Stage 1 at the CTLE's ends and the chain's row are not built yet.
   * - R45
     - A transient bench of full-scale steps cannot see a stage whose small-signal input
       conductance has turned negative, because the chain limits.
     - medium
     - Each stage's transient deck ends with a 10 mV differential step whose settling within 1 %
       must take at most 1 ns, and each stage's ac deck prints its least input conductance up to
       100 GHz, which must stay positive.
     - The binding rows ``stage1_settle`` to ``stage3_settle`` and ``stage1_gin`` to
       ``stage3_gin`` at three corners. ``tests/test_stage_bench.py`` adds 400 fF from each of
       stage 2's inputs to its output of the same name in a copy of the deck and finds the settle row
       failing and the input conductance negative, while the ring row still passes.
   * - R46
     - After the sizing, three documents described the earlier d 56 um coil and the datasheet
       called the stages alike.
     - low
     - They name the sized coil (d 149.5 um) and the generated model values.
     - No test. The values come from ``veriloga/spiral.va``.
