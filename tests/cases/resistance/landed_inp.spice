* resistance case: cut from the landed stage's netlist of python -m pember_peak.extraction.extract cml_stage --parasitics rc at commit 1ae4153, the wire resistors of inp and the pair devices that inp drives
X0 tail.t31 inp.t4 outn.t6 vss.t55 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X6 outn.t1 inp.t1 tail.t36 vss.t60 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X10 outn.t4 inp.t2 tail.t34 vss.t58 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X14 outn.t5 inp.t7 tail.t24 vss.t48 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X17 outn.t6 inp.t4 tail.t30 vss.t54 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X20 tail.t29 inp.t5 outn.t0 vss.t53 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X27 tail.t21 inp.t9 outn.t8 vss.t45 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X37 outn.t3 inp.t3 tail.t32 vss.t56 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X40 outn.t0 inp.t5 tail.t28 vss.t52 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X45 outn.t2 inp.t8 tail.t22 vss.t46 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X46 tail.t39 inp.t0 outn.t7 vss.t63 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X49 outn.t8 inp.t9 tail.t20 vss.t44 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X57 tail.t27 inp.t6 outn.t9 vss.t51 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X61 tail.t23 inp.t8 outn.t2 vss.t47 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X71 outn.t7 inp.t0 tail.t38 vss.t62 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X74 tail.t37 inp.t1 outn.t1 vss.t61 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X77 tail.t35 inp.t2 outn.t4 vss.t59 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X81 outn.t9 inp.t6 tail.t26 vss.t50 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X84 tail.t25 inp.t7 outn.t5 vss.t49 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X87 tail.t33 inp.t3 outn.t3 vss.t57 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
R61 inp.n0 inp.t0 24.5109
R62 inp.n8 inp.t9 24.0005
R63 inp.n7 inp.t8 24.0005
R64 inp.n6 inp.t7 24.0005
R65 inp.n5 inp.t6 24.0005
R66 inp.n4 inp.t5 24.0005
R67 inp.n3 inp.t4 24.0005
R68 inp.n2 inp.t3 24.0005
R69 inp.n1 inp.t2 24.0005
R70 inp.n0 inp.t1 24.0005
R71 inp.n1 inp.n0 0.5109
R72 inp.n2 inp.n1 0.5109
R73 inp.n3 inp.n2 0.5109
R74 inp.n4 inp.n3 0.5109
R75 inp.n5 inp.n4 0.5109
R76 inp.n6 inp.n5 0.5109
R77 inp.n7 inp.n6 0.5109
R78 inp.n8 inp.n7 0.5109
R79 inp inp.n8 0.0445
