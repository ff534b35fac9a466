* MIM array capacitance of each top-plate group
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* The bottom plate b of every array carries a 1 V AC signal, and each top-plate group
* is held at vdd/2 by its own source. Every group is then at AC ground, so the current
* into a group's source reads only the capacitance between that group and b, as
* Im(I)/(2 pi f).

vplate b 0 dc 0 ac 1

* mimarray_w3_l3_r2_c2_d1_col
x1 t1_0 t1_1 b mimarray_w3_l3_r2_c2_d1_col
vtop1_0 t1_0 0 {vdd / 2}
vtop1_1 t1_1 0 {vdd / 2}

* mimarray_w3_l3_r4_c4_d1_col
x2 t2_0 t2_1 t2_2 t2_3 b mimarray_w3_l3_r4_c4_d1_col
vtop2_0 t2_0 0 {vdd / 2}
vtop2_1 t2_1 0 {vdd / 2}
vtop2_2 t2_2 0 {vdd / 2}
vtop2_3 t2_3 0 {vdd / 2}

* mimarray_w2p6_l2p6_r1_c2_d1_col
x3 t3_0 t3_1 b mimarray_w2p6_l2p6_r1_c2_d1_col
vtop3_0 t3_0 0 {vdd / 2}
vtop3_1 t3_1 0 {vdd / 2}

.control
ac lin 1 1e6 1e6
let cap1_0 = imag(i(vtop1_0)) / (2 * pi * 1e6)
let cap1_1 = imag(i(vtop1_1)) / (2 * pi * 1e6)
echo caps_result mimarray_w3_l3_r2_c2_d1_col $&cap1_0 $&cap1_1
let cap2_0 = imag(i(vtop2_0)) / (2 * pi * 1e6)
let cap2_1 = imag(i(vtop2_1)) / (2 * pi * 1e6)
let cap2_2 = imag(i(vtop2_2)) / (2 * pi * 1e6)
let cap2_3 = imag(i(vtop2_3)) / (2 * pi * 1e6)
echo caps_result mimarray_w3_l3_r4_c4_d1_col $&cap2_0 $&cap2_1 $&cap2_2 $&cap2_3
let cap3_0 = imag(i(vtop3_0)) / (2 * pi * 1e6)
let cap3_1 = imag(i(vtop3_1)) / (2 * pi * 1e6)
echo caps_result mimarray_w2p6_l2p6_r1_c2_d1_col $&cap3_0 $&cap3_1
.endc
.end
