use std::f64::consts::PI;

use anyhow::{ensure, Result};

use super::dft::{bin, Complex};

/// Phases of the sampled sine over which the leakage is averaged.
pub const PHASES: usize = 16;
/// Leakage of a perfect line is printed as this, not as minus infinity.
pub const FLOOR_DBC: f64 = -400.0;

fn decibels(ratio: f64) -> f64 {
    (10.0 * ratio.log10()).max(FLOOR_DBC)
}

fn check_bin(k: usize, samples: usize) -> Result<()> {
    ensure!(samples >= 3, "{samples} samples are too few for a leakage figure");
    // bins above N/2 are the images of those below it in the DFT of real samples
    ensure!(k != 1 && k <= samples / 2, "bin {k} is not a leakage bin of a {samples}-point DFT");
    Ok(())
}

/// Leakage of a sine of period T into bin k, in dBc against bin 1. The sine is sampled at the
/// times of each state, measured from the reference edge, so a perfect line of N taps samples
/// it at (p + 1) T / N. The samples of the states are averaged position by position before the
/// DFT, and the ratio of bin powers is averaged over PHASES equally spaced phases of the sine.
/// One state gives the static line.
pub fn leakage_dbc(states: &[Vec<f64>], period_s: f64, k: usize) -> Result<f64> {
    ensure!(!states.is_empty(), "no sample times");
    let count = states[0].len();
    check_bin(k, count)?;
    ensure!(period_s.is_finite() && period_s > 0.0, "period {period_s} s is not positive");
    for (state, times) in states.iter().enumerate() {
        ensure!(times.len() == count, "state {state} holds {} times, state 0 {count}", times.len());
        ensure!(times.iter().all(|time| time.is_finite()), "state {state} holds a time that is not a number");
    }

    let mut sum = 0.0;
    for phase in 0..PHASES {
        let offset = 2.0 * PI * phase as f64 / PHASES as f64;
        let samples: Vec<f64> = (0..count)
            .map(|p| states.iter().map(|times| (2.0 * PI * times[p] / period_s + offset).sin()).sum::<f64>() / states.len() as f64)
            .collect();
        let fundamental = bin(&samples, 1).norm_squared();
        ensure!(fundamental > 0.0, "the sampled sine leaves nothing in bin 1");
        sum += bin(&samples, k).norm_squared() / fundamental;
    }
    Ok(decibels(sum / PHASES as f64))
}

/// The static line: one state.
pub fn static_leakage_dbc(times_s: &[f64], period_s: f64, k: usize) -> Result<f64> {
    leakage_dbc(&[times_s.to_vec()], period_s, k)
}

/// Ideal sample times of a line of N taps, (p + 1) T / N.
pub fn ideal_times(taps: usize, period_s: f64) -> Vec<f64> {
    (0..taps).map(|p| (p + 1) as f64 * period_s / taps as f64).collect()
}

/// The first-order closed form of the same figure for small errors d_p of the sample times of a
/// static line: the error of sample p is w d_p cos(theta_p + phi), so averaged over the phase,
/// |X_k|^2 / |X_1|^2 = w^2 (|D_(k-1)|^2 + |D_(k+1)|^2) / N^2, where D is the DFT of d.
pub fn first_order_leakage_dbc(errors_s: &[f64], period_s: f64, k: usize) -> Result<f64> {
    let count = errors_s.len();
    check_bin(k, count)?;
    ensure!(period_s.is_finite() && period_s > 0.0, "period {period_s} s is not positive");
    ensure!(errors_s.iter().all(|error| error.is_finite()), "an error is not a number");
    let omega = 2.0 * PI / period_s;
    let spectrum = |m: usize| -> Complex { bin(errors_s, m % count) };
    let power = spectrum(k + count - 1).norm_squared() + spectrum(k + 1).norm_squared();
    Ok(decibels(omega * omega * power / (count * count) as f64))
}

#[cfg(test)]
mod tests {
    use super::*;

    const PERIOD: f64 = 2.5e-9;

    fn with_errors(errors: &[f64]) -> Vec<f64> {
        ideal_times(8, PERIOD).iter().zip(errors).map(|(time, error)| time + error).collect()
    }

    #[test]
    fn perfect_line_leaks_nothing() {
        let times = ideal_times(8, PERIOD);
        for k in [0, 2, 3, 4] {
            assert!(static_leakage_dbc(&times, PERIOD, k).unwrap() < -250.0);
        }
    }

    #[test]
    fn single_error_at_position_zero_by_hand() {
        // w^2 e^2 2 / 64 = (2 pi 400 MHz 0.5 ps)^2 / 32, -73.07 dBc; 1.8 ps gives -61.94 dBc
        let mut errors = [0.0; 8];
        errors[0] = 0.5e-12;
        let h2 = static_leakage_dbc(&with_errors(&errors), PERIOD, 2).unwrap();
        assert!((h2 + 73.07).abs() < 0.02, "{h2}");
        errors[0] = 1.8e-12;
        let h2 = static_leakage_dbc(&with_errors(&errors), PERIOD, 2).unwrap();
        assert!((h2 + 61.94).abs() < 0.02, "{h2}");
    }

    #[test]
    fn opposite_errors_at_zero_and_four_leak_like_their_difference() {
        let mut apart = [0.0; 8];
        apart[0] = -0.9e-12;
        apart[4] = 0.9e-12;
        let mut single = [0.0; 8];
        single[0] = 1.8e-12;
        let apart_h2 = static_leakage_dbc(&with_errors(&apart), PERIOD, 2).unwrap();
        let single_h2 = static_leakage_dbc(&with_errors(&single), PERIOD, 2).unwrap();
        assert!((apart_h2 - single_h2).abs() < 0.01, "{apart_h2} {single_h2}");
        // one sign at both cancels bins 1 and 3 of the errors, and H2 with them
        let mut same = [0.0; 8];
        same[0] = 0.9e-12;
        same[4] = 0.9e-12;
        assert!(static_leakage_dbc(&with_errors(&same), PERIOD, 2).unwrap() < -150.0);
        assert!(static_leakage_dbc(&with_errors(&same), PERIOD, 3).unwrap() > -70.0);
    }

    #[test]
    fn averaged_states_cancel_cell_errors() {
        let cells = [3e-12, -2e-12, 1e-12, -4e-12, 2e-12, 1e-12, -3e-12, 2e-12];
        let rotation = crate::theory::rotation::Rotation::new(8).unwrap();
        let states: Vec<Vec<f64>> = (0..8)
            .map(|state| {
                let delays = rotation.by_position(state, &cells).unwrap();
                let mut time = 0.0;
                delays.iter().enumerate().map(|(p, delay)| {
                    time += delay;
                    (p + 1) as f64 * PERIOD / 8.0 + time
                }).collect()
            })
            .collect();
        let static_h2 = static_leakage_dbc(&states[0], PERIOD, 2).unwrap();
        let averaged_h2 = leakage_dbc(&states, PERIOD, 2).unwrap();
        assert!(averaged_h2 < static_h2 - 20.0, "{static_h2} {averaged_h2}");
    }

    #[test]
    fn refused_inputs() {
        let times = ideal_times(8, PERIOD);
        assert!(static_leakage_dbc(&times, PERIOD, 1).is_err());
        assert!(static_leakage_dbc(&times, PERIOD, 5).is_err());
        assert!(static_leakage_dbc(&times, 0.0, 2).is_err());
        assert!(static_leakage_dbc(&times[..2], PERIOD, 0).is_err());
        assert!(leakage_dbc(&[], PERIOD, 2).is_err());
        assert!(leakage_dbc(&[times.clone(), times[..7].to_vec()], PERIOD, 2).is_err());
        let mut broken = times.clone();
        broken[3] = f64::NAN;
        assert!(static_leakage_dbc(&broken, PERIOD, 2).is_err());
        assert!(first_order_leakage_dbc(&[0.0; 8], PERIOD, 1).is_err());
        assert!(first_order_leakage_dbc(&[f64::INFINITY; 8], PERIOD, 2).is_err());
    }
}
