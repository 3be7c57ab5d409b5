# Characterization of rotation_switch and delay_cell

One position of the delay line is a rotation_switch followed by a delay_cell, abutted as line_pair and drawn in the row of Layout of line_pair. The delay_cell is two current-starved inverters with the sizes of First sizes of rotation_switch and delay_cell on SG13G2, and it holds one decoupling device on each bias (gate length 2.0 um). The rotation_switch makes both polarities of its select with two equal inverters and draws the ref and prev gates as mirror images about its output. The biases come from vctrl through the transfer and the 2 kOhm output impedance planned for bias_gen (Planned transfer and output impedance of bias_gen), which every bench applies until bias_gen is drawn. ref toggles in every bench.

The line needs the pair to reach T/8 of 600 MHz (208.3 ps) at the slow corners and T/8 of 400 MHz (312.5 ps) at the fast corner, with vctrl at lock at least 0.3 V from either rail (Design review of the DSC timing front end, R4 and R19). The sizing margin of 15 % makes the targets 181.2 ps at the top of the window and 359.4 ps at its bottom.

The redrawn pair meets every binding cell row at tt, ss_hot, ff_cold and ss_cold. All twelve lock points lie inside the control window, from 0.446 to 0.581 V. The two rows on the live inputs of the switch are missed, by up to 0.95 ps against 0.2 ps, and stand on the pending list.

## Runs

| Run | Command | Netlists | What it gives |
|---|---|---|---|
| window | `make characterize`, which runs `spectral-taps characterize designs/ihp_sg13g2.toml build/extracted/rotation_switch.spice build/extracted/delay_cell.spice --jobs 4 --out build/cell_delay/extracted.txt --run-dir build/cell_delay/extracted` (JOBS=4) | rotation_switch and delay_cell as `signoff extract` writes them (Magic, with resistance), connected directly | delay against vctrl in 50 mV steps and the lock points, at tt, ss_hot, ff_cold and ss_cold |
| cell_fast | `signoff sim signoff/dll_sg13g2.toml cell_fast --corner C --out build/signoff/sim4_C` for each corner | line_pair as signoff extracts it, with the Metal3 link from the switch output to the cell input | the fast end, the 400 MHz lock point, skew, rise against fall and the live-input rows |
| cell_slow | `signoff sim signoff/dll_sg13g2.toml cell_slow --corner C --out build/signoff/slow4_C` | as cell_fast | the slow end |

All three were run on 2026-12-20 on the drawing of this version (switch inputs leaving the gate pairs away from the channel, a free column between the two gate pairs, decoupling gates of 2.0 um).

In the window run the pair under test is driven by a pair of the same cells at the bias under test, loaded by a third pair and by the input of a feedback buffer (NMOS 0.30/0.13 um, PMOS 0.60/0.13 um), and selects prev from a select gate (the same inverter). Its ref input is driven by a fourth pair fed with the complement of the stimulus, so the opposite ref edge arrives with each prev edge, as at position 4. The delay runs from the input of the pair at VDD/2 to its output at VDD/2, for each edge. The lock points are refined by three secant steps on the logarithm of the rising delay from the two window points that bracket T/8, and the delay gain is the slope of the last step.

## Delay over the control window

From the window run, rise / fall in ps:

| vctrl (V) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0.30 | 33696 / 34883 | 14969 / 15371 | 37553 / 38534 | not run |
| 0.35 | 4600.8 / 4836.7 | 2631.8 / 2768.4 | 4332.8 / 4546.7 | not run |
| 0.40 | 924.6 / 978.5 | 745.5 / 772.6 | 818.3 / 867.0 | 11599 / 12175 |
| 0.45 | 348.8 / 357.8 | 355.0 / 354.5 | 291.5 / 301.8 | 1350.5 / 1395.5 |
| 0.50 | 198.2 / 198.3 | 234.1 / 229.4 | 157.8 / 160.1 | 435.3 / 429.1 |
| 0.55 | 143.9 / 142.4 | 192.2 / 186.7 | 109.4 / 109.9 | 245.9 / 238.3 |
| 0.60 | 122.6 / 120.5 | 175.1 / 169.3 | 89.0 / 88.9 | 196.3 / 187.5 |
| 0.70 | 107.6 / 105.3 | 161.0 / 155.2 | 75.0 / 74.8 | 170.0 / 160.9 |
| 0.78 | | 156.0 / 150.1 | | 162.9 / 153.9 |
| 0.90 | 99.4 / 97.0 | | 67.6 / 67.2 | |
| 1.02 | | | 66.1 / 65.5 | |

The top of the window is vdd - 0.3 V, where the transfer puts both biases at the rails. At ss_cold the points below 0.40 V are not run, because the delay there already passes 10 ns and only grows towards the bottom of the window. The slow end of every corner is the row cell_delay_slow_end of cell_slow.

Most of the delay range lies in the lower half of the window. Above 0.60 V the biases are within about 0.3 V of the rails and the pair gains less than 25 % of speed up to the top.

## Lock points

The vctrl at which the rising delay is T/8, and the delay gain there:

| Corner | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|
| tt | 0.4578 V, 4.31 ps/mV | 0.4762 V, 2.75 ps/mV | 0.4943 V, 1.89 ps/mV |
| ss_hot | 0.4622 V, 3.07 ps/mV | 0.4894 V, 1.69 ps/mV | 0.5246 V, 0.81 ps/mV |
| ff_cold | 0.4457 V, 5.34 ps/mV | 0.4603 V, 3.50 ps/mV | 0.4742 V, 2.52 ps/mV |
| ss_cold | 0.5241 V, 3.56 ps/mV | 0.5478 V, 1.83 ps/mV | 0.5814 V, 0.78 ps/mV |

Every lock point lies at least 145 mV above the bottom of the window and 198 mV below its top. The delay gain spreads 6.8 times, from 0.78 ps/mV at ss_cold and 600 MHz to 5.34 ps/mV at ff_cold and 400 MHz, which the self-biased pump has to absorb (Design review of the DSC timing front end, S5). The lock point of 400 MHz that cell_fast finds by its own search, on its quiet chain and with another interpolation, lies within 1 mV of these at every corner (0.4584, 0.4629, 0.4461 and 0.5247 V).

## Sign-off benches

cell_fast runs five chains of four extracted pairs. In each chain a driving pair feeds the prev input of the pair under test, a second driving pair feeds its ref input, and a load pair and the input of a feedback buffer sit on its output. sel comes from a select gate. Each chain has its own bias net behind the planned 2 kOhm, shared by its four pairs.

| Chain | Bias | Pair under test | Unselected input |
|---|---|---|---|
| fast | vctrl = vdd - 0.3 V | prev path | ref, opposite edge with each prev edge (position 4) |
| live | 400 MHz lock point | prev path | ref, opposite edge with each prev edge (position 4) |
| quiet | 400 MHz lock point | prev path | ref held |
| ref | 400 MHz lock point | ref path | prev, same edge as ref (position 0, where the last tap is locked to ref) |
| ref quiet | 400 MHz lock point | ref path | prev held |

The lock point is found by five bisection steps on the rising delay of the quiet chain and an interpolation in 1/delay. The last run simulates one period of the 400 MHz reference. cell_slow runs one chain at vctrl = 0.3 V with ref opposite to prev at a period of eight pair delays, and its time step follows that period.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| cell_delay_fast_end, later edge, fast chain | at most 208.3 ps | 100.2 | 157.2 | 66.6 | 164.1 |
| cell_delay_fast_margin (stretch) | at most 181.2 ps | met | met | met | met |
| cell_delay_slow_end, earlier edge | at least 359.4 ps | 33878 | 15062 | 37738 | 4.23e6 |
| switch_path_skew, ref quiet against quiet, rising | at most 0.4 ps | 0.040 | 0.171 | 0.028 | 0.200 |
| cell_rise_fall, quiet chain | at most 5 % | 1.93 | 0.77 | 3.54 | 2.44 |
| prev_delay_live_ref (stretch), live against quiet | at most 0.2 ps | 0.38 | 0.40 | 0.86 | 0.41 |
| ref_delay_live_prev (stretch), ref against ref quiet | at most 0.2 ps | 0.76 | 0.72 | 0.95 | 0.92 |
| vctrl of the 400 MHz lock point (V) | | 0.4584 | 0.4629 | 0.4461 | 0.5247 |

The live-input rows give the larger change of the two edges. On the rising edge the live ref edge moves the prev path by -0.04, 0.40, -0.86 and 0.41 ps, and on the falling edge by 0.38, 0.11, 0.22 and 0.03 ps. The live prev edge moves the ref path by -0.76, -0.72, -0.95 and -0.92 ps on the rising edge and by -0.59, -0.16, -0.76 and -0.02 ps on the falling edge. At the fast end, with ref live, fall and rise differ by 2.5, 3.9, 0.9 and 5.7 % (printed as rise_fall_fast_pct, no row), because the live ref edge slows the rising edge there.

## Live inputs of the switch

Both inputs of a switch carry edges. At position 4 the opposite ref edge arrives while the cell switches, and at position 0 the last tap, locked to ref, switches with the ref edge that the cell takes. Whatever these edges do to the delay stays with the position in every state, so DSC cannot cancel it, against a budget of 1 ps for all position-tied errors at 400 MHz.

| Drawing | ref to switch output | prev to switch output | live ref, worst corner | live prev, worst corner |
|---|---|---|---|---|
| first line_pair (9.4 um row) | 4.29 fF | 3.90 fF | not run on this bench | not run on this bench |
| redrawn, inputs in the channel | 2.28 fF | 2.24 fF | 9.18 ps (ss_cold) | 5.35 ps (ss_cold) |
| redrawn, inputs away from the channel | 0.27 fF | 0.24 fF | 1.19 ps (ff_cold) | 1.29 ps (ss_cold) |
| as above, a free column between the gate pairs and decoupling gates of 2.0 um | 0.26 fF | 0.23 fF | 0.86 ps (ff_cold) | 0.95 ps (ff_cold) |

In a copy of the ss_hot deck of the second drawing, deleting the four extracted capacitors between ref and the switch output (0.57 fF each) took the live-ref change from 6.4 to 0.1 ps, while holding selt and selb with 10 pF or setting the bias resistors to 1 mOhm changed it by less than 0.4 ps. On the third drawing, with the bias resistors at 1 Ohm, the live ref moves the rising edge by 0.28 to 1.28 ps and the falling edge by 0.18 ps or less. Behind 2 kOhm the kick of the ref driving pair on the chain's bias net adds about -0.8 ps to the rising edge and 1.0 to 1.2 ps to the falling edge. In the line ten pairs and ref_driver share that net, so the kick there will be smaller than in the bench. The longer decoupling gates of the last drawing took most of the falling-edge error away (0.11 ps or less with an ideal bias), and the free column halved the coupling from ref to prev (0.29 to 0.15 fF). With an ideal bias the last drawing still moves the rising edge by 0.18 to 0.87 ps (live ref) and 0.27 to 0.43 ps (live prev). The drawings not taken are listed in Layout of line_pair.

## Device count and area

| Cell | Extracted devices, first drawing | Extracted devices, this drawing | Size, first drawing | Size, this drawing | Area, first / this (um2) |
|---|---|---|---|---|---|
| rotation_switch | 22 | 12 | 14.025 x 9.405 um | 9.465 x 26.830 um | 131.9 / 253.9 |
| delay_cell | 54 | 18 | 21.060 x 9.405 um | 11.950 x 26.830 um | 198.1 / 320.6 |
| line_pair | 76 | 30 | 35.085 x 9.405 um | 21.415 x 26.830 um | 330.0 / 574.6 |

The counts come from the netlists of `signoff run signoff/dll_sg13g2.toml` and are held by the row pair_devices (at most 30, from `spectral-taps devices`). Ten pairs come to about 5750 um2, against the 3300 um2 that the area budget gives the line, so the stretch row on the block's area (5000 um2) will be missed.

## Simulation cost

Analysis time of ngspice for cell_fast at tt (`signoff sim signoff/dll_sg13g2.toml cell_fast --corner tt`, two runs each, taken in turns on 2026-12-20):

| Version | Bench | Extracted devices | Simulated | Analysis time |
|---|---|---|---|---|
| first drawing (commit 4d5ad0d) | three chains, ideal bias, ref held | 696 | 4.1 ns | 9.2 and 11.5 s |
| this issue, second drawing | five chains, planned bias, ref live, lock search | 640 | 5 x 1.35 ns + 2.6 ns | 32.9 and 37.2 s |

The sign-off runs of the last drawing took 27.0 to 32.2 s for cell_fast and 5.3 to 8.5 s for cell_slow per corner (the cell_fast and cell_slow runs above, eight at once). cell_fast now costs about 5.9 ms per extracted device and simulated ns, against 3.6 ms in the earlier bench. The search runs restart from the operating point, and with ref live more of the bench switches at once.

## Solver

signoff/dll_sg13g2.toml sets the KLU solver for every simulation of sign-off. On the first drawing and the earlier benches, at tt, every figure of cell_fast and cell_slow came out the same to the last printed digit with KLU and with ngspice's default Sparse solver (118.41 ps, 31977 ps, 0.23599 ps and 0.83112 %), and KLU took 0.50 to 0.72 of the time of Sparse in the same turn (medians 10.2 and 15.4 s for cell_fast). The comparison was not repeated on this drawing.

## Not run

- bias_gen itself, whose planned transfer and output impedance the benches apply
- mismatch, power, and the crossing corners other than ss_cold
- the pair inside a line of eight with ref_driver, its feedback buffers and pulse generators
- the ref path over the whole window (it runs at the 400 MHz lock point only)
