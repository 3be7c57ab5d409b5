# Planned transfer and output impedance of bias_gen

bias_gen turns the control voltage into the starving biases vbn and vbp of every delay cell. The cell is not drawn yet. Its transfer and output impedance are fixed here, and every cell bench applies both in its place (benches/cell_delay.sp, benches/cell_window_fast.sp and benches/cell_window_slow.sp).

## Transfer

| Output | Transfer |
|---|---|
| vbn | 0.3 V + (vctrl - 0.3 V) (VDD - 0.3 V) / (VDD - 0.6 V) |
| vbp | VDD - vbn |

The control window, 0.3 V from either rail, maps linearly onto vbn from 0.3 V to VDD, and vbp moves the other way from VDD - 0.3 V to 0 V.

| Corner | VDD (V) | Slope dvbn/dvctrl | vbn at vctrl = 0.3 V | vbn at vctrl = VDD - 0.3 V |
|---|---|---|---|---|
| tt | 1.20 | 1.500 | 0.30 | 1.20 |
| ss_hot, ss_cold | 1.08 | 1.625 | 0.30 | 1.08 |
| ff_cold | 1.32 | 1.412 | 0.30 | 1.32 |

The reasons for this transfer are these.

- The charge pump needs 0.3 V of headroom from either rail, so vctrl must lock inside the window at every corner and frequency. The biases are not bound by that, because they drive gates only.
- At the top of the window the cells must reach full speed. With vbn = vctrl the landed pair took 226.3 ps at ss_cold and vctrl = 0.78 V, past T/8 of 600 MHz (208.3 ps), and 179.5 ps with both biases at the rails (Design review of the DSC timing front end, R19). The transfer puts the biases at the rails exactly at the top of the window.
- The bottom of the window keeps vbn at 0.3 V, where the pair takes tens of nanoseconds at every corner, far beyond the 359.4 ps that the slow end needs. Nothing is gained by mapping it lower.
- A straight line multiplies the delay gain of every lock point at one supply by the same slope, so the spread of the loop gain between lock points is unchanged by the transfer.
- vbp mirrors vbn about VDD/2, as the ideal bias did, so the NMOS-starved and PMOS-starved transitions keep the balance that the cell was sized for.

## Output impedance

Each output has 2 kOhm of resistive output impedance at the frequencies of the tap edges. The loop inside bias_gen that sets the transfer only has to follow vctrl, which moves by a few millivolts per reference cycle, so its bandwidth is kept far below the reference, and above it the output is the small-signal resistance of the output stage. The power budget gives bias, follower and reference buffers 0.3 mW together, about 250 uA at 1.2 V. Each output stage gets about 50 uA of it, and at a gm/ID of about 10 per volt its 1/gm is 2 kOhm.

Every tap edge couples into vbn and vbp (about 1.7 fF per pair before the redraw, Design review of the DSC timing front end, R18). Between edges the bias lines are held by the gate capacitance of the starving devices and the decoupling devices in every pair, and recharged through the 2 kOhm. In the benches each chain of pairs has a bias net of its own, with only the capacitance of its own pairs. The line has ten pairs on each bias net, so the benches see a larger kick than the line will.

## In the benches

A bench computes the transfer from its vctrl parameter, places a voltage source at that value and connects it to the bias net through 2 kOhm, for vbn and for vbp. These sources and resistors belong to the bench and stand in for bias_gen until it is drawn. The resistance matters. In the deck that `spectral-taps characterize designs/ihp_sg13g2.toml benches/first_sizes.spice --corner tt --vctrl 0.5` writes (first sizes, schematic, no decoupling devices, vbn = 0.6 V), the pair took 241.5 ps (rising) and 246.8 ps (falling). The same deck with the two resistors set to 1 mOhm took 248.4 and 251.1 ps.
