* line_pair cut short in its first element
.subckt line_pair prev ref sel vbn vbp tap vdd vss
bmid mid vss v = v(sel, vss) > v(vdd, vss) / 2 ? v(ref,
