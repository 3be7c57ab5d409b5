cell_delay: rotation_switch plus delay_cell against vctrl
* spectral-taps characterize puts the models, the temperature, the cell netlists and the parameters
* vsupply, vctrl, start, half and stop after the title line

* feedback buffer input, output left open
.subckt feedback_buffer in vdd vss
Xmn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends

* supplies and bias
vdd vdd 0 {vsupply}
vss vss 0 0
vbn vbn 0 {vctrl}
vbp vbp 0 {vsupply - vctrl}

* the driving pair runs at the bias under test, because a cell that ends in a starved
* stage hands on an edge whose slope follows vctrl
vsource source 0 pulse(0 {vsupply} {start} 20p 20p {half} {4*half})
Xswitch_drive source vss vss in_drive vdd vss rotation_switch
Xcell_drive in_drive tap0 vbn vbp vdd vss delay_cell
Xbuffer0 tap0 vdd vss feedback_buffer

* pair under test, prev input selected
Xswitch tap0 vss vss in1 vdd vss rotation_switch
Xcell in1 tap1 vbn vbp vdd vss delay_cell
Xbuffer1 tap1 vdd vss feedback_buffer

* next pair as load
Xswitch_load tap1 vss vss in2 vdd vss rotation_switch
Xcell_load in2 tap2 vbn vbp vdd vss delay_cell

* ngspice's default tolerances stalled the extracted pair at ss_hot and 0.30 V on the source's falling
* edge (timestep too small); these settle it, and at tt and 0.6 V both delays agree with the defaults
* to seven digits
.options acct abstol=1e-10 vntol=1e-5
.tran 1p {stop} 0 10p

.meas tran delay_rise trig v(tap0) val={vsupply/2} rise=1 targ v(tap1) val={vsupply/2} rise=1
.meas tran delay_fall trig v(tap0) val={vsupply/2} fall=1 targ v(tap1) val={vsupply/2} fall=1
.meas tran tap1_before_fall find v(tap1) at={start + half}
.meas tran tap1_at_end find v(tap1) at={start + 2*half}

.end
