* six devices in line_pair among comments, parasitics, a continuation and another cell
.subckt delay_cell in out vbn vbp vdd vss
X0 x1p vbp vdd vdd sg13_lv_pmos w=1.68u l=0.13u
X1 x1n vbn vss vss sg13_lv_nmos w=1.905u l=0.13u
.ends delay_cell

.subckt line_pair prev ref sel vbn vbp tap vdd vss
* X99 mid sel prev vss sg13_lv_nmos w=1.4u l=0.13u
X0 mid sel prev vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.476p ps=3.48u w=1.4u
+ l=0.13u pre_layout=0
x1 mid selb prev vdd SG13_LV_PMOS w=1.4u l=0.13u
M2 tap vbn x2n vss sg13_lv_nmos w=1.745u l=0.13u

m3 tap vbp x2p vdd sg13_lv_pmos w=1.8u l=0.13u
Rw0 tap tap__label5xn0 9.2249
Cw0 tap vss 2.1e-16
X4 x2p vbp vdd vdd sg13_lv_pmos w=1.8u l=0.13u
Rw1 mid mid__a_1015_174t4 12.5
X5 x2n vbn vss vss sg13_lv_nmos w=1.745u l=0.13u
.ends line_pair
