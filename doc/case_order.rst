Peaking case order
==================

The case-order study builds the five-stage chain of the 70-GHz transformer-peaking paper ("A
Miniaturized 70-GHz Broadband Amplifier in 0.13-um CMOS Technology", Section II) from the
reference device of ``pember_peak.peaking.device`` and compares the bandwidths of peaking cases A
to F. The paper's Fig. 3 gives them in the order A < B < C < E < D < F, and the project holds its
own chain to that order.

Chain
-----

The chain has five like common-source stages of sg13_lv_nmos at w = 40 um, l = 0.13 um and eight
fingers, the paper's eight fingers of 5 um. Each drain reaches vdd (1.2 V at tt) through the case's
network and a resistive load, the load that drops vdd to 0.8 V at the device's current. The stages
are DC-coupled, so every gate sits at the previous drain's level of 0.8 V. An ideal source at that
level drives the first gate. The fifth drain is loaded by the gate of a sixth like device, whose
drain reaches vdd through a plain load, so that all five stages see the same load. The same device
is used in every case. The network is placed as the peaking choice places it (see
:doc:`specification`). L_P runs from the drain to the next gate, L_S from the next gate to the load,
and k is their signed coupling.

Search
------

Each case's network is chosen on the symbolic chain, the fifth power of ``zt.gain`` with the
stage values of ``device.stage`` (g_m, the load, C_d, C_g and g_o). The cost is the first -3 dB
crossing, and a point is admitted only with a ripple of at most 1.0 dB. Both figures follow the
ac bench's definitions of bw_ghz and ripple_db, on a sweep from 10 MHz to 200 GHz at 200 points per
decade. The search is ``scipy.optimize.differential_evolution`` with seed 1, 200 generations, 20
members per searched value, no final gradient step, and so at most 4020, 8040 and 12060
evaluations for one, two and three values. Inductances are searched from 0.01 to 2 times
R\ :sup:`2` (C_d + C_g) of the stage and the magnitude of k from 0.01 to 0.95. The sign of k is
fixed by the case (positive for D and F, negative for E), D takes L_P = L_S, and every chosen point
passes ``zt.case_stage``.

The first-crossing bandwidth rewards a response that dips to just 3 dB below its gain at 10 MHz
and then rises far above it past the crossing. The cost admits such a response, because ripple_db
counts only maxima below the crossing. The searches of cases C and D end on such points, with
out-of-band peaks of tens of dB in the symbolic chain. The study therefore runs every search a
second time with the out-of-band peak (oob_peak_db, here taken up to 200 GHz) also held to at most
1.0 dB. The test holds the first set, which is the invariant's, and the second is reported beside
it.

ngspice chain
-------------

``order.chain_deck`` writes the chain at tt with ideal inductors and K elements, and ngspice sweeps
it from 10 MHz to 200 GHz at 200 points per decade. Each inductor is written in the sense of the
symbolic model, L_P from the drain to the next gate and L_S from the next gate to the load. The
model takes their mutual inductance as -k sqrt(L_P L_S) in those senses, and ngspice takes K
sqrt(L1 L2) for currents from each inductor's first node, so the deck writes K = -k.
``order.stage_deck`` holds this mapping to Z_T(s) on one stage of ideal elements. The run refuses a
response file that is missing, garbled, off the sweep or without a crossing, and a chain whose
gates or sixth drain sit more than 1 mV from 0.8 V.

The same chains are also run with each ideal inductor replaced by the inductor2 subcircuit of the
spiral model at its typical corner. Each coil is w = 2 um and s = 2.1 um, of 1 to 6 turns and an
inner diameter of at most 150 um, passes the spiral generator's own checks, and has a model
inductance within 1 % of the ideal value. Of the coils that qualify, the one with the least
capacitance to the substrate and across it is used. The coils take the place of the ideal
inductors, so L_S stays between the next gate and the load rather than on the vdd side of the load
as in the product's stage. In coupled cases the K element couples the two subcircuits' own
inductances with the same value. The load gives up the shunt coil's resistance and allows for the
series coil's drop at the drain, so that every gate stays at 0.8 V. These figures are reported and
not tested.

Results
-------

The paper's figures are for its own 0.13 um devices and are given as context only.

.. include:: case_order.inc

The order does not hold with either search, in the symbolic chain or in ngspice. The symbolic
chain ranks E above F, so the order fails before any device effect. In this placement a negative
k makes the two coils aid each other from the drain to the load, as the coils of a T-coil with the
next gate at its centre tap do.

The ngspice chain departs from the symbolic one. Case A falls short of its symbolic bandwidth in
ngspice, and the networks that hold 1.0 dB of ripple in the symbolic chain give ten times that or
more in ngspice for cases C, D and F. The symbolic stage carries the gate-drain overlap capacitance as a Miller
term at the stage's DC gain, which holds only while each drain's gain is flat. In the chain the
overlap joins each gate to its own drain, whose network peaks. This is the likely cause, and the
study does not isolate it.

Tests
-----

``tests/test_case_order.py`` runs the search and the ngspice chain of every case and asserts the
paper's order on the ngspice bandwidths. The test is marked as an expected failure that lists the
figures, and the miss is listed in ``signoff/pending`` as ``pember-peak-miss:case_order``. The same
file checks the crossing, the ripple and the out-of-band peak on made-up responses (a ripple of
1.01 dB is refused and 0.99 dB admitted), the K sign of the written decks and of one stage in
ngspice against Z_T(s) for cases E and F, the refusal of missing, garbled and short responses and of
a chain off its level, the coil choice, and case A's symbolic bandwidth against five like real poles,
f_p sqrt(10\ :sup:`0.06` - 1).

``make case-order`` runs the study and writes ``doc/case_order.inc``.
