/// Fixed-seed normal numbers for the models of the line: SplitMix64 and the Box-Muller transform,
/// written out so that a seed gives the same draws on every build.
#[derive(Debug, Clone)]
pub struct Normal {
    state: u64,
    spare: Option<f64>,
}

impl Normal {
    pub fn new(seed: u64) -> Normal {
        Normal { state: seed, spare: None }
    }

    fn next_u64(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut value = self.state;
        value = (value ^ (value >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        value = (value ^ (value >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        value ^ (value >> 31)
    }

    /// Uniform in (0, 1).
    fn uniform(&mut self) -> f64 {
        ((self.next_u64() >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    /// A draw of zero mean and unit spread.
    pub fn draw(&mut self) -> f64 {
        if let Some(value) = self.spare.take() {
            return value;
        }
        let radius = (-2.0 * self.uniform().ln()).sqrt();
        let angle = 2.0 * std::f64::consts::PI * self.uniform();
        self.spare = Some(radius * angle.sin());
        radius * angle.cos()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn same_seed_same_draws() {
        let first: Vec<f64> = (0..5).scan(Normal::new(7), |normal, _| Some(normal.draw())).collect();
        let again: Vec<f64> = (0..5).scan(Normal::new(7), |normal, _| Some(normal.draw())).collect();
        let other: Vec<f64> = (0..5).scan(Normal::new(8), |normal, _| Some(normal.draw())).collect();
        assert_eq!(first, again);
        assert_ne!(first, other);
    }

    #[test]
    fn moments_of_many_draws() {
        let mut normal = Normal::new(1);
        let draws: Vec<f64> = (0..100_000).map(|_| normal.draw()).collect();
        let mean = draws.iter().sum::<f64>() / draws.len() as f64;
        let spread = (draws.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / draws.len() as f64).sqrt();
        assert!(mean.abs() < 0.01, "{mean}");
        assert!((spread - 1.0).abs() < 0.01, "{spread}");
    }
}
