Spiral model
============

Each spiral is simulated as the lumped 2-pi network of the ngspice subcircuit ``inductor2`` in
``models/inductor2.spice``. The network holds the coil's inductance L in series with its resistance
R between LA and LB, a capacitance C\ :sub:`x` across them, and at each end half of the capacitance
to substrate C\ :sub:`sub` in series with the substrate, a resistance R\ :sub:`sub` to the port sub
with the silicon's own capacitance C\ :sub:`si` beside it. The
subcircuit takes the kit's instance parameters w, s, d and nr_r in SI units (for example
``w=2u s=2.1u d=56u nr_r=4``), so the instance that the kit's LVS deck extracts simulates as drawn.

``pember_peak.spirals.model`` computes the same elements in Python and writes the library. Its
expressions and the library's ``.param`` expressions are two separate codings of one model, and a
test holds them together. Every height, thickness and permittivity comes from the kit's stack file
(libs.tech/parasitics), every sheet and via resistance from the kit's Magic extraction rules through
the technology record, and the loader refuses a missing or garbled stack file with a message that
names the file and the line.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``coefficients(technology)``
     - the kit's values that the model uses, read once
   * - ``elements(coil, values, corner)``
     - L, R, C\ :sub:`x`, C\ :sub:`sub` and R\ :sub:`sub` of one ``Spiral`` at typical, best or worst
   * - ``library_text(technology)``, ``write_library(path, technology)``
     - the subcircuit as text, or written to a file
   * - ``parse_geometry(text)``
     - a ``Spiral`` from instance parameters such as ``w=2u s=2.1u d=56u nr_r=4``
   * - ``filament_inductance(centre_line(coil, values))``
     - the filament sum of the drawn coil
   * - ``volume_inductance(centre_line(coil, values))``
     - the DC inductance of the drawn coil with each bar cut into filaments of equal current
   * - ``solved_substrate_capacitance(coil, values)``, ``solved_across_capacitance(coil, values)``
     - C\ :sub:`sub` and C\ :sub:`x` from 2-D finite-difference solves of the coil's cross-section
       (``pember_peak.spirals.field2d``)
   * - ``magic_capacitance(coil, values, folder)``
     - Magic's capacitance to substrate of the coil drawn as plain metal

``python -m pember_peak.spirals.model library`` writes ``models/inductor2.spice``,
``python -m pember_peak.spirals.model elements 'w=2u s=2.1u d=56u nr_r=4'`` prints one coil's
elements, and ``python -m pember_peak.spirals.model sweep --magic FOLDER`` prints the figures of the
sweep below.

Coil
----

The coil is counted as the project's generator draws it. Its nr_r turns are regular octagons on
TopMetal2, turn k (0 innermost) having the centre line d + w + 2k(w + s) across the flats. Each
turn is split into a left and a right half. The ports leave the bottom of the outermost turn, the
path crosses inwards to the next turn at 45 degrees alternately at the top and the bottom, turns
round in the closed innermost turn and comes back out through the other halves. Each of the
nr_r - 1 crossings carries the returning path on TopMetal1 and joins it to TopMetal2 through one
TopVia2 array at each end. The leads from the outermost turn to the ports are not in the model.

Inductance
~~~~~~~~~~

The inductance is the expression for octagons that Mohan et al. derive from the current-sheet
approximation ("Simple accurate expressions for planar spiral inductances"), with the width of the winding
B = n w + (n - 1) s, the mean diameter d + B and the fill ratio ρ = B / (d + B).

.. math::

   L = \frac{\mu_0 n^2 (d + B)\, c_1}{2}\left[\ln\frac{c_2}{\rho} + c_3 \rho + c_4 \rho^2\right]
     - \frac{\mu_0}{2\pi}\left[l_2 \ln\frac{w + t_2}{w} + l_1 \ln\frac{w + t_1}{w}\right]

The octagon's coefficients are c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19. The current sheet has
no thickness, and the second term corrects it. A bar of thickness t has the partial self
inductance of a strip whose mean distance is 0.2235 (w + t) instead of 0.2235 w, and the term
applies that to the TopMetal2 length l2 (t2 = 3.0 um) and the TopMetal1 length l1 (t1 = 2.0 um)
below. At the specification's coil it takes 0.173 nH (9.4 %) off the sheet's 1.837 nH.

The correction is large because the kit's TopMetal2 is 3 um thick and the coil's lines are 2 um
wide. A second calculation that uses no mean distance of a bar's section confirms it: each straight
piece of the drawn coil is cut into a grid of filaments that share its current equally, and the DC
inductance is summed over every pair of filaments. With the metal's thickness that volume sum lies
1.3 % to 8.6 % below the model over the sweep, the most for one turn. With the thickness set to
zero it lies 1.6 % below Mohan's sheet at the specification's coil. Skin effect at 10 GHz (about 0.9 um in TopMetal2) moves
the current to the surface of each bar and lowers the inductance a little further, which the model
does not count.

The kit's PCells state 33.3 pH and 221.5 pH for their default inductor2 and inductor3, where the
model gives 24.6 pH and 174.4 pH. Those figures lie within 6 % and 7 % of the volume sum of the same
coils without thickness (31.5 pH and 206.6 pH), and 50 % and 31 % above it with the thickness
(22.2 pH and 168.6 pH). The kit's estimates therefore count the metal as a sheet, and the model
keeps its thickness term. The comparison with the kit stays in the tests as a listed miss. The
design review's filament sum of the drawn centre line, which gave 0.213 nH and 0.035 nH, matches
the volume sum without thickness as well.

Resistance
~~~~~~~~~~

R is the DC resistance of the drawn length at the corner's sheet resistances. Every turn is taken
as a whole octagon at its centre line, which also covers the TopMetal2 half of each crossing.
Each crossing adds a TopMetal1 diagonal of sqrt(2) (w + s) and two TopVia2 arrays.

.. math::

   R = R_{\square 2}\frac{l_2}{w} + R_{\square 1}\frac{l_1}{w} + \frac{2 (n - 1) R_{cut}}{N^2},
   \qquad l_2 = 8\tan\frac{\pi}{8}\sum_{k=0}^{n-1}\bigl(d + w + 2k(w + s)\bigr),
   \qquad l_1 = (n - 1)\sqrt{2}\,(w + s)

An array holds N by N cuts, with N = max(1, floor((w - 2b + g) / (a + g))) from the border b,
cut a and gap g (0.5, 0.9 and 1.06 um) with which Magic's GDS output fills a TopVia2 area. The
sheet and via values are those of the technology record's extraction corners. The stack file gives
the same 1.1 ohm for one TopVia2 cut, at typical only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Magic variant
     - TopMetal2
     - TopMetal1
     - TopVia2, one cut
   * - typical
     - ()
     - 11 mohm/sq
     - 18 mohm/sq
     - 1.1 ohm
   * - best
     - (lrlc)
     - 7 mohm/sq
     - 15 mohm/sq
     - 0.5 ohm
   * - worst
     - (hrhc)
     - 15 mohm/sq
     - 21 mohm/sq
     - 2.2 ohm

At w = 2 um an array has one cut, so the vias carry 6.6 ohm of the specification's coil's
11.9 ohm at typical. A hand sum of the drawn coil, its TopMetal2 and TopMetal1 inside the marker
counted in squares and its six cuts at 1.1 ohm, gives 5.14, 0.36 and 6.60 ohm, 12.11 ohm in all,
1.9 % above the model. Where the underpass and the TopMetal2 over it are widened to 4 um at each
crossing, each array holds two by two cuts, and the six arrays carry 1.65 ohm instead of 6.6 ohm.
That would take the specification's coil from 11.9 ohm to about 7 ohm at typical, at the cost of
the wider pads' capacitance, which the model does not count yet. Skin and proximity effects are
not modelled.

The kit's PCells state 0.578 ohm for inductor2 and 1.386 ohm for inductor3. Each lies within 11 %
of the PCell's own drawn TopMetal2 at 11 mohm/sq (0.648 ohm and 1.275 ohm), leads included. Neither
counts TopMetal1 or a TopVia2 cut, which for inductor3 add 0.78 ohm and four cuts of 1.1 ohm. The
model counts the coil between its ports, so it gives 0.319 ohm for inductor2, without the PCell's
leads, and 3.416 ohm for inductor3, with its two arrays of one cut.

The library carries the typical values as the defaults of the instance parameters ``rsh_tm2``,
``rsh_tm1`` and ``rcut_tv2``, and its second comment line lists the best and worst values to set
on an instance.

Capacitance to substrate
~~~~~~~~~~~~~~~~~~~~~~~~

Each side of the octagon is taken as the bundle of its turns, a conductor of width B and the
TopMetal2 thickness T over the substrate at the TopMetal2 height H, with the plate term and the
fringe of its two outer edges in the form that Sakurai and Tamaru give for a line over a plane
("Simple formulas for two- and three-dimensional capacitances"). The bundle's length is the
perimeter of its centre line, 8 tan(π/8) (d + B).

.. math::

   C_{sub} = \varepsilon_0\, 8\tan\frac{\pi}{8}(d + B)\left[\varepsilon_p\, 1.15\frac{B}{H}
             + \varepsilon_f\, 2.80\left(\frac{T}{H}\right)^{0.222}\right]

The stack file lists its layers from the top down. The dielectrics stack from the substrate up,
and each conductor sits on the top of the dielectric listed below it, which puts TopMetal1 at
6.83 um and TopMetal2 at H = 11.63 um, with 0.4 um of nitride and then air over the TopMetal2 top.
The plate term takes the permittivity of the layers under TopMetal2 in series, ε\ :sub:`p` = 4.18.
The fringe field of an edge at height H reaches about as far above the edge as below it, so the
fringe term takes the thickness-weighted mean permittivity from the substrate up to 2H,
ε\ :sub:`f` = 3.13. Taking ε\ :sub:`p` for the fringe as well would overestimate the 2-D solve of
the kit's stack by 18 % to 30 %, because the air over the coil holds much of the field.

Half of C\ :sub:`sub` sits at each end of the network.

Capacitance across the coil
~~~~~~~~~~~~~~~~~~~~~~~~~~~

C\ :sub:`x` is the overlap of each crossing's TopMetal2 diagonal over its TopMetal1 diagonal,
w squared over the 2.8 um of oxide between TopMetal1's top and TopMetal2's bottom, plus the
coupling of adjacent turns. With the ports on the outermost turn, the gap outside turn k lies between
points (k + 1) / n of the coil's voltage apart along its whole length, and it counts with the square
of that share, so that C\ :sub:`x` stores the coil's energy at low frequency.

.. math::

   C_x = (n - 1)\,w^2\frac{\varepsilon_0\varepsilon_g}{t_g}
       + c_{side}\sum_{k=0}^{n-2} 8\tan\frac{\pi}{8}\bigl(d + 2w + s + 2k(w + s)\bigr)\left(\frac{k + 1}{n}\right)^2

The coupling per um takes the form c\ :sub:`side` = a / (s + b) of Magic's sidewall term, with a
and b fitted through two 2-D solves of two lines of the kit's stack at TopMetal2's least width
(2 um) and at its least spacing and twice that (2 and 4 um). That gives a = 221.6 aF and
b = 0.464 um, 86.4 aF/um at s = 2.1 um. Wider lines couple up to 5 % more at w = 4 um. Magic's own
term (227.3 aF over s + 1.893 um) gives 56.9 aF/um there, because it leaves out the nitride and the
field above and below the lines. The whole coil's C\ :sub:`x` is compared with the same sum whose
gap couplings come from a 2-D solve of the coil's own bundle of n lines, within 10 %.

Substrate resistance
~~~~~~~~~~~~~~~~~~~~

Each end's R\ :sub:`sub` is twice the spreading resistance ρ / (4a) of a disc of the coil's
outline area into a half-space, so that the two ends in parallel give that spreading resistance.
The disc's radius is a = 0.5135 times the outer width across the flats, and ρ is the substrate's
typical 50 ohm cm (RSBLK of the SG13G2 Process Specification, section 2.13). The kit gives the
resistivity only in that document, so the model carries it as a constant. The specification's coil
has 5.75 kohm at each end.

The silicon between the coil and the substrate tie is both a conductor and a dielectric, and for
any shape of it R C equals ρ times its permittivity (11.7 times that of free space), 52 ps at
50 ohm cm. Each end therefore carries C\ :sub:`si` = 52 ps / R\ :sub:`sub` beside its resistor, 9.0 fF
at each end of the specification's coil. Without it the substrate branch of that coil turns
resistive above 2.2 GHz and loads its node at the amplifier's 12 GHz with about 3 % of its
capacitance to substrate. With it the branch keeps about 40 %, as the silicon does, so that the
model does not flatter the bandwidth.

Checks
------

Each check is a test in ``tests/test_spiral_model.py``. The figures were printed by
``python -m pytest -q -s tests/test_spiral_model.py`` at commit b881a47. The whole file takes about
25 s.

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - Result
   * - model inductance against the filament sum over the drawn segments, every swept coil
     - 5 %
     - +0.6 % to +4.7 %
   * - filament sum against the volume sum, every swept coil
     - 5 %
     - -0.3 % to +4.1 %
   * - Mohan's sheet against the filament sum with flat strips, specification's coil
     - 5 %
     - 1.837 nH against 1.807 nH, +1.7 %
   * - model inductance against the kit's stated estimate, inductor2 and inductor3 defaults
     - 10 %
     - -26 % and -21 %, listed as a miss (see Inductance)
   * - the kit's estimate against the volume sum without thickness
     - 10 %
     - +5.7 % and +7.2 %
   * - model resistance against a hand sum of the drawn coil's squares and cuts, specification's coil
     - 10 %
     - 11.88 ohm against 12.11 ohm, -1.9 %
   * - the kit's stated resistance against its PCell's drawn TopMetal2
     - 15 %
     - -11 % and +8.7 %
   * - C\ :sub:`x` against the sum with the 2-D solve's gap couplings, specification's coil and a
       five-turn coil at w = 3 um
     - 10 %
     - +4.9 % and +2.2 %
   * - bundle expression against the 2-D solve, w = s = 2 um, 1, 2, 4 and 6 lines
     - 10 %
     - +0.5 %, -0.2 %, +1.6 %, +3.4 %
   * - each swept coil's C\ :sub:`sub` against the 2-D solve
     - 10 %
     - -0.6 % to +3.5 %
   * - the 2-D solve on a grid of half the spacing
     - 1 %
     - 0.2 %
   * - the library's elements in ngspice against Python, 13 coils at typical and 3 at best and worst
     - 1e-5
     - equal to ngspice's printed digits
   * - the library's impedance at 1 MHz against the network computed in Python
     - 1e-5
     - equal to ngspice's printed digits

The filament sum takes the drawn path of the coil at its centre line, each straight piece as a bar
with the partial self inductance of Ruehli's expression and each pair of pieces as filaments whose
mutual inductance is the Neumann integral, computed along one piece in closed form and along the
other by Gauss-Legendre quadrature. A test holds the mutual of two parallel filaments to Grover's
expression. Over the sweep the model lies 0.6 % to 4.7 % above the filament sum, and Mohan's sheet
alone lies 7 % to 45 % above it, the most for one turn. The volume sum cuts each piece into two by
three filaments (four by six in the kit comparison) and takes the same Neumann integral between
every two of them, so it depends on no mean distance of a bar's section. A test holds it to
Ruehli's expression for one bar within 1 %.

The 2-D solve is a finite-volume Laplace solve on a graded grid (0.1 um at every edge and
interface), the substrate held at 0 V at height zero, the lines at 1 V, and the walls 200 um from
the lines with no normal field. The topmost layer, air, reaches to the top wall.

.. list-table::
   :header-rows: 1

   * - Lines at w = s = 2 um
     - Expression, aF/um per line
     - 2-D solve, kit's stack
     - 2-D solve, 4.18 throughout
   * - 1
     - 64.7
     - 64.4
     - 80.9
   * - 2
     - 39.7
     - 39.8
     - 50.2
   * - 4
     - 27.2
     - 26.7
     - 33.3
   * - 6
     - 23.0
     - 22.2
     - 27.2

The last column fills the whole cross-section with the permittivity under TopMetal2. It comes close
to the figures of the design review's finding R23 (81.5 aF/um for one line and 34.6 aF/um per line
for four), so that solve appears to have left out the air over the coil.

Sweep
-----

The table gives the model and its second calculations for twelve coils, all at s = 2.1 um. R is
given at typical, best and worst. Magic's column is its extraction of the same coil drawn as plain
TopMetal2, TopMetal1 and TopVia2 without the IND marker, and the ratio is the model's C\ :sub:`sub`
over it. The figures were printed by ``python -m pember_peak.spirals.model sweep --magic FOLDER``
at commit b881a47, in about 30 s.

.. list-table::
   :header-rows: 1

   * - Turns, w, s, d (um)
     - L, nH
     - L, filaments
     - L, volume
     - R, ohm
     - C\ :sub:`sub`, fF
     - 2-D, fF
     - Magic, fF
     - Ratio
     - C\ :sub:`x`, fF
   * - 1, 2, 2.1, 20
     - 0.034
     - 0.033
     - 0.032
     - 0.40 / 0.26 / 0.55
     - 4.7
     - 4.7
     - 4.8
     - 0.99
     - 0.0
   * - 1, 4, 2.1, 60
     - 0.131
     - 0.126
     - 0.125
     - 0.58 / 0.37 / 0.80
     - 15.3
     - 15.4
     - 15.6
     - 0.98
     - 0.0
   * - 2, 2, 2.1, 30
     - 0.209
     - 0.206
     - 0.202
     - 3.57 / 1.88 / 6.26
     - 9.5
     - 9.6
     - 14.0
     - 0.68
     - 2.6
   * - 2, 3, 2.1, 80
     - 0.680
     - 0.662
     - 0.660
     - 4.38 / 2.40 / 7.37
     - 25.4
     - 25.4
     - 35.0
     - 0.73
     - 6.4
   * - 3, 2, 2.1, 50
     - 0.839
     - 0.827
     - 0.820
     - 7.80 / 4.18 / 13.41
     - 18.9
     - 18.8
     - 31.8
     - 0.59
     - 10.1
   * - 3, 4, 2.1, 100
     - 1.840
     - 1.789
     - 1.794
     - 4.35 / 2.59 / 6.62
     - 44.9
     - 44.1
     - 68.3
     - 0.66
     - 19.5
   * - 4, 2, 2.1, 56
     - 1.664
     - 1.643
     - 1.631
     - 11.88 / 6.39 / 20.37
     - 25.6
     - 25.1
     - 47.2
     - 0.54
     - 18.9
   * - 4, 4, 2.1, 150
     - 5.073
     - 4.949
     - 4.961
     - 8.05 / 4.84 / 12.00
     - 79.4
     - 77.0
     - 128.2
     - 0.62
     - 45.5
   * - 5, 2, 2.1, 60
     - 2.774
     - 2.745
     - 2.728
     - 16.15 / 8.72 / 27.59
     - 32.4
     - 31.6
     - 63.8
     - 0.51
     - 29.5
   * - 5, 3, 2.1, 120
     - 6.046
     - 5.928
     - 5.923
     - 17.68 / 9.69 / 29.68
     - 68.0
     - 65.7
     - 122.4
     - 0.56
     - 52.7
   * - 6, 2, 2.1, 50
     - 3.271
     - 3.252
     - 3.232
     - 19.19 / 10.26 / 33.12
     - 33.6
     - 32.4
     - 70.0
     - 0.48
     - 35.9
   * - 6, 2, 2.1, 150
     - 11.344
     - 11.182
     - 11.140
     - 30.12 / 17.22 / 48.03
     - 79.9
     - 77.1
     - 159.5
     - 0.50
     - 79.6

Magic's value
-------------

Magic's value is recorded as an upper bound, and no test holds the model to it. The plain coil is
drawn with klayout.db along the model's centre line, with one TopVia2 array of the kit's cut grid
at each change of layer, and extracted in batch with the kit's start-up file.

.. code-block:: sh

   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc extract.tcl

The script ``extract.tcl`` reads ``gds read coil.gds``, ``load coil``, ``select top cell``,
``extract all``, ``ext2spice cthresh 0``, ``ext2spice -o coil.spice`` and ``quit -noprompt``, and
the capacitances to the node sub are summed. The extraction must give one net, and a capacitor to
any other node stops the run. With Magic 8.3.629 a one-turn coil extracts at the model's value, and
the coils of two to six turns at 1.4 to 2.1 times it, because Magic counts the fringe of every turn.
Magic gives 46.5 to 60 aF per um of TopMetal2 track for those coils, less than the 68.8 aF/um of
R23, because this version shields part of each turn's fringe by its neighbours. The coils of six
turns at w = 2 um fall at or just under half of Magic's value, which is the floor that ``signoff``
applies to a cell's whole netlist.

Kit PCell estimate
------------------

The kit's PCells state an estimate for their default geometry. The tests compare it with the model
and with the volume sum, and print both.

.. list-table::
   :header-rows: 1

   * - PCell default
     - Kit estimate
     - Model, typical
     - Difference
   * - inductor3, 2 turns, w 2 um, s 2.1 um, d 25.84 um
     - 221.5 pH, 1.386 ohm
     - 174.4 pH, 3.416 ohm
     - -21 %, +146 %
   * - inductor2, 1 turn, w 2 um, s 2.1 um, d 15.48 um
     - 33.3 pH, 0.578 ohm
     - 24.6 pH, 0.319 ohm
     - -26 %, -45 %

The inductance differs because the kit's figures count the metal as a sheet, and the resistance
because the kit's figures are its drawn TopMetal2 alone, leads included (see Inductance and
Resistance). The inductance comparison is ``pember-peak-miss:spiral_kit_inductance`` in
``signoff/pending``.
