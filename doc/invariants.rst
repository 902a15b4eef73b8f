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

Transistor check
----------------

The transistor check holds the symbolic Z_T(s) of one stage to a stage built on real devices. Each case A to
F is placed on a differential pair of the reference device (sg13_lv_nmos, 40/0.13 um in 8 fingers) at tt.
The tail is an ideal current source of twice the reference device's drain current (9.18 mA). Each drain reaches
vdd through the case's network of ideal inductors, with L_P from the drain to the next-gate node and L_S from
the next-gate node to the load R. Every next-gate node is loaded by a capacitor C_g, which is the reference
device's gate capacitance with its Miller term (87.31 fF). A zero inductance joins its two nodes. The
inductances are the case values of the invariant checks, scaled to the reference stage.

The inputs are driven by ideal sources at 0.8 V, the reference device's gate level, with 0.5 V of AC
amplitude on each side in opposite phase. The bulk and the tail's return are at ground, and each load is the
reference load (vdd - 0.8 V) / I_D = 87.18 ohm. The drains therefore sit at 0.8 V and the common source node
settles at -0.16 uV, so each device of the pair runs at the reference operating point (V_GS = V_DS = 0.8 V,
V_SB = 0). The values g_m, g_o and C_d = cdd + cgdol + cjd of the symbolic stage are read from the pair
device's own .op, and R, C_g, L_P, L_S and k are the deck's element values.

L_S is written from the load's node to the next-gate node, which is against the sense in which the derivation
of Z_T(s) takes its current, so the K element carries the signed k of Z_T(s) unchanged. A positive k raises the
frequency of the zero R / (L_S - k sqrt(L_P L_S)), as the reference paper states for the transformer polarity
("A Miniaturized 70-GHz Broadband Amplifier in 0.13-um CMOS Technology", Section II.E). A test feeds the
network of cases E and F from an ideal current source, holds its response to Z_T(s) within 0.01 % over 1 GHz
to 200 GHz, and shows that the opposite sign of k misses by more than 10 %.

Sweep and fit
~~~~~~~~~~~~~

The .ac runs from 10 MHz to 200 GHz at 100 points per decade. A linear sweep of 201 points is added around each
resonance that the symbolic stage predicts, spanning five damping widths either side of it and at most half
its frequency. The differential gain v_out / v_in and the differential drain gain v_d / v_in are written at
every point, and the sweeps are merged in rising frequency. The transimpedance is fitted at the case's known
order (one pole for A, one zero and two poles for B, one zero and four poles for C to F), with every point
weighted alike in relative terms. The fitted zero and poles must lie within 1 % of the symbolic ones under the
pairing that makes the worst error least.

How the device's input enters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The symbolic model starts from the drain current g_m v_gs, where v_gs is the intrinsic gate voltage. The real
pair departs from this in two ways, and both are taken from the pair device's own .op.

The gate also drives the drain forward through C_f = cdg + cgdol (24.69 fF), where PSP prints cdg as
-dQ_D/dV_G. The transistor's drain current is then (g_m - s C_f) v_gs, with a right-half-plane zero at
g_m / C_f (153.5 GHz). The intrinsic part cdg adds 7.5 fF to the 17.2 fF overlap, so this zero lies well
below g_m / C_gd (216 GHz). The fitted transimpedance is therefore

  Z_T(s) = -(v_out / v_in) / ((g_m - s C_f) (v_gs / v_in))

The kit's model also puts a gate resistance r_g between the gate terminal and the channel. It is the model
card's gate interface resistance rint (1.3025e-11 ohm m2) over the drawn gate area, and the .op prints it as
rg (2.505 ohm at this size). The intrinsic gate voltage follows from the applied input and the drain voltage
through r_g and the gate's capacitances

  v_gs / v_in = (1 + s r_g C_GD (v_d / v_in)) / (1 + s r_g C_GG)

with C_GG = cgg + cgsol + cgdol (54.79 fF) and C_GD = cgd + cgdol (17.55 fF). To first order, r_g adds
g_m r_g C_GD (1.05 fF) to the drain's capacitance and a delay r_g C_GG (0.137 ps) to the forward path.

Two fits are made. The applied fit takes the applied input as v_gs (r_g = 0). The intrinsic fit takes v_gs
behind r_g as above.

Results
~~~~~~~

The figures of this section were made by
``python -m pember_peak.peaking.transistor --table doc/transistor_check.inc`` at commit b923363, which also
writes the table below. Roots are given as s / 2 pi in GHz, a conjugate pair once. The fitted roots are those of
the intrinsic fit.

.. include:: transistor_check.inc

With v_gs taken behind r_g, every case agrees with the symbolic model within 0.0034 % on its poles and its zero,
so g_m, g_o and C_d from the .op, the network and the sign of k describe the stage exactly. The applied fit
misses the 1 % bound in every case, by 2.7 % on case A's pole and by 28 % to 630 % on the poles of cases B to
F. Case A's pole is low because the extra drain capacitance and the forward delay of r_g together add 0.22 ps
to its time constant of 8.87 ps. In the other cases the terms of r_g cannot be expressed at the known order,
and the fit moves the far real poles and the zero a long way from the symbolic ones. These cases are kept as
expected failures with their figures, and are listed as the pending miss pember-peak-miss:zt_transistor.

Case A's pole is also checked by hand from the printed .op figures. R in parallel with 1 / g_o is 79.33 ohm,
C_d + C_g is 24.47 fF + 87.31 fF, and 1 / (2 pi 79.33 ohm 111.78 fF) is 17.95 GHz, which the intrinsic fit
meets within 1 %.
