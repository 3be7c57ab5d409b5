# Leakage with and without rotation

The study models the locked line of the block as RF-waveform characterizer with delay spread cancellation, Section III, describes it for its Fig. 5 (equation (7) and the text after it). It gives the leakage of H1 into H2 and H3 against cell mismatch, from one state of the line (static) and from the eight rotation states averaged (DSC), and the H2 gain of DSC when an error stays with position 0, which sets the position budget of the block (DSC timing front end, Budgets, and Design review of the DSC timing front end, R3). The model is src/theory/study.rs, and `make study` writes its table and plot into doc/dsc_study/.

## Model

The line has N = 8 cells and is locked to T = 2.5 ns (400 MHz). Cell c has the delay T/8 (1 + σ e_c), where e_c is a standard normal draw from the crate's fixed-seed generator and σ is the cell mismatch as a fraction of T/8. In rotation state r the cell at position p is (r + p) mod 8. An error at position 0, called the floor here, is added to the delay of position 0 in every state, because it stays with the position, as ref_driver's ramp against a tap's or a static phase error does. The position delays of each state are then scaled to add up to T, and the sample times are their running sums, so that position p of a perfect line samples at (p + 1) T/8.

The leakage of a line is that of src/theory/leakage.rs, the power of bin k of the 8-point DFT of a sampled sine against bin 1, averaged over 16 phases of the sine, in dBc. The static figure samples at the times of state 0. The DSC figure averages the samples of the eight states position by position before the DFT.

The lines are drawn once from the seed and scaled by σ at every point, so that all points of the sweep see the same lines. Each point gives these figures over the lines:

| Figure | Definition |
|---|---|
| mean | leakage of the mean power over the lines in dBc, the figure that the plot shows (the reference computes the expected error power, equation (6)) |
| median | median of the lines in dBc |
| gain | static H2 less DSC H2 of each line, as the median over the lines |
| share | share of lines whose gain is 20 dB or more |

The sweep holds 16 mismatches from 0.5 to 10 % of T/8, log-spaced in 11 steps up to 4.5 % and 4 steps above it (about 12 a decade), at floors of 0, 1 and 3 ps. The table of single errors takes 0.5, 1.0, 1.5 and 2.0 ps at position 0 with cells at 2 and 3 % of T/8.

## Run

Every figure below comes from `make study`, which runs `spectral-taps study --lines 300 --seed 1 --out doc/dsc_study`, on 2026-12-21 at commit 2f68bfa. It took 4.2 s of wall time with the release build. doc/dsc_study/table.md holds every figure of that run and doc/dsc_study/leakage.png its plot. The spread over seeds comes from `spectral-taps study --seed S --out build/dsc_study_seedS` for S = 2 to 5, on the same date and commit, and those outputs are not committed. No ngspice run belongs to the study.

## Slopes

The slopes are least-squares fits of the mean in dB against log10 σ over the whole sweep, without a floor.

| Figure | Seed 1 (dB/decade) | Seeds 1 to 5 (dB/decade) |
|---|---|---|
| H2 static | 19.99 | 19.99 to 20.02 |
| H2 DSC | 39.98 | 39.97 to 40.07 |
| H3 static | 19.99 | 19.99 to 20.05 |
| H3 DSC | 39.98 | 39.98 to 40.14 |

The static line leaks in first order and the rotated line in second order, as Section III of the reference states. tests/study.rs holds the slopes of seed 1 within 0.5 dB/decade of 20 and within 1 dB/decade of 40.

## Gain at 4.5 % of T/8

| Floor | H2 static mean (dBc) | H2 DSC mean (dBc) | Gain of the mean (dB) | Median gain (dB) | Share at 20 dB |
|---|---|---|---|---|---|
| 0 ps | -35.2 | -69.0 | 33.8 | 37.7 | 1.00 |
| 1 ps | -35.2 | -62.9 | 27.7 | 27.8 | 0.99 |
| 3 ps | -35.3 | -56.1 | 20.9 | 20.4 | 0.54 |

The reference reads a gain of 35 dB from its Fig. 5 at this mismatch. Without a floor the model gives 33.8 dB on the mean power and a median gain of 37.7 dB (33.4 to 34.0 dB and 37.2 to 38.0 dB over seeds 1 to 5). The two figures bracket the reference's reading, which does not say which statistic its curves show, and neither is judged against it. The median gain is the larger because the DSC leakage spreads more widely in dB than the static leakage. At this point its median lies 4.9 dB below its mean, against 1.0 dB for the static line.

## Floors

An error that stays with position 0 is not averaged out, so every DSC curve with a floor levels off at the leakage of the floor alone, that is of a line whose only error is the floor, closed to one period.

| Floor | H2 of the floor alone (dBc) | H2 DSC mean at 0.5 % (dBc) | H3 of the floor alone (dBc) | H3 DSC mean at 0.5 % (dBc) |
|---|---|---|---|---|
| 1 ps | -67.05 | -67.00 | -71.31 | -71.29 |
| 3 ps | -57.52 | -57.51 | -61.78 | -61.77 |

The floor is a first-order error. Tripling it raises the DSC leakage by 9.5 dB, which is 6 dB for each doubling. The reference loses 12 dB for each doubling of its in-loop layout-dependent error, because that error is second order after rotation. The floors of this model are therefore not the σLDE curves of Fig. 5.

With a floor the gain grows with the mismatch, because the static line gets worse while the floor stays. With 1 ps the median gain is 11.7 dB at 0.5 % of T/8 and 20.3 dB at 1.36 %. With 3 ps it is 3.7 dB at 0.5 % and 20.4 dB at 4.5 %. At the top of the sweep the floor and the second-order term add up, and DSC H2 at 10 % is -53.8 dBc with 1 ps and -51.2 dBc with 3 ps, against -55.1 dBc without a floor. The floor also lifts the low end of the static curves, where H2 at 0.5 % is -52.8 dBc with 3 ps against -54.3 dBc without.

## Single errors at position 0

The table gives the median H2 gain and the share of lines at 20 dB or more, from this run and from the position table of DSC timing front end, Budgets.

| Error at position 0 | Cells at 2 %, this run | Cells at 2 %, Budgets | Cells at 3 %, this run | Cells at 3 %, Budgets |
|---|---|---|---|---|
| 0.5 ps | 28.7 dB, 0.98 | 28.1 dB, 0.98 | 30.7 dB, 0.99 | 30.3 dB, 1.00 |
| 1.0 ps | 23.3 dB, 0.81 | 22.5 dB, 0.76 | 26.1 dB, 0.96 | 25.5 dB, 0.96 |
| 1.5 ps | 20.0 dB, 0.50 | 19.2 dB, 0.42 | 23.0 dB, 0.81 | 22.3 dB, 0.75 |
| 2.0 ps | 17.6 dB, 0.20 | 16.9 dB, 0.20 | 20.7 dB, 0.57 | 20.0 dB, 0.50 |

Every median gain of this run lies 0.4 to 0.8 dB above the Budgets figure, and the shares lie 0.01 below to 0.08 above it. The median gains of seeds 1 to 5 spread by at most 0.7 dB in one cell of the table, and every Budgets figure lies 0.2 to 0.4 dB below the lowest of the five. The difference is small but systematic. Its cause is not known, because the Budgets table gives neither the seed nor the generator of its lines. Both tables put the median gain at 20 dB near 1.5 ps with cells at 2 % and near 2.0 ps with cells at 3 %.

## What the model leaves out

The model is the timing of an ideal sampler. It has no mixer, pulse shaper or baseband capacitors, and no charge pump, so every state is locked to exactly T, without a pump disturbance between the states and without settling after a rotation step. The floors are a single error at position 0 and stand for every position-tied error, so errors at other positions, which partly cancel in H2, are not modelled. The cell errors are independent and normal, with no difference between the rising and the falling edge, and a cell's delay does not depend on its position or the state. Only 400 MHz is run, and the doubled-frequency curves of Fig. 5 (light grey) are not.
