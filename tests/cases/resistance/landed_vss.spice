* resistance case: cut from the landed stage's netlist of python -m pember_peak.extraction.extract cml_stage --parasitics rc at commit 763cf52, the wire resistors of vss and the tail devices
X1 tail.t57 vtail.t2 vss.t120 vss.t119 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X2 vss.t76 vtail.t17 tail.t42 vss.t75 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X3 tail.t51 vtail.t8 vss.t106 vss.t105 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X5 tail.t53 vtail.t6 vss.t124 vss.t123 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X8 vss.t94 vtail.t13 tail.t46 vss.t93 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X9 vss.t104 vtail.t10 tail.t49 vss.t103 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X13 vss.t82 vtail.t16 tail.t43 vss.t81 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X19 vss.t126 vtail.t6 tail.t53 vss.t125 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X21 tail.t46 vtail.t13 vss.t92 vss.t91 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X22 tail.t49 vtail.t10 vss.t98 vss.t97 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X25 tail.t43 vtail.t16 vss.t80 vss.t79 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X26 vss.t110 vtail.t9 tail.t50 vss.t109 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X28 tail.t40 vtail.t19 vss.t66 vss.t65 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X29 tail.t56 vtail.t3 vss.t134 vss.t133 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X31 tail.t47 vtail.t12 vss.t96 vss.t95 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X32 vss.t70 vtail.t19 tail.t40 vss.t69 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X33 vss.t78 vtail.t12 tail.t47 vss.t77 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X34 tail.t50 vtail.t9 vss.t108 vss.t107 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X39 vss.t86 vtail.t15 tail.t44 vss.t85 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X44 vss.t136 vtail.t3 tail.t56 vss.t135 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X48 vss.t116 vtail.t0 tail.t59 vss.t115 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X52 tail.t55 vtail.t4 vss.t122 vss.t121 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X54 vss.t118 vtail.t7 tail.t52 vss.t117 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X55 vss.t132 vtail.t4 tail.t55 vss.t131 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X56 tail.t59 vtail.t0 vss.t144 vss.t143 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X58 tail.t44 vtail.t15 vss.t84 vss.t83 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X59 tail.t45 vtail.t14 vss.t88 vss.t87 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X60 tail.t52 vtail.t7 vss.t114 vss.t113 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X62 tail.t54 vtail.t5 vss.t128 vss.t127 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X63 tail.t58 vtail.t1 vss.t140 vss.t139 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X64 vss.t68 vtail.t18 tail.t41 vss.t67 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X65 vss.t90 vtail.t14 tail.t45 vss.t89 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X66 vss.t102 vtail.t11 tail.t48 vss.t101 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X80 vss.t130 vtail.t5 tail.t54 vss.t129 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X82 vss.t138 vtail.t2 tail.t57 vss.t137 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X83 vss.t142 vtail.t1 tail.t58 vss.t141 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
X85 tail.t41 vtail.t18 vss.t72 vss.t71 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X86 tail.t48 vtail.t11 vss.t100 vss.t99 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X88 tail.t42 vtail.t17 vss.t74 vss.t73 sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u
X89 vss.t112 vtail.t8 tail.t51 vss.t111 sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u
R132 vss.n295 vss.n153 17.0005
R133 vss.n295 vss.n151 17.0005
R134 vss.n295 vss.n150 17.0005
R135 vss.n295 vss.n147 17.0005
R136 vss.n295 vss.n143 17.0005
R137 vss.n295 vss.n142 17.0005
R138 vss.n295 vss.n141 17.0005
R139 vss.n295 vss.n139 17.0005
R140 vss.n295 vss.n138 17.0005
R141 vss.n295 vss.n137 17.0005
R142 vss.n295 vss.n135 17.0005
R143 vss.n295 vss.n134 17.0005
R144 vss.n295 vss.n132 17.0005
R145 vss.n295 vss.n131 17.0005
R146 vss.n295 vss.n130 17.0005
R147 vss.n295 vss.n128 17.0005
R148 vss.n295 vss.n127 17.0005
R149 vss.n295 vss.n126 17.0005
R150 vss.n295 vss.n124 17.0005
R151 vss.n295 vss.n123 17.0005
R152 vss.n295 vss.n122 17.0005
R153 vss.n295 vss.n120 17.0005
R154 vss.n295 vss.n119 17.0005
R155 vss.n295 vss.n116 17.0005
R156 vss.n295 vss.n113 17.0005
R157 vss.n295 vss.n110 17.0005
R158 vss.n295 vss.n109 17.0005
R159 vss.n295 vss.n107 17.0005
R160 vss.n295 vss.n106 17.0005
R161 vss.n295 vss.n105 17.0005
R162 vss.n295 vss.n103 17.0005
R163 vss.n295 vss.n102 17.0005
R164 vss.n295 vss.n101 17.0005
R165 vss.n295 vss.n99 17.0005
R166 vss.n295 vss.n98 17.0005
R167 vss.n295 vss.n97 17.0005
R168 vss.n295 vss.n95 17.0005
R169 vss.n295 vss.n94 17.0005
R170 vss.n295 vss.n92 17.0005
R171 vss.n295 vss.n91 17.0005
R172 vss.n295 vss.n90 17.0005
R173 vss.n295 vss.n88 17.0005
R174 vss.n295 vss.n87 17.0005
R175 vss.n295 vss.n86 17.0005
R176 vss.n295 vss.n82 17.0005
R177 vss.n295 vss.n79 17.0005
R178 vss.n295 vss.n78 17.0005
R179 vss.n295 vss.n77 17.0005
R180 vss.n292 vss.n251 17.0005
R181 vss.n292 vss.n262 17.0005
R182 vss.n292 vss.n250 17.0005
R183 vss.n292 vss.n78 17.0005
R184 vss.n292 vss.n79 17.0005
R185 vss.n292 vss.n264 17.0005
R186 vss.n292 vss.n249 17.0005
R187 vss.n292 vss.n265 17.0005
R188 vss.n292 vss.n248 17.0005
R189 vss.n292 vss.n82 17.0005
R190 vss.n292 vss.n247 17.0005
R191 vss.n292 vss.n266 17.0005
R192 vss.n292 vss.n246 17.0005
R193 vss.n292 vss.n267 17.0005
R194 vss.n292 vss.n245 17.0005
R195 vss.n292 vss.n268 17.0005
R196 vss.n292 vss.n86 17.0005
R197 vss.n292 vss.n87 17.0005
R198 vss.n292 vss.n88 17.0005
R199 vss.n292 vss.n269 17.0005
R200 vss.n292 vss.n244 17.0005
R201 vss.n292 vss.n90 17.0005
R202 vss.n292 vss.n91 17.0005
R203 vss.n292 vss.n92 17.0005
R204 vss.n292 vss.n243 17.0005
R205 vss.n292 vss.n270 17.0005
R206 vss.n292 vss.n94 17.0005
R207 vss.n292 vss.n95 17.0005
R208 vss.n292 vss.n242 17.0005
R209 vss.n292 vss.n271 17.0005
R210 vss.n292 vss.n97 17.0005
R211 vss.n292 vss.n98 17.0005
R212 vss.n292 vss.n99 17.0005
R213 vss.n292 vss.n272 17.0005
R214 vss.n292 vss.n241 17.0005
R215 vss.n292 vss.n101 17.0005
R216 vss.n292 vss.n102 17.0005
R217 vss.n292 vss.n103 17.0005
R218 vss.n292 vss.n240 17.0005
R219 vss.n292 vss.n273 17.0005
R220 vss.n292 vss.n105 17.0005
R221 vss.n292 vss.n106 17.0005
R222 vss.n292 vss.n107 17.0005
R223 vss.n292 vss.n274 17.0005
R224 vss.n292 vss.n239 17.0005
R225 vss.n292 vss.n109 17.0005
R226 vss.n292 vss.n110 17.0005
R227 vss.n292 vss.n275 17.0005
R228 vss.n292 vss.n237 17.0005
R229 vss.n292 vss.n113 17.0005
R230 vss.n292 vss.n236 17.0005
R231 vss.n292 vss.n277 17.0005
R232 vss.n292 vss.n116 17.0005
R233 vss.n292 vss.n278 17.0005
R234 vss.n292 vss.n234 17.0005
R235 vss.n292 vss.n119 17.0005
R236 vss.n292 vss.n120 17.0005
R237 vss.n292 vss.n279 17.0005
R238 vss.n292 vss.n233 17.0005
R239 vss.n292 vss.n122 17.0005
R240 vss.n292 vss.n123 17.0005
R241 vss.n292 vss.n124 17.0005
R242 vss.n292 vss.n232 17.0005
R243 vss.n292 vss.n280 17.0005
R244 vss.n292 vss.n126 17.0005
R245 vss.n292 vss.n127 17.0005
R246 vss.n292 vss.n128 17.0005
R247 vss.n292 vss.n281 17.0005
R248 vss.n292 vss.n231 17.0005
R249 vss.n292 vss.n130 17.0005
R250 vss.n292 vss.n131 17.0005
R251 vss.n292 vss.n132 17.0005
R252 vss.n292 vss.n230 17.0005
R253 vss.n292 vss.n282 17.0005
R254 vss.n292 vss.n134 17.0005
R255 vss.n292 vss.n135 17.0005
R256 vss.n292 vss.n229 17.0005
R257 vss.n292 vss.n283 17.0005
R258 vss.n292 vss.n137 17.0005
R259 vss.n292 vss.n138 17.0005
R260 vss.n292 vss.n139 17.0005
R261 vss.n292 vss.n284 17.0005
R262 vss.n292 vss.n228 17.0005
R263 vss.n292 vss.n141 17.0005
R264 vss.n292 vss.n142 17.0005
R265 vss.n292 vss.n143 17.0005
R266 vss.n292 vss.n227 17.0005
R267 vss.n292 vss.n285 17.0005
R268 vss.n292 vss.n226 17.0005
R269 vss.n292 vss.n286 17.0005
R270 vss.n292 vss.n225 17.0005
R271 vss.n292 vss.n287 17.0005
R272 vss.n292 vss.n147 17.0005
R273 vss.n292 vss.n288 17.0005
R274 vss.n292 vss.n224 17.0005
R275 vss.n292 vss.n289 17.0005
R276 vss.n292 vss.n223 17.0005
R277 vss.n292 vss.n150 17.0005
R278 vss.n292 vss.n151 17.0005
R279 vss.n292 vss.n290 17.0005
R280 vss.n292 vss.n221 17.0005
R281 vss.n292 vss.n291 17.0005
R282 vss.n292 vss.n220 17.0005
R283 vss.n189 vss.n188 17.0005
R284 vss.n190 vss.n189 17.0005
R285 vss.n202 vss.n201 17.0005
R286 vss.n203 vss.n202 17.0005
R287 vss.n215 vss.n214 17.0005
R288 vss.n216 vss.n215 17.0005
R289 vss.n158 vss.t20 16.1738
R290 vss.n255 vss.t26 16.1738
R291 vss.n165 vss.t32 15.6348
R292 vss.n260 vss.t38 15.6348
R293 vss.t42 vss.n74 14.4242
R294 vss.t131 vss.n92 10.0387
R295 vss.n103 vss.t123 10.0387
R296 vss.t93 vss.n126 10.0387
R297 vss.t83 vss.n137 10.0387
R298 vss.n78 vss.t30 9.89534
R299 vss.t14 vss.n87 9.89534
R300 vss.n99 vss.t9 9.89534
R301 vss.t54 vss.n130 9.89534
R302 vss.n142 vss.t49 9.89534
R303 vss.t21 vss.n151 9.89534
R304 vss.t139 vss.n82 9.46513
R305 vss.t67 vss.n147 9.46513
R306 vss.t19 vss.n249 9.03492
R307 vss.t7 vss.n101 9.03492
R308 vss.n274 vss.t4 9.03492
R309 vss.n233 vss.t59 9.03492
R310 vss.n128 vss.t56 9.03492
R311 vss.n289 vss.t44 9.03492
R312 vss.t119 vss.n86 8.89151
R313 vss.n239 vss.t111 8.89151
R314 vss.n279 vss.t99 8.89151
R315 vss.t75 vss.n143 8.89151
R316 vss.t33 vss.n220 8.89151
R317 vss.n294 vss.n43 8.861
R318 vss.n297 vss.n41 8.501
R319 vss.n298 vss.n297 8.501
R320 vss.n297 vss.n71 8.501
R321 vss.n297 vss.n70 8.501
R322 vss.n297 vss.n69 8.501
R323 vss.n297 vss.n68 8.501
R324 vss.n297 vss.n67 8.501
R325 vss.n297 vss.n66 8.501
R326 vss.n297 vss.n65 8.501
R327 vss.n297 vss.n64 8.501
R328 vss.n297 vss.n63 8.501
R329 vss.n297 vss.n62 8.501
R330 vss.n297 vss.n61 8.501
R331 vss.n297 vss.n60 8.501
R332 vss.n297 vss.n59 8.501
R333 vss.n297 vss.n58 8.501
R334 vss.n297 vss.n57 8.501
R335 vss.n297 vss.n56 8.501
R336 vss.n297 vss.n55 8.501
R337 vss.n297 vss.n54 8.501
R338 vss.n297 vss.n53 8.501
R339 vss.n297 vss.n52 8.501
R340 vss.n297 vss.n51 8.501
R341 vss.n297 vss.n50 8.501
R342 vss.n297 vss.n49 8.501
R343 vss.n297 vss.n48 8.501
R344 vss.n297 vss.n47 8.501
R345 vss.n297 vss.n46 8.501
R346 vss.n297 vss.n45 8.501
R347 vss.n72 vss.n40 8.48506
R348 vss.n300 vss.n299 8.48506
R349 vss.n42 vss.n39 8.48506
R350 vss.n162 vss.n161 8.48506
R351 vss.n164 vss.n163 8.48506
R352 vss.n167 vss.n166 8.48506
R353 vss.n169 vss.n168 8.48506
R354 vss.n171 vss.n170 8.48506
R355 vss.n173 vss.n172 8.48506
R356 vss.n175 vss.n174 8.48506
R357 vss.n177 vss.n176 8.48506
R358 vss.n179 vss.n178 8.48506
R359 vss.n181 vss.n180 8.48506
R360 vss.n183 vss.n182 8.48506
R361 vss.n185 vss.n184 8.48506
R362 vss.n187 vss.n186 8.48506
R363 vss.n192 vss.n191 8.48506
R364 vss.n194 vss.n193 8.48506
R365 vss.n196 vss.n195 8.48506
R366 vss.n198 vss.n197 8.48506
R367 vss.n200 vss.n199 8.48506
R368 vss.n205 vss.n204 8.48506
R369 vss.n207 vss.n206 8.48506
R370 vss.n209 vss.n208 8.48506
R371 vss.n211 vss.n210 8.48506
R372 vss.n213 vss.n212 8.48506
R373 vss.n218 vss.n217 8.48506
R374 vss.t127 vss.n97 8.3179
R375 vss.n132 vss.t89 8.3179
R376 vss.t12 vss.n91 8.1745
R377 vss.n95 vss.t11 8.1745
R378 vss.t52 vss.n134 8.1745
R379 vss.n138 vss.t51 8.1745
R380 vss.n263 vss.n76 7.92144
R381 vss.n238 vss.n111 7.92144
R382 vss.n276 vss.n114 7.92144
R383 vss.n235 vss.n117 7.92144
R384 vss.n222 vss.n152 7.92144
R385 vss.n293 vss.n155 7.92144
R386 vss.n294 vss.n293 7.92144
R387 vss.n235 vss.n118 7.92144
R388 vss.n276 vss.n115 7.92144
R389 vss.n238 vss.n112 7.92144
R390 vss.t135 vss.n88 7.74429
R391 vss.n107 vss.t113 7.74429
R392 vss.t77 vss.n122 7.74429
R393 vss.t79 vss.n141 7.74429
R394 vss.n266 vss.t17 7.31408
R395 vss.n240 vss.t6 7.31408
R396 vss.t5 vss.n105 7.31408
R397 vss.n124 vss.t58 7.31408
R398 vss.n280 vss.t57 7.31408
R399 vss.t46 vss.n225 7.31408
R400 vss.t143 vss.n79 7.17067
R401 vss.t141 vss.n82 7.17067
R402 vss.t107 vss.n113 7.17067
R403 vss.t103 vss.n116 7.17067
R404 vss.t71 vss.n147 7.17067
R405 vss.t69 vss.n150 7.17067
R406 vss.t64 vss.n97 6.88387
R407 vss.t145 vss.n132 6.88387
R408 vss.t133 vss.n90 6.59706
R409 vss.n273 vss.t117 6.59706
R410 vss.n232 vss.t95 6.59706
R411 vss.t81 vss.n139 6.59706
R412 vss.n295 vss.n294 6.52102
R413 vss.n295 vss.n155 6.52102
R414 vss.n295 vss.n154 6.52102
R415 vss.n295 vss.n152 6.52102
R416 vss.n295 vss.n149 6.52102
R417 vss.n295 vss.n148 6.52102
R418 vss.n295 vss.n146 6.52102
R419 vss.n295 vss.n145 6.52102
R420 vss.n295 vss.n144 6.52102
R421 vss.n295 vss.n140 6.52102
R422 vss.n295 vss.n136 6.52102
R423 vss.n295 vss.n133 6.52102
R424 vss.n295 vss.n129 6.52102
R425 vss.n295 vss.n125 6.52102
R426 vss.n295 vss.n121 6.52102
R427 vss.n295 vss.n118 6.52102
R428 vss.n295 vss.n117 6.52102
R429 vss.n295 vss.n115 6.52102
R430 vss.n295 vss.n114 6.52102
R431 vss.n295 vss.n112 6.52102
R432 vss.n295 vss.n111 6.52102
R433 vss.n295 vss.n108 6.52102
R434 vss.n295 vss.n104 6.52102
R435 vss.n295 vss.n100 6.52102
R436 vss.n295 vss.n96 6.52102
R437 vss.n295 vss.n93 6.52102
R438 vss.n295 vss.n89 6.52102
R439 vss.n295 vss.n85 6.52102
R440 vss.n295 vss.n84 6.52102
R441 vss.n295 vss.n83 6.52102
R442 vss.n295 vss.n81 6.52102
R443 vss.n295 vss.n80 6.52102
R444 vss.n295 vss.n76 6.52102
R445 vss.n295 vss.n75 6.52102
R446 vss.n292 vss.n263 6.52102
R447 vss.n292 vss.n238 6.52102
R448 vss.n292 vss.n276 6.52102
R449 vss.n292 vss.n235 6.52102
R450 vss.n292 vss.n222 6.52102
R451 vss.n293 vss.n292 6.52102
R452 vss.n91 vss.t13 6.45365
R453 vss.t10 vss.n95 6.45365
R454 vss.t1 vss.n113 6.45365
R455 vss.t62 vss.n116 6.45365
R456 vss.t53 vss.n134 6.45365
R457 vss.t50 vss.n138 6.45365
R458 vss.n270 vss.t121 6.02344
R459 vss.t125 vss.n101 6.02344
R460 vss.t91 vss.n128 6.02344
R461 vss.n229 vss.t85 6.02344
R462 vss.n297 vss.n296 5.66778
R463 vss.n297 vss.n44 5.66778
R464 vss.n79 vss.t27 5.59323
R465 vss.t15 vss.n86 5.59323
R466 vss.n272 vss.t8 5.59323
R467 vss.t3 vss.n109 5.59323
R468 vss.n120 vss.t60 5.59323
R469 vss.n231 vss.t55 5.59323
R470 vss.n143 vss.t48 5.59323
R471 vss.t24 vss.n150 5.59323
R472 vss.t39 vss.n250 5.44983
R473 vss.t36 vss.n153 5.44983
R474 vss.t2 vss.t105 5.01962
R475 vss.t61 vss.t101 5.01962
R476 vss.n262 vss.t39 4.87622
R477 vss.t137 vss.n245 4.87622
R478 vss.t105 vss.n110 4.87622
R479 vss.t101 vss.n119 4.87622
R480 vss.n285 vss.t73 4.87622
R481 vss.n221 vss.t36 4.87622
R482 vss.n87 vss.t15 4.73281
R483 vss.t8 vss.n99 4.73281
R484 vss.n110 vss.t3 4.73281
R485 vss.t60 vss.n119 4.73281
R486 vss.t55 vss.n130 4.73281
R487 vss.t48 vss.n142 4.73281
R488 vss.t121 vss.n94 4.3026
R489 vss.n241 vss.t125 4.3026
R490 vss.n281 vss.t91 4.3026
R491 vss.t85 vss.n135 4.3026
R492 vss.t16 vss.t137 4.1592
R493 vss.t73 vss.t47 4.1592
R494 vss.n292 vss.n43 4.03449
R495 vss.n262 vss.n75 3.96097
R496 vss.n249 vss.n80 3.96097
R497 vss.n248 vss.n81 3.96097
R498 vss.n266 vss.n83 3.96097
R499 vss.n267 vss.n84 3.96097
R500 vss.n268 vss.n85 3.96097
R501 vss.n244 vss.n89 3.96097
R502 vss.n270 vss.n93 3.96097
R503 vss.n271 vss.n96 3.96097
R504 vss.n241 vss.n100 3.96097
R505 vss.n273 vss.n104 3.96097
R506 vss.n239 vss.n108 3.96097
R507 vss.n237 vss.n112 3.96097
R508 vss.n277 vss.n115 3.96097
R509 vss.n234 vss.n118 3.96097
R510 vss.n233 vss.n121 3.96097
R511 vss.n280 vss.n125 3.96097
R512 vss.n231 vss.n129 3.96097
R513 vss.n282 vss.n133 3.96097
R514 vss.n283 vss.n136 3.96097
R515 vss.n228 vss.n140 3.96097
R516 vss.n285 vss.n144 3.96097
R517 vss.n286 vss.n145 3.96097
R518 vss.n287 vss.n146 3.96097
R519 vss.n224 vss.n148 3.96097
R520 vss.n223 vss.n149 3.96097
R521 vss.n291 vss.n154 3.96097
R522 vss.n220 vss.n155 3.96097
R523 vss.n221 vss.n154 3.96097
R524 vss.n290 vss.n152 3.96097
R525 vss.n289 vss.n149 3.96097
R526 vss.n288 vss.n148 3.96097
R527 vss.n225 vss.n146 3.96097
R528 vss.n226 vss.n145 3.96097
R529 vss.n227 vss.n144 3.96097
R530 vss.n284 vss.n140 3.96097
R531 vss.n229 vss.n136 3.96097
R532 vss.n230 vss.n133 3.96097
R533 vss.n281 vss.n129 3.96097
R534 vss.n232 vss.n125 3.96097
R535 vss.n279 vss.n121 3.96097
R536 vss.n278 vss.n117 3.96097
R537 vss.n236 vss.n114 3.96097
R538 vss.n275 vss.n111 3.96097
R539 vss.n274 vss.n108 3.96097
R540 vss.n240 vss.n104 3.96097
R541 vss.n272 vss.n100 3.96097
R542 vss.n242 vss.n96 3.96097
R543 vss.n243 vss.n93 3.96097
R544 vss.n269 vss.n89 3.96097
R545 vss.n245 vss.n85 3.96097
R546 vss.n246 vss.n84 3.96097
R547 vss.n247 vss.n83 3.96097
R548 vss.n265 vss.n81 3.96097
R549 vss.n264 vss.n80 3.96097
R550 vss.n250 vss.n76 3.96097
R551 vss.n251 vss.n75 3.96097
R552 vss.n263 vss.n77 3.96097
R553 vss.n222 vss.n153 3.96097
R554 vss.t27 vss.t115 3.87239
R555 vss.t13 vss.n90 3.87239
R556 vss.n242 vss.t10 3.87239
R557 vss.n282 vss.t53 3.87239
R558 vss.n139 vss.t50 3.87239
R559 vss.t65 vss.t24 3.87239
R560 vss.n244 vss.t133 3.72899
R561 vss.t117 vss.n105 3.72899
R562 vss.t95 vss.n124 3.72899
R563 vss.n284 vss.t81 3.72899
R564 vss.n264 vss.t143 3.15538
R565 vss.n223 vss.t69 3.15538
R566 vss.n248 vss.t18 3.01197
R567 vss.t17 vss.n246 3.01197
R568 vss.t6 vss.n103 3.01197
R569 vss.n106 vss.t5 3.01197
R570 vss.t109 vss.t1 3.01197
R571 vss.t97 vss.t62 3.01197
R572 vss.t58 vss.n123 3.01197
R573 vss.t57 vss.n126 3.01197
R574 vss.n286 vss.t46 3.01197
R575 vss.n288 vss.t45 3.01197
R576 vss.n0 vss.t116 2.77248
R577 vss.n0 vss.t144 2.72994
R578 vss.n1 vss.t142 2.72994
R579 vss.n2 vss.t140 2.72994
R580 vss.n3 vss.t138 2.72994
R581 vss.n4 vss.t120 2.72994
R582 vss.n5 vss.t136 2.72994
R583 vss.n6 vss.t134 2.72994
R584 vss.n7 vss.t132 2.72994
R585 vss.n8 vss.t122 2.72994
R586 vss.n9 vss.t130 2.72994
R587 vss.n10 vss.t128 2.72994
R588 vss.n11 vss.t126 2.72994
R589 vss.n12 vss.t124 2.72994
R590 vss.n13 vss.t118 2.72994
R591 vss.n14 vss.t114 2.72994
R592 vss.n15 vss.t112 2.72994
R593 vss.n16 vss.t106 2.72994
R594 vss.n17 vss.t110 2.72994
R595 vss.n18 vss.t108 2.72994
R596 vss.n19 vss.t104 2.72994
R597 vss.n20 vss.t98 2.72994
R598 vss.n21 vss.t102 2.72994
R599 vss.n22 vss.t100 2.72994
R600 vss.n23 vss.t78 2.72994
R601 vss.n24 vss.t96 2.72994
R602 vss.n25 vss.t94 2.72994
R603 vss.n26 vss.t92 2.72994
R604 vss.n27 vss.t90 2.72994
R605 vss.n28 vss.t88 2.72994
R606 vss.n29 vss.t86 2.72994
R607 vss.n30 vss.t84 2.72994
R608 vss.n31 vss.t82 2.72994
R609 vss.n32 vss.t80 2.72994
R610 vss.n33 vss.t76 2.72994
R611 vss.n34 vss.t74 2.72994
R612 vss.n35 vss.t68 2.72994
R613 vss.n36 vss.t72 2.72994
R614 vss.n37 vss.t70 2.72994
R615 vss.n38 vss.t66 2.72994
R616 vss.n252 vss.t29 2.68068
R617 vss.n269 vss.t135 2.58176
R618 vss.t113 vss.n106 2.58176
R619 vss.n123 vss.t77 2.58176
R620 vss.n228 vss.t79 2.58176
R621 vss.n297 vss.n43 2.45076
R622 vss.n156 vss.t23 2.40319
R623 vss.n257 vss.t41 2.38632
R624 vss.n92 vss.t12 2.15155
R625 vss.t11 vss.n94 2.15155
R626 vss.n236 vss.t0 2.15155
R627 vss.n277 vss.t63 2.15155
R628 vss.n135 vss.t52 2.15155
R629 vss.t51 vss.n137 2.15155
R630 vss.n159 vss.t35 2.07202
R631 vss.n271 vss.t129 2.00815
R632 vss.n98 vss.t127 2.00815
R633 vss.t89 vss.n131 2.00815
R634 vss.n230 vss.t87 2.00815
R635 vss.n292 vss.n261 1.59972
R636 vss.n156 vss.t22 1.43711
R637 vss.n251 vss.t42 1.43453
R638 vss.n268 vss.t119 1.43453
R639 vss.t129 vss.t64 1.43453
R640 vss.t111 vss.n109 1.43453
R641 vss.t99 vss.n120 1.43453
R642 vss.t87 vss.t145 1.43453
R643 vss.n227 vss.t75 1.43453
R644 vss.n291 vss.t33 1.43453
R645 vss.n261 vss.n73 1.37337
R646 vss.n159 vss.t34 1.30677
R647 vss.n292 vss.n254 1.298
R648 vss.n292 vss.n256 1.298
R649 vss.n265 vss.t19 1.29113
R650 vss.n267 vss.t16 1.29113
R651 vss.n102 vss.t7 1.29113
R652 vss.t4 vss.n107 1.29113
R653 vss.t59 vss.n122 1.29113
R654 vss.t56 vss.n127 1.29113
R655 vss.t47 vss.n226 1.29113
R656 vss.t44 vss.n224 1.29113
R657 vss.n73 vss.n40 1.17365
R658 vss.n252 vss.t28 1.15723
R659 vss.n253 vss.n219 1.13763
R660 vss.n219 vss.n218 1.11664
R661 vss.n253 vss.n252 1.07734
R662 vss.t0 vss.t107 1.00432
R663 vss.t63 vss.t103 1.00432
R664 vss.n157 vss.n156 0.986833
R665 vss.n257 vss.t40 0.986079
R666 vss.t115 vss.n78 0.860921
R667 vss.n247 vss.t139 0.860921
R668 vss.n237 vss.t109 0.860921
R669 vss.n278 vss.t97 0.860921
R670 vss.n287 vss.t67 0.860921
R671 vss.n151 vss.t65 0.860921
R672 vss.n259 vss.n258 0.665797
R673 vss.n260 vss.n259 0.665594
R674 vss.n292 vss.n259 0.542387
R675 vss.n258 vss.n257 0.523819
R676 vss.t30 vss.n77 0.43071
R677 vss.n88 vss.t14 0.43071
R678 vss.t9 vss.n98 0.43071
R679 vss.n275 vss.t2 0.43071
R680 vss.n234 vss.t61 0.43071
R681 vss.n131 vss.t54 0.43071
R682 vss.t49 vss.n141 0.43071
R683 vss.n290 vss.t21 0.43071
R684 vss.n160 vss.n159 0.422167
R685 vss.n254 vss.n253 0.393885
R686 vss.n255 vss.n254 0.390365
R687 vss.n256 vss.n255 0.354853
R688 vss.n258 vss.n256 0.347785
R689 vss.n261 vss.n260 0.293577
R690 vss.n243 vss.t131 0.287307
R691 vss.t123 vss.n102 0.287307
R692 vss.n127 vss.t93 0.287307
R693 vss.n283 vss.t83 0.287307
R694 vss.t18 vss.t141 0.143903
R695 vss.t45 vss.t71 0.143903
R696 vss.n213 vss.n211 0.129122
R697 vss.n211 vss.n209 0.129122
R698 vss.n209 vss.n207 0.129122
R699 vss.n207 vss.n205 0.129122
R700 vss.n200 vss.n198 0.129122
R701 vss.n198 vss.n196 0.129122
R702 vss.n196 vss.n194 0.129122
R703 vss.n194 vss.n192 0.129122
R704 vss.n187 vss.n185 0.129122
R705 vss.n185 vss.n183 0.129122
R706 vss.n183 vss.n181 0.129122
R707 vss.n181 vss.n179 0.129122
R708 vss.n179 vss.n177 0.129122
R709 vss.n177 vss.n175 0.129122
R710 vss.n175 vss.n173 0.129122
R711 vss.n173 vss.n171 0.129122
R712 vss.n171 vss.n169 0.129122
R713 vss.n169 vss.n167 0.129122
R714 vss.n164 vss.n162 0.129122
R715 vss.n162 vss.n39 0.129122
R716 vss.n300 vss.n40 0.129122
R717 vss.n218 vss.n216 0.0967466
R718 vss.n214 vss.n213 0.0967466
R719 vss.n205 vss.n203 0.0967466
R720 vss.n201 vss.n200 0.0967466
R721 vss.n192 vss.n190 0.0967466
R722 vss.n188 vss.n187 0.0967466
R723 vss vss.n38 0.0932667
R724 vss.n301 vss.n39 0.0887627
R725 vss.n167 vss.n165 0.0852143
R726 vss.n188 vss.n160 0.0581613
R727 vss.n214 vss.n157 0.0546129
R728 vss.n203 vss.n158 0.0492903
R729 vss.n165 vss.n164 0.0444079
R730 vss.n2 vss.n1 0.0430333
R731 vss.n4 vss.n3 0.0430333
R732 vss.n6 vss.n5 0.0430333
R733 vss.n8 vss.n7 0.0430333
R734 vss.n10 vss.n9 0.0430333
R735 vss.n12 vss.n11 0.0430333
R736 vss.n14 vss.n13 0.0430333
R737 vss.n16 vss.n15 0.0430333
R738 vss.n18 vss.n17 0.0430333
R739 vss.n20 vss.n19 0.0430333
R740 vss.n22 vss.n21 0.0430333
R741 vss.n24 vss.n23 0.0430333
R742 vss.n26 vss.n25 0.0430333
R743 vss.n28 vss.n27 0.0430333
R744 vss.n30 vss.n29 0.0430333
R745 vss.n32 vss.n31 0.0430333
R746 vss.n34 vss.n33 0.0430333
R747 vss.n36 vss.n35 0.0430333
R748 vss.n38 vss.n37 0.0430333
R749 vss.n301 vss.n300 0.0408595
R750 vss.n1 vss.n0 0.0269
R751 vss.n3 vss.n2 0.0269
R752 vss.n5 vss.n4 0.0269
R753 vss.n7 vss.n6 0.0269
R754 vss.n9 vss.n8 0.0269
R755 vss.n11 vss.n10 0.0269
R756 vss.n13 vss.n12 0.0269
R757 vss.n15 vss.n14 0.0269
R758 vss.n17 vss.n16 0.0269
R759 vss.n19 vss.n18 0.0269
R760 vss.n21 vss.n20 0.0269
R761 vss.n23 vss.n22 0.0269
R762 vss.n25 vss.n24 0.0269
R763 vss.n27 vss.n26 0.0269
R764 vss.n29 vss.n28 0.0269
R765 vss.n31 vss.n30 0.0269
R766 vss.n33 vss.n32 0.0269
R767 vss.n35 vss.n34 0.0269
R768 vss.n37 vss.n36 0.0269
R769 vss vss.n301 0.0188333
R770 vss.n201 vss.n158 0.0155806
R771 vss.n216 vss.n157 0.0102581
R772 vss.n292 vss.n219 0.00899863
R773 vss.n190 vss.n160 0.00670968
R774 vss.n295 vss.n73 0.00596298
R775 vss.n295 vss.n74 0.00312535
R776 vss.n292 vss.n74 0.00287403
R777 vss.n217 vss.n44 0.00166667
R778 vss.n296 vss.n72 0.00166667
R779 vss.n292 vss.n44 0.00133332
R780 vss.n296 vss.n295 0.00133332
R781 vss.n217 vss.n45 0.001
R782 vss.n215 vss.n46 0.001
R783 vss.n212 vss.n47 0.001
R784 vss.n210 vss.n48 0.001
R785 vss.n208 vss.n49 0.001
R786 vss.n206 vss.n50 0.001
R787 vss.n204 vss.n51 0.001
R788 vss.n202 vss.n52 0.001
R789 vss.n199 vss.n53 0.001
R790 vss.n197 vss.n54 0.001
R791 vss.n195 vss.n55 0.001
R792 vss.n193 vss.n56 0.001
R793 vss.n191 vss.n57 0.001
R794 vss.n189 vss.n58 0.001
R795 vss.n186 vss.n59 0.001
R796 vss.n184 vss.n60 0.001
R797 vss.n182 vss.n61 0.001
R798 vss.n180 vss.n62 0.001
R799 vss.n178 vss.n63 0.001
R800 vss.n176 vss.n64 0.001
R801 vss.n174 vss.n65 0.001
R802 vss.n172 vss.n66 0.001
R803 vss.n170 vss.n67 0.001
R804 vss.n168 vss.n68 0.001
R805 vss.n166 vss.n69 0.001
R806 vss.n163 vss.n70 0.001
R807 vss.n161 vss.n71 0.001
R808 vss.n298 vss.n42 0.001
R809 vss.n299 vss.n41 0.001
R810 vss.n72 vss.n41 0.001
R811 vss.n299 vss.n298 0.001
R812 vss.n71 vss.n42 0.001
R813 vss.n161 vss.n70 0.001
R814 vss.n163 vss.n69 0.001
R815 vss.n166 vss.n68 0.001
R816 vss.n168 vss.n67 0.001
R817 vss.n170 vss.n66 0.001
R818 vss.n172 vss.n65 0.001
R819 vss.n174 vss.n64 0.001
R820 vss.n176 vss.n63 0.001
R821 vss.n178 vss.n62 0.001
R822 vss.n180 vss.n61 0.001
R823 vss.n182 vss.n60 0.001
R824 vss.n184 vss.n59 0.001
R825 vss.n186 vss.n58 0.001
R826 vss.n189 vss.n57 0.001
R827 vss.n191 vss.n56 0.001
R828 vss.n193 vss.n55 0.001
R829 vss.n195 vss.n54 0.001
R830 vss.n197 vss.n53 0.001
R831 vss.n199 vss.n52 0.001
R832 vss.n202 vss.n51 0.001
R833 vss.n204 vss.n50 0.001
R834 vss.n206 vss.n49 0.001
R835 vss.n208 vss.n48 0.001
R836 vss.n210 vss.n47 0.001
R837 vss.n212 vss.n46 0.001
R838 vss.n215 vss.n45 0.001
