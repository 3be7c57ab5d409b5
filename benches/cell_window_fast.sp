cell_window_fast: line_pair (rotation_switch plus delay_cell) at the fast end and the middle of the control window

.param vfast={vdd - 0.3}
.param vmid=0.6
.param half=2n
.param start=0.1n

vdd vdd 0 {vdd}
vss vss 0 0
vsource source 0 pulse(0 {vdd} {start} 20p 20p {half} {2*half})

* at each bias a driving pair, the pair under test with a feedback buffer input on its output,
* and the next pair as load
vbn_fast vbn_fast 0 {vfast}
vbp_fast vbp_fast 0 {vdd - vfast}
vbn_mid vbn_mid 0 {vmid}
vbp_mid vbp_mid 0 {vdd - vmid}

xpair_fast_drive source vss vss vbn_fast vbp_fast tap0_fast vdd vss line_pair
xbuf0_fast_n buf0_fast tap0_fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf0_fast_p buf0_fast tap0_fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpair_fast tap0_fast vss vss vbn_fast vbp_fast tap_fast vdd vss line_pair
xbuf_fast_n buf_fast tap_fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf_fast_p buf_fast tap_fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpair_fast_load tap_fast vss vss vbn_fast vbp_fast tap_fast_load vdd vss line_pair

xpair_mid_drive source vss vss vbn_mid vbp_mid tap0_mid vdd vss line_pair
xbuf0_mid_n buf0_mid tap0_mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf0_mid_p buf0_mid tap0_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpair_mid tap0_mid vss vss vbn_mid vbp_mid tap_mid vdd vss line_pair
xbuf_mid_n buf_mid tap_mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf_mid_p buf_mid tap_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpair_mid_load tap_mid vss vss vbn_mid vbp_mid tap_mid_load vdd vss line_pair

* the same at the middle bias through the ref gate of the switch under test
xpair_ref_drive source vss vss vbn_mid vbp_mid tap0_ref vdd vss line_pair
xbuf0_ref_n buf0_ref tap0_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf0_ref_p buf0_ref tap0_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpair_ref vss tap0_ref vdd vbn_mid vbp_mid tap_ref vdd vss line_pair
xbuf_ref_n buf_ref tap_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf_ref_p buf_ref tap_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpair_ref_load tap_ref vss vss vbn_mid vbp_mid tap_ref_load vdd vss line_pair

.tran 1p {start + 2*half} 0 10p

.meas tran fast_rise_s trig v(tap0_fast) val={vdd/2} rise=1 targ v(tap_fast) val={vdd/2} rise=1
.meas tran fast_fall_s trig v(tap0_fast) val={vdd/2} fall=1 targ v(tap_fast) val={vdd/2} fall=1
.meas tran mid_rise_s trig v(tap0_mid) val={vdd/2} rise=1 targ v(tap_mid) val={vdd/2} rise=1
.meas tran mid_fall_s trig v(tap0_mid) val={vdd/2} fall=1 targ v(tap_mid) val={vdd/2} fall=1

.meas tran ref_rise_s trig v(tap0_ref) val={vdd/2} rise=1 targ v(tap_ref) val={vdd/2} rise=1
.meas tran ref_fall_s trig v(tap0_ref) val={vdd/2} fall=1 targ v(tap_ref) val={vdd/2} fall=1
.meas tran delay_fast_ps param='1e12 * max(fast_rise_s, fast_fall_s)'
.meas tran delay_mid_rise_ps param='1e12 * mid_rise_s'
.meas tran delay_mid_fall_ps param='1e12 * mid_fall_s'
.meas tran ref_skew_rise_ps param='1e12 * (ref_rise_s - mid_rise_s)'
.meas tran ref_skew_fall_ps param='1e12 * (ref_fall_s - mid_fall_s)'
.meas tran switch_skew_ps param='1e12 * abs(ref_rise_s - mid_rise_s)'
.meas tran rise_fall_pct param='100 * abs(mid_fall_s - mid_rise_s) / mid_rise_s'

.end
