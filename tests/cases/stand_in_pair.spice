* behavioural line_pair for the deck tests, whose step delay is ln 2 * 10 fF / (gain * (bias - threshold))
* for each edge, with the gains, thresholds and the coupling of either input set by the test
.subckt line_pair prev ref sel vbn vbp tap vdd vss
bmid mid vss v = v(sel, vss) > v(vdd, vss) / 2 ? v(ref, vss) : v(prev, vss)
bcharge vss node i = (v(mid, vss) > v(node, vss) ? {rise_gain} * (v(vbn, vss) - {rise_threshold}) : {fall_gain} * (v(vdd, vbp) - {fall_threshold})) * (v(mid, vss) - v(node, vss))
cnode node vss 10f
ccouple ref node {coupling}
ccouple_prev prev node {coupling_prev}
btap tap vss v = v(vdd, vss) / 2 * (1 + tanh(50 * (v(node, vss) - v(vdd, vss) / 2)))
.ends
