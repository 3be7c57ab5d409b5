cell_window_fast: line_pair (rotation_switch plus delay_cell) at the fast end of the control window and at the 400 MHz lock point

.param start=0.1n
.param half_lock=1.25n
.param bias_gain={(vdd - 0.3) / (vdd - 0.6)}
.csparam vdd_v={vdd}
.csparam vtop={vdd - 0.3}
.csparam vhalf={vdd / 2}
.csparam start_s={start}
.csparam stop_search={start + half_lock}
.csparam stop_full={start + 2 * half_lock}

* feedback buffer input, output left open
.subckt feedback_buffer in vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends

* driving pairs for prev and ref, the pair under test with sel from a gate, and the next pair as load
.subckt chain prev_in ref_in select vbn vbp prev ref tap vdd vss
xdrive_prev prev_in vss vss vbn vbp prev vdd vss line_pair
xdrive_ref ref_in vss vss vbn vbp ref vdd vss line_pair
xpair prev ref sel vbn vbp tap vdd vss line_pair
xload tap vss vss vbn vbp load vdd vss line_pair
xbuffer_prev prev vdd vss feedback_buffer
xbuffer_ref ref vdd vss feedback_buffer
xbuffer_tap tap vdd vss feedback_buffer
xsel_n sel select vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsel_p sel select vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vselect_prev select_prev 0 {vdd}
vselect_ref select_ref 0 0

* position 4 timing, the opposite ref edge arriving with every prev edge
vclock_lock clock_lock 0 pulse(0 {vdd} {start} 20p 20p {half_lock} {2 * half_lock})
vclock_lock_bar clock_lock_bar 0 pulse({vdd} 0 {start} 20p 20p {half_lock} {2 * half_lock})
vclock_fast clock_fast 0 pulse(0 {vdd} {start} 20p 20p {half_lock} {2 * half_lock})
vclock_fast_bar clock_fast_bar 0 pulse({vdd} 0 {start} 20p 20p {half_lock} {2 * half_lock})

* planned transfer and 2 kOhm output of bias_gen, standing in until bias_gen exists, with a bias
* net of its own for every chain
vctrl_lock ctrl_lock 0 {vdd / 2}
vctrl_fast ctrl_fast 0 {vdd - 0.3}
bbn_lock bn_lock 0 v = 0.3 + (v(ctrl_lock) - 0.3) * {bias_gain}
bbp_lock bp_lock 0 v = {vdd} - 0.3 - (v(ctrl_lock) - 0.3) * {bias_gain}
bbn_fast bn_fast 0 v = 0.3 + (v(ctrl_fast) - 0.3) * {bias_gain}
bbp_fast bp_fast 0 v = {vdd} - 0.3 - (v(ctrl_fast) - 0.3) * {bias_gain}
rbn_live bn_lock vbn_live 2k
rbp_live bp_lock vbp_live 2k
rbn_quiet bn_lock vbn_quiet 2k
rbp_quiet bp_lock vbp_quiet 2k
rbn_ref bn_lock vbn_ref 2k
rbp_ref bp_lock vbp_ref 2k
rbn_ref_quiet bn_lock vbn_ref_quiet 2k
rbp_ref_quiet bp_lock vbp_ref_quiet 2k
rbn_fast bn_fast vbn_fast 2k
rbp_fast bp_fast vbp_fast 2k

* prev path at the lock point, ref live and ref quiet
xlive clock_lock clock_lock_bar select_prev vbn_live vbp_live prev_live ref_live tap_live vdd vss chain
xquiet clock_lock vss select_prev vbn_quiet vbp_quiet prev_quiet ref_quiet tap_quiet vdd vss chain

* ref path at the lock point, the unselected prev input switching with ref as the last tap does at
* position 0, and held
xref clock_lock clock_lock select_ref vbn_ref vbp_ref prev_ref ref_ref tap_ref vdd vss chain
xref_quiet vss clock_lock select_ref vbn_ref_quiet vbp_ref_quiet prev_ref_quiet ref_ref_quiet tap_ref_quiet vdd vss chain

* prev path at the fast end, ref live
xfast clock_fast clock_fast_bar select_prev vbn_fast vbp_fast prev_fast ref_fast tap_fast vdd vss chain

* the plain Newton try of the operating point does not converge on the extracted pairs and is
* skipped, which leaves every printed digit of the figures as it was. Two drawings of the pair
* found no operating point at ss_cold until every node had 1 TOhm to ground, which moved the
* delays of the drawing in use by 0.002 ps at most.
.options noinit noopiter rshunt=1e12

.control
let target = 312.5p
let low = 0.3
let high = vtop
let speed_low = 0
let speed_high = 0
let fast_rise_first = 0
let count = 0

* lock point by bisection on the rising delay of the quiet chain, rising edges only, then
* interpolation in 1/delay, with the delay at the top of the window from the fast chain
repeat 5
  let vctrl = (low + high) / 2
  alter vctrl_lock dc = $&vctrl
  tran 1p $&stop_search 0 10p

  if count eq 0
    meas tran search_fast_rise_s trig v(prev_fast) val=$&vhalf rise=1 targ v(tap_fast) val=$&vhalf rise=1
    let speed_high = 1 / search_fast_rise_s
    let fast_rise_first = search_fast_rise_s
  end

  let last = length(time) - 1
  let prev_end = v(prev_quiet)[last]
  let tap_end = v(tap_quiet)[last]
  let crossed = 0
  if prev_end > vhalf
    if tap_end > vhalf
      let crossed = 1
    end
  end
  if crossed
    meas tran search_rise_s trig v(prev_quiet) val=$&vhalf rise=1 targ v(tap_quiet) val=$&vhalf rise=1
    if search_rise_s < target
      let high = vctrl
      let speed_high = 1 / search_rise_s
    else
      let low = vctrl
      let speed_low = 1 / search_rise_s
    end
  else
    let low = vctrl
    let speed_low = 0
  end
  let count = count + 1
  destroy all
end

let bracketed = 0
if speed_low > 0
  if speed_high > 1 / target
    let bracketed = 1
  end
end
let vctrl = low + (high - low) * (1 / target - speed_low) / (speed_high - speed_low)

* one full period at both bias points, the fast chain at the period of its own delay
let half_fast_s = 4 * fast_rise_first
let period_fast_s = 2 * half_fast_s
alter vctrl_lock dc = $&vctrl
alter @vclock_fast[pulse] = [ 0 $&vdd_v $&start_s 20p 20p $&half_fast_s $&period_fast_s ]
alter @vclock_fast_bar[pulse] = [ $&vdd_v 0 $&start_s 20p 20p $&half_fast_s $&period_fast_s ]
tran 1p $&stop_full 0 10p

meas tran fast_rise_s trig v(prev_fast) val=$&vhalf rise=1 targ v(tap_fast) val=$&vhalf rise=1
meas tran fast_fall_s trig v(prev_fast) val=$&vhalf fall=1 targ v(tap_fast) val=$&vhalf fall=1
meas tran live_rise_s trig v(prev_live) val=$&vhalf rise=1 targ v(tap_live) val=$&vhalf rise=1
meas tran live_fall_s trig v(prev_live) val=$&vhalf fall=1 targ v(tap_live) val=$&vhalf fall=1
meas tran quiet_rise_s trig v(prev_quiet) val=$&vhalf rise=1 targ v(tap_quiet) val=$&vhalf rise=1
meas tran quiet_fall_s trig v(prev_quiet) val=$&vhalf fall=1 targ v(tap_quiet) val=$&vhalf fall=1
meas tran ref_rise_s trig v(ref_ref) val=$&vhalf rise=1 targ v(tap_ref) val=$&vhalf rise=1
meas tran ref_fall_s trig v(ref_ref) val=$&vhalf fall=1 targ v(tap_ref) val=$&vhalf fall=1
meas tran ref_quiet_rise_s trig v(ref_ref_quiet) val=$&vhalf rise=1 targ v(tap_ref_quiet) val=$&vhalf rise=1
meas tran ref_quiet_fall_s trig v(ref_ref_quiet) val=$&vhalf fall=1 targ v(tap_ref_quiet) val=$&vhalf fall=1

* figures
let delay_fast_ps = 1e12 * fast_rise_s
if fast_fall_s > fast_rise_s
  let delay_fast_ps = 1e12 * fast_fall_s
end
let rise_fall_fast_pct = 100 * abs(fast_fall_s - fast_rise_s) / fast_rise_s
let rise_fall_lock_pct = 100 * abs(quiet_fall_s - quiet_rise_s) / quiet_rise_s
let rise_fall_pct = rise_fall_lock_pct
let live_ref_rise_ps = 1e12 * (live_rise_s - quiet_rise_s)
let live_ref_fall_ps = 1e12 * (live_fall_s - quiet_fall_s)
let live_ref_change_ps = abs(live_ref_rise_ps)
if abs(live_ref_fall_ps) > live_ref_change_ps
  let live_ref_change_ps = abs(live_ref_fall_ps)
end
let ref_skew_rise_ps = 1e12 * (ref_quiet_rise_s - quiet_rise_s)
let ref_skew_fall_ps = 1e12 * (ref_quiet_fall_s - quiet_fall_s)
let switch_skew_ps = abs(ref_skew_rise_ps)
let live_prev_rise_ps = 1e12 * (ref_rise_s - ref_quiet_rise_s)
let live_prev_fall_ps = 1e12 * (ref_fall_s - ref_quiet_fall_s)
let live_prev_change_ps = abs(live_prev_rise_ps)
if abs(live_prev_fall_ps) > live_prev_change_ps
  let live_prev_change_ps = abs(live_prev_fall_ps)
end
let lock_rise_ps = 1e12 * quiet_rise_s
let half_fast_ps = 1e12 * half_fast_s

echo delay_fast_ps = $&delay_fast_ps
echo half_fast_ps = $&half_fast_ps
echo rise_fall_fast_pct = $&rise_fall_fast_pct
echo rise_fall_lock_pct = $&rise_fall_lock_pct
echo live_ref_rise_ps = $&live_ref_rise_ps
echo live_ref_fall_ps = $&live_ref_fall_ps
echo ref_skew_rise_ps = $&ref_skew_rise_ps
echo ref_skew_fall_ps = $&ref_skew_fall_ps
echo live_prev_rise_ps = $&live_prev_rise_ps
echo live_prev_fall_ps = $&live_prev_fall_ps

* a lock point outside the window leaves every figure taken there without a value
if bracketed
  echo vctrl_lock400_v = $&vctrl
  echo lock_rise_ps = $&lock_rise_ps
  echo switch_skew_ps = $&switch_skew_ps
  echo live_ref_change_ps = $&live_ref_change_ps
  echo live_prev_change_ps = $&live_prev_change_ps
  echo rise_fall_pct = $&rise_fall_pct
else
  echo vctrl_lock400_v = failed
  echo lock_rise_ps = failed
  echo switch_skew_ps = failed
  echo live_ref_change_ps = failed
  echo live_prev_change_ps = failed
  echo rise_fall_pct = failed
end
rusage time
.endc

.end
