gm/ID tables
============

The sizing reads sg13_lv_nmos from gm/ID tables rather than from ngspice. There is one table per
corner, swept in ngspice with the kit's models, and ``pember_peak.tables.gmid`` looks a point up
between the grid points. The device is one finger in the form in which the own extraction writes
every finger of the stage generator's two-finger units, and the finger width WF is an axis of the
table. Every figure of the table is per um of total width.

Device, bias and corners
------------------------

The own extraction writes each finger as a device of its own, with ng=1 and its own drain and
source areas. The kit's multi-finger form (``ng``) is a different device, whose overlap
capacitances fall with the finger count, so the tables are swept on single fingers to match the
extracted stage. Each finger of a two-finger unit has half of the middle diffusion that the two
fingers share and one whole outer diffusion. The table takes the middle one as the drain and the
outer one as the source, as the pair and the tail are drawn. With z1 and z2 the outer and middle
diffusion lengths, which are read from the defaults of the kit's sg13_lv_nmos subcircuit (0.34 and
0.38 um), each finger is swept as follows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - At WF = 4 um
   * - w
     - WF
     - 4u
   * - ad
     - WF z2 / 2
     - 0.76p
   * - pd
     - WF + z2
     - 4.38u
   * - as
     - WF z1
     - 1.36p
   * - ps
     - 2 (WF + z1)
     - 8.68u

The test holds this rule to the parameters that the own extraction wrote at 4 um (the landed
stage's pair) and at 5.8 um and 9.3 um (the pair and the tail of the middle of the plan in
``studies/stage_range.py``, built and extracted with its ``build`` in a scratch project at commit
7070d09). The extraction writes half of the pair's fingers with the tail net on the drain pin. A
finger written that way gives the same PSP figures to 1e-6 in the tests, so the table covers both.

Each deck holds one such device per finger width of the grid, all on the same nodes
(``xmN d g s 0 sg13_lv_nmos l=L w=WF ad=... pd=... as=... ps=...``). The bulk is at 0 and the
source at Vsb, and the gate and drain sources are connected from the source, so that Vgs and Vds
are the device's own. Each table takes the corner's section of the kit's MOS corner library and
its temperature. The resistor and capacitor sections are typ and play no part.

.. list-table::
   :header-rows: 1

   * - Table
     - MOS section
     - Temperature
   * - tt27
     - mos_tt
     - 27 C
   * - ss85, ss-40
     - mos_ss
     - 85 C, -40 C
   * - ff-40, ff85
     - mos_ff
     - -40 C, 85 C
   * - sf85
     - mos_sf
     - 85 C
   * - fs-40
     - mos_fs
     - -40 C

.. list-table:: Grid
   :header-rows: 1

   * - Variable
     - Values
   * - WF (um)
     - 1.25, 2, 4, 6, 10
   * - L (um)
     - 0.13, 0.16, 0.2, 0.26, 0.35, 0.5
   * - Vsb (V)
     - 0 to 0.6 in steps of 0.1
   * - Vds (V)
     - 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0
   * - Vgs (V)
     - 0 to 1.26 in steps of 0.01 (127 points)

Quantities
----------

Each quantity is made from the PSP operating-point variables of one finger as follows, with W =
WF.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - From PSP
   * - id_w
     - A/um
     - ide / W
   * - gm_id
     - 1/V
     - gm / ide
   * - gds_id
     - 1/V
     - gds / ide
   * - cgg_w
     - F/um
     - (cgg + cgsol + cgdol) / W
   * - cgs_w
     - F/um
     - (cgs + cgsol) / W
   * - cgd_w
     - F/um
     - (cgd + cgdol) / W
   * - cdd_w
     - F/um
     - (cdd + cgdol + cjd) / W
   * - vdss
     - V
     - vdss
   * - vth
     - V
     - vth

The drain current is ide, the current into the drain terminal, because PSP's gm and gds are the
derivatives of ide and not of the channel current ids. The two differ by the gate-drain tunnelling
and the drain junction current, which matter only in deep subthreshold. cgg_w is the gate's total
capacitance with every other terminal at AC ground, and cdd_w is the drain's, its junction
included. PSP gives cgs and cgd as -dQg/dVs and -dQg/dVd, which are positive, and cgg is their sum
with cgb. The build holds cgg to cgs + cgd + cgb within 0.1 % at every point, so a change of sign
convention stops it.

At ss and -40 C with 0.6 V under the source (L = 0.13 um, Vds = 1 V), gate-drain tunnelling sets
the drain current below about Vgs = 0.05 V, and the current first falls as Vgs rises. gm_id is
negative there.

Building
--------

``make tables`` runs ``python -m pember_peak.tables.gmid build --out build/gmid --jobs N`` and
writes ``build/gmid/NAME.npz``, one file per corner. It runs again only when the generator, the
runner, the sizes module (which holds the model's widest finger, the top of the WF axis) or the
kit's MOS model files are newer than the tables. N is the machine's CPU count, at most 3, and
``GMID_JOBS`` overrides it. ``make test`` and ``make build`` depend on the tables. The tables are
not committed.

Each corner, length and Vsb is one ngspice deck in a folder of its own, with one thread, and holds
the five fingers of the WF axis. The deck sweeps Vgs with ``dc`` at each Vds in turn, set with
``alter``, and writes the PSP variables of every finger with ``wrdata``. The build refuses a sweep
file that is missing, short, garbled or holds a value that is not finite, a finger whose own vgs,
vds or vsb is more than 1 uV off the swept bias, and a table in which id_w or a capacitance is not
positive. It also refuses a kit subcircuit that gives no z1 or z2, or one that is not a length. No
table is written until every corner has passed, and each is written beside its place and then
renamed. The run folders are removed after a whole build and kept after a failed one.

Each file holds the nine quantities as arrays of WF by L by Vsb by Vds by Vgs, the five grid axes,
z1 and z2, the table's name, process and temperature, the generator's name, the command line and
the path of the kit's MOS corner library. A lookup refuses a file whose name, generator or grid
differs from the module's, or whose arrays or diffusion lengths are missing, of the wrong shape or
not finite. A table of the earlier two-finger form has no WF axis and is refused with a request to
run ``make tables``.

``python -m pember_peak.tables.gmid build --out build/gmid --jobs 3``, the command that ``make
tables`` runs, made 294 ngspice runs in 50.0 s of wall time at commit 1a5e104, three at once on a
machine of 8 CPUs, and wrote 100.0 MB in seven files. The build prints these figures at its end.

Lookup
------

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``load(name, folder=Path("build/gmid"))``
     - the table of corner name (such as tt27), read once while its file is unchanged
   * - ``for_corner(process, temp_c, folder=...)``
     - the same, by MOS section and temperature
   * - ``Table.at(quantity, vgs, vds, vsb, l_um, *, finger_um)``
     - one quantity at a point
   * - ``Table.vgs_for(id_w, vds, vsb, l_um, *, finger_um)``
     - the Vgs at which ``at`` gives this id_w
   * - ``Table.device(w_um, l_um, vgs, vds, vsb, *, finger_um)``
     - a ``Point`` of ids, gm, gds, cgg, cgs, cgd, cdd (A, S, F), vdss and vth at total width w_um
       made of fingers of finger_um

finger_um is a required keyword argument of every lookup and has no default. A call without it
raises ``TypeError``.

Interpolation is cubic in every axis on the four nearest grid points, one-sided at the ends. The
finger axis is taken as ln WF, the length axis as 1/L and the Vds axis as ln Vds. id_w is
interpolated as ln id_w. Along Vds it is a Hermite cubic whose slope d(ln id)/d(ln Vds) is Vds
gds_id, and gds_id is that cubic's own slope divided by Vds. The other quantities are interpolated
as they are. These choices were made in a trial at tt27 against off-grid sweeps, whose script is
not kept. There 1/L gave lower errors than L or log L in id_w, gm_id and gds_id, and the Hermite
cubic held gds_id far closer than direct interpolation at the knee between triode and saturation.
The kit's model lowers the threshold as the finger widens, on a scale set by its wseg parameter
(5.3 um), which lies inside the WF axis. The threshold is therefore close to a cubic neither in
1/WF nor in WF. ln WF was chosen in a trial at tt27, ss-40 and ff85 over 37 finger widths from 1.25
to 10 um, whose script is not kept. There 1/WF and WF held id_w and the capacitances far worse than
ln WF on the same nodes. The test holds a hundred lookups to under 0.1 s, and the last points
looked up are cached.

``vgs_for`` inverts the same interpolation along Vgs, so ``at("id_w", vgs_for(x, ...), ...)`` is
x. Only the part of the curve that rises to the top of the sweep is searched, so where tunnelling
makes the current fall at low Vgs, the lowest current that can be asked for is the one at the
foot of the rising part. A current outside the range is refused with the range at that bias.

``device`` scales the table to a total width made of fingers of finger_um, each drawn as one
finger of a two-finger unit, which is how the own extraction writes the stage's devices. The
number of fingers w_um / finger_um need not be whole. Note that a device in the kit's own
multi-finger form is not covered. At w = 40 um and ng=10, the kit's overlap capacitances fall
below those of ten single fingers of 4 um, so cgg is 19.24 %, cgs 15.07 %, cgd 28.67 % and cdd
22.24 % below the table at tt27 (Vgs = 0.6 V, Vds = 0.4 V, Vsb = 0.2 V, L = 0.16 um), while the
currents agree (``python -m pytest tests/test_gmid.py --runxfail`` at commit 1a5e104).

A lookup refuses, with an ``InputError`` that names the file or the corner, a missing table, an
unknown corner name and a garbled file. It refuses a point outside the grid by naming the variable
and its range (a finger of 10.001 um as ``finger_um = 10.001 is outside the table's range 1.25 to
10``), an unknown quantity and a width that is not positive.

Accuracy
--------

``tests/test_gmid.py`` reads the built tables and fails when they are missing, with a message
that asks for ``make tables``. It holds every quantity at a grid point (Vgs = 0.6 V, Vds = 0.4 V,
Vsb = 0.2 V, L = 0.16 um, WF = 4 um) at all seven corners to an ngspice ``.op`` of one finger in
the drawn form within 1 %, and id_w times 4 um to the current through the drain source. It holds
every quantity at five points halfway between grid points in every axis, the finger axis
included, to the ``.op`` within 2 %, and at the four geometric midpoints of the WF axis with the
other axes on the grid point within 1 % at tt27, ss-40 and ff85. Ten single fingers of 4 um in
parallel are held to ``device`` at 40 um within 1 %. A finger width just outside the axis is
refused by every lookup. The lookup itself is held exact to 1e-9 on a made-up table whose
quantities are cubics in the lookup's own coordinates.

``python -m pytest tests/test_gmid.py`` at commit 1a5e104 gave 211 passes and 5 expected failures
in 12.3 s. The misses are listed below, with the errors that ``--runxfail`` prints.

.. list-table::
   :header-rows: 1

   * - Case (Vgs, Vds, Vsb, L, WF)
     - Quantity
     - Error
     - Cause
   * - ss85 (0.755 V, 0.35 V, 0.15 V, 0.23 um, 5.8 um)
     - gds_id
     - 2.14 %
     - gds_id peaks near L = 0.23 um, between the grid's 0.2 and 0.26 um
   * - tt27 (1.225 V, 0.9 V, 0.05 V, 0.23 um, 9.3 um)
     - gds_id
     - 2.98 %
     - the same peak
   * - tt27 (0.475 V, 0.15 V, 0.55 V, 0.425 um, 7.75 um)
     - cgd_w
     - 5.15 %
     - the drain's capacitances turn at the knee, between the grid's 0.1 and 0.2 V of Vds
   * - tt27 (0.475 V, 0.15 V, 0.55 V, 0.425 um, 7.75 um)
     - cdd_w
     - 3.33 %
     - the same knee
   * - tt27, w = 40 um in the kit's ng=10 form
     - cgg, cgs, cgd, cdd
     - up to 40.19 % of the ``.op``
     - the kit's overlap capacitances fall with the finger count

The accuracy command sweeps each corner in ngspice halfway between the grid points in every axis
at once (the worst place for the interpolation), with WF at the geometric midpoints 1.58, 2.83,
4.90 and 7.75 um, and compares each quantity with the table. Its second sweep puts WF at the same
midpoints and every other axis on its grid points, which gives the error of the finger axis
alone. The last two columns take only points where the device has Vgs above vth and Vds above
vdss, and the last of them only where Vds is also at least 0.1 V past vdss.

.. include:: gmid_accuracy.inc

Along the finger axis alone, id_w, gds_id and the four capacitances are within 0.14 % everywhere.
gm_id reaches 12.03 % at ss-40 and Vgs = 0.02 V, where gm crosses zero, and its 99th percentile is
0.06 %. Halfway between grid points in every axis, the tables meet 2 % everywhere in cgg_w, cgs_w,
vdss and vth. id_w reaches 2.06 % at ss-40 in moderate inversion with 0.55 V under the source (1.64
% above vth and vdss). gm_id meets 2 % except where gm crosses zero at ss-40, where a relative
error means little (its 99th percentile is 1.07 %). cgd_w and cdd_w meet it once Vds is 0.1 V past
vdss, and reach 7.17 % and 4.64 % at the knee, at Vds = 0.15 V in moderate inversion. gds_id
reaches 3.30 % in strong inversion near L = 0.23 um.