* line_pair with its parasitics and no device
.subckt line_pair prev ref sel vbn vbp tap vdd vss
Rw0 tap tap__label5xn0 9.2249
Cw0 tap vss 2.1e-16
.ends line_pair
