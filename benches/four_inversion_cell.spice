.subckt rotation_switch prev ref sel out vdd vss
Xmn_ref out sel ref vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmp_ref out selb ref vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xmn_prev out selb prev vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xmp_prev out sel prev vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xmn_inv selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmp_inv selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

.subckt delay_cell in out vbn vbp vdd vss
Xmp_bias1 tail_p1 vbp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=3
Xmp1 n1 in tail_p1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
Xmn1 n1 in tail_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xmn_bias1 tail_n1 vbn vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2
Xmp_bias2 tail_p2 vbp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=3
Xmp2 n2 n1 tail_p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
Xmn2 n2 n1 tail_n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xmn_bias2 tail_n2 vbn vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2
Xmp3 n3 n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xmn3 n3 n2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xmp4 out n3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
Xmn4 out n3 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
.ends
