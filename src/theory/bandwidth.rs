use std::f64::consts::PI;

use anyhow::{ensure, Result};

/// Switch and source resistance of one mixer path (RF-waveform characterizer with delay spread
/// cancellation, Section II).
pub const PATH_RESISTANCE_OHM: f64 = 5e3;
/// Baseband capacitor of one path.
pub const BASEBAND_CAPACITANCE_F: f64 = 10e-12;
/// Duty cycle of a mixer pulse, one of eight.
pub const DUTY: f64 = 1.0 / 8.0;

/// Corner of the switch and capacitor network, 1 / (2 pi R C).
pub fn rc_corner_hz(resistance_ohm: f64, capacitance_f: f64) -> Result<f64> {
    ensure!(resistance_ohm.is_finite() && resistance_ohm > 0.0, "resistance {resistance_ohm} ohm is not positive");
    ensure!(capacitance_f.is_finite() && capacitance_f > 0.0, "capacitance {capacitance_f} F is not positive");
    Ok(1.0 / (2.0 * PI * resistance_ohm * capacitance_f))
}

/// Baseband bandwidth of an N-path mixer, D frc. The reference prints D/frc, but its own figures
/// (D = 1/8, frc = 3.2 MHz, 400 kHz) are the product, which is what an N-path filter gives: each
/// capacitor charges through R for the fraction D of the time, so it settles with RC/D.
pub fn mixer_bandwidth_hz(duty: f64, resistance_ohm: f64, capacitance_f: f64) -> Result<f64> {
    ensure!(duty.is_finite() && duty > 0.0 && duty <= 1.0, "duty cycle {duty} lies outside (0, 1]");
    Ok(duty * rc_corner_hz(resistance_ohm, capacitance_f)?)
}

/// The bandwidth of the reference's mixer, from its R, C and duty cycle.
pub fn reference_bandwidth_hz() -> f64 {
    mixer_bandwidth_hz(DUTY, PATH_RESISTANCE_OHM, BASEBAND_CAPACITANCE_F).expect("the reference's values are valid")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reference_figures() {
        let corner = rc_corner_hz(PATH_RESISTANCE_OHM, BASEBAND_CAPACITANCE_F).unwrap();
        assert!((corner - 3.1831e6).abs() < 100.0, "{corner}");
        let bandwidth = reference_bandwidth_hz();
        assert!((bandwidth - 397.9e3).abs() < 50.0, "{bandwidth}");
    }

    #[test]
    fn bandwidth_grows_with_the_duty_cycle() {
        let quarter = mixer_bandwidth_hz(0.25, 5e3, 10e-12).unwrap();
        let eighth = mixer_bandwidth_hz(0.125, 5e3, 10e-12).unwrap();
        assert!((quarter / eighth - 2.0).abs() < 1e-12);
    }

    #[test]
    fn refused_inputs() {
        assert!(mixer_bandwidth_hz(0.0, 5e3, 10e-12).is_err());
        assert!(mixer_bandwidth_hz(1.01, 5e3, 10e-12).is_err());
        assert!(mixer_bandwidth_hz(0.125, 0.0, 10e-12).is_err());
        assert!(mixer_bandwidth_hz(0.125, 5e3, -1e-12).is_err());
        assert!(mixer_bandwidth_hz(f64::NAN, 5e3, 10e-12).is_err());
    }
}
