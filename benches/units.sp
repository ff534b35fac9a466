* Resistor string unit resistance
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* Each string carries vdd from its top port to its bottom port, which returns to ground
* through a 0 V source that reads the string current. A unit's resistance is the drop
* between its two ports over that current.

* resstring_w0p35_l2_n64_d1_p0p84
vtop1 s1_64 0 {vdd}
vbottom1 s1_0 0 0
x1 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13 s1_14 s1_15 s1_16 s1_17 s1_18 s1_19 s1_20 s1_21 s1_22 s1_23 s1_24 s1_25 s1_26 s1_27 s1_28 s1_29 s1_30 s1_31 s1_32 s1_33 s1_34 s1_35 s1_36 s1_37 s1_38 s1_39 s1_40 s1_41 s1_42 s1_43 s1_44 s1_45 s1_46 s1_47 s1_48 s1_49 s1_50 s1_51 s1_52 s1_53 s1_54 s1_55 s1_56 s1_57 s1_58 s1_59 s1_60 s1_61 s1_62 s1_63 s1_64 0 resstring_w0p35_l2_n64_d1_p0p84

* resstring_w0p35_l2_n8_d1_p0p84
vtop2 s2_8 0 {vdd}
vbottom2 s2_0 0 0
x2 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 0 resstring_w0p35_l2_n8_d1_p0p84

* resstring_w0p35_l2_n7_d1_p0p84
vtop3 s3_7 0 {vdd}
vbottom3 s3_0 0 0
x3 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 0 resstring_w0p35_l2_n7_d1_p0p84

.control
op
let r1_0 = (v(s1_1) - v(s1_0)) / i(vbottom1)
let r1_1 = (v(s1_2) - v(s1_1)) / i(vbottom1)
let r1_2 = (v(s1_3) - v(s1_2)) / i(vbottom1)
let r1_3 = (v(s1_4) - v(s1_3)) / i(vbottom1)
let r1_4 = (v(s1_5) - v(s1_4)) / i(vbottom1)
let r1_5 = (v(s1_6) - v(s1_5)) / i(vbottom1)
let r1_6 = (v(s1_7) - v(s1_6)) / i(vbottom1)
let r1_7 = (v(s1_8) - v(s1_7)) / i(vbottom1)
let r1_8 = (v(s1_9) - v(s1_8)) / i(vbottom1)
let r1_9 = (v(s1_10) - v(s1_9)) / i(vbottom1)
let r1_10 = (v(s1_11) - v(s1_10)) / i(vbottom1)
let r1_11 = (v(s1_12) - v(s1_11)) / i(vbottom1)
let r1_12 = (v(s1_13) - v(s1_12)) / i(vbottom1)
let r1_13 = (v(s1_14) - v(s1_13)) / i(vbottom1)
let r1_14 = (v(s1_15) - v(s1_14)) / i(vbottom1)
let r1_15 = (v(s1_16) - v(s1_15)) / i(vbottom1)
let r1_16 = (v(s1_17) - v(s1_16)) / i(vbottom1)
let r1_17 = (v(s1_18) - v(s1_17)) / i(vbottom1)
let r1_18 = (v(s1_19) - v(s1_18)) / i(vbottom1)
let r1_19 = (v(s1_20) - v(s1_19)) / i(vbottom1)
let r1_20 = (v(s1_21) - v(s1_20)) / i(vbottom1)
let r1_21 = (v(s1_22) - v(s1_21)) / i(vbottom1)
let r1_22 = (v(s1_23) - v(s1_22)) / i(vbottom1)
let r1_23 = (v(s1_24) - v(s1_23)) / i(vbottom1)
let r1_24 = (v(s1_25) - v(s1_24)) / i(vbottom1)
let r1_25 = (v(s1_26) - v(s1_25)) / i(vbottom1)
let r1_26 = (v(s1_27) - v(s1_26)) / i(vbottom1)
let r1_27 = (v(s1_28) - v(s1_27)) / i(vbottom1)
let r1_28 = (v(s1_29) - v(s1_28)) / i(vbottom1)
let r1_29 = (v(s1_30) - v(s1_29)) / i(vbottom1)
let r1_30 = (v(s1_31) - v(s1_30)) / i(vbottom1)
let r1_31 = (v(s1_32) - v(s1_31)) / i(vbottom1)
let r1_32 = (v(s1_33) - v(s1_32)) / i(vbottom1)
let r1_33 = (v(s1_34) - v(s1_33)) / i(vbottom1)
let r1_34 = (v(s1_35) - v(s1_34)) / i(vbottom1)
let r1_35 = (v(s1_36) - v(s1_35)) / i(vbottom1)
let r1_36 = (v(s1_37) - v(s1_36)) / i(vbottom1)
let r1_37 = (v(s1_38) - v(s1_37)) / i(vbottom1)
let r1_38 = (v(s1_39) - v(s1_38)) / i(vbottom1)
let r1_39 = (v(s1_40) - v(s1_39)) / i(vbottom1)
let r1_40 = (v(s1_41) - v(s1_40)) / i(vbottom1)
let r1_41 = (v(s1_42) - v(s1_41)) / i(vbottom1)
let r1_42 = (v(s1_43) - v(s1_42)) / i(vbottom1)
let r1_43 = (v(s1_44) - v(s1_43)) / i(vbottom1)
let r1_44 = (v(s1_45) - v(s1_44)) / i(vbottom1)
let r1_45 = (v(s1_46) - v(s1_45)) / i(vbottom1)
let r1_46 = (v(s1_47) - v(s1_46)) / i(vbottom1)
let r1_47 = (v(s1_48) - v(s1_47)) / i(vbottom1)
let r1_48 = (v(s1_49) - v(s1_48)) / i(vbottom1)
let r1_49 = (v(s1_50) - v(s1_49)) / i(vbottom1)
let r1_50 = (v(s1_51) - v(s1_50)) / i(vbottom1)
let r1_51 = (v(s1_52) - v(s1_51)) / i(vbottom1)
let r1_52 = (v(s1_53) - v(s1_52)) / i(vbottom1)
let r1_53 = (v(s1_54) - v(s1_53)) / i(vbottom1)
let r1_54 = (v(s1_55) - v(s1_54)) / i(vbottom1)
let r1_55 = (v(s1_56) - v(s1_55)) / i(vbottom1)
let r1_56 = (v(s1_57) - v(s1_56)) / i(vbottom1)
let r1_57 = (v(s1_58) - v(s1_57)) / i(vbottom1)
let r1_58 = (v(s1_59) - v(s1_58)) / i(vbottom1)
let r1_59 = (v(s1_60) - v(s1_59)) / i(vbottom1)
let r1_60 = (v(s1_61) - v(s1_60)) / i(vbottom1)
let r1_61 = (v(s1_62) - v(s1_61)) / i(vbottom1)
let r1_62 = (v(s1_63) - v(s1_62)) / i(vbottom1)
let r1_63 = (v(s1_64) - v(s1_63)) / i(vbottom1)
echo units_result resstring_w0p35_l2_n64_d1_p0p84 $&r1_0 $&r1_1 $&r1_2 $&r1_3 $&r1_4 $&r1_5 $&r1_6 $&r1_7 $&r1_8 $&r1_9 $&r1_10 $&r1_11 $&r1_12 $&r1_13 $&r1_14 $&r1_15 $&r1_16 $&r1_17 $&r1_18 $&r1_19 $&r1_20 $&r1_21 $&r1_22 $&r1_23 $&r1_24 $&r1_25 $&r1_26 $&r1_27 $&r1_28 $&r1_29 $&r1_30 $&r1_31 $&r1_32 $&r1_33 $&r1_34 $&r1_35 $&r1_36 $&r1_37 $&r1_38 $&r1_39 $&r1_40 $&r1_41 $&r1_42 $&r1_43 $&r1_44 $&r1_45 $&r1_46 $&r1_47 $&r1_48 $&r1_49 $&r1_50 $&r1_51 $&r1_52 $&r1_53 $&r1_54 $&r1_55 $&r1_56 $&r1_57 $&r1_58 $&r1_59 $&r1_60 $&r1_61 $&r1_62 $&r1_63
let r2_0 = (v(s2_1) - v(s2_0)) / i(vbottom2)
let r2_1 = (v(s2_2) - v(s2_1)) / i(vbottom2)
let r2_2 = (v(s2_3) - v(s2_2)) / i(vbottom2)
let r2_3 = (v(s2_4) - v(s2_3)) / i(vbottom2)
let r2_4 = (v(s2_5) - v(s2_4)) / i(vbottom2)
let r2_5 = (v(s2_6) - v(s2_5)) / i(vbottom2)
let r2_6 = (v(s2_7) - v(s2_6)) / i(vbottom2)
let r2_7 = (v(s2_8) - v(s2_7)) / i(vbottom2)
echo units_result resstring_w0p35_l2_n8_d1_p0p84 $&r2_0 $&r2_1 $&r2_2 $&r2_3 $&r2_4 $&r2_5 $&r2_6 $&r2_7
let r3_0 = (v(s3_1) - v(s3_0)) / i(vbottom3)
let r3_1 = (v(s3_2) - v(s3_1)) / i(vbottom3)
let r3_2 = (v(s3_3) - v(s3_2)) / i(vbottom3)
let r3_3 = (v(s3_4) - v(s3_3)) / i(vbottom3)
let r3_4 = (v(s3_5) - v(s3_4)) / i(vbottom3)
let r3_5 = (v(s3_6) - v(s3_5)) / i(vbottom3)
let r3_6 = (v(s3_7) - v(s3_6)) / i(vbottom3)
echo units_result resstring_w0p35_l2_n7_d1_p0p84 $&r3_0 $&r3_1 $&r3_2 $&r3_3 $&r3_4 $&r3_5 $&r3_6
.endc
.end
