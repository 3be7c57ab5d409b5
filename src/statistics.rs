use anyhow::{ensure, Result};

pub fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

/// Sample standard deviation; NaN for fewer than two values.
pub fn sigma(values: &[f64]) -> f64 {
    let centre = mean(values);
    (values.iter().map(|value| (value - centre).powi(2)).sum::<f64>() / (values.len() as f64 - 1.0)).sqrt()
}

/// Sample standard deviation of at least two finite values.
pub fn sample_sigma(values: &[f64]) -> Result<f64> {
    ensure!(values.len() >= 2, "{} samples give no spread", values.len());
    ensure!(values.iter().all(|value| value.is_finite()), "a sample is not a number: {values:?}");
    Ok(sigma(values))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_by_hand() {
        assert_eq!(mean(&[1.0, 2.0, 6.0]), 3.0);
        assert!((sigma(&[1.0, 2.0, 6.0]) - 7.0f64.sqrt()).abs() < 1e-12);
        assert!(sigma(&[1.0]).is_nan());
        assert!(sample_sigma(&[1.0]).is_err());
        assert!(sample_sigma(&[1.0, f64::NAN]).is_err());
    }
}
