Input-referred offset
=====================

Each stage's input-referred offset is estimated from the kit's local mismatch terms of its pair and
its loads by ``pember_peak.model.offset``, and the estimate for stage 1 is held to a Monte Carlo of
the chain at tt. The sizing holds the chain's offset to 8 mV at 3 sigma at every corner, because a
40-sample Monte Carlo gives sigma only to within about 11 %.

Stage formula
-------------

Each side of the pair is drawn as n separate instances of one two-finger unit of finger width w_f,
so a side has W = 2 n w_f and length L. The kit draws the threshold, mobility, width and length of
every instance apart, with the threshold and mobility sigmas scaled by 1 / sqrt(m W L) of that
instance and the width and length sigmas absolute. Over n independent instances in parallel all four
terms shrink with sqrt(n), so the threshold and mobility terms follow the area of the whole side
while the width and length terms are those of one unit over sqrt(n). Note that a single instance
with m = n would not behave the same way: its width and length are drawn once for all m copies and
do not shrink.

Each load is one rppd per side. The kit varies its sheet, width and length, which change the body
only. The heads and the coil in series do not vary, so they dilute the load's relative spread.

The table gives each term as one sigma of the pair's difference, which is sqrt(2) times one side's,
with gm/ID that of the pair at its operating point.

.. list-table::
   :header-rows: 1

   * - Term
     - One sigma at the stage's input
   * - threshold
     - sqrt(2) A_VT / sqrt(W L)
   * - mobility
     - sqrt(2) A_mu / sqrt(W L) / (gm/ID)
   * - width
     - sqrt(2) sigma_W / (2 w_f) / sqrt(n) / (gm/ID)
   * - length
     - sqrt(2) sigma_L / L / sqrt(n) / (gm/ID)
   * - load
     - sqrt(2) s_body R_body / (R_body + R_heads + R_coil) / (gm/ID)

A_VT, A_mu, sigma_W and sigma_L are the four terms of ``nmos_mismatch`` (3.9 mV um, 0.5 % um, 4 nm
and 2 nm for sg13_lv_nmos), and s_body is ``RppdMismatch.body_sigma`` of the load's drawn size. The
terms are independent, so the stage's sigma is their root sum of squares. ``stage_offset`` returns
the terms apart, so that a record can name the one that dominates, and ``stage_sigma_v`` returns
their sum.

Chain formula
-------------

``chain_offset_3sigma`` refers each stage's sigma to the chain's input through the DC gain of the
stages before it and adds the stages in power. For stages 1 to N with sigmas s_k and gains A_k, the
chain's figure is 3 sqrt(sum of (s_k / (A_1 ... A_(k-1)))^2). The last stage's gain does not enter.
``meets`` compares a 3 sigma figure with the 8 mV bound.

Monte Carlo
-----------

``studies/offset_mc.py`` writes stage 1's chain in the form of the op bench (the three stage cells,
each with its own supply and stand-in reference, and cload on the last) from the same deck pieces
as the build. Each sample is one ngspice run with one thread in sections mos_tt_mismatch and
res_typ_mismatch, so only local mismatch varies and the global process stays at tt. Sample k is
seeded with ``.option seed`` 1000 + k. The chain's input is first set to its own output level, and
each stage's DC gain is taken from a 1 mV differential step. Newton steps on stage 1's differential
output then find the differential input that zeroes it, which is stage 1's own offset with stages
2 and 3 as its load. A sample whose stage 1 output is left above 0.1 uV is refused.

A run at the same level without mismatch gives the pair's gm and ID, from which the formula takes
gm/ID, and each stage's gain for the chain formula. That run must show no offset and equal sides.
The coil's DC resistance comes from the spiral model. The study also places one pair unit alone at
the pair's bias and moves its threshold, mobility, width and length once each, and records each
change of its current over the change that the formula takes for that term.

The study writes its samples into ``data/offset/stage1_samples.csv``, its figures into
``data/offset/stage1_figures.csv`` and the table below into ``doc/offset.inc``. The test
``tests/test_offset.py`` reads both files, refuses them where the figures do not follow from the
samples, and holds the formula's 3 sigma within 25 % of the Monte Carlo's.

Comparison
----------

.. include:: offset.inc

The threshold term dominates the landed 80/0.13 um pair, followed by the length and load terms.

Limits
------

The formula takes the current factor as proportional to W / L. In the unit check of ``make
offset-mc`` at commit cc0e0df, the kit's model at L = 0.13 um moves the unit's current 1.39 times as
much as that for a change of length, and in the opposite
direction, because the threshold also falls as the length grows. The width term is 1.27 times the
formula's, and the threshold and mobility terms are within 2 % of it. With the terms weighted by
these ratios, the formula's 3 sigma rises from 5.663 mV to 5.908 mV.

Forty samples put the Monte Carlo's own sigma within about 11 % at one sigma. A run of 200 samples
(``python studies/offset_mc.py --samples 200`` at commit cc0e0df, 162 s of wall time) gave 5.894 mV
at 3 sigma and a mean of -0.070 mV, 0.961 times the formula's 5.663 mV and 1.002 times the weighted
formula's 5.908 mV. The 40-sample figure of 4.965 mV at the same commit lies 16 % below the
200-sample figure, which is about 1.4 of its own standard errors.

The comparison was run at tt on the schematic cells only. The slow and fast corners, the extracted
netlists and a Monte Carlo of the whole chain's offset were not run, so the chain figure in the
table comes from the formula alone.
