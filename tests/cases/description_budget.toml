kit = "ihp-sg13g2"
taps = 8
fref_min_hz = 400e6
fref_max_hz = 600e6

[row]
nmos_finger_um = 9.6
pmos_finger_um = 10.2

[cells]

[device_budget]
line_pair = 30
