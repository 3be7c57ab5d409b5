use std::f64::consts::PI;

use spectral_taps::theory::leakage::{first_order_leakage_dbc, ideal_times, static_leakage_dbc};

const PERIOD: f64 = 2.5e-9;
/// The leakage code and the first-order closed form may differ by this much.
const CLOSED_FORM_DB: f64 = 0.5;

fn sampled(errors: &[f64]) -> Vec<f64> {
    ideal_times(8, PERIOD).iter().zip(errors).map(|(time, error)| time + error).collect()
}

fn single(error: f64) -> Vec<f64> {
    let mut errors = vec![0.0; 8];
    errors[0] = error;
    errors
}

/// A static phase error e stretches the line to T + e and moves position p by (p + 1) e / 8.
fn ramp(error: f64) -> Vec<f64> {
    (0..8).map(|p| (p + 1) as f64 * error / 8.0).collect()
}

fn against_closed_form(errors: &[f64], k: usize) -> (f64, f64) {
    let code = static_leakage_dbc(&sampled(errors), PERIOD, k).unwrap();
    let closed = first_order_leakage_dbc(errors, PERIOD, k).unwrap();
    println!("H{k} of {:?} ps: code {code:.3} dBc, closed form {closed:.3} dBc", errors.iter().map(|error| error * 1e12).collect::<Vec<_>>());
    (code, closed)
}

#[test]
fn single_position_error_against_the_closed_form() {
    let omega = 2.0 * PI / PERIOD;
    for error in [0.5e-12, 1e-12, 3e-12, -3e-12] {
        for k in [2, 3] {
            let (code, closed) = against_closed_form(&single(error), k);
            assert!((code - closed).abs() < CLOSED_FORM_DB, "{error:e} s, H{k}: {code} against {closed}");
            // every bin of a single error is e, so H2 and H3 are both w^2 e^2 2 / 64
            let by_hand = 10.0 * (omega * omega * error * error / 32.0).log10();
            assert!((closed - by_hand).abs() < 1e-9, "{closed} against {by_hand}");
        }
    }
}

#[test]
fn ramp_against_the_closed_form() {
    // bin m of the ramp has magnitude e / (2 sin(pi m / 8)), so H2 takes bins 1 and 3
    let omega = 2.0 * PI / PERIOD;
    for error in [1e-12, 10e-12, -10e-12] {
        let bins = |m: f64| (error / (2.0 * (PI * m / 8.0).sin())).powi(2);
        for (k, power) in [(2, bins(1.0) + bins(3.0)), (3, bins(2.0) + bins(4.0))] {
            let (code, closed) = against_closed_form(&ramp(error), k);
            let by_hand = 10.0 * (omega * omega * power / 64.0).log10();
            assert!((code - closed).abs() < CLOSED_FORM_DB, "{error:e} s, H{k}: {code} against {closed}");
            assert!((closed - by_hand).abs() < 1e-9, "{closed} against {by_hand}");
        }
    }
}

#[test]
fn comparison_sees_a_factor_of_two_and_a_swapped_sign() {
    let (code, _) = against_closed_form(&single(2e-12), 2);
    let (_, closed) = against_closed_form(&single(1e-12), 2);
    assert!((code - closed).abs() > 5.0);

    let mut apart = vec![0.0; 8];
    apart[0] = -0.9e-12;
    apart[4] = 0.9e-12;
    let mut same = apart.clone();
    same[0] = 0.9e-12;
    let (apart_code, apart_closed) = against_closed_form(&apart, 2);
    let (same_code, _) = against_closed_form(&same, 2);
    assert!((apart_code - apart_closed).abs() < CLOSED_FORM_DB);
    assert!(apart_code - same_code > 50.0, "{apart_code} {same_code}");
}
