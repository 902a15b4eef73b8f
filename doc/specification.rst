Specification file
==================

The tool takes its specification from a TOML file, ``specs/cml_la.toml`` by default, which
``pember_peak.spec.load()`` reads into a typed ``Spec``. Every quantity is written as a string with
its unit (``"50 fF"``, ``"-40 C"``), and the record holds it in the unit without prefix (F, V, A,
Hz, H, dB and degrees C). The prefixes a, f, p, n, u, m, k, M and G are accepted, and dB and C take
none.

Tables
------

.. list-table::
   :header-rows: 1

   * - Table
     - Field
     - Unit
     - Meaning
   * - ``supply``
     - ``nominal``, ``min``, ``max``
     - V
     - the supply and its range
   * - ``temperature``
     - ``min``, ``max``
     - C
     - the junction temperature range
   * - ``interface``
     - ``cload``
     - F
     - the load on each output
   * - ``interface``
     - ``full_scale``
     - V
     - the full-scale differential input
   * - ``targets``
     - ``gain``, ``bandwidth``, ``ripple``
     - dB, Hz, dB
     - the least gain and bandwidth, and the most in-band ripple
   * - ``targets``
     - ``offset``
     - V
     - the most input-referred offset at 3 sigma
   * - ``targets``
     - ``current_budget``
     - A
     - the most supply current of the chain and its bias
   * - ``peaking``
     - ``case``, ``l_p``, ``l_s``, ``k``
     - none, H, H, none
     - the peaking choice of each stage (below)
   * - ``stage``
     - widths, lengths, finger counts, ``rated_current``
     - um (``"80u"``), mA (``"3m"``)
     - the stage's sizes until the optimiser sets them

The targets must equal the limits of the locked specification, and ``tests/test_spec.py`` holds
them to ``signoff/cml_la.limits.toml``, together with the supply, temperature and load of its
corners.

Checks
------

The file is refused, and nothing is written, when a table or field is unknown or missing, a value
is not a string with the expected unit, or a value that must be positive is zero or negative. Every
quantity but the temperatures must be above zero. The supply's ``min``, ``nominal`` and ``max``
must rise in that order, the temperature's ``min`` must lie below its ``max`` and above absolute
zero, and the full-scale input must fit within twice the lowest supply. Each message names the
field, such as ``interface.cload: '50 pH' is not in F``.

Peaking choice
--------------

The peaking network of a stage follows the 70-GHz transformer-peaking paper (Jin and Hsu, "A
Miniaturized 70-GHz Broadband Amplifier in 0.13-um CMOS Technology", Section II). L_P runs from the
drain to the next gate, L_S is in series with the load, and k is their signed coupling, positive
for the transformer polarity.

.. list-table::
   :header-rows: 1

   * - Case
     - Name
     - L_P
     - L_S
     - k
   * - A
     - none
     - 0
     - 0
     - 0
   * - B
     - shunt
     - 0
     - above 0
     - 0
   * - C
     - shunt-series
     - above 0
     - above 0
     - 0
   * - D
     - symmetric transformer
     - equal to L_S
     - above 0
     - above 0
   * - E
     - asymmetric T-coil
     - above 0, unlike L_S
     - above 0
     - below 0
   * - F
     - asymmetric transformer
     - above 0, unlike L_S
     - above 0
     - above 0

In every case k must lie strictly between -1 and 1. The stage generator draws case A only until
the spiral cell lands, and ``pember-peak build`` refuses any other case with a message that says
so.
