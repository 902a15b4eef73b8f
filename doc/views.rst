Views
=====

Every cell that the generator draws has its own file of each view, so that a cell can be handed
over alone. ``pember-peak build`` writes the committed views from the specification, and ``make
build`` writes the same views into ``build/``, where ``signoff``'s rebuilt check holds each
committed file to the fresh one. ``make views`` writes the committed views again and then merges
them into one file of each kind under ``build/views/``.

.. list-table::
   :header-rows: 1

   * - view
     - per cell
     - merged
   * - SPICE subcircuit
     - ``cells/CELL.spice``
     - ``build/views/cml_la.spice``, with the spiral's model library
   * - layout
     - ``build/gds/CELL.gds`` (never committed)
     - ``build/views/cml_la.gds``
   * - LEF abstract
     - ``lef/CELL.lef``
     - ``build/views/cml_la.lef``
   * - Verilog-A small-signal model
     - ``veriloga/CELL.va``
     - ``build/views/cml_la.va.list``, one path per line
   * - datasheet rows
     - ``doc/datasheet/CELL.inc``
     - ``build/views/cml_la_datasheet.rst``

The cells are ``cml_stage1`` to ``cml_stage3`` and ``spiral``. The bias cell and the chain get
their views when they are built.

LEF abstracts
-------------

Each abstract is written with klayout.db from the layout that the generator has just drawn. The
macro is of class BLOCK, its size is the cell's bounding box over all layers, and its origin is
set so that the box's lower left corner is the placement point. The shapes keep the layout's own
coordinates, so ``FOREIGN`` names the cell without an offset.

Each port becomes one PIN at the places where the top cell labels it. A label must sit on a text
or pin layer of a routing metal, on that metal, and inside a pin shape, and the pin's shape is
that pin shape cut to the metal under it. Where one port is labelled more than once, as the
stage's ``vdd`` is on its Metal2 rail and on each coil's TopMetal2 stub, every label must lie on
metal that the stack's cuts join, because a router treats all shapes of a PIN as one net. A label
on no metal, a label with no pin shape, a port with no label and two labels of one port on
unconnected metal each stop the build with a message that names the cell, the port and the place.

.. list-table::
   :header-rows: 1

   * - port
     - DIRECTION
     - USE
   * - ``inp``, ``inn``
     - INPUT
     - SIGNAL
   * - ``outp``, ``outn``
     - OUTPUT
     - SIGNAL
   * - ``vtail``
     - INPUT
     - ANALOG
   * - ``vdd``
     - INOUT
     - POWER
   * - ``vss``
     - INOUT
     - GROUND
   * - ``LA``, ``LB``
     - INOUT
     - ANALOG
   * - ``sub``
     - INOUT
     - GROUND

Every other piece of metal on Metal1 to TopMetal2, the kit's PCells included, goes under OBS on
its layer. The pieces are written as trapezoids, so the spirals' 45 degree edges become POLYGON
statements and no polygon has a hole. Cut layers carry no OBS, because the metal on both sides of
every cut is already covered. ``signoff``'s lef check judges each abstract against its layout
(size, each pin on its own net's metal, and all metal under a PIN or OBS). In ``bash .ci/run`` on
a clean clone of commit d41ef02, on the sized stages, it passed all 12 items of the four cells, and
the rebuilt check held the committed abstracts to the built ones.

.. list-table::
   :header-rows: 1

   * - cell
     - SIZE (um)
     - pins
   * - ``cml_stage1``
     - 439.72 by 198.10
     - 7
   * - ``cml_stage2``
     - 386.07 by 175.10
     - 7
   * - ``cml_stage3``
     - 324.39 by 148.70
     - 7
   * - ``spiral``
     - 198.15 by 200.10
     - 3

Merged views
------------

``python -m pember_peak.outputs.merge`` reads the list of cells from the specification and one
file of each view for every cell. A cell whose file is missing from a folder, a file that does not
define its own cell, and two cells of one name (two subcircuits, two LEF macros, or a layout cell
that another cell's file also holds, as a top cell or a child) each stop the merge with a message
that names the cell and both files. The model library ``models/inductor2.spice`` is part of the
SPICE view, so a cell that defines its own inductor2 is refused too.

The layouts are read into one library with KLayout's rename rule for clashing cells. The kit's
PCells that two stage layouts both hold (``nmos``, ``nmos$1`` and ``rppd``) can differ from stage to
stage, so each later copy is renamed with a ``$`` suffix and no two cells share a name. Every
listed cell must come out as a top cell under its own name.
