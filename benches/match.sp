* Pseudo-differential pair match at equal gate and drain voltages
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* A one-finger kit device at its share of the design current sets the common gate
* voltage, and both drains are held at vdd/2 through 0 V sources that read the currents.

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* diffpair_n_w1_l0p15_f1_ab_d1, 20 uA a side
iref1 vdd gate1 20u
xref1 gate1 gate1 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
x1 gate1 gate1 da1 db1 0 0 0 diffpair_n_w1_l0p15_f1_ab_d1
vda1 mid da1 0
vdb1 mid db1 0

* diffpair_p_w2_l0p15_f1_ab_d1, 20 uA a side
iref2 gate2 0 20u
xref2 gate2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
x2 gate2 gate2 da2 db2 vdd vdd vdd diffpair_p_w2_l0p15_f1_ab_d1
vda2 mid da2 0
vdb2 mid db2 0

* diffpair_n_w4_l0p15_f4_abba_cs_d1, 40 uA a side
iref3 vdd gate3 10u
xref3 gate3 gate3 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
x3 gate3 gate3 da3 db3 0 0 diffpair_n_w4_l0p15_f4_abba_cs_d1
vda3 mid da3 0
vdb3 mid db3 0

* diffpair_p_w8_l0p15_f4_abba_d1, 40 uA a side
iref4 gate4 0 10u
xref4 gate4 gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
x4 gate4 gate4 da4 db4 vdd vdd vdd diffpair_p_w8_l0p15_f4_abba_d1
vda4 mid da4 0
vdb4 mid db4 0

* diffpair_p_w8_l0p5_f1_ab_cs_d1, 20 uA a side
iref5 gate5 0 20u
xref5 gate5 gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5
x5 gate5 gate5 da5 db5 vdd vdd diffpair_p_w8_l0p5_f1_ab_cs_d1
vda5 mid da5 0
vdb5 mid db5 0

* diffpair_n_w4_l0p5_f1_ab_cs_d1, 20 uA a side
iref6 vdd gate6 20u
xref6 gate6 gate6 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
x6 gate6 gate6 da6 db6 0 0 diffpair_n_w4_l0p5_f1_ab_cs_d1
vda6 mid da6 0
vdb6 mid db6 0

* diffpair_p_w2_l0p15_f1_ab_d1_st, 20 uA a side
iref7 gate7 0 20u
xref7 gate7 gate7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
x7 gate7 gate7 da7 db7 vdd vdd vdd diffpair_p_w2_l0p15_f1_ab_d1_st
vda7 mid da7 0
vdb7 mid db7 0

* diffpair_n_w1_l0p15_f1_ab_d1_st, 20 uA a side
iref8 vdd gate8 20u
xref8 gate8 gate8 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
x8 gate8 gate8 da8 db8 0 0 0 diffpair_n_w1_l0p15_f1_ab_d1_st
vda8 mid da8 0
vdb8 mid db8 0

* diffpair_p_w15_l0p5_f2_ab_cs_d1_st, 20 uA a side
iref9 gate9 0 10u
xref9 gate9 gate9 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5
x9 gate9 gate9 da9 db9 vdd vdd diffpair_p_w15_l0p5_f2_ab_cs_d1_st
vda9 mid da9 0
vdb9 mid db9 0

* diffpair_n_w7p5_l0p5_f2_ab_cs_d1_st, 20 uA a side
iref10 vdd gate10 10u
xref10 gate10 gate10 0 0 sky130_fd_pr__nfet_01v8 w=3.75 l=0.5
x10 gate10 gate10 da10 db10 0 0 diffpair_n_w7p5_l0p5_f2_ab_cs_d1_st
vda10 mid da10 0
vdb10 mid db10 0

.control
op
let ida1 = i(vda1)
let idb1 = i(vdb1)
let vg1 = v(gate1)
let vd1 = v(mid)
echo match_result diffpair_n_w1_l0p15_f1_ab_d1 $&ida1 $&idb1 $&vg1 $&vd1
let ida2 = -i(vda2)
let idb2 = -i(vdb2)
let vg2 = v(gate2)
let vd2 = v(mid)
echo match_result diffpair_p_w2_l0p15_f1_ab_d1 $&ida2 $&idb2 $&vg2 $&vd2
let ida3 = i(vda3)
let idb3 = i(vdb3)
let vg3 = v(gate3)
let vd3 = v(mid)
echo match_result diffpair_n_w4_l0p15_f4_abba_cs_d1 $&ida3 $&idb3 $&vg3 $&vd3
let ida4 = -i(vda4)
let idb4 = -i(vdb4)
let vg4 = v(gate4)
let vd4 = v(mid)
echo match_result diffpair_p_w8_l0p15_f4_abba_d1 $&ida4 $&idb4 $&vg4 $&vd4
let ida5 = -i(vda5)
let idb5 = -i(vdb5)
let vg5 = v(gate5)
let vd5 = v(mid)
echo match_result diffpair_p_w8_l0p5_f1_ab_cs_d1 $&ida5 $&idb5 $&vg5 $&vd5
let ida6 = i(vda6)
let idb6 = i(vdb6)
let vg6 = v(gate6)
let vd6 = v(mid)
echo match_result diffpair_n_w4_l0p5_f1_ab_cs_d1 $&ida6 $&idb6 $&vg6 $&vd6
let ida7 = -i(vda7)
let idb7 = -i(vdb7)
let vg7 = v(gate7)
let vd7 = v(mid)
echo match_result diffpair_p_w2_l0p15_f1_ab_d1_st $&ida7 $&idb7 $&vg7 $&vd7
let ida8 = i(vda8)
let idb8 = i(vdb8)
let vg8 = v(gate8)
let vd8 = v(mid)
echo match_result diffpair_n_w1_l0p15_f1_ab_d1_st $&ida8 $&idb8 $&vg8 $&vd8
let ida9 = -i(vda9)
let idb9 = -i(vdb9)
let vg9 = v(gate9)
let vd9 = v(mid)
echo match_result diffpair_p_w15_l0p5_f2_ab_cs_d1_st $&ida9 $&idb9 $&vg9 $&vd9
let ida10 = i(vda10)
let idb10 = i(vdb10)
let vg10 = v(gate10)
let vd10 = v(mid)
echo match_result diffpair_n_w7p5_l0p5_f2_ab_cs_d1_st $&ida10 $&idb10 $&vg10 $&vd10
.endc
.end
