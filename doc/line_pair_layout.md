# Layout of line_pair

line_pair is one position of the delay line: rotation_switch abutted to delay_cell, with the switch output joined to the cell input (net mid) on Metal3. Both cells stand in one row whose strips hold the widest finger that the block description allows, 9.6 um for NMOS and 10.2 um for PMOS. Magic writes every finger as a device of its own and the cost of every extracted transient grows with that count, so the row is made tall enough for few fingers. The pair extracts to 30 devices.

## Fingers

The description gives W and L of every device, and its row table gives the two finger widths. The generator chooses the finger count from W, the finger width of the device's kind and the role that the cell gives the device:

- A device that drives n1, out or the switch output keeps two fingers on a shared drain (source, gate, drain, gate, source), or the least even count that fits the row, because a single drain carries about 40 % more diffusion capacitance.
- Every other device takes the fewest fingers that the row allows.

W divided by the finger count must lie on the kit's 5 nm grid, or the drawn width would differ from the schematic's, and such a description is refused.

| Cell | Device | Role | W (um) | L (um) | Fingers | W per finger (um) |
|---|---|---|---|---|---|---|
| rotation_switch | mp_inv, mp_buf | select | 2.80 | 0.13 | 1 | 2.80 |
| rotation_switch | mn_inv, mn_buf | select | 1.40 | 0.13 | 1 | 1.40 |
| rotation_switch | mp_prev, mn_prev, mp_ref, mn_ref | switching | 5.60 | 0.13 | 2 | 2.80 |
| delay_cell | mp1 | switching | 4.00 | 0.13 | 2 | 2.00 |
| delay_cell | mn1 | switching | 3.20 | 0.13 | 2 | 1.60 |
| delay_cell | mp2 | switching | 8.00 | 0.13 | 2 | 4.00 |
| delay_cell | mn2 | switching | 5.60 | 0.13 | 2 | 2.80 |
| delay_cell | mp_bias1 | starving | 15.12 | 0.13 | 2 | 7.56 |
| delay_cell | mn_bias1 | starving | 9.52 | 0.13 | 1 | 9.52 |
| delay_cell | mp_bias2 | starving | 30.60 | 0.13 | 3 | 10.20 |
| delay_cell | mn_bias2 | starving | 19.15 | 0.13 | 2 | 9.575 |
| delay_cell | mn_decap (gate vbn, drain and source vss) | decoupling | 9.60 | 1.00 | 1 | 9.60 |
| delay_cell | mp_decap (gate vbp, drain and source vdd) | decoupling | 10.20 | 1.00 | 1 | 10.20 |

rotation_switch holds 12 fingers and delay_cell 18.

## Floorplan

Each cell is a row of slices, each a PMOS strip over an NMOS strip with their gates joined by a poly bar on the channel side. NMOS strips stand against the lower edge of the routing channel and PMOS strips against its upper edge, so the stubs of the switching nodes stay short and the supply stubs run through the rest of the row to the rails. A cell that needs fewer tracks than its neighbour leaves the spare height above its PMOS strips.

delay_cell holds, from left to right, the stage-1 inverter (mp1, mn1), the stage-1 starving devices, the stage-2 inverter (mp2, mn2), the stage-2 starving devices and the decoupling devices. The inverters are tapped on their input side, which keeps n1 short, and the tail nodes x1p, x1n, x2p and x2n run through the channel.

rotation_switch holds the selb inverter, the selt inverter, the prev gate pair and the ref gate pair. The ref pair is the mirror image of the prev pair about the switch output, and the Metal3 link to the cell leaves the out trunk on that axis. Each pair is tapped on its outer side. The PMOS and NMOS gates of the two pairs take selt and selb in opposite order, so the PMOS bar is tapped next to the strips and the NMOS bar one column further out, and the selt and selb trunks never cross.

Each strip of a starving device ends in a floating poly line on field oxide at both ends, with the gate length of the device. Its centre lies 0.54 um from the centre of the outer gate, the gate pitch of 0.51 um plus the 0.03 um that the space from poly to active (Gat.d) asks for. The line stops 0.18 um short of the gate bar.

## Shielded nets

Trunks run on Metal2. vbn runs between two vss trunks at the bottom of the channel and vbp between two vdd trunks at its top. prev and ref share one track between two vss trunks at the bottom of the switch's channel, and out takes the highest of the remaining tracks. Every shield trunk covers the trunks that it shields with a track pitch to spare at either end, where the cell edge allows, and is tied to its rail through the stubs of the supply contacts beneath it. Switching wires cross the shielded trunks at right angles only, and no Metal3 runs along vbn or vbp.

## Results

The extracted netlists are those of `signoff run signoff/dll_sg13g2.toml --only drc,lvs,pex,lef` (build/signoff/dll_sg13g2/netlists/), and the sizes are the SIZE lines of the LEF views. The first pair is the pair as first drawn in a 9.405 um row, built from the project's earlier version and run the same way.

| Cell | Devices, first pair | Devices | Size, first pair (um) | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| rotation_switch | 22 | 12 | 14.025 x 9.405 | 7.995 x 26.830 | 214.5 |
| delay_cell | 54 | 18 | 21.060 x 9.405 | 10.950 x 26.830 | 293.8 |
| line_pair | 76 | 30 | 35.085 x 9.405 | 18.945 x 26.830 | 508.3 |

Ten pairs in the line take about 5080 um2 at this size, against about 3300 um2 that the area budget of the block gives the line.

Coupling between nets of the extracted line_pair, summed over its wiring capacitors (mid is both the switch output and the cell input, and tap is the cell output):

| Nets | First pair (fF) | Redrawn pair (fF) |
|---|---|---|
| vbn, mid | 0.059 | 0.007 |
| vbn, n1 | 1.681 | 0.075 |
| vbn, tap | 0.005 | 0.011 |
| vbp, mid | 0.036 | 0.007 |
| vbp, n1 | 0.027 | 0.072 |
| vbp, tap | 0.004 | 0.011 |
| vbn, vbp | 1.994 | 0.025 |
| ref, mid | 4.288 | 2.276 |
| prev, mid | 3.903 | 2.235 |

The coupling that remains between ref and mid lies in the gate pairs themselves. In each strip the out column stands between two ref columns, and these columns cross the channel side by side to their trunks. prev sees the same at the mirrored pair.

From `signoff sim signoff/dll_sg13g2.toml cell_fast --corner ss_hot` and `--corner tt`, with the ideal bias of the bench (vctrl = vdd - 0.3 V for delay_fast_ps, 0.6 V for the others). The analysis times come from the run logs of three runs of each pair, taken in turns on a shared machine.

| Figure | ss_hot, first pair | ss_hot | tt, first pair | tt |
|---|---|---|---|---|
| delay_fast_ps | 195.97 | 182.26 | 118.41 | 111.14 |
| switch_skew_ps | 0.315 | 0.083 | 0.236 | 0.079 |
| rise_fall_pct | 0.18 | 2.60 | 0.83 | 0.84 |
| analysis time (s) | 13.2 to 14.8 | 4.7 to 6.2 | 7.8 to 13.7 | 4.1 to 4.7 |

The bench holds nine pairs and twelve buffer devices, 696 devices after extraction for the first pair and 282 for the redrawn one.

The redrawn pair is faster in the middle of the window too. The schematic netlists alone, run with `spectral-taps characterize designs/ihp_sg13g2.toml build/spice/rotation_switch.spice build/spice/delay_cell.spice --corner tt --corner ss_hot --vctrl 0.6 --vctrl 0.78`, give rise / fall in ps:

| Point | First finger counts | Row finger counts |
|---|---|---|
| tt, 0.60 V | 225.8 / 231.1 | 206.4 / 209.2 |
| ss_hot, 0.78 V | 166.8 / 167.8 | 171.9 / 167.8 |

The lock points therefore move down the control window. The window and the lock points (Characterization of rotation_switch and delay_cell) were not run again on the redrawn pair.
