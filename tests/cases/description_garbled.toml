kit = "ihp-sg13g2"
taps = 8
fref_min_hz = 400e6
fref_max_hz = 600e6

[cells.rotation_switch]
mp_inv = { w = 0.6, l = 0.13 
mn_inv = { w = 0.3, l = 0.13 }
