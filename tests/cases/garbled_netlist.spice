.subckt rotation_switch prev ref sel out vdd vss
Xmn_ref out sel ref vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmp_ref out selb ref vdd sg13_lv_pmos w=
.subckt delay_cell in out vbn vbp vdd vss
