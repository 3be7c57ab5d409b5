.subckt rotation_switch prev ref sel out vdd vss
Xmn_ref out sel ref vss sg13_lv_nmos w=5.6u l=0.13u ng=4
Xmp_ref out selb ref vdd sg13_lv_pmos w=5.6u l=0.13u ng=4
Xmn_prev out selb prev vss sg13_lv_nmos w=5.6u l=0.13u ng=4
Xmp_prev out sel prev vdd sg13_lv_pmos w=5.6u l=0.13u ng=4
Xmn_inv selb sel vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
Xmp_inv selb sel vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2
.ends

.subckt delay_cell in out vbn vbp vdd vss
Xmp_bias1 x1p vbp vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=7
Xmp1 n1 in x1p vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
Xmn1 n1 in x1n vss sg13_lv_nmos w=3.2u l=0.13u ng=2
Xmn_bias1 x1n vbn vss vss sg13_lv_nmos w=8.5u l=0.13u ng=5
Xmp_bias2 x2p vbp vdd vdd sg13_lv_pmos w=27.3u l=0.13u ng=15
Xmp2 out n1 x2p vdd sg13_lv_pmos w=8.0u l=0.13u ng=4
Xmn2 out n1 x2n vss sg13_lv_nmos w=5.6u l=0.13u ng=4
Xmn_bias2 x2n vbn vss vss sg13_lv_nmos w=17.1u l=0.13u ng=9
.ends
