* Mirror ratio at equal drain voltage
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* Each output drain is held at its reference drain voltage by a unity VCVS, and
* the current into the output is read through a 0 V source.

vsupply vdd 0 {vdd}

* mirror_n_w2_l0p5_f2_r1_d1, 20 uA reference
iref1 vdd ref1 20u
x1 ref1 out1 0 mirror_n_w2_l0p5_f2_r1_d1
ehold1 hold1 0 ref1 0 1
vsense1 hold1 out1 0

* mirror_p_w2_l0p5_f2_r1_d1, 20 uA reference
iref2 ref2 0 20u
x2 ref2 out2 vdd mirror_p_w2_l0p5_f2_r1_d1
ehold2 hold2 0 ref2 0 1
vsense2 hold2 out2 0

* mirror_n_w2_l0p5_f4_r4_d1, 5 uA reference
iref3 vdd ref3 5u
x3 ref3 out3 0 mirror_n_w2_l0p5_f4_r4_d1
ehold3 hold3 0 ref3 0 1
vsense3 hold3 out3 0

* mirror_p_w2_l0p5_f4_r4_d1, 5 uA reference
iref4 ref4 0 5u
x4 ref4 out4 vdd mirror_p_w2_l0p5_f4_r4_d1
ehold4 hold4 0 ref4 0 1
vsense4 hold4 out4 0

.control
op
let output1 = i(vsense1)
echo mirror_result mirror_n_w2_l0p5_f2_r1_d1 1 20e-6 $&output1
let output2 = -i(vsense2)
echo mirror_result mirror_p_w2_l0p5_f2_r1_d1 1 20e-6 $&output2
let output3 = i(vsense3)
echo mirror_result mirror_n_w2_l0p5_f4_r4_d1 4 5e-6 $&output3
let output4 = -i(vsense4)
echo mirror_result mirror_p_w2_l0p5_f4_r4_d1 4 5e-6 $&output4
.endc
.end
