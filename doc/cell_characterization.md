# Characterization of rotation_switch and delay_cell

One position of the delay line is a rotation_switch followed by a delay_cell, drawn by the crate and abutted as line_pair. The delay_cell is two current-starved inverters, sized in First sizes of rotation_switch and delay_cell on SG13G2, with the starving widths of the block description scaled by 1.12 for the extraction allowance. The rotation_switch makes both polarities of its select with two equal inverters (selb from sel, selt from selb). The starving biases come from ideal sources until bias_gen exists, with vbn = vctrl and vbp = vdd - vctrl.

The line needs the pair to reach T/8 of 600 MHz (208.3 ps) at ss_hot and T/8 of 400 MHz (312.5 ps) at ff_cold, with vctrl at least 0.3 V from either rail (Design review of the DSC timing front end, R4). The sizing core adds a margin of 15 % at each end of the window, which makes the targets 181.2 ps at the top of the window at ss_hot and 359.4 ps at its bottom at ff_cold.

After extraction the pair reaches every lock point from 400 to 600 MHz at every corner inside the window, and its rising and falling delays agree within 1.2 % at every lock point. The bottom of the window is met with a wide margin. At the top of the window at ss_hot the pair takes 193.8 ps, and 196.0 ps with the Metal3 link of line_pair, inside 208.3 ps but 13 to 15 ps above the 181.2 ps that the margin asks for.

The window and the lock points in this report are those of the pair as first drawn, in a row of 9.405 um in which line_pair extracted to 76 devices. The pair has since been redrawn in a taller row with 30 extracted devices (Layout of line_pair), and the sign-off rows and the skew between the gates below are those of the redrawn pair. The window run was not repeated on it.

## Runs

| Run | Command | Netlists | What it gives |
|---|---|---|---|
| window | `make characterize`, which runs `spectral-taps characterize designs/ihp_sg13g2.toml build/extracted/rotation_switch.spice build/extracted/delay_cell.spice --jobs 8 --out build/cell_delay/extracted.txt --run-dir build/cell_delay/extracted` | rotation_switch and delay_cell as extracted by `signoff extract` (Magic, with resistance), connected directly | delay against vctrl in 50 mV steps at tt, ss_hot and ff_cold (build/cell_delay/extracted.txt) |
| schematic | `spectral-taps characterize designs/ihp_sg13g2.toml build/spice/rotation_switch.spice build/spice/delay_cell.spice --corner tt --vctrl 0.6 --corner ss_hot --vctrl 0.78 --jobs 2 --out build/cell_delay/schematic.txt --run-dir build/cell_delay/schematic` | the crate's netlists of the same cells, without parasitics | the extraction overhead at two points |
| signoff rows | `signoff run signoff/dll_sg13g2.toml` (benches cell_fast and cell_slow) | line_pair as signoff extracts it, which adds the Metal3 link from the switch output to the cell input | the rows cell_delay_fast_end, cell_delay_fast_margin, cell_delay_slow_end, switch_path_skew and cell_rise_fall at every corner |

Both benches drive the pair under test from a pair of the same cells, load it with a third pair and with the input of a feedback buffer (NMOS 0.30/0.13 um, PMOS 0.60/0.13 um), and hold sel at vss so that the prev input is selected. The delay runs from the input of the pair at VDD/2 to its output at VDD/2, for each edge. In the window run the driving pair sits at the bias under test. In cell_fast it sits at the bias of its own chain, and in cell_slow at the top of the window, so that the 0.30 V point needs no more than 120 ns of simulated time. A sharp input edge shortens the delay, so that row errs on the safe side. cell_fast also runs a chain at vctrl = 0.6 V whose pair under test has sel at vdd and takes its edge through the ref input.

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

The rising and falling delays of the pair differ by at most 1.2 % of T/8 at every lock point, and by 0.2 to 1.1 % at vctrl = 0.6 V in the row cell_rise_fall (at most 5 %). A tap whose falling edges trail its rising ones by more than 1/7 of the delay would let p[7] fire a second time inside p[4] (Design review of the DSC timing front end, S1), so the margin is more than tenfold. At the bottom of the window rise and fall part by up to 4.2 % (ff_cold, 0.30 V), where no lock point lies.

## Ref gate against prev gate

In state r cell r takes the reference through the ref gate of its switch and every other cell takes its edge through a prev gate, so a difference between the two paths stays at position 0 and survives DSC. From cell_fast at vctrl = 0.6 V on the redrawn pair, whose ref gates are the mirror image of its prev gates, the rising edges through the two paths differ by 0.079 ps (tt), 0.083 ps (ss_hot) and 0.067 ps (ff_cold), inside the 0.4 ps of the row switch_path_skew, and the ref path is the later one at tt and ss_hot. On a falling edge, which sets no pulse edge, the difference is 0.08 to 0.11 ps at tt and ss_hot. As first drawn, with the ref gate pair in two slices of its own, the ref path was 0.18 to 0.32 ps sooner on a rising edge and 0.43 to 0.82 ps on a falling one. Before the switch made selt itself, with sel held from outside, the rising-edge difference was 3.1 ps at tt and 5.2 ps at ss_hot (Design review of the DSC timing front end, S6).

## Sign-off rows

From `signoff run signoff/dll_sg13g2.toml`, on the extracted line_pair:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| cell_delay_fast_end | at most 208.3 ps | 111.1 ps | 182.3 ps | 72.0 ps |
| cell_delay_fast_margin (stretch) | at most 181.2 ps | 111.1 ps | 182.3 ps (missed) | 72.0 ps |
| cell_delay_slow_end | at least 359.4 ps | 25.1 ns | 11.4 ns | 27.4 ns |
| switch_path_skew | at most 0.4 ps | 0.079 ps | 0.083 ps | 0.067 ps |
| cell_rise_fall | at most 5 % | 0.8 % | 2.6 % | 0.7 % |

cell_delay_fast_end takes the later of the two edges. cell_delay_slow_end takes the earlier of the two edges at vctrl = 0.30 V, with the pair driven by a sharp edge, so its figures lie below those of the window run.

## Solver

signoff/dll_sg13g2.toml sets the KLU solver for every simulation of sign-off. cell_fast and cell_slow were run at tt with `signoff sim signoff/dll_sg13g2.toml BENCH --corner tt`, and with a scratch copy of the configuration without its [spice] section, which leaves ngspice on its default solver (Sparse 1.3). Each run's log names the solver that ngspice used. Every figure that the two benches print came out the same to the last printed digit with either solver:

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

- sel driven by a gate instead of an ideal source, and the ref path over the whole window (it runs at vctrl = 0.6 V only)
- bias_gen, so vbp follows vctrl exactly
- mismatch, the crossing corners and power
- the pair inside a line of eight with its feedback buffers and pulse generators
