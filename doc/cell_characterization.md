# Characterization of rotation_switch and delay_cell

One position of the delay line is a rotation_switch followed by a delay_cell, drawn by the crate and abutted as line_pair. The delay_cell is two current-starved inverters, sized in First sizes of rotation_switch and delay_cell on SG13G2, with the starving widths of the block description scaled by 1.12 for the extraction allowance. The starving biases come from ideal sources until bias_gen exists, with vbn = vctrl and vbp = vdd - vctrl.

The line needs the pair to reach T/8 of 600 MHz (208.3 ps) at ss_hot and T/8 of 400 MHz (312.5 ps) at ff_cold, with vctrl at least 0.3 V from either rail (Design review of the DSC timing front end, R4). The sizing core adds a margin of 15 % at each end of the window, which makes the targets 181.2 ps at the top of the window at ss_hot and 359.4 ps at its bottom at ff_cold.

After extraction the pair reaches every lock point from 400 to 600 MHz at every corner inside the window, and its rising and falling delays agree within 1.5 % at every lock point. The bottom of the window is met with a wide margin. At the top of the window at ss_hot the pair takes 194.6 ps, and 196.3 ps with the Metal3 link of line_pair, inside 208.3 ps but 13 to 15 ps above the 181.2 ps that the margin asks for.

## Runs

| Run | Command | Netlists | What it gives |
|---|---|---|---|
| window | `make characterize` | rotation_switch and delay_cell as extracted by `signoff extract` (Magic, with resistance), connected directly | delay against vctrl in 50 mV steps at tt, ss_hot and ff_cold (build/cell_delay/extracted.txt) |
| schematic | `benches/cell_delay.py build/spice/rotation_switch.spice build/spice/delay_cell.spice --corner tt --vctrl 0.6 --corner ss_hot --vctrl 0.78 --jobs 2 --out build/cell_delay/schematic.txt --run-dir build/cell_delay/schematic` | the crate's netlists of the same cells, without parasitics | the extraction overhead at two points |
| signoff rows | `signoff run signoff/dll_sg13g2.toml` (benches cell_fast and cell_slow) | line_pair as signoff extracts it, which adds the Metal3 link from the switch output to the cell input | the rows cell_delay_fast_end, cell_delay_fast_margin, cell_delay_slow_end and cell_rise_fall at every corner |

Both benches drive the pair under test from a pair of the same cells, load it with a third pair and with the input of a feedback buffer (NMOS 0.30/0.13 um, PMOS 0.60/0.13 um), and hold sel at vss so that the prev input is selected. The delay runs from the input of the pair at VDD/2 to its output at VDD/2, for each edge. In the window run the driving pair sits at the bias under test. In cell_fast it sits at the bias of its own chain, and in cell_slow at the top of the window, so that the 0.30 V point needs no more than 120 ns of simulated time. A sharp input edge shortens the delay, so that row errs on the safe side.

## Delay over the control window

From the window run, rise / fall in ps:

| vctrl (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.30 | 52824 / 51868 | 23138 / 22989 | 58534 / 56066 |
| 0.40 | 3957.8 / 3975.2 | 2847.6 / 2890.4 | 3155.3 / 3130.9 |
| 0.50 | 648.8 / 660.3 | 679.9 / 694.1 | 484.6 / 490.1 |
| 0.55 | 369.4 / 375.6 | 430.5 / 437.3 | 270.7 / 274.5 |
| 0.60 | 246.5 / 249.7 | 309.4 / 312.4 | 179.0 / 181.6 |
| 0.65 | 184.9 / 186.8 | 247.7 / 249.9 | 133.2 / 135.1 |
| 0.70 | 152.7 / 154.7 | 215.9 / 218.5 | 108.3 / 110.2 |
| 0.75 | 135.4 / 137.8 | 198.5 / 201.4 | 94.4 / 96.9 |
| 0.78 |  | 191.6 / 194.6 |  |
| 0.90 | 115.5 / 118.4 |  | 78.6 / 81.3 |
| 1.02 |  |  | 73.8 / 76.8 |

The top of the window is vdd - 0.3 V (0.90 V at tt, 0.78 V at ss_hot, 1.02 V at ff_cold). The schematic run gives 225.6 / 232.0 ps at tt and 0.60 V and 164.5 / 169.4 ps at ss_hot and 0.78 V, so extraction adds 8 to 9 % in the middle of the window at tt and 15 to 16 % at its top at ss_hot. The wiring weighs more where the starving devices are fully on, because the switching devices then see their own load and the resistance of the channel routing more directly.

## Range against the line

| Corner | vctrl | Needed | Rise | Fall | Met |
|---|---|---|---|---|---|
| ss_hot | 0.78 V | at most 208.3 ps (600 MHz) | 191.6 ps | 194.6 ps | yes |
| ss_hot | 0.78 V | at most 181.2 ps (600 MHz less 15 %) | 191.6 ps | 194.6 ps | no, 13.4 ps over |
| ff_cold | 0.30 V | at least 359.4 ps (400 MHz plus 15 %) | 58534 ps | 56066 ps | yes |

The miss at the top of the window stands on the pending list (miss:cell_delay_fast_margin) and is printed by the stretch row cell_delay_fast_margin at every sign-off run. With the Metal3 link of line_pair the same point comes to 196.3 ps in cell_fast. Most of the delay at the top of the window is not set by the starving devices any more (see First sizes, What limits the short end at ss_hot), so the remaining margin must come from the parasitics of the drawn cells or from a lower top frequency at the slow corner.

## Lock points

Read from the rising-edge column of the window run by linear interpolation between rows. The difference of the falling edge is given in percent of T/8.

| Corner | 400 MHz (312.5 ps) | 500 MHz (250 ps) | 600 MHz (208.3 ps) |
|---|---|---|---|
| tt | 0.573 V, fall +1.5 % | 0.599 V, fall +1.3 % | 0.631 V, fall +1.1 % |
| ss_hot | 0.599 V, fall +1.0 % | 0.648 V, fall +0.9 % | 0.722 V, fall +1.3 % |
| ff_cold | 0.540 V, fall +1.3 % | 0.561 V, fall +1.4 % | 0.584 V, fall +1.4 % |

Every lock point lies inside the window. The closest to an end is ss_hot at 600 MHz, 58 mV below the top. Over the rows that hold lock points the delay falls monotonically with vctrl, by 0.35 ps per mV (ss_hot, 0.70 to 0.75 V) to 4.3 ps per mV (ff_cold, 0.50 to 0.55 V). The gain of the delay line therefore varies by a factor of about 12 between lock points, which the loop capacitor must allow for (loop gain per cycle 0.2 to 0.5). At the top of the window eight pairs take at most 8 x 194.6 ps = 1.56 ns (ss_hot), below the shortest period of 1.67 ns, so from reset, where vctrl starts at the minimum-delay rail, the loop cannot lock to two periods.

## Rise against fall

The rising and falling delays of the pair differ by 0.9 to 1.5 % at every lock point, and by 0.9 to 1.5 % at vctrl = 0.6 V in the row cell_rise_fall (at most 5 %). A tap whose falling edges trail its rising ones by more than 1/7 of the delay would let p[7] fire a second time inside p[4] (Design review of the DSC timing front end, S1), so the margin is about tenfold. At the bottom of the window rise and fall part by up to 4.2 % (ff_cold, 0.30 V), where no lock point lies.

## Sign-off rows

From `signoff run signoff/dll_sg13g2.toml`, on the extracted line_pair:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| cell_delay_fast_end | at most 208.3 ps | 119.5 ps | 196.3 ps | 77.6 ps |
| cell_delay_fast_margin (stretch) | at most 181.2 ps | 119.5 ps | 196.3 ps (missed) | 77.6 ps |
| cell_delay_slow_end | at least 359.4 ps | 32.0 ns | 17.6 ns | 30.6 ns |
| cell_rise_fall | at most 5 % | 1.3 % | 0.9 % | 1.5 % |

cell_delay_slow_end takes the earlier of the two edges at vctrl = 0.30 V, with the pair driven by a sharp edge, so its figures lie below those of the window run.

## Simulation cost

The point at tt and 0.60 V, run alone three times with `benches/cell_delay.py build/extracted/rotation_switch.spice build/extracted/delay_cell.spice --corner tt --vctrl 0.6 --out build/cell_delay/timing.txt --run-dir build/cell_delay/timing`, simulates 2.12 ns of three extracted pairs and two buffers, and its transient took 1.33 to 1.35 s of ngspice CPU time. The netlist holds 46 transistors in the schematic and 223 devices after extraction, because Magic writes every finger as a device of its own. That is 14 ms per schematic transistor and simulated ns, or 2.8 ms per extracted device. The cell_fast bench of signoff, run alone with `signoff sim signoff/dll_sg13g2.toml cell_fast --corner tt` (six extracted line_pair instances and eight buffer devices, 92 transistors in the schematic and 446 devices after extraction, 4.1 ns), took 6.9 s of analysis time, which is 18 ms per schematic transistor and simulated ns, or 3.7 ms per extracted device. The time budget counts 2.5 ms per transistor of the schematic, so for a block of wide multi-finger devices it must be redone in extracted devices before the lock bench is fixed (Design review of the DSC timing front end, R6).

## Not run

- the ref path of the switch (sel high), and sel driven by a gate instead of an ideal source
- bias_gen, so vbp follows vctrl exactly
- mismatch, the crossing corners and power
- the pair inside a line of eight with its feedback buffers and pulse generators
