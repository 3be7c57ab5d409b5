# Characterization of rotation_switch and delay_cell

One position of the delay line is a rotation_switch followed by a delay_cell, drawn by the crate and abutted as line_pair. The delay_cell is two current-starved inverters, sized in First sizes of rotation_switch and delay_cell on SG13G2, with the starving widths of the block description scaled by 1.12 for the extraction allowance. The rotation_switch makes both polarities of its select with two equal inverters (selb from sel, selt from selb). In the window run the starving biases come from ideal sources, with vbn = vctrl and vbp = vdd - vctrl. The sign-off benches apply the transfer planned for bias_gen through its planned output impedance instead (Sign-off benches).

The line needs the pair to reach T/8 of 600 MHz (208.3 ps) at ss_hot and T/8 of 400 MHz (312.5 ps) at ff_cold, with vctrl at least 0.3 V from either rail (Design review of the DSC timing front end, R4). The sizing core adds a margin of 15 % at each end of the window, which makes the targets 181.2 ps at the top of the window at ss_hot and 359.4 ps at its bottom at ff_cold.

After extraction the pair reaches every lock point from 400 to 600 MHz at every corner inside the window, and its rising and falling delays agree within 1.2 % at every lock point. The bottom of the window is met with a wide margin. At the top of the window at ss_hot the pair takes 193.8 ps with ideal bias, and 196.0 ps with the Metal3 link of line_pair, inside 208.3 ps but 13 to 15 ps above the 181.2 ps that the margin asks for. Through the planned bias_gen transfer, which takes the biases to the rails at the top of the window, it takes 177.5 ps at ss_hot and 187.2 ps at ss_cold.

The window and the lock points in this report are those of the pair as first drawn, in a row of 9.405 um in which line_pair extracted to 76 devices. The pair has since been redrawn in a taller row with 30 extracted devices (Layout of line_pair), and the sign-off rows and the skew between the gates below are those of the redrawn pair. The window run was not repeated on it.

## Runs

| Run | Command | Netlists | What it gives |
|---|---|---|---|
| window | `make characterize`, which runs `spectral-taps characterize designs/ihp_sg13g2.toml build/extracted/rotation_switch.spice build/extracted/delay_cell.spice --jobs 8 --out build/cell_delay/extracted.txt --run-dir build/cell_delay/extracted` | rotation_switch and delay_cell as extracted by `signoff extract` (Magic, with resistance), connected directly | delay against vctrl in 50 mV steps at tt, ss_hot and ff_cold (build/cell_delay/extracted.txt) |
| schematic | `spectral-taps characterize designs/ihp_sg13g2.toml build/spice/rotation_switch.spice build/spice/delay_cell.spice --corner tt --vctrl 0.6 --corner ss_hot --vctrl 0.78 --jobs 2 --out build/cell_delay/schematic.txt --run-dir build/cell_delay/schematic` | the crate's netlists of the same cells, without parasitics | the extraction overhead at two points |
| sign-off benches | `signoff sim signoff/dll_sg13g2.toml BENCH --corner CORNER` for cell_fast and cell_slow, and `signoff run signoff/dll_sg13g2.toml` | line_pair as signoff extracts it, which adds the Metal3 link from the switch output to the cell input | the rows cell_delay_fast_end, cell_delay_fast_margin, cell_delay_slow_end, switch_path_skew, cell_rise_fall and prev_delay_live_ref at tt, ss_hot, ff_cold and ss_cold |

The window run drives the pair under test from a pair of the same cells at the bias under test, loads it with a third pair and with the input of a feedback buffer (NMOS 0.30/0.13 um, PMOS 0.60/0.13 um), and holds sel and ref at vss so that the prev input is selected. The delay runs from the input of the pair at VDD/2 to its output at VDD/2, for each edge.

## Delay over the control window

From the window run (`make characterize` on 2026-12-20), rise / fall in ps:

| vctrl (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.30 | 52824 / 51867 | 23138 / 22988 | 58533 / 56070 |
| 0.40 | 3957.6 / 3975.1 | 2847.5 / 2888.6 | 3155.1 / 3130.8 |
| 0.50 | 648.8 / 659.7 | 680.2 / 693.5 | 484.6 / 489.8 |
| 0.55 | 369.5 / 374.8 | 431.2 / 436.2 | 270.7 / 274.1 |
| 0.60 | 246.9 / 248.9 | 310.5 / 311.2 | 179.1 / 180.9 |
| 0.65 | 185.5 / 185.9 | 249.2 / 248.6 | 133.4 / 134.5 |
| 0.70 | 153.5 / 153.6 | 217.8 / 217.1 | 108.7 / 109.4 |
| 0.75 | 136.6 / 136.7 | 200.6 / 199.9 | 95.1 / 96.0 |
| 0.78 |  | 193.8 / 193.1 |  |
| 0.90 | 116.9 / 117.2 |  | 79.4 / 80.5 |
| 1.02 |  |  | 75.0 / 76.1 |

The top of the window is vdd - 0.3 V (0.90 V at tt, 0.78 V at ss_hot, 1.02 V at ff_cold). The schematic run gives 225.8 / 231.1 ps at tt and 0.60 V and 166.8 / 167.8 ps at ss_hot and 0.78 V, so extraction adds 8 to 9 % in the middle of the window at tt and 15 to 16 % at its top at ss_hot. The wiring weighs more where the starving devices are fully on, because the switching devices then see their own load and the resistance of the channel routing more directly.

### Driver

The table was first made by the earlier Python driver of the bench, which `spectral-taps characterize` has replaced. Both were run on 2026-12-20 on the same extracted netlists, the Python driver with `make characterize` at commit 0939de7 in a separate work tree and the crate with `make characterize` on this version. The Python run gave every figure of the earlier table to the printed digit. The crate's run, whose figures the table now holds, gives the same rising delay at every point of the three corners, and falling delays that differ at six points by at most 0.06 %:

| Corner | vctrl (V) | Python driver, fall (ps) | Crate, fall (ps) |
|---|---|---|---|
| tt | 0.45 | 1432.9 | 1432.3 |
| tt | 0.50 | 659.8 | 659.7 |
| ss_hot | 0.40 | 2890.0 | 2888.6 |
| ss_hot | 0.45 | 1287.5 | 1287.4 |
| ss_hot | 0.50 | 693.1 | 693.5 |
| ff_cold | 0.30 | 56065.0 | 56069.9 |

The two drivers differ only in the half period of the stimulus. The crate takes 1 ns times a power of two, at least four times the longest delay of the point before, and doubles it until the tap has settled, while the Python driver took four times that delay and quadrupled it. The falling edge of the slow points follows the rising one by a different time, so the tails of the starving devices have recovered by a slightly different amount when it arrives.

## Range against the line

| Corner | vctrl | Needed | Rise | Fall | Met |
|---|---|---|---|---|---|
| ss_hot | 0.78 V | at most 208.3 ps (600 MHz) | 193.8 ps | 193.1 ps | yes |
| ss_hot | 0.78 V | at most 181.2 ps (600 MHz less 15 %) | 193.8 ps | 193.1 ps | no, 12.6 ps over |
| ff_cold | 0.30 V | at least 359.4 ps (400 MHz plus 15 %) | 58533 ps | 56070 ps | yes |

The miss at the top of the window stands on the pending list (miss:cell_delay_fast_margin) and is printed by the stretch row cell_delay_fast_margin at every sign-off run. With the Metal3 link of line_pair the same point came to 196.0 ps in cell_fast, and to 182.3 ps after the redraw. Most of the delay at the top of the window is not set by the starving devices any more (First sizes, What limits the short end at ss_hot), so the remaining margin must come from the parasitics of the drawn cells or from a lower top frequency at the slow corner.

## Lock points

Read from the rising-edge column of the window run by linear interpolation between rows. The difference of the falling edge is given in percent of T/8, and the slope is the fall of the rising delay per mV of vctrl over the two rows around the point.

| Corner | 400 MHz (312.5 ps) | 500 MHz (250 ps) | 600 MHz (208.3 ps) |
|---|---|---|---|
| tt | 0.573 V, fall +1.2 %, 2.45 ps/mV | 0.599 V, fall +0.8 %, 2.45 ps/mV | 0.631 V, fall +0.5 %, 1.23 ps/mV |
| ss_hot | 0.599 V, fall +0.2 %, 2.41 ps/mV | 0.649 V, fall -0.2 %, 1.23 ps/mV | 0.728 V, fall -0.3 %, 0.34 ps/mV |
| ff_cold | 0.540 V, fall +1.2 %, 4.28 ps/mV | 0.561 V, fall +1.2 %, 1.83 ps/mV | 0.584 V, fall +1.1 %, 1.83 ps/mV |

Every lock point lies inside the window. The closest to an end is ss_hot at 600 MHz, 52 mV below the top. The delay falls monotonically with vctrl, but its slope at the lock points runs from 0.34 to 4.28 ps per mV, a factor of about 12, which a fixed pump current and loop capacitor cannot hold within a loop gain of 0.2 to 0.5 per cycle (Design review of the DSC timing front end, S5). At the top of the window eight pairs take at most 8 x 193.8 ps = 1.55 ns (ss_hot), below the shortest period of 1.67 ns, so from reset, where vctrl starts at the minimum-delay rail, the loop cannot lock to two periods.

## Rise against fall

In the window run the rising and falling delays of the pair differ by at most 1.2 % of T/8 at every lock point. At the bottom of the window they part by up to 4.2 % (ff_cold, 0.30 V), where no lock point lies. A tap whose falling edges trail its rising ones by more than 1/7 of the delay would let p[7] fire a second time inside p[4] (Design review of the DSC timing front end, S1).

With ref live the opposite ref edge slows the edge under way, the rising one more than the falling one. In the sign-off benches the two differ by up to 3.9 % at the 400 MHz lock point and by up to 5.9 % at the top of the window (ss_cold), where the row cell_rise_fall allows 5 %. With ref quiet the same point gives 2.9 %.

## Ref gate against prev gate

In state r cell r takes the reference through the ref gate of its switch and every other cell takes its edge through a prev gate, so a difference between the two paths stays at position 0 and survives DSC. Held apart from everything else, the two gates of the extracted switch differ little. With the unselected input static and ideal bias, the earlier cell_fast at vctrl = 0.6 V found the ref path 0.24 ps (tt), 0.32 ps (ss_hot) and 0.18 ps (ff_cold) faster on a rising edge, and at the 400 MHz lock point the decomposition run below finds 0.25 ps (tt) and 0.27 ps (ss_cold). Before the switch made selt itself, with sel held from outside, the rising-edge difference was 3.1 ps at tt and 5.2 ps at ss_hot (Design review of the DSC timing front end, S6).

At lock the unselected prev input of the reference-fed cell carries the last tap, whose edge coincides with the reference edge, and the driving pairs of both inputs share the bias. Measured that way the row switch_path_skew gives 0.56 to 8.7 ps against its 0.4 ps (Sign-off benches).

## Sign-off benches

cell_fast and cell_slow run line_pair as signoff extracts it, at tt, ss_hot, ff_cold and ss_cold. Every measured pair sits in a chain of four pairs: a driving pair on its prev input, a driving pair of its own on its ref input, the pair under test, and the next pair as load. Each driving pair and the pair under test also drive the input of a feedback buffer, so every measured input sees the same ramp. sel of the pair under test comes from an inverter of the buffer's devices whose input is a DC source. The delay runs from the selected input at VDD/2 to the output at VDD/2, for each edge.

A behavioural source turns vctrl into the biases planned for bias_gen, vbn = 0.3 + (vctrl - 0.3) (vdd - 0.3) / (vdd - 0.6) and vbp = vdd - vbn in volts, and each bias reaches its chain through 2 kOhm, the planned output impedance. The four pairs of a chain share that bias net, as neighbours in a line do, and every chain has a net of its own. Nothing stands in for the capacitance of the rest of the line, which is pessimistic. These elements stand in for bias_gen until it exists.

The reference is live at the timing of position 4, where the opposite ref edge arrives with every prev edge. The ref driving pair of a prev-path chain is fed with the complement of the prev driving pair's stimulus, so that the edges coincide. The quiet chain is the same with the input of its ref driving pair held at vss. In the ref-path chain the unselected prev input switches with ref, as the last tap does at lock.

| Chain | Bench | vctrl | Period | Selected input | Unselected input |
|---|---|---|---|---|---|
| fast | cell_fast | vdd - 0.3 V | eight rising delays at that bias | prev | ref, opposite edges |
| live | cell_fast | 400 MHz lock point | 2.5 ns | prev | ref, opposite edges |
| quiet | cell_fast | 400 MHz lock point | 2.5 ns | prev | ref at vss |
| ref | cell_fast | 400 MHz lock point | 2.5 ns | ref | prev, same edges |
| slow | cell_slow | 0.3 V | eight rising delays at that bias | prev | ref, opposite edges |

cell_fast finds the lock point of 400 MHz in its control section, as the vctrl at which the live chain passes a rising edge in 312.5 ps. Five bisection steps over the control window simulate the rising edge alone (1.35 ns each), and the point is then interpolated in 1/delay between the ends of the last bracket. The delay at the top of the window comes from the fast chain. A last run of one period at that point gives every figure, with the fast chain at the period of its own rising delay. When the bracket is not closed on both sides the lock point lies outside the window, and the figures taken there are printed without a value, so that their rows fail. The step limit is 10 ps.

cell_slow simulates the rising edge alone in a window of 200 ns that grows eightfold, at most up to 102.4 us, until the pair under test has switched. One period of eight rising delays then gives both edges. The step limit is a thousandth of that period, because the period spans 190 ns to 67 us over the corners, and at tt a limit of 50 ps gives the same delay to five digits. cell_slow takes the falling edges after the falling input edge only, because at ss_cold the slow rising input crosses VDD/2 more than once.

Both decks skip the plain Newton try of the operating point, which does not converge on the extracted pairs. At tt both gave the same figures to every printed digit with and without it.

### Figures

From `signoff sim signoff/dll_sg13g2.toml cell_fast --corner CORNER` and `signoff sim signoff/dll_sg13g2.toml cell_slow --corner CORNER` on 2026-12-20:

| Figure | Row | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|---|
| delay_fast_ps | cell_delay_fast_end | at most 208.3 ps | 112.2 ps | 177.5 ps | 73.5 ps | 187.2 ps |
| delay_fast_ps | cell_delay_fast_margin (stretch) | at most 181.2 ps | met | met | met | missed |
| vctrl_lock400_v | | | 0.480 V | 0.487 V | 0.466 V | 0.546 V |
| lock_rise_ps | | | 312.8 ps | 312.0 ps | 313.8 ps | 311.7 ps |
| switch_skew_ps | switch_path_skew | at most 0.4 ps | 6.94 ps | 0.557 ps | 8.66 ps | 1.08 ps |
| rise_fall_pct | cell_rise_fall | at most 5 % | 2.76 % | 3.42 % | 0.48 % | 5.93 % |
| live_ref_change_ps | prev_delay_live_ref | at most 0.2 ps | 15.5 ps | 10.4 ps | 18.7 ps | 8.16 ps |
| delay_slow_ps | cell_delay_slow_end | at least 359.4 ps | 52.3 ns | 23.2 ns | 56.2 ns | 8.36 us |
| period_slow_ns | | | 431 ns | 189 ns | 479 ns | 67.4 us |

The parts of the two figures that take the larger of two values:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| rise_fall_lock_pct, rise_fall_fast_pct | 0.08 %, 2.76 % | 1.40 %, 3.42 % | 0.48 %, 0.04 % | 3.95 %, 5.93 % |
| live_ref_rise_ps, live_ref_fall_ps | 0.24 ps, 15.5 ps | 3.93 ps, 10.4 ps | -1.18 ps, 18.7 ps | 6.37 ps, 8.16 ps |

The earlier decks held ref at vss, drove sel from a rail and the biases from ideal sources (vbn = vctrl), and took the skew and the rise-fall difference at vctrl = 0.6 V. Run with the same commands at commit 4d5ad0d, and for ss_cold with that corner added to a scratch copy of the configuration, they gave:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| delay_fast_ps | 118.4 ps | 196.0 ps | 76.8 ps | 226.3 ps |
| switch_skew_ps | 0.236 ps | 0.315 ps | 0.176 ps | 0.864 ps |
| rise_fall_pct | 0.83 % | 0.18 % | 1.14 % | 0.07 % |
| delay_slow_ps | 32.0 ns | 17.6 ns | 30.5 ns | none, the pair had not switched within 120 ns |

### Where the misses come from

A scratch copy of cell_fast was run once at tt and once at ss_cold, at the lock point and the top of the window found above. It holds every chain twice, behind 2 kOhm and with ideal bias, and adds a ref-path chain whose prev input is held at vss and a live chain whose ref edges are moved by T/4.

With the prev input held at vss, the ref path is faster than the prev path by 0.25 ps (tt) and 0.27 ps (ss_cold) on a rising edge, which is the difference of the two gates. With the prev input switching and ideal bias, the unselected edge couples through the switch and the ref path is faster by 4.9 ps and 7.0 ps. Behind 2 kOhm both driving pairs kick the shared bias at once, and switch_path_skew becomes 6.9 ps (slower) at tt and 1.1 ps (faster) at ss_cold.

With ideal bias the opposite ref edge slows the prev path by 4.5 ps rising and 5.1 ps falling at tt, and by 9.4 ps and 3.5 ps at ss_cold, through the coupling of the switch output to its ref input (Design review of the DSC timing front end, R17). Behind 2 kOhm the kick of the ref driving pair on the shared bias changes this to 0.25 ps and 15.5 ps at tt, and to 6.4 ps and 8.2 ps at ss_cold, which prev_delay_live_ref reports.

At the top of the window at ss_cold the live ref edge slows the rising edge by 7.5 ps and the falling edge by 1.6 ps, behind 2 kOhm and with ideal bias alike. That takes cell_rise_fall from the pair's own 2.9 % with ref quiet to 5.9 %.

### Checks by hand

The deck prints the rising delay at the interpolated lock point as lock_rise_ps, which lies within 0.4 % of 312.5 ps at every corner. In the scratch run, the live chain with its ref edges moved by T/4, so that no ref edge is near a prev edge, differs from the quiet chain by 0.27 ps rising and 0.03 ps falling at tt, and by 0.13 ps and -0.14 ps at ss_cold. prev_delay_live_ref is therefore the effect of the coincident edge. The 0.27 ps that remains on the rising edge at tt comes from the level of ref before the edge, high in the live and moved chains and low in the quiet one.

### Run times

Analysis time of ngspice in s, from the "Total analysis time" line of each run.log of the commands above. The earlier decks printed it at the end of the run, and the new decks print it with `rusage time` at the end of the control section, where it counts every transient of the run.

| Bench | Deck | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| cell_fast | earlier (9 pairs, 4.1 ns) | 7.5 | 6.5 | 6.5 | 7.8 |
| cell_fast | planned bias, ref live (16 pairs, 5 x 1.35 ns + 2.6 ns) | 53.0 | 55.8 | 67.9 | 67.1 |
| cell_slow | earlier (3 pairs, 120 ns) | 8.0 | 10.8 | 8.2 | 11.6 |
| cell_slow | planned bias, ref live (4 pairs, one to four windows and one period) | 15.9 | 17.0 | 22.3 | 37.0 |

In the whole run of `signoff run -j 3 signoff/dll_sg13g2.toml` the same decks took 57.6 to 64.5 s (cell_fast) and 13.1 to 35.6 s (cell_slow), and the spec check took 134 s of wall time on three cores. The extracted line_pair holds 76 devices, so cell_fast simulates about 1250 and cell_slow about 310. Expanding the extracted netlist adds about 6 s of wall time to a run of cell_fast. A pair that extracts to 30 devices cuts both benches in about that proportion.

## Solver

signoff/dll_sg13g2.toml sets the KLU solver for every simulation of sign-off. The earlier cell_fast and cell_slow were run at tt with `signoff sim signoff/dll_sg13g2.toml BENCH --corner tt`, and with a scratch copy of the configuration without its [spice] section, which leaves ngspice on its default solver (Sparse 1.3). Each run's log names the solver that ngspice used. Every figure that the two benches print came out the same to the last printed digit with either solver:

| Row | Figure at tt, Sparse and KLU |
|---|---|
| cell_delay_fast_end | 118.41 ps |
| cell_delay_fast_margin (stretch) | 118.41 ps |
| cell_delay_slow_end | 31977 ps |
| switch_path_skew | 0.23599 ps |
| cell_rise_fall | 0.83112 % |

The analysis time that ngspice reports varied by up to a factor of two between repeated runs of the same deck on this machine, so the two solvers were run in turns. Analysis time of ngspice in s, on 2026-12-20:

| Run | cell_fast, Sparse | cell_fast, KLU | cell_slow, Sparse | cell_slow, KLU |
|---|---|---|---|---|
| 1 | 10.77 | 7.81 | | |
| 2 | 17.19 | 10.91 | 17.50 | 11.42 |
| 3 | 21.73 | 10.83 | 19.26 | 9.35 |
| 4 | 13.60 | 9.52 | 12.91 | 11.07 |

KLU took 0.50 to 0.72 of the time of Sparse in the same turn for cell_fast, and 0.49 to 0.86 for cell_slow. The medians of cell_fast are 15.4 s with Sparse and 10.2 s with KLU.

## Simulation cost

The point at tt and 0.60 V, run alone three times with `spectral-taps characterize designs/ihp_sg13g2.toml build/extracted/rotation_switch.spice build/extracted/delay_cell.spice --corner tt --vctrl 0.6 --out build/cell_delay/timing.txt --run-dir build/cell_delay/timing`, simulates 2.12 ns of three extracted pairs and two buffers. Its transient took 1.41 to 1.46 s of ngspice analysis time when the earlier Python driver ran it, and 1.36 to 1.81 s on the crate's command on 2026-12-20. The netlist holds 52 transistors in the schematic and 232 devices after extraction, because Magic writes every finger as a device of its own. At 1.41 s that is 13 ms per schematic transistor and simulated ns, or 2.9 ms per extracted device. The cell_fast bench of signoff, run alone with `signoff sim signoff/dll_sg13g2.toml cell_fast --corner tt` (nine extracted line_pair instances and twelve buffer devices, 156 transistors in the schematic and 696 devices after extraction, 4.1 ns), took 11.9 s of analysis time at the first characterization, which is 19 ms per schematic transistor and simulated ns, or 4.2 ms per extracted device. The time budget counts 2.5 ms per transistor of the schematic, so for a block of wide multi-finger devices it must be redone in extracted devices before the lock bench is fixed (Design review of the DSC timing front end, R6).

## Not run

- the ref path over the whole window (it runs at the 400 MHz lock point only)
- bias_gen itself, whose planned transfer and output impedance the sign-off benches apply
- mismatch, the crossing corners and power
- the pair inside a line of eight with its feedback buffers and pulse generators
