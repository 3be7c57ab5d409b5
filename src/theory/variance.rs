use anyhow::{ensure, Result};

/// Variance of the time of tap n of a locked line of `cells` cells, whose delays are T/N (1 + e)
/// with e of spread `cell_sigma` (a fraction of T/N), in s^2: T^2 n (N - n) / N^3 sigma_e^2
/// (RF-waveform characterizer with delay spread cancellation, Section III, equation (1)). The
/// first and the last tap are held by the loop and do not spread.
pub fn tap_variance_s2(tap: usize, cells: usize, period_s: f64, cell_sigma: f64) -> Result<f64> {
    ensure!(cells >= 1, "a line needs at least one cell");
    ensure!(tap <= cells, "tap {tap} lies past the last of {cells} cells");
    ensure!(period_s.is_finite() && period_s > 0.0, "period {period_s} s is not positive");
    ensure!(cell_sigma.is_finite() && cell_sigma >= 0.0, "cell spread {cell_sigma} is not a spread");
    let (n, cells) = (tap as f64, cells as f64);
    Ok(period_s.powi(2) * n * (cells - n) / cells.powi(3) * cell_sigma.powi(2))
}

/// One sigma of the time of tap n, s.
pub fn tap_sigma_s(tap: usize, cells: usize, period_s: f64, cell_sigma: f64) -> Result<f64> {
    Ok(tap_variance_s2(tap, cells, period_s, cell_sigma)?.sqrt())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn middle_tap_spreads_most_and_the_ends_not_at_all() {
        let sigma = |tap| tap_sigma_s(tap, 8, 2.5e-9, 0.04).unwrap();
        assert_eq!(sigma(0), 0.0);
        assert_eq!(sigma(8), 0.0);
        // sqrt(16 / 512) T sigma_e
        assert!((sigma(4) - 2.5e-9 * 0.04 * (16.0f64 / 512.0).sqrt()).abs() < 1e-18);
        assert!((sigma(1) - sigma(7)).abs() < 1e-18);
        assert!(sigma(3) < sigma(4) && sigma(5) < sigma(4));
    }

    #[test]
    fn law_matches_a_normalised_line_by_hand() {
        // two cells: t1 = d1 T / (d1 + d2) with d = 1 + e; var t1 = T^2 sigma^2 / 8
        let variance = tap_variance_s2(1, 2, 1.0, 0.1).unwrap();
        assert!((variance - 0.01 / 8.0).abs() < 1e-15);
    }

    #[test]
    fn refused_inputs() {
        assert!(tap_variance_s2(9, 8, 1.0, 0.01).is_err());
        assert!(tap_variance_s2(1, 0, 1.0, 0.01).is_err());
        assert!(tap_variance_s2(1, 8, 0.0, 0.01).is_err());
        assert!(tap_variance_s2(1, 8, 1.0, -0.01).is_err());
        assert!(tap_variance_s2(1, 8, f64::NAN, 0.01).is_err());
    }
}
