Peaking invariants
==================

The peaking cases A to F follow Section II of "A Miniaturized 70-GHz Broadband Amplifier in
0.13-um CMOS Technology" (Jin and Hsu). Its small-signal model of one gain stage (Fig. 4) gives the
transimpedance Z_T(s) = v_out / (-g_m v_gs) of its equation (1). The text copy of the paper lacks
Fig. 4 and garbles the equation, so ``pember_peak.peaking.zt`` derives Z_T(s) again with sympy in
the placement that the specification states, and the checks below hold the derivation to ngspice.

Symbolic Z_T(s)
---------------

The drain current g_m v_gs leaves the drain node, which carries C_d. L_P runs from the drain to
the next gate, which carries C_g. L_S runs from the next gate to the rppd load R, whose far end is
AC ground. For currents taken from the drain to the next gate in L_P and from the next gate to the
load in L_S, the mutual inductance is -k sqrt(L_P L_S), so that a positive k is the transformer
polarity of cases D and F and a negative k the T-coil of case E. Nodal analysis gives

.. math::

   Z_T(s) = \frac{R + s\,(L_S - k\sqrt{L_P L_S})}
                 {1 + s R (C_d + C_g) + s^2 \left[C_d (L_P + L_S - 2k\sqrt{L_P L_S}) + C_g L_S\right]
                  + s^3 R L_P C_d C_g + s^4 L_P L_S C_d C_g (1 - k^2)}

which has the numerator and the s^3 and s^4 terms that the paper prints. A test compares every
coefficient of the derived expression with these terms.

The derivation also carries the device's output conductance g_o across the drain node. This is an
extension of the paper's model, which the transistor check needs. With g_o the constant term of
the denominator becomes 1 + R g_o, and g_o adds L_P g_o and L_S g_o terms to the s coefficient and
matching terms to the higher ones. With g_o = 0 the expression is the one above.

Each case sets the special values of the specification's table. Case A has no inductance and one
real pole at 1 / (R (C_d + C_g)). Case B has L_S only, one zero and two poles. Cases C to F have
one zero and four poles. The roots are found on the polynomial in s R (C_d + C_g), because the
coefficients in s span about 45 decades.

Reference stage
---------------

The checks use one sg13_lv_nmos stage at tt, eight fingers of 5 um at 0.13 um as in the paper's
Section II, with gate and drain at 0.8 V. One ngspice .op gives g_m, g_o and the capacitances of
the kit's PSP model. C_d is the drain's intrinsic capacitance with its overlap and junction
capacitance. C_g is the gate capacitance of a like next stage, with its drain overlap taken at the
stage's DC gain. The load R drops the 1.2 V supply to 0.8 V at the device's current.

.. list-table::
   :header-rows: 1

   * - g_m
     - R
     - C_d
     - C_g
   * - 23.82 mS
     - 87.18 ohm
     - 24.48 fF
     - 87.31 fF

Each case's network is scaled to R^2 (C_d + C_g), which is 0.850 nH here. The values are chosen to
place every resonance inside the sweep, not for bandwidth.

Network check
-------------

``pember_peak.peaking.network`` writes the same small-signal network as an ngspice deck (a
voltage-controlled current source, R, C_d, C_g, L_P, L_S and a K element) and runs an .ac from
10 MHz to 200 GHz at 100 points per decade. Every complex pole pair that the symbolic model
predicts is swept again with 401 linear points over its natural frequency plus and minus eight
half-bandwidths, because a resonance of low damping falls between the points of a decade sweep.
ngspice's K couples two inductors with both currents entering their first nodes, so the deck
writes L_P from the drain to the next gate, L_S from the next gate to the load, and K as -k.

The simulated Z_T must agree with the symbolic one within 1 % in magnitude and within 0.01 rad in
phase at every point. A rational function of the case's own order (one zero and four poles for C
to F) is fitted to the simulated response, and its zero and poles must agree with the symbolic
ones within 1 %. ngspice's .pz runs on the same network as a further check. Its warning that the
iteration limit was reached counts as a failure, because the search then returns fewer roots than
the network has (R7).

A test flips the sign of k in the symbolic model and compares it with the same simulations. Cases
D, E and F must then fail, and cases A to C, which have no coupling, must still pass. A second test
adds the reference device's g_o to case F and holds the extension to the network with a resistor
across the drain.

The figures below were printed by ``python -m pember_peak.peaking.network FOLDER`` at commit
99aad65. The errors are the largest over all points of the sweep.

.. list-table::
   :header-rows: 1

   * - case
     - L_P (nH)
     - L_S (nH)
     - k
     - magnitude
     - phase (rad)
     - fitted zero
     - fitted poles
     - .pz
   * - A
     - 0
     - 0
     - 0
     - 4.9e-9
     - 3.9e-9
     - none
     - 1.1e-10
     - 3.7e-6
   * - B
     - 0
     - 0.2549
     - 0
     - 5.6e-9
     - 4.5e-9
     - 1.2e-9
     - 9.3e-10
     - 2.3e-7
   * - C
     - 0.1275
     - 0.1699
     - 0
     - 2.5e-7
     - 4.6e-7
     - 8.5e-9
     - 1.1e-8
     - gave up after 244 trials
   * - D
     - 0.1275
     - 0.1275
     - 0.3
     - 1.1e-6
     - 2.0e-6
     - 2.6e-8
     - 2.5e-8
     - 6.0e-7
   * - E
     - 0.1275
     - 0.08497
     - -0.2
     - 4.7e-8
     - 7.8e-8
     - 2.2e-8
     - 2.2e-8
     - 3.0e-6
   * - F
     - 0.08497
     - 0.2124
     - 0.3
     - 2.8e-7
     - 5.4e-7
     - 2.3e-9
     - 4.4e-9
     - gave up after 248 trials

The .ac check and the fitted roots hold on all six cases. The .pz check fails on C and F and stands
as an expected failure in the tests and as ``pember-peak-miss:zt_pz_search`` in ``signoff/pending``.
