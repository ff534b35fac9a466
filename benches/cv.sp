* Varactor pair capacitance at vf - node = 0.9 V
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* Each well is held at vdd/2, the mean level of a ring node, by its own source, and the
* gate line vf sits 0.9 V above that with a 1 V AC signal on it. The capacitance of a
* half is Im(I)/(2 pi f) of the AC current into its well.

vgate vf 0 dc {vdd / 2 + 0.9} ac 1

* varactor_w2_l0p5_n1_d1
x1 vf a1 b1 0 varactor_w2_l0p5_n1_d1
vwella1 a1 0 {vdd / 2}
vwellb1 b1 0 {vdd / 2}

* varactor_w2_l0p5_n2_d1
x2 vf a2 b2 0 varactor_w2_l0p5_n2_d1
vwella2 a2 0 {vdd / 2}
vwellb2 b2 0 {vdd / 2}

* varactor_w3p5_l0p5_n1_d0_st
x3 vf a3 b3 0 varactor_w3p5_l0p5_n1_d0_st
vwella3 a3 0 {vdd / 2}
vwellb3 b3 0 {vdd / 2}

.control
ac lin 1 1e6 1e6
let capa1 = imag(i(vwella1)) / (2 * pi * 1e6)
let capb1 = imag(i(vwellb1)) / (2 * pi * 1e6)
echo cv_result varactor_w2_l0p5_n1_d1 $&capa1 $&capb1
let capa2 = imag(i(vwella2)) / (2 * pi * 1e6)
let capb2 = imag(i(vwellb2)) / (2 * pi * 1e6)
echo cv_result varactor_w2_l0p5_n2_d1 $&capa2 $&capb2
let capa3 = imag(i(vwella3)) / (2 * pi * 1e6)
let capb3 = imag(i(vwellb3)) / (2 * pi * 1e6)
echo cv_result varactor_w3p5_l0p5_n1_d0_st $&capa3 $&capb3
.endc
.end
