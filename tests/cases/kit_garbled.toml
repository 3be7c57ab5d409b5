name = "ihp-sg13g2"
vdd = 1.2
grid_um = 0.005
[devices.nmos
model = "sg13_lv_nmos"
