# Tap spread of the line

In a locked line of N cells whose delays are T/N (1 + e), with e of spread sigma_e, tap n spreads by

sigma^2(n) = T^2 n (N - n) / N^3 sigma_e^2

(RF-waveform characterizer with delay spread cancellation, Section III, equation (1)). The loop holds the last tap, so the spread is zero at both ends of the line and largest in the middle. src/theory/variance.rs holds the law, and src/bench/line_variance.rs compares it, tap by tap, with a Monte Carlo of the schematic line. `spectral-taps tap-variance` runs the comparison.

## Bench

Each sample is a line of eight rotation_switch and delay_cell pairs of the sized description in rotation state 0. Pair 0 takes ref through its ref gate, and every other pair takes the tap before it through its prev gate. The unselected gates carry what they carry in the line: ref on pairs 1 to 7 and the last tap on pair 0. Select gates hold the selects, and every tap drives a feedback-buffer input. The biases follow vctrl through the planned bias_gen transfer and 2 kOhm, from bias sources of the sample's own. ref comes from an ideal edge through a pair of twice the width, which gives it a ramp near a tap's under its eight ref inputs.

One rising edge is simulated. Tap n is the rising mid-rail crossing of the output of pair n - 1, timed from the rising mid-rail crossing of ref, the ref input of pair 0.

| Setting | Value |
|---|---|
| corner | tt, mismatch section mos_tt_mismatch |
| reference frequency | the lowest of the description, 400 MHz (T = 2.5 ns) |
| samples | 40 instances of the line in each ngspice run, seed 1 |
| solver | KLU, maximum step 20 ps |
| devices | 182 per line, 7280 per Monte Carlo run |

The netlists are those of the crate's cell writers, in which a device of several fingers is one instance. The kit draws its length and width mismatch once per instance, so such a device draws one length for all its fingers, and the schematic line spreads more than the extracted line will (Mismatch of single devices).

## Hold and statistics

The loop holds the last tap one period after ref by the bias, and the bench stands for it with the response of the line without mismatch. A search on that line finds a vctrl where its last tap lies within 1 % of one period. The line is then run at that point and 3 mV below and above it, and the parabola through the three runs gives every tap's change with vctrl. The 40 samples run once, at the middle point. Each sample is moved along the parabola to its own lock point, where its last tap lies exactly one period after ref, and every other tap is moved by its own parabola to the same point. A sample is taken to move with vctrl as the line without mismatch does, which leaves an error of second order in its mismatch. A sample that locks outside the 3 mV of the runs is an error, not an extrapolation.

On the line without mismatch the taps held this way are compared with the middle line scaled to one period, and the bend of the last tap over 3 mV is printed.

The measured sigma of tap n is the sample sigma of its held time over the samples. sigma_e is taken where the samples run free, at the vctrl where their mean last tap is one period, because the delays of a held line sum to one period and lose 1/N of their variance. It is the spread of each position's delay about that position's mean, pooled over the eight positions, over T/8. The law passes at tap n when it lies in the 95 % band of the measured sigma s, from s sqrt(39/58.120) to s sqrt(39/23.654) for 40 samples, where 58.120 and 23.654 are the chi-square quantiles of 39 degrees of freedom. The command computes the quantiles for any number of samples.

## Results

From `spectral-taps tap-variance designs/ihp_sg13g2.toml --run-dir build/tap_variance_one`, run on 2026-12-21 on the work tree of commit be4ddc1 with the hold above:

| Tap | Measured sigma (ps) | Law (ps) | Band of the measured sigma (ps) |
|---|---|---|---|
| 1 | 7.43 | 7.49 | 6.09 to 9.54 |
| 2 | 9.47 | 9.80 | 7.76 to 12.16 |
| 3 | 11.55 | 10.96 | 9.46 to 14.83 |
| 4 | 12.02 | 11.32 | 9.85 to 15.44 |
| 5 | 10.77 | 10.96 | 8.82 to 13.83 |
| 6 | 8.78 | 9.80 | 7.19 to 11.28 |
| 7 | 6.68 | 7.49 | 5.47 to 8.57 |
| 8 | 0.000 (held) | 0 | |

Every tap lies within its band. sigma_e is 2.56 % of T/8 (8.00 ps), against 2.23 % that the sizing predicts for the starving devices alone at the tt lock point of 400 MHz.

| Figure | Value |
|---|---|
| lock point of the line without mismatch | vctrl 0.4581 V |
| runs without mismatch | vctrl 0.4552, 0.4582 and 0.4612 V |
| Monte Carlo run | vctrl 0.4582 V |
| lock points of the samples | mean 0.4581 V, sigma 0.70 mV, 0.4564 to 0.4597 V |
| hold on the line without mismatch | tap 7 0.015 ps from the scaled line, the worst tap |
| bend of tap 8 over 3 mV | 3.69 ps off the straight line through the outer runs |
| ramps (20 to 80 %) on the line without mismatch at 0.4552 V | ref 239 ps, tap 4 210 ps |

An earlier form of the bench ran the samples twice, 3 mV either side of the lock point, and held each by a straight line between its two runs (commit db299bc, the same day). It gave every sigma within 0.1 ps of the table above and the same sigma_e to 0.01 %, at twice the CPU time.

## Run time

The run above took 2 min 32 s of wall time and 149 s of CPU time, on 8 cores shared with other jobs.

| Runs | Lines | Simulated | Transient analysis | Wall time |
|---|---|---|---|---|
| search, 4 runs | 1 | 5.10 ns each | 1.7 to 2.1 s each | 3.0 to 3.4 s each |
| line without mismatch | 3 | 3.85 ns | 5.5 s | 10.2 s |
| Monte Carlo | 40 | 3.06 ns | 67.6 s | 129.1 s |

About half of the Monte Carlo run is spent outside the transient. In the earlier runs the kit's model subcircuits took 28 and 29 s to expand and 15 and 16 s to parse for 40 lines, and the operating point needed gmin stepping (31 and 39 s). Node sets of the quiet line are not used. In a check on the same day, on the Monte Carlo deck cut to its operating point, they let it converge in 12 iterations, but each iteration cost so much more at 40 lines that it took 66 s against 42 s.

## Limits

The single edge leaves the last tap low while ref rises. The error that the last tap adds to the ref path of pair 0 in steady state (miss:ref_delay_live_prev) is therefore not in the bench. It is common to every sample and does not enter a sigma. sigma_e comes from the same 40 samples, with 312 degrees of freedom, and its own 95 % band of about +-8 % is not counted in the band of a tap. The comparison runs at tt only.
