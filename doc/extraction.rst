Own extraction
==============

Magic cannot extract an inductor2, and it drops the IND marker when it reads GDS, so every cell
that holds a spiral is signed off on the project's own netlist with parasitics. ``make build``
writes it to ``build/own/CELL.spice`` with ``python -m pember_peak.extraction.extract CELL``, and
``signoff/cml_la.toml`` names that file as the cell's ``extracted``. The spiral cell is extracted
with capacitance, and the gain stage with capacitance and wire resistance (``--parasitics rc``).
Magic's own files are written to a scratch folder, which is removed after the run unless
``--scratch FOLDER`` names one to keep.

Steps
-----

1. The cell's schematic gives its ports and every inductor2 instance with its nets and geometry.
2. klayout.db copies the layout and finds each coil by its IND marker, which holds the texts
   inductor2 and the instance's name. A marker without an instance, or an instance without a
   marker, stops the extraction. The TopMetal2, TopVia2 and TopMetal1 inside each marker are cut
   out, and each lead's stub outside the marker is labelled with the schematic's net (from the IND
   pins LA and LB). The coils are drawn in the top cell, and a subcell that draws those layers
   inside a marker also stops the extraction.
3. One Magic run reads the copy and flattens it. It extracts the flat cell at the typical style
   ``ngspice()`` and writes a netlist with capacitance only. For ``rc`` it then runs the
   resistance pass on that same extraction (``ext2sim``, ``extresist``) and writes a second
   netlist with the wire resistance. It extracts the cell again at the kit's ``ngspice(hrhc)`` and
   ``ngspice(lrlc)`` styles and writes a capacitance-only netlist of each.
4. The devices and resistors are taken from the resistance netlist (for ``c``, the devices from
   the typical one). Every capacitor is taken from the capacitance-only netlists and placed on its
   net's own node, which the resistance pass keeps as one piece of the net.
5. The body of each rppd is a node that only capacitors reach. Its capacitors are split half to
   each end of its resistor, and the resistor is written with ``postsim=1``. Any other node that
   only capacitors reach is replaced by the star-mesh of its capacitors, which is exact for an
   isolated conductor.
6. Each capacitor is written at its typical value with a scale that ``cap_cpara`` selects, and
   each coil is written back from its 2-pi model, as described below.

Why the passes are separate
---------------------------

Magic's resistance pass adds each coupling capacitor of a net to the net's own capacitance, which
ext2spice then writes as capacitance to the substrate while the coupling capacitor stays in the
netlist. An upstream Magic report describes this (titled "extresist converts coupling capacitance
to substrate capacitance and can double-count preserved coupling caps"). On the case-A layout the
earlier flow, which took every capacitor from the resistance pass, found 57.1 fF on outp (26.7 fF
of it to vss), where ``signoff extract`` finds 35.9 fF (5.2 fF). Writing the capacitors from a
capacitance-only pass of the same extraction removes it, and the resistance pass contributes
resistors and devices only.

The resistance pass runs on the flattened layout because on the hierarchical read Magic's
resistor networks do not reach the terminals of the kit's PCells. In the earlier rc netlist no
device terminal sat on any of 360 resistor subnodes, so the resistors carried no current. On the
flattened layout every pair drain terminal is a node of its output net's network.

Flattening also gives each finger its drawn junctions. From the hierarchical read ext2spice writes
a net's whole source and drain area on one finger and zero on the others, and the kit's model puts
its default areas (about 1.36 um\ :sup:`2` a finger) on a finger written with zero, while it uses
the given areas of a finger only where ``as`` is non-zero. On the flattened layout every finger
carries its own area and perimeter (0.76 um\ :sup:`2` and 4.38 um on the shared drain strip of a
4 um pair finger, 1.36 um\ :sup:`2` and 8.68 um on its outer source strip). Magic's ``-J hier``
option was tried and does not serve, because Magic 8.3.629 stops with a double free after writing
part of the netlist.

The kit's rppd model carries its own body capacitance. With ``postsim=1`` it drops the part that
an extraction counts (about 1.41 fF for the 4 by 3.465 um load), and Magic finds 1.52 fF from each
load's body to vss. The body's capacitors are split between the resistor's ends because the body
is joined to them through the resistor, as the model places its own.

Corner styles
-------------

``signoff``'s corner includes set the kit's parameter ``cap_cpara`` to 1.1 at wcs, 0.9 at bcs and
1.0 at typical (``cornerCAP.lib``), and the technology record reads those three values. The
netlist defines one function inside the subcircuit, and every capacitor carries it as a scale.

.. code-block:: spice

   .func cap_style(worst, best) {cap_cpara >= 1 ? 1 + (cap_cpara - 1) / 0.1 * (worst - 1) : 1 + (1 - cap_cpara) / 0.1 * (best - 1)}
   Cw18 outp vdd 2.12243e-14 scale={cap_style(1.11658,0.881156)}

``worst`` and ``best`` are the capacitor's value at the hrhc and lrlc styles over its typical
value, so each corner gets exactly its style's capacitance. A netlist simulated without
``cap_cpara`` stops ngspice. The capacitor's own value is the typical one, which ``signoff``
reads as the netlist's wiring. The styles move area capacitance by 5.5 % on Metal1 to 9.6 % on
TopMetal2, and coupling capacitance by more.

Written coils
-------------

``signoff`` matches the own netlist to the schematic device by device, so each coil stays an
inductor2 instance with the schematic's w, s, d and nr_r. It counts only the capacitors written in
the netlist as wiring, and it reads every resistor and capacitor as a number. The coil is
therefore written in two parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Written as
   * - L and R
     - parameters of the inductor2 instance: ``written_l``, and ``written_r``, ``written_r_best``
       and ``written_r_worst`` at the three metal corners, with ``caps_inside=0``
   * - C across the coil and C to substrate at each end
     - capacitors with their typical values, scaled by TopMetal2's area capacitance at the hrhc
       and lrlc styles (1.096 and 0.904 of typical)
   * - R of the substrate and the silicon's C
     - resistors and capacitors with their values, the same at every corner

The model library ``models/inductor2.spice`` uses the written L and R where an instance gives
them. It picks the metal corner from the rppd sheet value that the kit's resistor corner sets
(``rsh_rppd``: 234, 260 and 286 ohm/sq), because ``signoff``'s corners name no metal corner of
their own. The thresholds lie halfway between the kit's values and are read from the technology
record. A test holds each written element to the model at the specification's coil, and another
holds the library's pick of the written resistance at each resistor corner.

The global parameter ``spirals_shorted``, defined in the model library, sets every coil's L and R to
zero when a deck sets it to 1 with ``alterparam`` and ``reset``. The ac benches do so for
``bw_ratio``. The written capacitances stay in the netlist, but with the coil shorted both of its
ends sit on the net of LA, which is vdd for the shunt spiral, so they load no signal node. A series
spiral (L_P of case C) joins two signal nodes, and its capacitances would stay on them. Case C is
not drawn yet, and its shorted comparison must remove them another way.

A failed run
------------

Every netlist and circuit file of an earlier run is removed from the scratch folder before Magic
starts, and the cell's own netlist is removed before the extraction. The extraction then fails,
naming Magic's log, where Magic exits non-zero, where its log reports an error, or where it leaves
any of its netlists unwritten. The last check is the one that counts after a script error, since
Magic exits 0 after one and writes nothing that follows it.

Checks and figures
------------------

The figures below were printed by ``python -m pytest -s`` on the files named, at commit 3274cf1,
for ``cml_stage1`` (the three stage cells are alike until the sizing sets them). Each wiring figure
is the sum over every capacitor on the net, to any other net, with the pieces of a net counted as
the net.

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - ``tests/test_extract_stage.py``
     - Every net's total in the rc netlist equals the c netlist's within 1 %. On the case-A layout
       outp's and outn's totals and outp's capacitance to vss equal those of ``signoff extract``'s
       netlist within 2 %, with each rppd body of that netlist attached as the own extraction
       attaches it. At the worst and best styles each port net's total differs from typical by
       its ratio in Magic's own passes within 1 %. ngspice reads outp's capacitance at the slow
       corner within 0.2 % of the netlist's worst value, and a netlist simulated without
       ``cap_cpara`` fails. Every pair finger carries non-zero areas, alike on both outputs.
   * - ``tests/test_junctions.py``
     - At the slow corner's operating point the drain junction capacitance (PSP's ``cjd`` or
       ``cjs``, whichever its ``sdint`` gives to the netlist's terminal) summed over the pair on
       outp and on outn agree within 3 %, and each is within 10 % of the schematic stage's.
   * - ``tests/test_drain_resistance.py``
     - Every pair drain terminal sits on its output net's resistor network and reaches the load's
       terminal through resistors only. The resistance from the drain with the largest hand sum
       to its load's terminal agrees within 20 % with a hand sum of the path's squares and cuts,
       read from the layout.
   * - ``tests/test_outp_substrate.py``
     - A hand sum of outp's capacitance to the substrate from the layout and the kit's Magic
       rules lies within a factor of 1.8 of Magic's.
   * - ``tests/test_extract.py``
     - A stand-in Magic that exits 1, one that exits 0 and writes nothing over an earlier run's
       files, and one that reports an error all fail the extraction. Resistor bodies, the
       star-mesh and ``postsim`` are held on small cases.

.. list-table:: Wiring capacitance of a stage (fF)
   :header-rows: 1

   * - Net
     - rc, typical
     - c, typical
     - worst style (slow)
     - best style (fast)
   * - outp, outn
     - 13.51
     - 13.51
     - 14.95
     - 12.11
   * - inp, inn
     - 6.59
     - 6.59
     - 7.14
     - 6.05

Of these, 8.36 fF on each output and 2.54 fF on each input couple to the tail node inside the
pair's fingers, which the node bound of the design notes sets apart.

On the case-A layout (the same stage drawn without its spirals) the own netlist and ``signoff
extract``'s both give 13.419 fF on outp, 3.507 fF of it to vss, and 13.419 fF on outn. Both flows
run Magic with the kit's rules on the same flattened layout.

At the slow corner the pair's drain junctions sum to 15.16 fF on outp and 15.16 fF on outn of the
extracted stage, against 15.12 fF on each side of the schematic stage. The earlier flow's netlist
gave 27.3 and 46.9 fF.

The outn drain of XMA10, the innermost unit of the left half, reaches its load's terminal through
20.54 ohm of the extracted network. Four drains share the largest hand sum, because the bus is
tapped at its middle, and the test takes the one that solves highest. Its hand sum is 19.77 ohm:
1.55 ohm of drain contacts (11 in parallel), 0.23 ohm of Metal1 stripe up to its pad, 9.00 ohm for
the pad's one Via1 cut, 0.11 ohm of Metal2 strap, 4.50 ohm for its two Via2 cuts, 0.83 ohm of Metal3
bus (9.4 squares), 0.20 ohm of load strap, 1.00 ohm each for the head's nine Via2 and nine Via1 cuts,
and 1.36 ohm for the head's contact bar. The pad's single Via1 cut, all that the unit's 0.3 mA
needs, carries almost half of the path.

The hand sum of outp's capacitance to the substrate is made by ``tests/test_outp_substrate.py``
from the GDS of a freshly built stage. The net is traced from its outp label with klayout.db
through contacts and vias, and neither the channel under a gate nor the rppd body joins anything.
On each layer the sum keeps only the part of outp that lies over field, away from active, poly and
lower metal of any net. It takes that area at the layer's area capacitance and the outer edge there
at its perimeter capacitance, both from the plain variant of the kit's Magic style. The parts are
0.37 fF on the load's poly head, 0.77 fF on Metal1, 1.22 fF on Metal2 and 1.32 fF on Metal3, 3.67 fF
in all, against Magic's 2.73 fF to vss. The sum leaves out the fringe that neighbours and lower
shapes take from an edge over field, which Magic gives to them, and that is most of the
difference. Because the fringe is most of the sum, the band of a factor of 1.8 either way is wide.
It fails Magic's figure halved, but not doubled. The 2 % agreement with ``signoff extract`` is the
check that holds the wiring tightly.

Known differences
-----------------

The drawing is a mirror image, yet the drains' solved resistances to their loads rise with x in
both halves (19.72 to 20.54 ohm) rather than mirroring, though Magic puts both load terminals at the
middle of their heads. The network that Magic's resistance pass builds depends on the direction in
which it walks the layout. Against a 242 ohm load the difference is about 0.3 %.

The capacitors are written at three styles, but the resistors at the typical style only. The
styles' sheet resistances differ by up to 23 % on Metal1, a few ohms on a path of 16 ohm.
