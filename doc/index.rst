pember-peak
===========

pember-peak sizes inductively peaked CML gain chains in IHP SG13G2 and writes every view of every
cell. Its first product is ``cml_la``, a three-stage CML limiting amplifier behind a wireline
CTLE.

.. toctree::
   :maxdepth: 2

   datasheet
   design
   specification
   technology
   gmid
   model
   sizing
   spirals
   spiral_lvs
   extraction
   wiring_fit
   views
   veriloga
   invariants
   case_order
   offset
   stage_points
   design_review
