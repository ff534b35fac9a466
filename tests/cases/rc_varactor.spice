* Magic R+C netlist of a one-device varactor pair, cut to a few resistors per net
* (the header and names as ext2spice writes them for the flattened cell)

.subckt varactor_w2_l0p5_n1_d1_flat b vss a
+ vf
X0 vss vss vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
X1 vf.t1 a.t0 vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
X2 vss vss vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
X3 vf.t0 b.t0 vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
R0 vf vf.t0 285.123
R1 vf vf.t1 284.983
R2 b b.n1 5.48667
R3 b.n1 b.t0 185
R4 a a.n1 5.10624
R5 a.n1 a.t0 185
C0 vf b 0.3174f
C1 a b 0.10069f
C2 a vf 0.31687f
C3 vf vss 0.47516f
C4 b vss 1.06824f
C5 a vss 0.99807f
.ends

