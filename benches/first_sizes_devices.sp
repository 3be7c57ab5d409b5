first_sizes_devices: sg13_lv device data for the first hand sizing at tt
.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 1.2
vhalf half 0 0.6

* starving bias, |vgs| = |vds| = 0.6 V
vgate_bias_n gate_bias_n 0 0.6
vdrain_bias_n drain_bias_n 0 0.6
Xbias_n drain_bias_n gate_bias_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vgate_bias_p gate_bias_p 0 0.6
vdrain_bias_p drain_bias_p 0 0.6
Xbias_p drain_bias_p gate_bias_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* starving bias, |vgs| = 0.6 V, |vds| = 0.3 V as in a slewing stack
vdrain_stack_n drain_stack_n 0 0.3
Xstack_n drain_stack_n gate_bias_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vdrain_stack_p drain_stack_p 0 0.9
Xstack_p drain_stack_p gate_bias_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* full gate drive, |vds| = 0.6 V
vdrain_full_n drain_full_n 0 0.6
Xfull_n drain_full_n vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vdrain_full_p drain_full_p 0 0.6
Xfull_p drain_full_p 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* prev gate of the sized switch at mid-rail, 5 mV across
vswitch_in switch_in 0 0.605
Xswitch_n switch_in vdd half 0 sg13_lv_nmos w=5.6u l=0.13u ng=4
Xswitch_p switch_in 0 half vdd sg13_lv_pmos w=5.6u l=0.13u ng=4

* charge over a full swing: gate of an unloaded 1u/1u inverter, drains of off devices
vramp_gate ramp_gate 0 pwl(0 0 100p 0 150p 1.2)
Xinv_n inv_out ramp_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xinv_p inv_out ramp_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
vramp_drain_n ramp_drain_n 0 pwl(0 0 100p 0 150p 1.2)
Xoff_n ramp_drain_n 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vramp_drain_p ramp_drain_p 0 pwl(0 1.2 100p 1.2 150p 0)
Xoff_p ramp_drain_p vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* gate charge of a device turned off, gate from full drive to mid-rail, source and drain at its own rail
vhalf_off_n half_off_n 0 pwl(0 1.2 100p 1.2 150p 0.6)
Xhalf_off_n 0 half_off_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vhalf_off_p half_off_p 0 pwl(0 0 100p 0 150p 0.6)
Xhalf_off_p vdd half_off_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* gate charge of a device turned on, gate from off to mid-rail, drain at the other rail
vhalf_on_n half_on_n 0 pwl(0 0 100p 0 150p 0.6)
Xhalf_on_n vdd half_on_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vhalf_on_p half_on_p 0 pwl(0 1.2 100p 1.2 150p 0.6)
Xhalf_on_p 0 half_on_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* shared drain of two fingers of 1 um each
vramp_shared_n ramp_shared_n 0 pwl(0 0 100p 0 150p 1.2)
Xshared_n ramp_shared_n 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
vramp_shared_p ramp_shared_p 0 pwl(0 1.2 100p 1.2 150p 0)
Xshared_p ramp_shared_p vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

.control
op
let bias_n_ua = -i(vdrain_bias_n) * 1e6
let bias_p_ua = i(vdrain_bias_p) * 1e6
let stack_n_ua = -i(vdrain_stack_n) * 1e6
let stack_p_ua = i(vdrain_stack_p) * 1e6
let full_n_ua = -i(vdrain_full_n) * 1e6
let full_p_ua = i(vdrain_full_p) * 1e6
let switch_on_ohm = 0.005 / (-i(vswitch_in))
let gm_over_id_n = @n.xbias_n.nsg13_lv_nmos[gm] / (-i(vdrain_bias_n))
let gm_over_id_p = @n.xbias_p.nsg13_lv_pmos[gm] / i(vdrain_bias_p)
print bias_n_ua bias_p_ua stack_n_ua stack_p_ua full_n_ua full_p_ua switch_on_ohm gm_over_id_n gm_over_id_p

tran 0.1p 400p
let gate_charge = integ(-i(vramp_gate))
let drain_charge_n = integ(-i(vramp_drain_n))
let drain_charge_p = integ(i(vramp_drain_p))
let half_off_charge_n = integ(i(vhalf_off_n))
let half_off_charge_p = integ(-i(vhalf_off_p))
let half_on_charge_n = integ(-i(vhalf_on_n))
let half_on_charge_p = integ(i(vhalf_on_p))
let shared_charge_n = integ(-i(vramp_shared_n))
let shared_charge_p = integ(i(vramp_shared_p))
meas tran gate_q find gate_charge at=399p
meas tran drain_q_n find drain_charge_n at=399p
meas tran drain_q_p find drain_charge_p at=399p
meas tran half_off_q_n find half_off_charge_n at=399p
meas tran half_off_q_p find half_off_charge_p at=399p
meas tran half_on_q_n find half_on_charge_n at=399p
meas tran half_on_q_p find half_on_charge_p at=399p
meas tran shared_q_n find shared_charge_n at=399p
meas tran shared_q_p find shared_charge_p at=399p
let gate_ff_per_um = gate_q / 1.2 / 2 * 1e15
let drain_n_ff_per_um = drain_q_n / 1.2 * 1e15
let drain_p_ff_per_um = drain_q_p / 1.2 * 1e15
let shared_n_ff_per_um = shared_q_n / 1.2 / 2 * 1e15
let shared_p_ff_per_um = shared_q_p / 1.2 / 2 * 1e15
let half_off_n_ff_per_um = half_off_q_n / 0.6 * 1e15
let half_off_p_ff_per_um = half_off_q_p / 0.6 * 1e15
let half_on_n_ff_per_um = half_on_q_n / 0.6 * 1e15
let half_on_p_ff_per_um = half_on_q_p / 0.6 * 1e15
print half_off_n_ff_per_um half_off_p_ff_per_um half_on_n_ff_per_um half_on_p_ff_per_um
print gate_ff_per_um drain_n_ff_per_um drain_p_ff_per_um shared_n_ff_per_um shared_p_ff_per_um
.endc
.end
