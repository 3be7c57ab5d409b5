cell_window_slow: line_pair (rotation_switch plus delay_cell) at the slow end of the control window

.param start=0.1n
.param bias_gain={(vdd - 0.3) / (vdd - 0.6)}
.csparam vdd_v={vdd}
.csparam vhalf={vdd / 2}
.csparam start_s={start}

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

* position 4 timing, the opposite ref edge arriving with every prev edge
vclock clock 0 pulse(0 {vdd} {start} 20p 20p 1m 2m)
vclock_bar clock_bar 0 pulse({vdd} 0 {start} 20p 20p 1m 2m)

* planned transfer and 2 kOhm output of bias_gen, standing in until bias_gen exists
vctrl ctrl 0 0.3
bbn bn 0 v = 0.3 + (v(ctrl) - 0.3) * {bias_gain}
bbp bp 0 v = {vdd} - 0.3 - (v(ctrl) - 0.3) * {bias_gain}
rbn bn vbn 2k
rbp bp vbp 2k

xslow clock clock_bar select_prev vbn vbp prev ref tap vdd vss chain

* the plain Newton try of the operating point does not converge on the extracted pairs and is
* skipped, which leaves every printed digit of the figures as it was. Two drawings of the pair
* found no operating point at ss_cold in cell_fast until every node had 1 TOhm to ground. Here it
* moves the delay of the drawing in use by 0.06 % at ss_cold (4.2259 against 4.2285 us) and by
* nothing printed at tt.
.options noinit noopiter rshunt=1e12

.control
* rising edge alone, in a window that grows eightfold until the pair under test has switched,
* because the delay at vctrl = 0.3 V runs from tens of ns at tt to several us at ss_cold
let window = 200n
let rise_first = 0
repeat 4
  if rise_first eq 0
    let step_limit = window / 500
    tran 1p $&window 0 $&step_limit
    let last = length(time) - 1
    if v(tap)[last] > vhalf
      meas tran search_rise_s trig v(prev) val=$&vhalf rise=1 targ v(tap) val=$&vhalf rise=1
      let rise_first = search_rise_s
    end
    let window = 8 * window
    destroy all
  end
end

* one period of eight pair delays. The step limit follows the period, which spans 190 ns to 67 us
* over the corners, and at tt T/1000 gives the delay of a 50 ps limit to five digits.
let half = 4 * rise_first
let period = 8 * rise_first
let stop = start_s + period
let fall_start = start_s + half
let step_limit = period / 1000
if rise_first > 0
  alter @vclock[pulse] = [ 0 $&vdd_v $&start_s 20p 20p $&half $&period ]
  alter @vclock_bar[pulse] = [ $&vdd_v 0 $&start_s 20p 20p $&half $&period ]
  tran 1p $&stop 0 $&step_limit
  meas tran slow_rise_s trig v(prev) val=$&vhalf rise=1 targ v(tap) val=$&vhalf rise=1
  * the slow input ramp crosses vdd/2 more than once on its rising edge at ss_cold
  meas tran slow_fall_s trig v(prev) val=$&vhalf td=$&fall_start fall=1 targ v(tap) val=$&vhalf td=$&fall_start fall=1
  let delay_slow_ps = 1e12 * slow_rise_s
  if slow_fall_s < slow_rise_s
    let delay_slow_ps = 1e12 * slow_fall_s
  end
  let period_slow_ns = 1e9 * period
  echo period_slow_ns = $&period_slow_ns
  echo delay_slow_ps = $&delay_slow_ps
else
  echo delay_slow_ps = failed
end
rusage time
.endc

.end
