cell_delay: rotation_switch plus delay_cell against vctrl, biased through the planned bias_gen
* spectral-taps characterize puts the models, the temperature, the cell netlists and the parameters
* vsupply, vctrl, start, half and stop after the title line

* feedback buffer input, output left open
.subckt feedback_buffer in vdd vss
Xmn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends

* the rot[] driver that holds a select
.subckt select_gate in out vdd vss
Xmn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends

vdd vdd 0 {vsupply}
vss vss 0 0

* planned bias_gen: the control window maps onto vbn from 0.3 V to the rail, and each output has
* 2 kOhm of source impedance; these stand in for the cell until it is drawn
.param vbn_set={0.3 + (vctrl - 0.3) * (vsupply - 0.3) / (vsupply - 0.6)}
vbn_source vbn_source 0 {vbn_set}
vbp_source vbp_source 0 {vsupply - vbn_set}
rbn vbn_source vbn 2k
rbp vbp_source vbp 2k

* selects from gates: the pair under test and its load pass prev, the driving pairs pass prev too
vsel_in sel_in 0 {vsupply}
Xselect sel_in sel vdd vss select_gate

* the driving pair runs at the bias under test, because a cell that ends in a starved
* stage hands on an edge whose slope follows vctrl
vsource source 0 pulse(0 {vsupply} {start} 20p 20p {half} {4*half})
Xswitch_drive source vss sel in_drive vdd vss rotation_switch
Xcell_drive in_drive tap0 vbn vbp vdd vss delay_cell
Xbuffer0 tap0 vdd vss feedback_buffer

* ref toggles against prev, as at position 4, where the opposite ref edge falls while the cell
* switches; it comes through a pair of its own so that its edge has a tap's slope
vref_source ref_source 0 pulse({vsupply} 0 {start} 20p 20p {half} {4*half})
Xswitch_ref ref_source vss sel in_ref vdd vss rotation_switch
Xcell_ref in_ref ref vbn vbp vdd vss delay_cell
Xbuffer_ref ref vdd vss feedback_buffer

* pair under test, prev input selected
Xswitch tap0 ref sel in1 vdd vss rotation_switch
Xcell in1 tap1 vbn vbp vdd vss delay_cell
Xbuffer1 tap1 vdd vss feedback_buffer

* next pair as load
Xswitch_load tap1 vss sel in2 vdd vss rotation_switch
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
