* line_pair, 30 fingers as Magic writes them
.subckt line_pair prev ref sel vbn vbp tap vdd vss
X0 prev vbp ref vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X1 ref x1p tap vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X2 sel x1n x2p vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X3 mid vbn selb vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X4 tap x2n sel vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X5 x1p n1 x1p vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X6 x1n vbn x2n vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X7 x2p prev prev vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X8 x2n ref mid vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X9 n1 vbn x1n vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X10 selb mid n1 vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X11 prev tap ref vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X12 ref vbp tap vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X13 sel x1n x2p vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X14 mid x2p selb vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X15 tap vbp sel vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X16 x1p n1 x1p vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X17 x1n selb x2n vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X18 x2p vbn prev vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X19 x2n ref mid vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X20 n1 sel x1n vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X21 selb vbn n1 vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X22 prev tap ref vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X23 ref x1p tap vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X24 sel vbn x2p vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X25 mid x2p selb vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X26 tap x2n sel vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X27 x1p vbp x1p vdd sg13_lv_pmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.8u l=0.13u pre_layout=0
X28 x1n selb x2n vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X29 x2p prev prev vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
Rw0 prev prev__label0xt0 5.0
Rw1 ref ref__label1xt0 8.7
Rw2 sel sel__label2xt0 12.4
Rw3 mid mid__label3xt0 16.1
Rw4 tap tap__label4xt0 19.8
Rw5 x1p x1p__label5xt0 23.5
Cw0 sel vss 1.0e-16
Cw1 mid vss 1.1e-16
Cw2 tap vss 1.2e-16
Cw3 x1p vss 1.3e-16
Cw4 x1n vss 1.4e-16
Cw5 x2p vss 1.5e-16
.ends line_pair
