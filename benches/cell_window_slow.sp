cell_window_slow: line_pair (rotation_switch plus delay_cell) at the slow end of the control window

* the slow end takes tens of nanoseconds per edge, so this deck runs apart from the fast one
.param vslow=0.3
.param vfast={vdd - 0.3}
.param half=60n
.param start=0.1n

vdd vdd 0 {vdd}
vss vss 0 0
vsource source 0 pulse(0 {vdd} {start} 20p 20p {half} {2*half})

* a sharp edge from a fast driver shortens the delay under test, so the row errs on the safe side
vbn_fast vbn_fast 0 {vfast}
vbp_fast vbp_fast 0 {vdd - vfast}
vbn_slow vbn_slow 0 {vslow}
vbp_slow vbp_slow 0 {vdd - vslow}

xpair_drive source vss vss vbn_fast vbp_fast tap0 vdd vss line_pair
xbuf0_n buf0 tap0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf0_p buf0 tap0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

xpair_slow tap0 vss vss vbn_slow vbp_slow tap_slow vdd vss line_pair
xbuf_slow_n buf_slow tap_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf_slow_p buf_slow tap_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpair_slow_load tap_slow vss vss vbn_slow vbp_slow tap_slow_load vdd vss line_pair

.tran 10p {start + 2*half} 0 50p

.meas tran slow_rise_s trig v(tap0) val={vdd/2} rise=1 targ v(tap_slow) val={vdd/2} rise=1
.meas tran slow_fall_s trig v(tap0) val={vdd/2} fall=1 targ v(tap_slow) val={vdd/2} fall=1

.meas tran delay_slow_ps param='1e12 * min(slow_rise_s, slow_fall_s)'

.end
