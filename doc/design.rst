Design notes
============

Gain stage
----------

The first sizing of the stage keeps the pair in the common p-substrate. At the slow corner (ss,
wcs, 85 C, 1.14 V) the pair's Vgs is about 0.63 V with the input at the output common mode, which
leaves 0.245 V across the tail after extraction, against the 0.1 V that the headroom rule asks.
The isolated p-well pair, which would gain about 35 mV more, is not needed for this sizing.

The pair is drawn as common-centroid two-finger units with a dummy unit at each end of its row.
The tail row has its own dummies, and a ptap ring on vss bounds both rows, so every N+ region lies
well within the kit's latch-up distance of 20 um to a substrate tie (LU.b).

Interface to the CTLE
---------------------

The chain sits behind a CTLE whose output stage is a CML stage with a like load. The chain must
work with what that stage delivers, and the rules below hold for the chain's first stage. Each is
benched on ``cml_stage`` today. The chain's own benches come with the chain, and until then each
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
     - Bench and row
   * - input capacitance
     - At most 50 fF per side at 1 GHz, with differential drive. This is the load per side that
       the chain itself is specified to drive, and a like CTLE stage is sized for the same load.
       The optimiser must hold the first stage under it while it sizes that stage for offset.
     - ``stage_ac.cin_ff``, row ``stage_cin`` (stretch on the stage)
   * - input common mode
     - A CTLE with a fixed tail current delivers vdd - 0.38 V to vdd - 0.27 V (a 0.325 V drop
       with 16 % resistor spread), whatever the chain's own level. The tail must keep at least
       0.1 V at both ends, at every corner and crossing.
     - ``stage_op.tail_vds_ctle_lo`` and ``_hi``, rows ``stage_tail_vds_ctle_lo`` and ``_hi``
       (binding)
   * - common-mode stability
     - Driven from a CTLE-like source (240 ohm in series with 1.8 nH to vdd, 20 fF per side),
       through full-scale differential steps and steps of the source's current of plus and minus
       16 %, the output must settle to at most 1 mV peak-to-peak over the last 1 ns of each 3 ns
       step, in differential and in common mode. A differential ``.ac`` cannot show a
       common-mode oscillation, so this bench is run wherever the ac bench is.
     - ``stage_tran.ring_mv``, row ``stage_ring`` (binding)

Any isolated p-well pair that a later sizing uses must carry its well junction in the netlist that
the transient bench runs on, because that junction loads the tail node in common mode.
