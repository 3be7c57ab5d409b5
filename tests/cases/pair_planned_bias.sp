pair delay with the planned bias_gen transfer and output resistance, ref toggling against prev
* the test puts the models, the netlist and vsupply, vctrl, start, half, stop after the title line

vdd vdd 0 {vsupply}
vss vss 0 0
.param bias_n={0.3 + (vctrl - 0.3) * (vsupply - 0.3) / (vsupply - 0.6)}
vn n_set 0 {bias_n}
vp p_set 0 {vsupply - bias_n}
r1 n_set vbn 2000
r2 p_set vbp 2000
vselect s_in 0 {vsupply}
Xsn s s_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xsp s s_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
vin a 0 pulse(0 {vsupply} {start} 20p 20p {half} {4*half})
vinv h 0 pulse({vsupply} 0 {start} 20p 20p {half} {4*half})

X1 a vss s b vdd vss rotation_switch
X2 b c vbn vbp vdd vss delay_cell
Xn1 c_out c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xp1 c_out c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
X7 h vss s i vdd vss rotation_switch
X8 i j vbn vbp vdd vss delay_cell
Xn4 j_out j vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xp4 j_out j vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
X3 c j s d vdd vss rotation_switch
X4 d e vbn vbp vdd vss delay_cell
Xn2 e_out e vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xp2 e_out e vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
X5 e vss s f vdd vss rotation_switch
X6 f g vbn vbp vdd vss delay_cell

.options abstol=1e-10 vntol=1e-5
.tran 1p {stop} 0 10p
.meas tran delay_rise trig v(c) val={vsupply/2} rise=1 targ v(e) val={vsupply/2} rise=1
.meas tran delay_fall trig v(c) val={vsupply/2} fall=1 targ v(e) val={vsupply/2} fall=1
.end
