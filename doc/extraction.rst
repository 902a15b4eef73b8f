Own extraction
==============

Magic cannot extract an inductor2, and it drops the IND marker when it reads GDS, so every cell
that holds a spiral is signed off on the project's own netlist with parasitics. ``make build``
writes it to ``build/own/CELL.spice`` with ``python -m pember_peak.extract CELL``, and
``signoff/cml_la.toml`` names that file as the cell's ``extracted``. The spiral cell is extracted
with capacitance, and the gain stage with capacitance and wire resistance (``--parasitics rc``).

Steps
-----

1. The cell's schematic gives its ports and every inductor2 instance with its nets and geometry.
2. klayout.db copies the layout and finds each coil by its IND marker, which holds the texts
   inductor2 and the instance's name. A marker without an instance, or an instance without a
   marker, stops the extraction. The TopMetal2, TopVia2 and TopMetal1 inside each marker are cut
   out, and each lead's stub outside the marker is labelled with the schematic's net (from the IND
   pins LA and LB). The coils are drawn in the top cell, and a subcell that draws those layers
   inside a marker also stops the extraction.
3. Magic reads the copy with its hierarchy and extracts it. ext2spice writes a flat netlist, with
   wire resistance where it is asked for.
4. The netlist is wrapped in a subcircuit with the schematic's port order. A node that only
   capacitors reach (Magic leaves the body of each rppd so) is removed by the star-mesh transform
   of its capacitors, which is exact for such a node and gives ngspice an operating point.
5. Each coil is written back from its 2-pi model at its geometry, as described below.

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
   * - C across the coil, C to substrate at each end, R of the substrate and the silicon's C
     - capacitors and resistors with their values, beside the instance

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

Known differences
-----------------

On the same case-A layout the own extraction finds 57.1 fF of wiring on outp where ``signoff``'s
own extraction finds 35.9 fF. Nearly all of the difference is capacitance to the substrate (26.7
against 5.2 fF), and its cause is not found. Both netlists were read with ``pember_peak.wiring``:
``signoff``'s is the ``build/signoff/cml_la/netlists/cml_stage.spice`` of ``bash .ci/run`` on a
clean clone of commit bb13d87, and the own one was made from the same layout, drawn as case A, by
``pember_peak.extract`` at commit c40c249 in a one-off run that the project does not keep. The figures of the peaked stage may therefore be
pessimistic, and the case stands in ``signoff/pending`` as
``pember-peak-miss:own_extraction_capacitance``.
