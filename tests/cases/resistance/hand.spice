* resistance case: a stage in the form that the own extraction writes, its wire resistors chosen so that the test works out each reduction from their values
.subckt cml_stage inp inn outp outn vtail vdd vss
* side A: inp gates two units, their drains on outn, their sources on the tail net
X1 outn.t0 inp.t0 tail.t0 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X2 tail.t1 inp.t0 outn.t0 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X3 outn.t1 inp.t1 tail.t1 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X4 tail.t0 inp.t1 outn.t1 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
* side B: inn gates two units, their drains on outp
X5 outp.t0 inn.t0 tail.t2 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X6 tail.t3 inn.t0 outp.t0 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X7 outp.t1 inn.t1 tail.t3 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X8 tail.t2 inn.t1 outp.t1 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
* tail devices, the second written with its source first, and a dummy
X9 tail.t4 vtail vss.t0 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.2u
X13 vss.t1 vtail tail.t4 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.2u
X10 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
* loads, the second written with its heads the other way round
X11 topn.t0 outn.t2 vss rppd l=3u w=4u postsim=1
X12 outp.t2 topp.t0 vss rppd l=3u w=4u postsim=1
* gate nets: 1 ohm from the pin, then 2 ohm to the first gate and 2 + 2 ohm to the second
R1 inp inp.n0 1
R2 inp.n0 inp.t0 2
R3 inp.n0 inp.n1 2
R4 inp.n1 inp.t1 2
R5 inn inn.n0 1
R6 inn.n0 inn.t0 2
R7 inn.n0 inn.n1 2
R8 inn.n1 inn.t1 2
* output nets: a T of 3 ohm to the load, 0.5 ohm to the pin and 1 ohm to two 2 ohm drain branches
R9 outn.t2 outn.n0 3
R10 outn.n0 outn 0.5
R11 outn.n0 outn.n1 1
R12 outn.n1 outn.t0 2
R13 outn.n1 outn.t1 2
R14 outp.t2 outp.n0 3
R15 outp.n0 outp 0.5
R16 outp.n0 outp.n1 1
R17 outp.n1 outp.t0 2
R18 outp.n1 outp.t1 2
* top nets: 5 ohm from the coil's stub to the load on outn's side, 6 ohm on outp's
R19 topn topn.t0 5
R20 topp topp.t0 6
* tail net: side A's sources 1 and 3 ohm from n0, side B's 1 and 1 ohm from n2, n0 to n1 to n2 2 ohm each, the tail 4 ohm from n1
R21 tail.t0 tail.n0 1
R22 tail.t1 tail.n0 3
R23 tail.n0 tail.n1 2
R24 tail.n1 tail.n2 2
R25 tail.t2 tail.n2 1
R26 tail.t3 tail.n2 1
R27 tail.n1 tail.t4 4
* ground net: the tail sources 1 and 3 ohm from n0, n0 0.5 ohm from the pin
R31 vss.t0 vss.n0 1
R32 vss.t1 vss.n0 3
R33 vss.n0 vss 0.5
* supply: one piece, both coils' LA stubs on the pin's own node
R28 vdd vdd.n0 0.2
* XLSA: its body cut from the layout, its elements written from the 2-pi model
XLSA vdd topn vss inductor2 w=2u s=2.1u d=56u nr_r=4 written_l=1.66e-09 written_r=11.9 caps_inside=0
CXLSA_a vdd XLSA_enda 1e-15
RXLSA_a XLSA_enda vss 5754.63
* XLSB
XLSB vdd topp vss inductor2 w=2u s=2.1u d=56u nr_r=4 written_l=1.66e-09 written_r=11.9 caps_inside=0
RXLSB_a XLSB_enda vss 5754.63
Cw0 outp vss 1e-15
.ends cml_stage
