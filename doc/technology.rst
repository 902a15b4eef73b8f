Technology record
=================

The sizing works from one typed record of the process, ``Technology``, which
``pember_peak.inputs.tech.load()`` reads from the kit under ``$PDK_ROOT/ihp-sg13g2``. No value in the
record is typed into the tool. Each one is read from the kit's own model files, DRC rule values,
Magic extraction rules and layer map, and the loader follows the kit's references between those
files rather than assuming them. The record is a set of frozen dataclasses whose field names carry
their units.

A file that is missing, a section or parameter that is not there, a value that does not parse, and
a kit name other than ihp-sg13g2 (for example ``nokit``) each stop the loader with an
``InputError`` whose message names the file and the missing item.

Contents
--------

.. list-table::
   :header-rows: 1

   * - Field
     - Holds
     - Read from
   * - ``mos_sections``, ``res_sections``
     - the corner sections in file order, mos_tt to mos_fs_mismatch and res_typ to
       res_wcs_mismatch
     - the ``.LIB`` and ``.ENDL`` pairs of ``cornerMOSlv.lib`` and ``cornerRES.lib``
   * - ``rppd.typical``, ``.best``, ``.worst``
     - the section (res_typ, res_bcs, res_wcs) and its rppd sheet resistance in ohm/sq
     - the parameter that the rppd model card in ``resistors_mod.lib`` takes as ``rsh``
       (``rsh_rppd``), looked up in each section of ``cornerRES.lib``
   * - ``rppd.head_ohm_um``, ``.heads``
     - the end resistance of one head times the drawn width, and the number of heads
     - ``rzspec`` and the element's ``c1`` and ``c2`` in the rppd subcircuit
   * - ``rppd.width_offset_um``
     - added to the drawn width in the body term
     - the subcircuit's ``weff`` and the model card's ``xw``
   * - ``rppd.tc1_per_k`` and the other temperature terms
     - body and head temperature coefficients about ``tnom_c``
     - the model card, with the r3_cmc defaults where the card is silent (tnom 27 C, tc2rc 0)
   * - ``top_metal_rules``
     - TopMetal1 and TopMetal2 minimum width and spacing in um
     - TM1_a, TM1_b, TM2_a and TM2_b of the kit's DRC rule values
   * - ``extraction.typical``, ``.best``, ``.worst``
     - per metal, the sheet resistance in ohm/sq, the area capacitance in aF/um2, the fringe to
       substrate in aF/um of edge and the sidewall coupling to a neighbour
     - the ngspice extract style of the Magic rules, reached through the include in
       ``ihp-sg13g2.tech``, with Magic's metal types named through its GDS output and the kit's
       layer map
   * - ``nmos_mismatch``
     - threshold in V um, mobility in um (relative), width and length in um, for sg13_lv_nmos
     - the agauss terms of the sg13_lv_nmos subcircuit that section mos_tt_mismatch includes,
       and the parameters they name
   * - ``rppd_mismatch``
     - sheet in % um, width and length in um^1.5
     - ``smm_rsh``, ``smm_w`` and ``smm_l`` of the rppd model card that section
       res_typ_mismatch includes

Resistor model
--------------

The record predicts a straight rppd of drawn width w and length l (in um) as the body plus two
heads.

.. math::

   R = R_{sh} \frac{l}{w + 0.012} + 2 \cdot \frac{35\ \Omega\,\mu m}{w}

The 0.012 um is the sum of the subcircuit's 0.006 um and the model card's ``xw`` of 0.006 um. The
body scales with tc1 and tc2 and the heads with tc1rc about 27 C.

.. list-table::
   :header-rows: 1

   * - Resistor corner
     - Section
     - rppd sheet
     - w 4 um, l 3.465 um at 27 C
   * - typical
     - res_typ
     - 260 ohm/sq
     - 242.05 ohm
   * - best
     - res_bcs
     - 234 ohm/sq
     - 219.60 ohm
   * - worst
     - res_wcs
     - 286 ohm/sq
     - 264.51 ohm

Design rules
------------

.. list-table::
   :header-rows: 1

   * - Layer
     - Minimum width
     - Minimum spacing
   * - TopMetal1
     - 1.64 um (TM1.a)
     - 1.64 um (TM1.b)
   * - TopMetal2
     - 2.00 um (TM2.a)
     - 2.00 um (TM2.b)

Extraction corners
------------------

The kit's Magic rules hold one extract style, ngspice, with the variants (), (lvs), (hrhc), (lrhc),
(hrlc) and (lrlc). The plain variant () is the typical corner. Of the variants that carry metal
capacitances, the worst corner is the one whose sheet resistance, area capacitance and fringe
are at least those of every other variant for every metal, and the best corner is the one whose
values are at most those of every other. The kit gives (hrhc) and (lrlc). The loader refuses a
file in which no single variant is greatest or least, and the pick does not depend on the order of
the variant blocks in the file. The sidewall term takes no part in the ranking, because the kit's
TopMetal2 sidewall coupling is lower in (hrhc) than in ().

Sheet resistances are in mohm/sq, area capacitances in aF/um2 and fringes in aF/um, each given as
typical / best / worst. The sidewall column gives Magic's typical coefficient in aF and offset in
um, and the coupling per um of parallel run is the coefficient over the spacing plus the offset.

.. list-table::
   :header-rows: 1

   * - Metal
     - Sheet
     - Area
     - Fringe
     - Sidewall, typical
   * - Metal1
     - 110 / 85 / 135
     - 35.015 / 32.933 / 36.926
     - 39.585 / 36.070 / 43.020
     - 28.735, -0.057
   * - Metal2
     - 88 / 73 / 103
     - 18.180 / 16.737 / 19.561
     - 34.798 / 31.517 / 38.041
     - 40.981, -0.033
   * - Metal3
     - 88 / 73 / 103
     - 11.994 / 10.956 / 13.001
     - 31.352 / 28.351 / 34.328
     - 37.679, -0.045
   * - Metal4
     - 88 / 73 / 103
     - 8.948 / 8.143 / 9.736
     - 29.083 / 26.293 / 31.977
     - 49.526, 0.004
   * - Metal5
     - 88 / 73 / 103
     - 7.136 / 6.480 / 7.782
     - 27.527 / 24.897 / 30.269
     - 53.129, 0.021
   * - TopMetal1
     - 18 / 15 / 21
     - 5.649 / 5.119 / 6.170
     - 37.383 / 34.096 / 40.652
     - 162.172, 0.343
   * - TopMetal2
     - 11 / 7 / 15
     - 3.233 / 2.922 / 3.543
     - 31.175 / 29.547 / 32.765
     - 227.323, 1.893

Magic takes whole milliohms only. The kit notes that TopMetal2 is really 14.5 mohm/sq at the
worst corner and 7.5 mohm/sq at the best, and the record keeps the 15 and 7 that the extraction
uses.

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Device
     - Term
     - Coefficient
     - One sigma
   * - sg13_lv_nmos
     - threshold
     - 3.9 mV um
     - 3.9 mV over sqrt(m W L)
   * - sg13_lv_nmos
     - mobility
     - 0.5 % um
     - 0.5 % over sqrt(m W L)
   * - sg13_lv_nmos
     - width
     - 4 nm
     - 4 nm of the drawn width
   * - sg13_lv_nmos
     - length
     - 2 nm
     - 2 nm of the drawn length
   * - rppd
     - sheet
     - 1.5 % um
     - 1.5 % over sqrt(W L)
   * - rppd
     - width
     - 0.01 um^1.5
     - 0.01 um over sqrt(L)
   * - rppd
     - length
     - 0.01 um^1.5
     - 0.01 um over sqrt(W)

``MosMismatch.gate_sigma_v`` combines the four sg13_lv_nmos terms into the sigma of one device's
Vgs at a fixed current, with the current-factor terms divided by gm/ID. A pair's difference is the
square root of two times that. ``RppdMismatch.body_sigma`` gives the relative sigma of one body,
and the heads do not vary.

The kit's res_typ_mismatch, res_bcs_mismatch and res_wcs_mismatch sections draw each rppd
mismatch factor from a normal distribution of mean one, not zero, so on average every rppd in
those sections has its sheet, width and length one sigma above nominal. A 1 um by 1 um rppd
averages 1.2 % above the res_typ value over 300 samples. Ratios of like resistors are unaffected,
and absolute values should be taken from the plain sections.

Second-way checks
-----------------

Both checks run ngspice through ``pember_peak.simulation.ngspice.run`` with one thread, and were made with
``python -m pytest -q -s tests/test_tech.py -m slow`` at commit a890fe6, whose tests print the
figures below. The five slow tests take about 6 s together.

The first check simulates three drawn rppd geometries at each resistor corner and at -40 C, 27 C
and 85 C, and compares the record's prediction within 2 %. It also holds the record's change of R
with temperature to ngspice's within 0.1 % of R, because that change is under 1 % and a 2 % bound
would not see it.

.. list-table::
   :header-rows: 1

   * - Geometry
     - res_typ, 27 C
     - res_bcs, 27 C
     - res_wcs, 27 C
     - Largest deviation, all corners and temperatures
   * - w 4 um, l 3.465 um (the stage's load)
     - 242.05 ohm
     - 219.60 ohm
     - 264.51 ohm
     - under 0.001 %
   * - w 10 um, l 1 um
     - 32.969 ohm
     - 30.372 ohm
     - 35.566 ohm
     - under 0.001 %
   * - w 0.5 um, l 100 um
     - 50921 ohm
     - 45843 ohm
     - 55999 ohm
     - under 0.001 %

The agreement is exact to ngspice's printed digits, since the record's expression is the r3_cmc
body and head terms at the card's values.

The second check runs a Monte Carlo of two diode-connected sg13_lv_nmos of W 2 um and L 1 um,
each fed 1 uA, in section mos_tt_mismatch. It draws 400 samples in one ngspice run, seeded with
``setseed 1`` and redrawn with ``reset`` before each operating point, and measures the sigma of the
Vgs difference. At this size the threshold term is nearly all of the spread, since the three
current-factor terms together add 0.3 % to the prediction at the measured gm/ID of 21.5 per V. The
sample sigma of 400 samples has a standard error of 3.5 %, so the tolerance is three standard
errors plus 1 % for what the four terms leave out (the length's effect on the threshold and the
linearised current factor), 11.6 % in all. A third check holds the rppd sheet, width and length
coefficients to a Monte Carlo of one 1 um by 1 um rppd in section res_typ_mismatch in the same way.

.. list-table::
   :header-rows: 1

   * - Check
     - Record
     - ngspice
     - Deviation
     - Tolerance
   * - sigma of the pair's Vgs difference
     - 3.911 mV (3.900 mV from the threshold term alone)
     - 3.742 mV, 400 samples
     - -4.3 %
     - 11.6 %
   * - sigma of one rppd, w 1 um, l 1 um
     - 5.296 ohm
     - 5.555 ohm, 300 samples
     - +4.9 %
     - 13.3 %
