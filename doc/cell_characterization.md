# Characterization of rotation_switch and delay_cell

One position of the delay line is a rotation_switch followed by a delay_cell, abutted as line_pair and drawn in the row of Layout of line_pair. The delay_cell is two current-starved inverters with the sizes that `spectral-taps size ihp-sg13g2` gives (Sizing of the block from gm/ID tables), and it holds one decoupling device on each bias (gate length 2.0 um). The rotation_switch makes both polarities of its select with two equal inverters and draws the ref and prev gates as mirror images about its output. The biases come from vctrl through the transfer and the 2 kOhm output impedance planned for bias_gen (Planned transfer and output impedance of bias_gen), which every bench applies until bias_gen is drawn. ref toggles in every bench.

The line needs the pair to reach T/8 of 600 MHz (208.3 ps) at the slow corners and T/8 of 400 MHz (312.5 ps) at the fast corner, with vctrl at lock at least 0.3 V from either rail (Design review of the DSC timing front end, R4 and R19). The sizing margin of 15 % makes the targets 181.2 ps at the top of the window and 359.4 ps at its bottom.

The sized pair meets every binding cell row at tt, ss_hot, ff_cold and ss_cold. All twelve lock points lie inside the control window, from 0.445 to 0.595 V. The two rows on the live inputs of the switch are missed, by up to 1.10 ps against 0.2 ps, and stand on the pending list.

## Runs

| Run | Command | Netlists | What it gives |
|---|---|---|---|
| window | `make characterize`, which runs `spectral-taps characterize designs/ihp_sg13g2.toml build/extracted/rotation_switch.spice build/extracted/delay_cell.spice --jobs 4 --out build/cell_delay/extracted.txt --run-dir build/cell_delay/extracted` (JOBS=4) | rotation_switch and delay_cell as `signoff extract` writes them (Magic, with resistance), connected directly | delay against vctrl in 50 mV steps and the lock points, at tt, ss_hot, ff_cold and ss_cold |
| cell_fast | `signoff sim signoff/dll_sg13g2.toml cell_fast --corner C --out build/signoff/sim4_C` for each corner | line_pair as signoff extracts it, with the Metal3 link from the switch output to the cell input | the fast end, the 400 MHz lock point, skew, rise against fall and the live-input rows |
| cell_slow | `signoff sim signoff/dll_sg13g2.toml cell_slow --corner C --out build/signoff/slow4_C` | as cell_fast | the slow end |

The window run was made on 2026-12-21 (3 min 15 s with JOBS=4 on a shared machine), and cell_fast and cell_slow come from `signoff run signoff/dll_sg13g2.toml` on the same day, all on the sized pair in the drawing of Layout of line_pair (switch inputs leaving the gate pairs away from the channel, a free column between the two gate pairs, decoupling gates of 2.0 um). The hand-sized pair of the same drawing, run on 2026-12-20, is given for comparison where it matters.

In the window run the pair under test is driven by a pair of the same cells at the bias under test, loaded by a third pair and by the input of a feedback buffer (NMOS 0.30/0.13 um, PMOS 0.60/0.13 um), and selects prev from a select gate (the same inverter). Its ref input is driven by a fourth pair fed with the complement of the stimulus, so the opposite ref edge arrives with each prev edge, as at position 4. The delay runs from the input of the pair at VDD/2 to its output at VDD/2, for each edge. The lock points are refined by three secant steps on the logarithm of the rising delay from the two window points that bracket T/8, and the delay gain is the slope of the last step.

## Delay over the control window

From the window run, rise / fall in ps:

| vctrl (V) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0.30 | 32781 / 31266 | 14279 / 13811 | 37302 / 34285 | not run |
| 0.35 | 4398.1 / 4397.4 | 2522.7 / 2528.4 | 4219.9 / 4088.4 | not run |
| 0.40 | 898.7 / 902.0 | 734.7 / 731.1 | 794.9 / 787.7 | 11256 / 11370 |
| 0.45 | 345.1 / 341.4 | 354.1 / 347.7 | 286.7 / 282.0 | 1319.1 / 1341.2 |
| 0.50 | 198.2 / 195.3 | 239.9 / 231.6 | 157.1 / 154.4 | 425.4 / 424.7 |
| 0.55 | 147.3 / 143.7 | 202.7 / 192.7 | 110.6 / 108.8 | 249.2 / 241.8 |
| 0.60 | 128.4 / 123.8 | 187.4 / 176.8 | 91.9 / 89.9 | 206.0 / 194.8 |
| 0.70 | 115.1 / 110.0 | 174.6 / 163.5 | 79.3 / 76.6 | 182.5 / 170.0 |
| 0.78 | | 170.0 / 158.7 | | 175.9 / 163.3 |
| 0.90 | 107.4 / 102.0 | | 72.7 / 70.1 | |
| 1.02 | | | 71.3 / 68.7 | |

The top of the window is vdd - 0.3 V, where the transfer puts both biases at the rails. At ss_cold the points below 0.40 V are not run, because the delay there already passes 10 ns and only grows towards the bottom of the window. The slow end of every corner is the row cell_delay_slow_end of cell_slow.

Most of the delay range lies in the lower half of the window. Above 0.60 V the biases are within about 0.3 V of the rails and the pair gains less than 25 % of speed up to the top.

## Lock points

The vctrl at which the rising delay is T/8, and the delay gain there:

| Corner | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|
| tt | 0.4572 V, 4.16 ps/mV | 0.4756 V, 2.72 ps/mV | 0.4941 V, 1.82 ps/mV |
| ss_hot | 0.4625 V, 2.91 ps/mV | 0.4924 V, 1.44 ps/mV | 0.5384 V, 0.55 ps/mV |
| ff_cold | 0.4446 V, 5.12 ps/mV | 0.4593 V, 3.47 ps/mV | 0.4733 V, 2.49 ps/mV |
| ss_cold | 0.5231 V, 3.49 ps/mV | 0.5495 V, 1.56 ps/mV | 0.5951 V, 0.50 ps/mV |

Every lock point lies at least 144 mV above the bottom of the window and 185 mV below its top. The delay gain spreads 10 times, from 0.50 ps/mV at ss_cold and 600 MHz to 5.12 ps/mV at ff_cold and 400 MHz, which the self-biased pump has to absorb (Design review of the DSC timing front end, S5). The table model of the sizing put the same points within 13 mV (0.467, 0.470, 0.457 and 0.530 V at 400 MHz), and their gains within 5 % at 400 MHz except at ss_cold, where it gives 2.68 against 3.49 ps/mV. The lock point of 400 MHz that cell_fast finds by its own search, on its quiet chain and with another interpolation, lies within 1 mV of these at every corner (0.4576, 0.4632, 0.4448 and 0.5239 V).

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
| cell_delay_fast_end, later edge, fast chain | at most 208.3 ps | 108.4 | 171.5 | 71.9 | 177.7 |
| cell_delay_fast_margin (stretch) | at most 181.2 ps | met | met | met | met |
| cell_delay_slow_end, earlier edge | at least 359.4 ps | 31399 | 13872 | 34424 | 4.18e6 |
| switch_path_skew, ref quiet against quiet, rising | at most 0.4 ps | 0.030 | 0.175 | 0.036 | 0.219 |
| cell_rise_fall, quiet chain | at most 5 % | 1.36 | 2.33 | 1.70 | 1.43 |
| prev_delay_live_ref (stretch), live against quiet | at most 0.2 ps | 0.05 | 0.28 | 0.75 | 0.27 |
| ref_delay_live_prev (stretch), ref against ref quiet | at most 0.2 ps | 0.75 | 0.52 | 1.10 | 0.62 |
| vctrl of the 400 MHz lock point (V) | | 0.4576 | 0.4632 | 0.4448 | 0.5239 |

The hand-sized pair gave 164.1 ps at ss_cold for the fast end, 3.54 % at ff_cold for rise against fall and 0.86 and 0.95 ps at ff_cold for the live-input rows. At the fast end, with ref live, fall and rise of the sized pair differ by 5.2, 6.8, 3.8 and 7.4 % (printed as rise_fall_fast_pct, no row), against 2.5, 3.9, 0.9 and 5.7 % for the hand-sized pair: the sizing balances rise and fall near the 400 MHz lock point, not at the top of the window.

## Live inputs of the switch

Both inputs of a switch carry edges. At position 4 the opposite ref edge arrives while the cell switches, and at position 0 the last tap, locked to ref, switches with the ref edge that the cell takes. Whatever these edges do to the delay stays with the position in every state, so DSC cannot cancel it, against a budget of 1 ps for all position-tied errors at 400 MHz.

The load that the prev input puts on the tap before it also depends on the select. With prev selected the tap drives the closed switch, its output node and the next delay_cell, and at position 0, where ref is selected, the last tap drives only the open prev gates. The last tap is therefore faster than the others in every state. This error is tied to the position, the live-input rows of cell_fast do not contain it, and the H2 row fails on it.

| Drawing | ref to switch output | prev to switch output | live ref, worst corner | live prev, worst corner |
|---|---|---|---|---|
| first line_pair (9.4 um row) | 4.29 fF | 3.90 fF | not run on this bench | not run on this bench |
| redrawn, inputs in the channel | 2.28 fF | 2.24 fF | 9.18 ps (ss_cold) | 5.35 ps (ss_cold) |
| redrawn, inputs away from the channel | 0.27 fF | 0.24 fF | 1.19 ps (ff_cold) | 1.29 ps (ss_cold) |
| as above, a free column between the gate pairs and decoupling gates of 2.0 um | 0.26 fF | 0.23 fF | 0.86 ps (ff_cold) | 0.95 ps (ff_cold) |
| the same drawing with the sized pair, starving devices at 0.16 um | | | 2.25 ps (ff_cold) | 3.16 ps (ff_cold) |
| the same drawing with the sized pair, starving devices at 0.13 um | | | 0.75 ps (ff_cold) | 1.10 ps (ff_cold) |

In a copy of the ss_hot deck of the second drawing, deleting the four extracted capacitors between ref and the switch output (0.57 fF each) took the live-ref change from 6.4 to 0.1 ps, while holding selt and selb with 10 pF or setting the bias resistors to 1 mOhm changed it by less than 0.4 ps. On the third drawing, with the bias resistors at 1 Ohm, the live ref moves the rising edge by 0.28 to 1.28 ps and the falling edge by 0.18 ps or less. Behind 2 kOhm the kick of the ref driving pair on the chain's bias net adds about -0.8 ps to the rising edge and 1.0 to 1.2 ps to the falling edge. In the line ten pairs and ref_driver share that net, so the kick there will be smaller than in the bench. The longer decoupling gates of the last drawing took most of the falling-edge error away (0.11 ps or less with an ideal bias), and the free column halved the coupling from ref to prev (0.29 to 0.15 fF). With an ideal bias the last drawing still moves the rising edge by 0.18 to 0.87 ps (live ref) and 0.27 to 0.43 ps (live prev). The drawings not taken are listed in Layout of line_pair. The length of the starving devices moved both rows threefold on the same drawing, which is why the sizing keeps them at the kit's least (Design review of the DSC timing front end, S10).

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

- bias_gen itself in the benches, which apply its planned transfer and output impedance; its first sizes give 0.76 to 0.86 of the planned slope (Sizing of the block from gm/ID tables)
- mismatch, power, and the crossing corners other than ss_cold
- the pair inside a line of eight with ref_driver, its feedback buffers and pulse generators
- the ref path over the whole window (it runs at the 400 MHz lock point only)
