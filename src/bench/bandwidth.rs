use std::path::Path;

use anyhow::{bail, ensure, Context, Result};

use crate::bench::ngspice::{Ngspice, Output};
use crate::theory::bandwidth::reference_bandwidth_hz;

pub const DECK: &str = include_str!("../../benches/mixer_bandwidth.sp");
/// The code's bandwidth may lie this far from the transient's -3 dB point.
pub const TOLERANCE: f64 = 0.10;

/// Magnitude of bin 1 of the eight capacitor voltages for a tone at the LO plus an offset.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Response {
    pub offset_hz: f64,
    pub bin1_v: f64,
}

/// The responses that one run printed as offset_K and bin1_K, K from 1 until none is left.
pub fn responses(output: &Output) -> Result<Vec<Response>> {
    let mut found = Vec::new();
    for index in 1.. {
        let offset = format!("offset_{index}");
        if output.get(&offset).is_none() && !output.failed.contains(&offset) && !output.garbled.contains(&offset) {
            break;
        }
        let response = Response { offset_hz: output.value(&offset)?, bin1_v: output.value(&format!("bin1_{index}"))? };
        ensure!(response.offset_hz >= 0.0, "{offset} = {} Hz is negative", response.offset_hz);
        ensure!(response.bin1_v > 0.0, "bin1_{index} = {} V is not a magnitude", response.bin1_v);
        found.push(response);
    }
    Ok(found)
}

/// The -3 dB point of the responses against the one at no offset, interpolated in dB against
/// log frequency between the two offsets that bracket it.
pub fn corner_hz(responses: &[Response]) -> Result<f64> {
    let references: Vec<&Response> = responses.iter().filter(|response| response.offset_hz == 0.0).collect();
    ensure!(references.len() == 1, "{} responses at no offset, one needed", references.len());
    let reference = references[0].bin1_v;
    let mut points: Vec<(f64, f64)> = responses
        .iter()
        .filter(|response| response.offset_hz > 0.0)
        .map(|response| (response.offset_hz.ln(), 20.0 * (response.bin1_v / reference).log10()))
        .collect();
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    ensure!(points.windows(2).all(|pair| pair[0].0 < pair[1].0), "an offset appears twice");

    let target = -10.0 * 2f64.log10();
    for pair in points.windows(2) {
        let ((low_f, low_db), (high_f, high_db)) = (pair[0], pair[1]);
        if low_db >= target && high_db < target {
            return Ok((low_f + (target - low_db) * (high_f - low_f) / (high_db - low_db)).exp());
        }
    }
    let offsets: Vec<String> = points.iter().map(|(f, db)| format!("{:.0} kHz at {db:.2} dB", f.exp() / 1e3)).collect();
    bail!("the -3 dB point lies outside the offsets run ({})", offsets.join(", "))
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Comparison {
    pub code_hz: f64,
    pub ngspice_hz: f64,
}

impl Comparison {
    /// code against ngspice, in per cent of ngspice
    pub fn error_pct(&self) -> f64 {
        (self.code_hz / self.ngspice_hz - 1.0) * 100.0
    }

    pub fn check(&self) -> Result<()> {
        ensure!(
            self.error_pct().abs() <= TOLERANCE * 100.0,
            "the mixer bandwidth of the code, {:.1} kHz, lies {:+.1} % from the -3 dB point of the ngspice transient, {:.1} kHz, against {:.0} %",
            self.code_hz / 1e3,
            self.error_pct(),
            self.ngspice_hz / 1e3,
            TOLERANCE * 100.0
        );
        Ok(())
    }
}

/// Runs the eight-path network in FOLDER and sets its -3 dB point beside the code's bandwidth.
pub fn compare(ngspice: &Ngspice, folder: &Path) -> Result<(Comparison, Vec<Response>)> {
    let output = ngspice.run(folder, DECK)?;
    let responses = responses(&output)?;
    let ngspice_hz = corner_hz(&responses).with_context(|| format!("see {}", output.log().display()))?;
    Ok((Comparison { code_hz: reference_bandwidth_hz(), ngspice_hz }, responses))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn first_order(offset_hz: f64, corner_hz: f64) -> Response {
        Response { offset_hz, bin1_v: 0.39 / (1.0 + (offset_hz / corner_hz).powi(2)).sqrt() }
    }

    #[test]
    fn corner_of_a_first_order_response() {
        let responses: Vec<Response> = [0.0, 300e3, 400e3, 550e3].iter().map(|&f| first_order(f, 397.9e3)).collect();
        let corner = corner_hz(&responses).unwrap();
        assert!((corner / 397.9e3 - 1.0).abs() < 0.005, "{corner}");
        // the order of the points does not matter
        let reversed: Vec<Response> = responses.iter().rev().copied().collect();
        assert_eq!(corner_hz(&reversed).unwrap(), corner);
    }

    #[test]
    fn corner_outside_the_offsets_is_refused() {
        let responses: Vec<Response> = [0.0, 300e3, 400e3, 550e3].iter().map(|&f| first_order(f, 3.18e6)).collect();
        let error = corner_hz(&responses).unwrap_err().to_string();
        assert!(error.contains("outside the offsets"), "{error}");
        assert!(corner_hz(&responses[1..]).is_err());
        let mut twice = responses.clone();
        twice.push(responses[0]);
        assert!(corner_hz(&twice).is_err());
    }

    #[test]
    fn tolerance_either_side() {
        let within = |code_hz: f64| Comparison { code_hz, ngspice_hz: 400e3 }.check().is_ok();
        assert!(within(439.9e3));
        assert!(!within(440.1e3));
        assert!(within(360.1e3));
        assert!(!within(359.9e3));
        // the reference's D/frc would give 25 MHz, and frc alone 3.18 MHz
        assert!(!within(3.18e6));
    }

    #[test]
    fn responses_are_read_in_order() {
        let log = "offset_1 = 0\nbin1_1 = 0.389\noffset_2 = 3e5\nbin1_2 = 0.311\n";
        let found = responses(&Output::parse(log)).unwrap();
        assert_eq!(found, vec![Response { offset_hz: 0.0, bin1_v: 0.389 }, Response { offset_hz: 3e5, bin1_v: 0.311 }]);
    }

    #[test]
    fn missing_or_garbled_responses_fail() {
        assert!(responses(&Output::parse("offset_1 = 0\n")).is_err());
        assert!(responses(&Output::parse("offset_1 = 0\nbin1_1 = nan\n")).is_err());
        assert!(responses(&Output::parse("offset_1 = 0\nbin1_1 = -0.1\n")).is_err());
        assert!(responses(&Output::parse("offset_1 = zero\nbin1_1 = 0.3\n")).is_err());
        let failed = " .meas tran bin1_1 avg v(x1.magnitude) from=2.4u to=2.8u failed!\noffset_1 = 0\n";
        assert!(responses(&Output::parse(failed)).is_err());
        assert!(corner_hz(&responses(&Output::parse("")).unwrap()).is_err());
    }
}
