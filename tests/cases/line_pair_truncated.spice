* line_pair with a device line cut off before its model
.subckt line_pair prev ref sel vbn vbp tap vdd vss
X0 mid sel prev vss sg13_lv_nmos w=1.4u l=0.13u
X1 mid selb prev vdd
X2 tap vbn x2n vss sg13_lv_nmos w=1.745u l=0.13u
.ends line_pair
