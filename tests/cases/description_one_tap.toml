kit = "ihp-sg13g2"
taps = 1
fref_min_hz = 400e6
fref_max_hz = 600e6

[row]
nmos_finger_um = 9.6
pmos_finger_um = 10.2

[cells.rotation_switch]
mp_inv = { w = 0.6, l = 0.13 }
mn_inv = { w = 0.3, l = 0.13 }
mp_prev = { w = 0.8, l = 0.13 }
mn_prev = { w = 0.5, l = 0.13 }
mp_ref = { w = 0.8, l = 0.13 }
mn_ref = { w = 0.5, l = 0.13 }

[cells.delay_cell]
mp_bias1 = { w = 1.0, l = 0.5 }
mp1 = { w = 1.0, l = 0.13 }
mn1 = { w = 0.5, l = 0.13 }
mn_bias1 = { w = 0.5, l = 0.5 }
mp_bias2 = { w = 1.0, l = 0.5 }
mp2 = { w = 1.0, l = 0.13 }
mn2 = { w = 0.5, l = 0.13 }
mn_bias2 = { w = 0.5, l = 0.5 }
mp3 = { w = 0.8, l = 0.13 }
mn3 = { w = 0.4, l = 0.13 }
mp4 = { w = 1.2, l = 0.13 }
mn4 = { w = 0.6, l = 0.13 }
