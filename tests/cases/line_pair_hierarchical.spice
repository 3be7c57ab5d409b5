* line_pair as the crate writes it, with its cells as instances
.subckt rotation_switch prev ref sel out vdd vss
Xmn_ref out sel ref vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmn_prev out selb prev vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends rotation_switch
.subckt delay_cell in out vbn vbp vdd vss
Xmp1 out in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xmn1 out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends delay_cell
.subckt line_pair prev ref sel vbn vbp tap vdd vss
xswitch prev ref sel mid vdd vss rotation_switch
xcell mid tap vbn vbp vdd vss delay_cell
.ends line_pair
