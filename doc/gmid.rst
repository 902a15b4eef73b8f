gm/ID tables
============

The sizing reads sg13_lv_nmos from gm/ID tables rather than from ngspice. There is one table per
corner, swept in ngspice with the kit's models, and ``pember_peak.tables.gmid`` looks a point up
between the grid points. The device is the unit that the stage generator draws, two fingers of
4 um (``w=8u l=L ng=2``) with the kit's default drain and source areas for that finger form. Every
figure of the table is per um of total width.

Device, bias and corners
------------------------

The device is swept as ``xm d g s 0 sg13_lv_nmos w=8u l=L ng=2``. The bulk is at 0 and the source
at Vsb, and the gate and drain sources are connected from the source, so that Vgs and Vds are the
device's own. Each table takes the corner's section of the kit's MOS corner library and its
temperature. The resistor and capacitor sections are typ and play no part.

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

Each quantity is made from the PSP operating-point variables of the device as follows, with W =
8 um.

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
runner or the kit's MOS model files are newer than the tables. N is the machine's CPU count, at
most 3, and ``GMID_JOBS`` overrides it. ``make test`` and ``make build`` depend on the tables. The
tables are not committed.

Each corner, length and Vsb is one ngspice deck in a folder of its own, with one thread. The
deck sweeps Vgs with ``dc`` at each Vds in turn, set with ``alter``, and writes the PSP variables
with ``wrdata``. The build refuses a sweep file that is missing, short, garbled or holds a value
that is not finite, a device whose own vgs, vds or vsb is more than 1 uV off the swept bias, and a
table in which id_w or a capacitance is not positive. No table is written until every corner has
passed, and each is written beside its place and then renamed. The run folders are removed after
a whole build and kept after a failed one.

Each file holds the nine quantities as arrays of L by Vsb by Vds by Vgs, the four grid axes, the
table's name, process and temperature, the generator's name, the command line and the path of the
kit's MOS corner library. A lookup refuses a file whose name, generator or grid differs from the
module's, or whose arrays are missing, of the wrong shape or not finite.

``make tables`` at commit 947e291 made 294 ngspice runs in 28.4 s of wall time, three at once on a
machine of 8 CPUs, and wrote 20.0 MB in seven files. The build prints these figures at its end.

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
   * - ``Table.at(quantity, vgs, vds, vsb, l_um)``
     - one quantity at a point
   * - ``Table.vgs_for(id_w, vds, vsb, l_um)``
     - the Vgs at which ``at`` gives this id_w
   * - ``Table.device(w_um, l_um, vgs, vds, vsb)``
     - a ``Point`` of ids, gm, gds, cgg, cgs, cgd, cdd (A, S, F), vdss and vth at total width w_um

Interpolation is cubic in every axis on the four nearest grid points, one-sided at the ends. The
length axis is taken as 1/L and the Vds axis as ln Vds. id_w is interpolated as ln id_w. Along Vds
it is a Hermite cubic whose slope d(ln id)/d(ln Vds) is Vds gds_id, and gds_id is that cubic's own
slope divided by Vds. The other quantities are interpolated as they are. These choices were made
in a trial at tt27 against off-grid sweeps, whose script is not kept. There 1/L gave lower errors
than L or log L in id_w, gm_id and gds_id, and the Hermite cubic held gds_id far closer than
direct interpolation at the knee between triode and saturation. The test holds a hundred lookups
to under 0.1 s, and the last points looked up are cached.

``vgs_for`` inverts the same interpolation along Vgs, so ``at("id_w", vgs_for(x, ...), ...)`` is
x. Only the part of the curve that rises to the top of the sweep is searched, so where tunnelling
makes the current fall at low Vgs, the lowest current that can be asked for is the one at the
foot of the rising part. A current outside the range is refused with the range at that bias.

``device`` scales the table to a width made of whole two-finger units, which is how the stage
draws its devices. Note that a device of another finger count is not covered. At w = 40 um and
ten fingers, the kit's overlap capacitances fall below five units, so cgg is 9.57 %, cgs 7.31 %,
cgd 15.15 % and cdd 11.28 % below the table at tt27 (Vgs = 0.6 V, Vds = 0.4 V, Vsb = 0.2 V,
L = 0.16 um), while the currents agree (``python -m pytest tests/test_gmid.py`` at commit
947e291).

A lookup refuses, with an ``InputError`` that names the file or the corner, a missing table, an
unknown corner name and a garbled file. It refuses a point outside the grid by naming the variable
and its range, an unknown quantity and a width that is not positive.

Accuracy
--------

``tests/test_gmid.py`` reads the built tables and fails when they are missing, with a message
that asks for ``make tables``. It holds every quantity at a grid point (Vgs = 0.6 V, Vds = 0.4 V,
Vsb = 0.2 V, L = 0.16 um) at all seven corners to an ngspice ``.op`` of the same device within
1 %, and id_w times 8 um to the current through the drain source. It holds every quantity at five
points halfway between grid points in every axis to the ``.op`` within 2 %. A device of five units
(``m=5``) is held to ``device`` at 40 um within 1 %. The lookup itself is held exact to 1e-9 on a
made-up table whose quantities are cubics in the lookup's own coordinates.

``python -m pytest tests/test_gmid.py`` at commit 947e291 gave 171 passes and 5 expected failures
in 5.8 s. The misses are listed below.

.. list-table::
   :header-rows: 1

   * - Case (Vgs, Vds, Vsb, L)
     - Quantity
     - Error
     - Cause
   * - ss85 (0.755 V, 0.35 V, 0.15 V, 0.23 um)
     - gds_id
     - 2.15 %
     - gds_id peaks near L = 0.23 um, between the grid's 0.2 and 0.26 um
   * - tt27 (1.225 V, 0.9 V, 0.05 V, 0.23 um)
     - gds_id
     - 2.93 %
     - the same peak
   * - tt27 (0.475 V, 0.15 V, 0.55 V, 0.425 um)
     - cgd_w
     - 6.55 %
     - the drain's capacitances turn at the knee, between the grid's 0.1 and 0.2 V of Vds
   * - tt27 (0.475 V, 0.15 V, 0.55 V, 0.425 um)
     - cdd_w
     - 4.14 %
     - the same knee
   * - tt27, w = 40 um, ten fingers
     - cgg, cgs, cgd, cdd
     - up to 15.15 %
     - overlap capacitances that do not scale with the finger count

The accuracy command sweeps each corner in ngspice halfway between the grid points in every axis
at once (the worst place for the interpolation) and compares each quantity with the table. The
last two columns take only points where the device has Vgs above vth and Vds above vdss, and the
last of them only where Vds is also at least 0.1 V past vdss.

.. include:: gmid_accuracy.inc

Between grid points the tables meet 2 % everywhere in id_w, cgg_w, cgs_w, vdss and vth. gm_id
meets it except where gm crosses zero at ss-40 in deep subthreshold, where a relative error means
little (its 99th percentile is 1.07 %). cgd_w and cdd_w meet it once Vds is 0.1 V past vdss, and
reach 8.16 % and 5.16 % at the knee, at Vds = 0.15 V in moderate inversion. gds_id reaches 3.25 %
in strong inversion near L = 0.23 um.
