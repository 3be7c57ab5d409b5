mixer_bandwidth: eight-path switch and capacitor network, baseband response to a tone beside the LO
* spectral-taps bandwidth runs this deck as it stands and finds the -3 dB point from the bin 1
* magnitude at each offset against the magnitude at no offset

.param flo=400e6 tlo={1/flo} amplitude=0.1 gap=1p edge=5p
.param offset1=0 offset2=300k offset3=400k offset4=550k

* eight LO phases, each on for one eighth of the period less the gap at the switch threshold
vph0 ph0 0 pulse(0 1 {0*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})
vph1 ph1 0 pulse(0 1 {1*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})
vph2 ph2 0 pulse(0 1 {2*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})
vph3 ph3 0 pulse(0 1 {3*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})
vph4 ph4 0 pulse(0 1 {4*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})
vph5 ph5 0 pulse(0 1 {5*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})
vph6 ph6 0 pulse(0 1 {6*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})
vph7 ph7 0 pulse(0 1 {7*tlo/8} {edge} {edge} {tlo/8 - edge - gap} {tlo})

.model path_switch sw vt=0.5 vh=0 ron=10 roff=1e12

* source and switch together 5 kOhm, 10 pF on each path
.subckt npath ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 offset=0
vrf rf 0 sin(0 {amplitude} {flo + offset})
rsource rf in 4990
s0 in c0 ph0 0 path_switch
s1 in c1 ph1 0 path_switch
s2 in c2 ph2 0 path_switch
s3 in c3 ph3 0 path_switch
s4 in c4 ph4 0 path_switch
s5 in c5 ph5 0 path_switch
s6 in c6 ph6 0 path_switch
s7 in c7 ph7 0 path_switch
cb0 c0 0 10p
cb1 c1 0 10p
cb2 c2 0 10p
cb3 c3 0 10p
cb4 c4 0 10p
cb5 c5 0 10p
cb6 c6 0 10p
cb7 c7 0 10p

* bin 1 of the DFT of the eight capacitor voltages, whose magnitude holds still once settled
bre re 0 v=v(c0) + 0.70710678*(v(c1) - v(c3) - v(c5) + v(c7)) - v(c4)
bim im 0 v=-0.70710678*(v(c1) + v(c3) - v(c5) - v(c7)) - v(c2) + v(c6)
bmagnitude magnitude 0 v=sqrt(v(re)*v(re) + v(im)*v(im))
.ends

x1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 npath offset={offset1}
x2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 npath offset={offset2}
x3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 npath offset={offset3}
x4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 npath offset={offset4}

* the paths settle with RC/D = 400 ns; six time constants leave 0.25 % of the start
.tran 20p 2.8u 2.4u 20p
.meas tran offset_1 param='offset1'
.meas tran bin1_1 avg v(x1.magnitude) from=2.4u to=2.8u
.meas tran offset_2 param='offset2'
.meas tran bin1_2 avg v(x2.magnitude) from=2.4u to=2.8u
.meas tran offset_3 param='offset3'
.meas tran bin1_3 avg v(x3.magnitude) from=2.4u to=2.8u
.meas tran offset_4 param='offset4'
.meas tran bin1_4 avg v(x4.magnitude) from=2.4u to=2.8u
.end
