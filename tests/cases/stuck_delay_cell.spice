* a delay_cell whose output is held at vss, so it never settles; the cell_delay testbench must refuse it
.subckt rotation_switch prev ref sel out vdd vss
Xmn_ref out sel ref vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmp_ref out selb ref vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xmn_prev out selb prev vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmp_prev out sel prev vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xmn_inv selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmp_inv selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

.subckt delay_cell in out vbn vbp vdd vss
Xmp_bias1 x1p vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xmp1 n1 in x1p vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn1 n1 in x1n vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmn_bias1 x1n vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xmn_hold out vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
Xmp_load out n1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
.ends
