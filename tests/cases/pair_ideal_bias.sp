pair delay with ideal bias, ref at vss and sel at a rail, as the earlier driver ran it
* the test puts the models, the netlist and vsupply, vctrl, start, half, stop after the title line

vdd vdd 0 {vsupply}
vss vss 0 0
vbn vbn 0 {vctrl}
vbp vbp 0 {vsupply - vctrl}
vin a 0 pulse(0 {vsupply} {start} 20p 20p {half} {4*half})

X1 a vss vss b vdd vss rotation_switch
X2 b c vbn vbp vdd vss delay_cell
Xn1 c_out c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xp1 c_out c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
X3 c vss vss d vdd vss rotation_switch
X4 d e vbn vbp vdd vss delay_cell
Xn2 e_out e vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xp2 e_out e vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
X5 e vss vss f vdd vss rotation_switch
X6 f g vbn vbp vdd vss delay_cell

.options abstol=1e-10 vntol=1e-5
.tran 1p {stop} 0 10p
.meas tran delay_rise trig v(c) val={vsupply/2} rise=1 targ v(e) val={vsupply/2} rise=1
.meas tran delay_fall trig v(c) val={vsupply/2} fall=1 targ v(e) val={vsupply/2} fall=1
.end
