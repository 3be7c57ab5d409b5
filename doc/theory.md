# Theory of the reference in code

The crate takes three results from RF-waveform characterizer with delay spread cancellation and uses them in the sizing, the benches and the study of the line. src/theory/ holds them, with the 8-point DFT and the harmonic leakage of a sampled sine that the post step of mc_taps and the study use. Each result is set beside an ngspice run or a closed form once, tightly enough to catch a factor of two or a swapped sign.

| Result | Form used | Code |
|---|---|---|
| tap-variance law | sigma^2(n) = T^2 n (N - n) / N^3 sigma_e^2 for tap n of a locked line of N cells whose delays spread by sigma_e of T/N (Section III, equation (1)) | src/theory/variance.rs |
| mixer bandwidth | BW = D frc with frc = 1 / (2 pi R C), from R = 5 kOhm and C = 10 pF, 397.9 kHz at D = 1/8 (Section II) | src/theory/bandwidth.rs |
| rotation schedule | cell(r, p) = (r + p) mod N, a Latin square in which every cell takes every position once; the N per-state sample vectors are averaged position by position before the DFT (Section III, Fig. 4) | src/theory/rotation.rs |

The reference prints the bandwidth as D/frc, but its own figures (D = 1/8, frc = 3.2 MHz, 400 kHz) are a product, and an N-path filter gives the product, because each capacitor charges through R for the fraction D of the time and so settles with RC/D. Equation (1) is printed with sigma on the left and the variance on the right, and is read as the variance of tap n. A rotation of fewer than two cells is refused.

## Leakage

The leakage into bin k is the power of bin k of the 8-point DFT of a sine of period T sampled at the tap times, against the power of bin 1, averaged over 16 equally spaced phases of the sine and given in dBc. The tap times are taken from the reference edge, so a perfect line samples position p at (p + 1) T/8. With several states the samples are averaged position by position before the DFT, as the baseband processor does after a full rotation. Bins above N/2 are the images of those below it and are refused, and a perfect line is given as -400 dBc.

For small errors d_p of the sample times the first-order closed form is |X_k|^2 / |X_1|^2 = w^2 (|D_(k-1)|^2 + |D_(k+1)|^2) / N^2, with w = 2 pi / T and D the DFT of d. A single error e at position 0 then gives w^2 e^2 / 32 in both H2 and H3, -73.07 dBc for 0.5 ps at 400 MHz. A static phase error e stretches the line to T + e and moves position p by (p + 1) e / 8, whose DFT bin m has the magnitude e / (2 sin(pi m / 8)), so its H2 equals that of a single error e.

## Comparisons

| Figure | Compared with | Limit | Result | Run |
|---|---|---|---|---|
| mixer bandwidth | -3 dB point of an ngspice transient of the eight-path network | 10 % | 396.6 kHz against 397.9 kHz of the code, +0.34 % | `spectral-taps bandwidth`, 2026-12-21, commit b3d96b6 |
| leakage of a single error at position 0 | first-order closed form, H2 and H3 | 0.5 dB | within 0.001 dB for 0.5, 1 and 3 ps of either sign | tests/theory.rs, commit cfefb9e |
| leakage of the ramp of a static phase error | first-order closed form, H2 and H3 | 0.5 dB | within 0.034 dB for 1 and 10 ps of either sign | tests/theory.rs, commit cfefb9e |
| tap-variance law | Monte Carlo of the schematic line of eight sized pairs, 40 samples at tt and 400 MHz, held at one period | 95 % band of each measured sigma | every tap of 1 to 7 inside its band | Tap spread of the line |
| post step of mc_taps | hand calculation of 0.5 ps at position 0 | | spacings +0.16 % and -0.16 %, H2 -73.07 dBc before and after DSC | tests/mc_taps.rs |

The bandwidth deck, benches/mixer_bandwidth.sp, drives four eight-path networks from eight LO phases at 400 MHz, each phase on for one eighth of the period, with ideal switches of 10 Ohm behind 4990 Ohm of source resistance and 10 pF on each path. Each network takes a tone of 0.1 V at the LO plus an offset. After six time constants of RC/D (2.4 us) the magnitude of bin 1 of the DFT of its eight capacitor voltages holds still, because a tone beside the LO only turns the phasor, and its mean over the next 0.4 us is printed. Against the network at no offset the others gave:

| Offset | Response | First-order low-pass at 397.9 kHz |
|---|---|---|
| 300 kHz | -1.95 dB | -1.95 dB |
| 400 kHz | -3.04 dB | -3.03 dB |
| 550 kHz | -4.63 dB | -4.64 dB |

The deck holds only ideal elements, because it checks the code and not a circuit of the block. Its run takes about 12 s of analysis time.

The fault bandwidth_d_dropped of the sign-off configuration (tests/faults/bandwidth_d_dropped.patch) leaves D out of the code, which then gives 3.18 MHz. `signoff run signoff/dll_sg13g2.toml --only faults` on 2026-12-21 at commit b3d96b6 found the command failing with the message that the code's bandwidth lies far from the -3 dB point of the ngspice transient, and counted the fault as caught.

## Post step of mc_taps

`spectral-taps mc-taps-post` turns the tap times of one mc_taps sample into the figures of the tap-sigma and H2 rows (the file and its checks are in the README). The spacings come from the first held period of state 0. Before the states are averaged, every state gets the disturbance of the live pump, the live cycle of state 0 less its first held period, and states 1 to 7 get the change of state 1 from its first to its second period, which a state measured in its first period has not yet seen. The static figure is state 0 with the pump disturbance, which is the live cycle itself, so both H2 figures see the pump and only the rotation differs between them.

The study of the leakage against cell mismatch with and without rotation, which reproduces the reference's Fig. 5, is in Leakage with and without rotation.
