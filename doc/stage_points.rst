Stage points
============

The stage-points study builds a chain of three like stages at a few points of the stage
generator's range and records each stage's figures from the project's own benches at the three
corners tt, slow and fast. Every figure is taken twice, from the extracted stages and from the
schematic stages, so that a small-signal model of the chain can be held to the extracted figures
and its error split into a device part and a wiring part. ``make stage-points`` runs the study
outside CI, and it writes the figures files, each point's specification and the tables below.

Points
------

Four points are built. The landed point is stage 1 of the chain's specification. The middle point
is the planning study's middle stage, as the covering set of the range sweep gives it (see
:doc:`specification`, section "Sizes the generator draws"). The other two are case B points of that
covering set that give every stage a gain above 3 dB and every tail a drain-source voltage above
0.1 V at all three corners. They were chosen from ``python studies/stage_points.py --screen``,
which benches the schematic chain of every case B point of the covering set and writes the table
below. A point without figures there printed nan for a bandwidth figure, because its gain, or its
gain with every spiral shorted, never falls 3 dB within the sweep.

.. include:: stage_points_screen.inc

Four points of the covering set meet both bounds on the schematic. The two that were chosen keep
margins of at least 1.8 dB and 0.15 V. Of the other two, one lies within 0.04 V of the tail bound
(narrowest load, longest devices) and one within 0.3 dB of the gain bound (short wide pair, long
narrow tail), which extraction can take away.

The study itself holds each extra point to the same two bounds on its extracted chain and fails
the point if either is missed.

Flow
----

Each point is built in a scratch project of its own, as the main project builds the chain:

#. Its specification has three like ``[[stage]]`` tables with the point's sizes, coil and l_s,
   and the supply, temperature, interface, targets and peaking tables of the chain's own
   specification. The study reads it back and refuses it unless every stage holds the point's sizes.
#. ``pember-peak build`` writes the schematics, layouts, model library and benches from it, with
   ``--no-veriloga``. A stage's Verilog-A model is written from its characterised figures, which a
   new point has not got, and the benches do not use it.
#. Each stage is extracted with the project's own extraction and ``--parasitics rc``, as in the
   build target of the Makefile.
#. ``signoff run signoff/stage_points.toml --only spec`` benches the extracted chain at every
   corner. The configuration is the chain's own, cut to the three stage cells, their op and ac
   benches and the rows on them, and it includes the locked limits file for the corners. Its
   verdict is FAIL, because the chain's own rows (gain, bw, offset) have no bench there, and only
   the figures are used.
#. ``signoff sim signoff/stage_points.toml BENCH --schematic`` runs each of the same benches on the
   schematic cells with the spiral's model library at every corner.

signoff keeps only each row's worst value in its report, so the study reads every corner's figures
from the runs that signoff leaves under ``build/signoff/``. The op bench's figures are read from
its ngspice log and the ac bench's from the output of its figure script. Every figure must be
printed exactly once and be a finite number, and every figure that a row judges must equal the
value that signoff recorded for it, or the point fails with a message that names the file and the
figure. A point that fails keeps its scratch project and is listed in the tables with its reason.

The transient benches (ring_mv and settle_ns), the spiral cell and mismatch are not run in the
scratch projects.

Files
-----

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``data/stage_points/extracted.csv``
     - every figure of every point, stage and corner on the extracted stages
   * - ``data/stage_points/schematic.csv``
     - the same on the schematic stages
   * - ``data/stage_points/POINT.toml``
     - the specification that the point's chain was built from

Both figures files begin with a line that names the generator, the command and the commit, then
have the columns point, stage and corner and one column for each figure.
``pember_peak.simulation.stage_points.read`` reads either file and raises ``InputError`` naming a
missing point, stage, corner or figure, a repeated row or a value that is not a finite number.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Unit
     - Meaning
   * - gain_db
     - ac
     - dB
     - differential gain at 10 MHz into the stage's load in the chain
   * - bw_ghz
     - ac
     - GHz
     - first -3 dB frequency of that gain
   * - ripple_db
     - ac
     - dB
     - in-band ripple up to the last gain maximum below bw_ghz
   * - oob_peak_db
     - ac
     - dB
     - highest gain above bw_ghz, relative to gain_db
   * - bw_shorted_ghz
     - ac
     - GHz
     - bw_ghz with every spiral of the chain shorted
   * - bw_ratio
     - ac
     -
     - bw_ghz over bw_shorted_ghz
   * - cin_ff
     - ac
     - fF
     - input capacitance per side at 1 GHz
   * - gin_min_ms
     - ac
     - mS
     - least real part of the input admittance per side from 10 MHz to 100 GHz
   * - tail_vds
     - op
     - V
     - drain-source voltage of the stage's tail
   * - tail_margin
     - op
     - V
     - tail_vds over the tail unit's saturation voltage (model vdss)
   * - in_cm, out_cm
     - op
     - V
     - input and output common mode of the stage
   * - idd_ma
     - op
     - mA
     - the stage's largest supply current over 0 and +-0.4 V differential at the chain's input

Stage 1's input sits at the chain's own output level, and stages 1 and 2 are loaded by the next
stage. Stage 3 is loaded by cload alone (50 fF per side), so its bandwidth is not one into a real
successor and is higher than that of stages 1 and 2.

Figures
-------

The first table gives each point's sizes, the wall time of its build, extraction and runs with
three points at once on a shared machine, and its outcome. The tables after it give the main
figures of each point. The figures files hold all of them.

.. include:: stage_points.inc

In the run of these tables (``make stage-points`` at commit 5b958fe), the extracted bandwidth of
every stage is 36 to 84 % of its schematic bandwidth, and the extracted gain differs from the
schematic gain by -0.20 to +0.92 dB, the most at the slow corner of ``six_turns``. A model of the
devices alone will therefore miss both the 0.3 dB gain and the 5 % bandwidth tolerances at some
points, and the wiring must be part of it.

Tests
-----

``tests/test_stage_points.py`` reads both figures files and holds them to have every point, stage,
corner and figure, finite. It checks that each point's specification has three like case B
stages, that the landed point's stages are the chain's specified stage 1, and that the extra points
keep their gain and tail bounds after extraction. The landed point's figures must equal the rows of
the last committed datasheet (see :doc:`datasheet`) within the datasheet's rounding to four
significant digits, because both come from runs of the same design. The reader is tested on short,
cut and garbled files in ``tests/cases/stage_points/``, which ``tests/cases/make_cases.py`` writes.
