* rotation_switch alone; the cell_delay testbench needs delay_cell too and must refuse it
.subckt rotation_switch prev ref sel out vdd vss
Xmn_ref out sel ref vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmp_ref out selb ref vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xmn_prev out selb prev vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmp_prev out sel prev vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xmn_inv selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmp_inv selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
