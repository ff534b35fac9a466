* Written by angler.rc (the project's R+C route, extract with ignore=()) from the layout of diffpair_p_w2_l0p15_f1_ab_d1.
* Regenerate: build_all([cell], build=DIR) and extract(cell, ignore=(), build=DIR) for that cell, then copy DIR/rc/diffpair_p_w2_l0p15_f1_ab_d1.spice under these two lines.
* diffpair_p_w2_l0p15_f1_ab_d1: Magic R+C extraction, no net left out of the resistance network

.subckt diffpair_p_w2_l0p15_f1_ab_d1 ga gb da db sa sb vdd
X0 sb.t0 gb.t0 db.t0 vdd.t9 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vdd.t4 vdd.t1 vdd.t3 vdd.t2 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15
X2 da.t0 ga.t0 sa.t0 vdd.t0 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 vdd.t8 vdd.t5 vdd.t7 vdd.t6 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15
R0 sb.n4 sb.n3 585
R1 sb.n5 sb.n4 569.588
R2 sb.n2 sb.t0 407.841
R3 sb.n4 sb.t0 115.484
R4 sb.n6 sb.n5 18.4535
R5 sb.n5 sb.n1 17.7791
R6 sb.n3 sb.n2 17.4122
R7 sb.n3 sb.n1 14.3064
R8 sb.n1 sb.n0 9.3005
R9 sb sb.n6 5.39097
R10 sb.n2 sb.n0 2.90807
R11 sb.n6 sb.n0 0.196152
R12 db.n4 db.n3 585
R13 db.n5 db.n4 569.588
R14 db.n2 db.t0 407.841
R15 db.n4 db.t0 115.484
R16 db.n6 db.n5 18.4535
R17 db.n5 db.n1 17.7791
R18 db.n3 db.n2 17.4122
R19 db.n3 db.n1 14.3064
R20 db.n1 db.n0 9.3005
R21 db db.n6 6.15184
R22 db.n2 db.n0 2.90807
R23 db.n6 db.n0 0.196152
R24 da.n4 da.n3 585
R25 da.n5 da.n4 569.588
R26 da.n2 da.t0 407.841
R27 da.n4 da.t0 115.484
R28 da.n6 da.n5 18.4535
R29 da.n5 da.n1 17.7791
R30 da.n3 da.n2 17.4122
R31 da.n3 da.n1 14.3064
R32 da.n1 da.n0 9.3005
R33 da da.n6 5.7714
R34 da.n2 da.n0 2.90807
R35 da.n6 da.n0 0.196152
R36 sa.n4 sa.n3 585
R37 sa.n5 sa.n4 569.588
R38 sa.n2 sa.t0 407.841
R39 sa.n4 sa.t0 115.484
R40 sa.n6 sa.n5 18.4535
R41 sa.n5 sa.n1 17.7791
R42 sa.n3 sa.n2 17.4122
R43 sa.n3 sa.n1 14.3064
R44 sa.n1 sa.n0 9.3005
R45 sa sa.n6 5.01053
R46 sa.n2 sa.n0 2.90807
R47 sa.n6 sa.n0 0.196152
R48 gb gb.t0 561.828
R49 ga ga.t0 561.447
R50 vdd.n129 vdd.n120 585
R51 vdd.n123 vdd.n121 585
R52 vdd.n135 vdd.n118 585
R53 vdd.n142 vdd.n141 585
R54 vdd.n160 vdd.n151 585
R55 vdd.n154 vdd.n152 585
R56 vdd.n166 vdd.n149 585
R57 vdd.n173 vdd.n172 585
R58 vdd.n131 vdd.n120 569.588
R59 vdd.n124 vdd.n123 569.588
R60 vdd.n136 vdd.n135 569.588
R61 vdd.n143 vdd.n142 569.588
R62 vdd.n162 vdd.n151 569.588
R63 vdd.n155 vdd.n154 569.588
R64 vdd.n167 vdd.n166 569.588
R65 vdd.n174 vdd.n173 569.588
R66 vdd.n133 vdd.t1 556.54
R67 vdd.n164 vdd.t5 556.54
R68 vdd.n21 vdd.n6 185
R69 vdd.n421 vdd.n420 185
R70 vdd.n5 vdd.n3 185
R71 vdd.n346 vdd.n345 185
R72 vdd.n344 vdd.n341 185
R73 vdd.n352 vdd.n351 185
R74 vdd.n354 vdd.n353 185
R75 vdd.n358 vdd.n357 185
R76 vdd.n356 vdd.n338 185
R77 vdd.n364 vdd.n363 185
R78 vdd.n366 vdd.n365 185
R79 vdd.n334 vdd.n333 185
R80 vdd.n370 vdd.n332 185
R81 vdd.n372 vdd.n371 185
R82 vdd.n374 vdd.n373 185
R83 vdd.n378 vdd.n377 185
R84 vdd.n376 vdd.n328 185
R85 vdd.n384 vdd.n383 185
R86 vdd.n386 vdd.n385 185
R87 vdd.n390 vdd.n389 185
R88 vdd.n388 vdd.n324 185
R89 vdd.n396 vdd.n395 185
R90 vdd.n398 vdd.n397 185
R91 vdd.n402 vdd.n401 185
R92 vdd.n400 vdd.n322 185
R93 vdd.n417 vdd.n416 185
R94 vdd.n418 vdd.n417 185
R95 vdd.n22 vdd.n20 185
R96 vdd.n20 vdd.n7 185
R97 vdd.n412 vdd.n411 185
R98 vdd.n411 vdd.n410 185
R99 vdd.n37 vdd.n25 185
R100 vdd.n26 vdd.n25 185
R101 vdd.n311 vdd.n310 185
R102 vdd.n312 vdd.n311 185
R103 vdd.n304 vdd.n35 185
R104 vdd.n35 vdd.n34 185
R105 vdd.n303 vdd.n302 185
R106 vdd.n302 vdd.n301 185
R107 vdd.n50 vdd.n40 185
R108 vdd.n289 vdd.n40 185
R109 vdd.n288 vdd.n287 185
R110 vdd.n290 vdd.n288 185
R111 vdd.n281 vdd.n48 185
R112 vdd.n48 vdd.n47 185
R113 vdd.n280 vdd.n279 185
R114 vdd.n279 vdd.n278 185
R115 vdd.n63 vdd.n53 185
R116 vdd.n54 vdd.n53 185
R117 vdd.n266 vdd.n265 185
R118 vdd.n267 vdd.n266 185
R119 vdd.n259 vdd.n61 185
R120 vdd.n68 vdd.n61 185
R121 vdd.n258 vdd.n257 185
R122 vdd.n257 vdd.n256 185
R123 vdd.n180 vdd.n66 185
R124 vdd.n67 vdd.n66 185
R125 vdd.n181 vdd.n179 185
R126 vdd.n77 vdd.n75 185
R127 vdd.n247 vdd.n246 185
R128 vdd.n93 vdd.n78 185
R129 vdd.n242 vdd.n241 185
R130 vdd.n95 vdd.n92 185
R131 vdd.n236 vdd.n235 185
R132 vdd.n233 vdd.n232 185
R133 vdd.n231 vdd.n230 185
R134 vdd.n223 vdd.n99 185
R135 vdd.n225 vdd.n224 185
R136 vdd.n221 vdd.n220 185
R137 vdd.n219 vdd.n218 185
R138 vdd.n217 vdd.n103 185
R139 vdd.n105 vdd.n104 185
R140 vdd.n213 vdd.n212 185
R141 vdd.n211 vdd.n210 185
R142 vdd.n203 vdd.n109 185
R143 vdd.n205 vdd.n204 185
R144 vdd.n201 vdd.n200 185
R145 vdd.n199 vdd.n198 185
R146 vdd.n191 vdd.n112 185
R147 vdd.n193 vdd.n192 185
R148 vdd.n189 vdd.n188 185
R149 vdd.n115 vdd.n82 185
R150 vdd.n244 vdd.n82 185
R151 vdd.n183 vdd.n182 185
R152 vdd.n79 vdd.n73 185
R153 vdd.n72 vdd.n69 185
R154 vdd.n69 vdd.n67 185
R155 vdd.n255 vdd.n254 185
R156 vdd.n256 vdd.n255 185
R157 vdd.n71 vdd.n60 185
R158 vdd.n68 vdd.n60 185
R159 vdd.n269 vdd.n268 185
R160 vdd.n268 vdd.n267 185
R161 vdd.n270 vdd.n55 185
R162 vdd.n55 vdd.n54 185
R163 vdd.n277 vdd.n276 185
R164 vdd.n278 vdd.n277 185
R165 vdd.n57 vdd.n46 185
R166 vdd.n47 vdd.n46 185
R167 vdd.n292 vdd.n291 185
R168 vdd.n291 vdd.n290 185
R169 vdd.n293 vdd.n41 185
R170 vdd.n289 vdd.n41 185
R171 vdd.n300 vdd.n299 185
R172 vdd.n301 vdd.n300 185
R173 vdd.n43 vdd.n33 185
R174 vdd.n34 vdd.n33 185
R175 vdd.n314 vdd.n313 185
R176 vdd.n313 vdd.n312 185
R177 vdd.n315 vdd.n27 185
R178 vdd.n27 vdd.n26 185
R179 vdd.n409 vdd.n408 185
R180 vdd.n410 vdd.n409 185
R181 vdd.n30 vdd.n28 185
R182 vdd.n28 vdd.n7 185
R183 vdd.n320 vdd.n319 185
R184 vdd.t4 vdd.n120 115.484
R185 vdd.n123 vdd.t4 115.484
R186 vdd.n135 vdd.t3 115.484
R187 vdd.n142 vdd.t3 115.484
R188 vdd.t8 vdd.n151 115.484
R189 vdd.n154 vdd.t8 115.484
R190 vdd.n166 vdd.t7 115.484
R191 vdd.n173 vdd.t7 115.484
R192 vdd.n179 vdd.n66 100.001
R193 vdd.n417 vdd.n20 100.001
R194 vdd.n79 vdd.n69 100.001
R195 vdd.n319 vdd.n28 100.001
R196 vdd.n244 vdd.n80 88.2098
R197 vdd.n244 vdd.n81 88.2098
R198 vdd.n418 vdd.n8 88.2098
R199 vdd.n419 vdd.n418 78.1403
R200 vdd.n418 vdd.n19 78.1403
R201 vdd.n418 vdd.n18 78.1403
R202 vdd.n418 vdd.n17 78.1403
R203 vdd.n418 vdd.n16 78.1403
R204 vdd.n418 vdd.n15 78.1403
R205 vdd.n418 vdd.n14 78.1403
R206 vdd.n418 vdd.n13 78.1403
R207 vdd.n418 vdd.n12 78.1403
R208 vdd.n418 vdd.n11 78.1403
R209 vdd.n418 vdd.n10 78.1403
R210 vdd.n418 vdd.n9 78.1403
R211 vdd.n245 vdd.n244 78.1403
R212 vdd.n244 vdd.n243 78.1403
R213 vdd.n244 vdd.n91 78.1403
R214 vdd.n244 vdd.n90 78.1403
R215 vdd.n244 vdd.n89 78.1403
R216 vdd.n244 vdd.n88 78.1403
R217 vdd.n244 vdd.n87 78.1403
R218 vdd.n244 vdd.n86 78.1403
R219 vdd.n244 vdd.n85 78.1403
R220 vdd.n244 vdd.n84 78.1403
R221 vdd.n244 vdd.n83 78.1403
R222 vdd.n401 vdd.n400 68.0005
R223 vdd.n397 vdd.n396 68.0005
R224 vdd.n389 vdd.n388 68.0005
R225 vdd.n385 vdd.n384 68.0005
R226 vdd.n377 vdd.n376 68.0005
R227 vdd.n373 vdd.n372 68.0005
R228 vdd.n333 vdd.n332 68.0005
R229 vdd.n365 vdd.n364 68.0005
R230 vdd.n357 vdd.n356 68.0005
R231 vdd.n353 vdd.n352 68.0005
R232 vdd.n345 vdd.n344 68.0005
R233 vdd.n420 vdd.n5 68.0005
R234 vdd.n257 vdd.n66 68.0005
R235 vdd.n257 vdd.n61 68.0005
R236 vdd.n266 vdd.n61 68.0005
R237 vdd.n266 vdd.n53 68.0005
R238 vdd.n279 vdd.n53 68.0005
R239 vdd.n279 vdd.n48 68.0005
R240 vdd.n288 vdd.n48 68.0005
R241 vdd.n288 vdd.n40 68.0005
R242 vdd.n302 vdd.n40 68.0005
R243 vdd.n302 vdd.n35 68.0005
R244 vdd.n311 vdd.n35 68.0005
R245 vdd.n311 vdd.n25 68.0005
R246 vdd.n411 vdd.n25 68.0005
R247 vdd.n411 vdd.n20 68.0005
R248 vdd.n246 vdd.n77 68.0005
R249 vdd.n242 vdd.n78 68.0005
R250 vdd.n235 vdd.n92 68.0005
R251 vdd.n232 vdd.n231 68.0005
R252 vdd.n224 vdd.n223 68.0005
R253 vdd.n220 vdd.n219 68.0005
R254 vdd.n104 vdd.n103 68.0005
R255 vdd.n212 vdd.n211 68.0005
R256 vdd.n204 vdd.n203 68.0005
R257 vdd.n200 vdd.n199 68.0005
R258 vdd.n192 vdd.n191 68.0005
R259 vdd.n188 vdd.n82 68.0005
R260 vdd.n182 vdd.n82 68.0005
R261 vdd.n255 vdd.n69 68.0005
R262 vdd.n255 vdd.n60 68.0005
R263 vdd.n268 vdd.n60 68.0005
R264 vdd.n268 vdd.n55 68.0005
R265 vdd.n277 vdd.n55 68.0005
R266 vdd.n277 vdd.n46 68.0005
R267 vdd.n291 vdd.n46 68.0005
R268 vdd.n291 vdd.n41 68.0005
R269 vdd.n300 vdd.n41 68.0005
R270 vdd.n300 vdd.n33 68.0005
R271 vdd.n313 vdd.n33 68.0005
R272 vdd.n313 vdd.n27 68.0005
R273 vdd.n409 vdd.n27 68.0005
R274 vdd.n409 vdd.n28 68.0005
R275 vdd.n244 vdd.n67 47.7872
R276 vdd.n418 vdd.n7 47.7872
R277 vdd.n256 vdd.n67 32.4955
R278 vdd.n256 vdd.n68 32.4955
R279 vdd.n267 vdd.n54 32.4955
R280 vdd.n278 vdd.n54 32.4955
R281 vdd.n290 vdd.n47 32.4955
R282 vdd.n290 vdd.n289 32.4955
R283 vdd.n301 vdd.n34 32.4955
R284 vdd.n312 vdd.n34 32.4955
R285 vdd.n410 vdd.n26 32.4955
R286 vdd.n410 vdd.n7 32.4955
R287 vdd.n401 vdd.n9 28.7225
R288 vdd.n396 vdd.n10 28.7225
R289 vdd.n389 vdd.n11 28.7225
R290 vdd.n384 vdd.n12 28.7225
R291 vdd.n377 vdd.n13 28.7225
R292 vdd.n372 vdd.n14 28.7225
R293 vdd.n333 vdd.n15 28.7225
R294 vdd.n364 vdd.n16 28.7225
R295 vdd.n357 vdd.n17 28.7225
R296 vdd.n352 vdd.n18 28.7225
R297 vdd.n345 vdd.n19 28.7225
R298 vdd.n420 vdd.n419 28.7225
R299 vdd.n419 vdd.n6 28.7225
R300 vdd.n19 vdd.n5 28.7225
R301 vdd.n344 vdd.n18 28.7225
R302 vdd.n353 vdd.n17 28.7225
R303 vdd.n356 vdd.n16 28.7225
R304 vdd.n365 vdd.n15 28.7225
R305 vdd.n332 vdd.n14 28.7225
R306 vdd.n373 vdd.n13 28.7225
R307 vdd.n376 vdd.n12 28.7225
R308 vdd.n385 vdd.n11 28.7225
R309 vdd.n388 vdd.n10 28.7225
R310 vdd.n397 vdd.n9 28.7225
R311 vdd.n246 vdd.n245 28.7225
R312 vdd.n243 vdd.n242 28.7225
R313 vdd.n235 vdd.n91 28.7225
R314 vdd.n231 vdd.n90 28.7225
R315 vdd.n224 vdd.n89 28.7225
R316 vdd.n219 vdd.n88 28.7225
R317 vdd.n104 vdd.n87 28.7225
R318 vdd.n211 vdd.n86 28.7225
R319 vdd.n204 vdd.n85 28.7225
R320 vdd.n199 vdd.n84 28.7225
R321 vdd.n192 vdd.n83 28.7225
R322 vdd.n245 vdd.n78 28.7225
R323 vdd.n243 vdd.n92 28.7225
R324 vdd.n232 vdd.n91 28.7225
R325 vdd.n223 vdd.n90 28.7225
R326 vdd.n220 vdd.n89 28.7225
R327 vdd.n103 vdd.n88 28.7225
R328 vdd.n212 vdd.n87 28.7225
R329 vdd.n203 vdd.n86 28.7225
R330 vdd.n200 vdd.n85 28.7225
R331 vdd.n191 vdd.n84 28.7225
R332 vdd.n188 vdd.n83 28.7225
R333 vdd.n132 vdd.n131 18.4535
R334 vdd.n124 vdd.n122 18.4535
R335 vdd.n136 vdd.n134 18.4535
R336 vdd.n144 vdd.n143 18.4535
R337 vdd.n163 vdd.n162 18.4535
R338 vdd.n155 vdd.n153 18.4535
R339 vdd.n167 vdd.n165 18.4535
R340 vdd.n175 vdd.n174 18.4535
R341 vdd.n417 vdd.n6 18.0005
R342 vdd.n131 vdd.n130 17.7791
R343 vdd.n125 vdd.n124 17.7791
R344 vdd.n137 vdd.n136 17.7791
R345 vdd.n143 vdd.n117 17.7791
R346 vdd.n162 vdd.n161 17.7791
R347 vdd.n156 vdd.n155 17.7791
R348 vdd.n168 vdd.n167 17.7791
R349 vdd.n174 vdd.n148 17.7791
R350 vdd.n68 vdd.t6 17.6816
R351 vdd.t2 vdd.n26 17.6816
R352 vdd.n278 vdd.t9 16.7259
R353 vdd.n301 vdd.t0 16.7259
R354 vdd.t9 vdd.n47 15.7701
R355 vdd.n289 vdd.t0 15.7701
R356 vdd.n267 vdd.t6 14.8144
R357 vdd.n312 vdd.t2 14.8144
R358 vdd.n130 vdd.n129 14.3064
R359 vdd.n125 vdd.n121 14.3064
R360 vdd.n137 vdd.n118 14.3064
R361 vdd.n141 vdd.n117 14.3064
R362 vdd.n161 vdd.n160 14.3064
R363 vdd.n156 vdd.n152 14.3064
R364 vdd.n168 vdd.n149 14.3064
R365 vdd.n172 vdd.n148 14.3064
R366 vdd.n129 vdd.n128 12.8005
R367 vdd.n128 vdd.n121 12.8005
R368 vdd.n140 vdd.n118 12.8005
R369 vdd.n141 vdd.n140 12.8005
R370 vdd.n160 vdd.n159 12.8005
R371 vdd.n159 vdd.n152 12.8005
R372 vdd.n171 vdd.n149 12.8005
R373 vdd.n172 vdd.n171 12.8005
R374 vdd.n181 vdd.n180 10.6672
R375 vdd.n416 vdd.n22 10.6672
R376 vdd.n73 vdd.n72 10.6672
R377 vdd.n320 vdd.n30 10.6672
R378 vdd.n250 vdd.n73 9.3005
R379 vdd.n251 vdd.n70 9.3005
R380 vdd.n253 vdd.n252 9.3005
R381 vdd.n59 vdd.n58 9.3005
R382 vdd.n272 vdd.n271 9.3005
R383 vdd.n273 vdd.n56 9.3005
R384 vdd.n275 vdd.n274 9.3005
R385 vdd.n45 vdd.n44 9.3005
R386 vdd.n295 vdd.n294 9.3005
R387 vdd.n296 vdd.n42 9.3005
R388 vdd.n298 vdd.n297 9.3005
R389 vdd.n32 vdd.n31 9.3005
R390 vdd.n317 vdd.n316 9.3005
R391 vdd.n318 vdd.n29 9.3005
R392 vdd.n407 vdd.n406 9.3005
R393 vdd.n405 vdd.n320 9.3005
R394 vdd.n348 vdd.n347 9.3005
R395 vdd.n350 vdd.n349 9.3005
R396 vdd.n342 vdd.n340 9.3005
R397 vdd.n355 vdd.n339 9.3005
R398 vdd.n360 vdd.n359 9.3005
R399 vdd.n362 vdd.n361 9.3005
R400 vdd.n337 vdd.n336 9.3005
R401 vdd.n368 vdd.n367 9.3005
R402 vdd.n370 vdd.n369 9.3005
R403 vdd.n325 vdd.n323 9.3005
R404 vdd.n399 vdd.n321 9.3005
R405 vdd.n404 vdd.n403 9.3005
R406 vdd.n394 vdd.n393 9.3005
R407 vdd.n392 vdd.n391 9.3005
R408 vdd.n387 vdd.n326 9.3005
R409 vdd.n329 vdd.n327 9.3005
R410 vdd.n382 vdd.n381 9.3005
R411 vdd.n380 vdd.n379 9.3005
R412 vdd.n375 vdd.n330 9.3005
R413 vdd.n335 vdd.n331 9.3005
R414 vdd.n343 vdd.n1 9.3005
R415 vdd.n423 vdd.n422 9.3005
R416 vdd.n4 vdd.n2 9.3005
R417 vdd.n416 vdd.n415 9.3005
R418 vdd.n414 vdd.n413 9.3005
R419 vdd.n24 vdd.n23 9.3005
R420 vdd.n309 vdd.n308 9.3005
R421 vdd.n307 vdd.n36 9.3005
R422 vdd.n306 vdd.n305 9.3005
R423 vdd.n39 vdd.n38 9.3005
R424 vdd.n286 vdd.n285 9.3005
R425 vdd.n284 vdd.n49 9.3005
R426 vdd.n283 vdd.n282 9.3005
R427 vdd.n52 vdd.n51 9.3005
R428 vdd.n264 vdd.n263 9.3005
R429 vdd.n262 vdd.n62 9.3005
R430 vdd.n261 vdd.n260 9.3005
R431 vdd.n65 vdd.n64 9.3005
R432 vdd.n181 vdd.n178 9.3005
R433 vdd.n249 vdd.n248 9.3005
R434 vdd.n76 vdd.n74 9.3005
R435 vdd.n96 vdd.n94 9.3005
R436 vdd.n240 vdd.n239 9.3005
R437 vdd.n238 vdd.n237 9.3005
R438 vdd.n234 vdd.n97 9.3005
R439 vdd.n100 vdd.n98 9.3005
R440 vdd.n229 vdd.n228 9.3005
R441 vdd.n227 vdd.n226 9.3005
R442 vdd.n222 vdd.n101 9.3005
R443 vdd.n106 vdd.n102 9.3005
R444 vdd.n217 vdd.n216 9.3005
R445 vdd.n215 vdd.n214 9.3005
R446 vdd.n108 vdd.n107 9.3005
R447 vdd.n209 vdd.n208 9.3005
R448 vdd.n207 vdd.n206 9.3005
R449 vdd.n202 vdd.n110 9.3005
R450 vdd.n113 vdd.n111 9.3005
R451 vdd.n197 vdd.n196 9.3005
R452 vdd.n195 vdd.n194 9.3005
R453 vdd.n190 vdd.n114 9.3005
R454 vdd.n187 vdd.n186 9.3005
R455 vdd.n185 vdd.n184 9.3005
R456 vdd.n117 vdd.n116 9.3005
R457 vdd.n140 vdd.n139 9.3005
R458 vdd.n138 vdd.n137 9.3005
R459 vdd.n126 vdd.n125 9.3005
R460 vdd.n128 vdd.n127 9.3005
R461 vdd.n130 vdd.n119 9.3005
R462 vdd.n148 vdd.n147 9.3005
R463 vdd.n171 vdd.n170 9.3005
R464 vdd.n169 vdd.n168 9.3005
R465 vdd.n157 vdd.n156 9.3005
R466 vdd.n159 vdd.n158 9.3005
R467 vdd.n161 vdd.n150 9.3005
R468 vdd.n319 vdd.n8 8.58347
R469 vdd.n400 vdd.n8 8.58347
R470 vdd.n179 vdd.n81 8.58347
R471 vdd.n80 vdd.n77 8.58347
R472 vdd.n182 vdd.n81 8.58347
R473 vdd.n80 vdd.n79 8.58347
R474 vdd.n218 vdd.n217 7.25383
R475 vdd.n217 vdd.n105 7.25383
R476 vdd.n371 vdd.n370 7.25383
R477 vdd.n370 vdd.n334 7.25383
R478 vdd.n221 vdd.n102 6.82717
R479 vdd.n214 vdd.n213 6.82717
R480 vdd.n374 vdd.n331 6.82717
R481 vdd.n367 vdd.n366 6.82717
R482 vdd.n145 vdd.n144 6.43612
R483 vdd.n122 vdd.n0 6.43612
R484 vdd.n176 vdd.n175 6.43612
R485 vdd.n153 vdd.n146 6.43612
R486 vdd.n225 vdd.n222 6.4005
R487 vdd.n210 vdd.n108 6.4005
R488 vdd.n378 vdd.n375 6.4005
R489 vdd.n363 vdd.n337 6.4005
R490 vdd.n258 vdd.n65 6.4005
R491 vdd.n413 vdd.n412 6.4005
R492 vdd.n254 vdd.n70 6.4005
R493 vdd.n408 vdd.n407 6.4005
R494 vdd.n226 vdd.n99 5.97383
R495 vdd.n209 vdd.n109 5.97383
R496 vdd.n379 vdd.n328 5.97383
R497 vdd.n362 vdd.n338 5.97383
R498 vdd.n260 vdd.n259 5.97383
R499 vdd.n37 vdd.n24 5.97383
R500 vdd.n253 vdd.n71 5.97383
R501 vdd.n315 vdd.n29 5.97383
R502 vdd.n230 vdd.n229 5.54717
R503 vdd.n206 vdd.n205 5.54717
R504 vdd.n383 vdd.n382 5.54717
R505 vdd.n359 vdd.n358 5.54717
R506 vdd.n265 vdd.n62 5.54717
R507 vdd.n310 vdd.n309 5.54717
R508 vdd.n269 vdd.n59 5.54717
R509 vdd.n316 vdd.n314 5.54717
R510 vdd.n233 vdd.n98 5.1205
R511 vdd.n202 vdd.n201 5.1205
R512 vdd.n386 vdd.n327 5.1205
R513 vdd.n355 vdd.n354 5.1205
R514 vdd.n264 vdd.n63 5.1205
R515 vdd.n304 vdd.n36 5.1205
R516 vdd.n271 vdd.n270 5.1205
R517 vdd.n43 vdd.n32 5.1205
R518 vdd.n177 vdd.n176 4.85831
R519 vdd vdd.n424 4.81769
R520 vdd.n248 vdd.n247 4.69383
R521 vdd.n236 vdd.n234 4.69383
R522 vdd.n198 vdd.n111 4.69383
R523 vdd.n184 vdd.n115 4.69383
R524 vdd.n403 vdd.n402 4.69383
R525 vdd.n390 vdd.n387 4.69383
R526 vdd.n351 vdd.n340 4.69383
R527 vdd.n421 vdd.n4 4.69383
R528 vdd.n280 vdd.n52 4.69383
R529 vdd.n305 vdd.n303 4.69383
R530 vdd.n276 vdd.n56 4.69383
R531 vdd.n299 vdd.n298 4.69383
R532 vdd.n93 vdd.n76 4.26717
R533 vdd.n237 vdd.n95 4.26717
R534 vdd.n197 vdd.n112 4.26717
R535 vdd.n189 vdd.n187 4.26717
R536 vdd.n399 vdd.n398 4.26717
R537 vdd.n391 vdd.n324 4.26717
R538 vdd.n350 vdd.n341 4.26717
R539 vdd.n422 vdd.n3 4.26717
R540 vdd.n282 vdd.n281 4.26717
R541 vdd.n50 vdd.n39 4.26717
R542 vdd.n275 vdd.n57 4.26717
R543 vdd.n293 vdd.n42 4.26717
R544 vdd.n241 vdd.n94 3.8405
R545 vdd.n241 vdd.n240 3.8405
R546 vdd.n194 vdd.n193 3.8405
R547 vdd.n193 vdd.n190 3.8405
R548 vdd.n395 vdd.n323 3.8405
R549 vdd.n395 vdd.n394 3.8405
R550 vdd.n347 vdd.n346 3.8405
R551 vdd.n346 vdd.n343 3.8405
R552 vdd.n287 vdd.n49 3.8405
R553 vdd.n287 vdd.n286 3.8405
R554 vdd.n292 vdd.n45 3.8405
R555 vdd.n294 vdd.n292 3.8405
R556 vdd.n94 vdd.n93 3.41383
R557 vdd.n240 vdd.n95 3.41383
R558 vdd.n194 vdd.n112 3.41383
R559 vdd.n190 vdd.n189 3.41383
R560 vdd.n398 vdd.n323 3.41383
R561 vdd.n394 vdd.n324 3.41383
R562 vdd.n347 vdd.n341 3.41383
R563 vdd.n343 vdd.n3 3.41383
R564 vdd.n281 vdd.n49 3.41383
R565 vdd.n286 vdd.n50 3.41383
R566 vdd.n57 vdd.n45 3.41383
R567 vdd.n294 vdd.n293 3.41383
R568 vdd.n247 vdd.n76 2.98717
R569 vdd.n237 vdd.n236 2.98717
R570 vdd.n198 vdd.n197 2.98717
R571 vdd.n187 vdd.n115 2.98717
R572 vdd.n402 vdd.n399 2.98717
R573 vdd.n391 vdd.n390 2.98717
R574 vdd.n351 vdd.n350 2.98717
R575 vdd.n422 vdd.n421 2.98717
R576 vdd.n282 vdd.n280 2.98717
R577 vdd.n303 vdd.n39 2.98717
R578 vdd.n276 vdd.n275 2.98717
R579 vdd.n299 vdd.n42 2.98717
R580 vdd.n248 vdd.n75 2.5605
R581 vdd.n234 vdd.n233 2.5605
R582 vdd.n201 vdd.n111 2.5605
R583 vdd.n184 vdd.n183 2.5605
R584 vdd.n403 vdd.n322 2.5605
R585 vdd.n387 vdd.n386 2.5605
R586 vdd.n354 vdd.n340 2.5605
R587 vdd.n21 vdd.n4 2.5605
R588 vdd.n63 vdd.n52 2.5605
R589 vdd.n305 vdd.n304 2.5605
R590 vdd.n270 vdd.n56 2.5605
R591 vdd.n298 vdd.n43 2.5605
R592 vdd.n230 vdd.n98 2.13383
R593 vdd.n205 vdd.n202 2.13383
R594 vdd.n383 vdd.n327 2.13383
R595 vdd.n358 vdd.n355 2.13383
R596 vdd.n265 vdd.n264 2.13383
R597 vdd.n310 vdd.n36 2.13383
R598 vdd.n271 vdd.n269 2.13383
R599 vdd.n314 vdd.n32 2.13383
R600 vdd.n75 vdd.n73 1.9205
R601 vdd.n183 vdd.n181 1.9205
R602 vdd.n322 vdd.n320 1.9205
R603 vdd.n416 vdd.n21 1.9205
R604 vdd.n229 vdd.n99 1.70717
R605 vdd.n206 vdd.n109 1.70717
R606 vdd.n382 vdd.n328 1.70717
R607 vdd.n359 vdd.n338 1.70717
R608 vdd.n259 vdd.n62 1.70717
R609 vdd.n309 vdd.n37 1.70717
R610 vdd.n71 vdd.n59 1.70717
R611 vdd.n316 vdd.n315 1.70717
R612 vdd.n226 vdd.n225 1.2805
R613 vdd.n210 vdd.n209 1.2805
R614 vdd.n379 vdd.n378 1.2805
R615 vdd.n363 vdd.n362 1.2805
R616 vdd.n260 vdd.n258 1.2805
R617 vdd.n412 vdd.n24 1.2805
R618 vdd.n254 vdd.n253 1.2805
R619 vdd.n408 vdd.n29 1.2805
R620 vdd.n222 vdd.n221 0.853833
R621 vdd.n213 vdd.n108 0.853833
R622 vdd.n375 vdd.n374 0.853833
R623 vdd.n366 vdd.n337 0.853833
R624 vdd.n180 vdd.n65 0.853833
R625 vdd.n413 vdd.n22 0.853833
R626 vdd.n72 vdd.n70 0.853833
R627 vdd.n407 vdd.n30 0.853833
R628 vdd.n146 vdd.n145 0.809875
R629 vdd.n218 vdd.n102 0.427167
R630 vdd.n214 vdd.n105 0.427167
R631 vdd.n371 vdd.n331 0.427167
R632 vdd.n367 vdd.n334 0.427167
R633 vdd.n134 vdd.n133 0.215892
R634 vdd.n133 vdd.n132 0.215892
R635 vdd.n165 vdd.n164 0.215892
R636 vdd.n164 vdd.n163 0.215892
R637 vdd.n138 vdd.n134 0.196152
R638 vdd.n139 vdd.n138 0.196152
R639 vdd.n139 vdd.n116 0.196152
R640 vdd.n144 vdd.n116 0.196152
R641 vdd.n132 vdd.n119 0.196152
R642 vdd.n127 vdd.n119 0.196152
R643 vdd.n127 vdd.n126 0.196152
R644 vdd.n126 vdd.n122 0.196152
R645 vdd.n169 vdd.n165 0.196152
R646 vdd.n170 vdd.n169 0.196152
R647 vdd.n170 vdd.n147 0.196152
R648 vdd.n175 vdd.n147 0.196152
R649 vdd.n163 vdd.n150 0.196152
R650 vdd.n158 vdd.n150 0.196152
R651 vdd.n158 vdd.n157 0.196152
R652 vdd.n157 vdd.n153 0.196152
R653 vdd.n176 vdd.n146 0.138
R654 vdd.n145 vdd.n0 0.138
R655 vdd.n251 vdd.n250 0.113
R656 vdd.n406 vdd.n405 0.113
R657 vdd.n178 vdd.n64 0.113
R658 vdd.n415 vdd.n414 0.113
R659 vdd.n252 vdd.n251 0.0755
R660 vdd.n252 vdd.n58 0.0755
R661 vdd.n272 vdd.n58 0.0755
R662 vdd.n273 vdd.n272 0.0755
R663 vdd.n274 vdd.n273 0.0755
R664 vdd.n274 vdd.n44 0.0755
R665 vdd.n295 vdd.n44 0.0755
R666 vdd.n296 vdd.n295 0.0755
R667 vdd.n297 vdd.n296 0.0755
R668 vdd.n297 vdd.n31 0.0755
R669 vdd.n317 vdd.n31 0.0755
R670 vdd.n318 vdd.n317 0.0755
R671 vdd.n406 vdd.n318 0.0755
R672 vdd.n404 vdd.n321 0.0755
R673 vdd.n325 vdd.n321 0.0755
R674 vdd.n393 vdd.n325 0.0755
R675 vdd.n393 vdd.n392 0.0755
R676 vdd.n392 vdd.n326 0.0755
R677 vdd.n329 vdd.n326 0.0755
R678 vdd.n381 vdd.n329 0.0755
R679 vdd.n381 vdd.n380 0.0755
R680 vdd.n380 vdd.n330 0.0755
R681 vdd.n335 vdd.n330 0.0755
R682 vdd.n369 vdd.n335 0.0755
R683 vdd.n369 vdd.n368 0.0755
R684 vdd.n368 vdd.n336 0.0755
R685 vdd.n361 vdd.n336 0.0755
R686 vdd.n361 vdd.n360 0.0755
R687 vdd.n360 vdd.n339 0.0755
R688 vdd.n342 vdd.n339 0.0755
R689 vdd.n349 vdd.n342 0.0755
R690 vdd.n349 vdd.n348 0.0755
R691 vdd.n348 vdd.n1 0.0755
R692 vdd.n423 vdd.n2 0.0755
R693 vdd.n261 vdd.n64 0.0755
R694 vdd.n262 vdd.n261 0.0755
R695 vdd.n263 vdd.n262 0.0755
R696 vdd.n263 vdd.n51 0.0755
R697 vdd.n283 vdd.n51 0.0755
R698 vdd.n284 vdd.n283 0.0755
R699 vdd.n285 vdd.n284 0.0755
R700 vdd.n285 vdd.n38 0.0755
R701 vdd.n306 vdd.n38 0.0755
R702 vdd.n307 vdd.n306 0.0755
R703 vdd.n308 vdd.n307 0.0755
R704 vdd.n308 vdd.n23 0.0755
R705 vdd.n414 vdd.n23 0.0755
R706 vdd.n249 vdd.n74 0.0755
R707 vdd.n96 vdd.n74 0.0755
R708 vdd.n239 vdd.n96 0.0755
R709 vdd.n239 vdd.n238 0.0755
R710 vdd.n238 vdd.n97 0.0755
R711 vdd.n100 vdd.n97 0.0755
R712 vdd.n228 vdd.n100 0.0755
R713 vdd.n228 vdd.n227 0.0755
R714 vdd.n227 vdd.n101 0.0755
R715 vdd.n106 vdd.n101 0.0755
R716 vdd.n216 vdd.n106 0.0755
R717 vdd.n216 vdd.n215 0.0755
R718 vdd.n215 vdd.n107 0.0755
R719 vdd.n208 vdd.n107 0.0755
R720 vdd.n208 vdd.n207 0.0755
R721 vdd.n207 vdd.n110 0.0755
R722 vdd.n113 vdd.n110 0.0755
R723 vdd.n196 vdd.n113 0.0755
R724 vdd.n196 vdd.n195 0.0755
R725 vdd.n195 vdd.n114 0.0755
R726 vdd.n186 vdd.n185 0.0755
R727 vdd.n424 vdd.n1 0.0484167
R728 vdd.n177 vdd.n114 0.0484167
R729 vdd.n405 vdd.n404 0.04425
R730 vdd.n415 vdd.n2 0.04425
R731 vdd.n250 vdd.n249 0.04425
R732 vdd.n185 vdd.n178 0.04425
R733 vdd vdd.n0 0.041125
R734 vdd.n424 vdd.n423 0.0275833
R735 vdd.n186 vdd.n177 0.0275833
C0 vdd da 0.19863f
C1 ga sa 0.03867f
C2 gb ga 0.05924f
C3 gb db 0.0381f
C4 db sa 0.00162f
C5 ga db 0
C6 sb sa 0
C7 gb sb 0.0382f
C8 sb db 0.46986f
C9 da sa 0.4029f
C10 gb da 0
C11 ga da 0.0385f
C12 da db 0.41656f
C13 gb vdd 0.30848f
C14 vdd sa 0.41607f
C15 ga vdd 0.23961f
C16 vdd db 0.24991f
C17 sb da 0.00162f
C18 sb vdd 0.47935f
C19 sb VSUBS 0.00787f
C20 db VSUBS 0.00742f
C21 da VSUBS 0.00773f
C22 sa VSUBS 0.00716f
C23 gb VSUBS 0.01953f
C24 ga VSUBS 0.01902f
C25 vdd VSUBS 10.3502f
.ends diffpair_p_w2_l0p15_f1_ab_d1

