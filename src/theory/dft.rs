use std::f64::consts::PI;
use std::ops::{Add, Mul, Sub};

#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    /// e^(j angle)
    pub fn unit(angle: f64) -> Complex {
        Complex { re: angle.cos(), im: angle.sin() }
    }

    pub fn norm_squared(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    pub fn abs(self) -> f64 {
        self.norm_squared().sqrt()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;
    fn mul(self, scale: f64) -> Complex {
        Complex::new(self.re * scale, self.im * scale)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

/// Bin k of the DFT of x, sum over p of x_p e^(-j 2 pi k p / N).
pub fn bin(samples: &[f64], k: usize) -> Complex {
    let count = samples.len() as f64;
    samples
        .iter()
        .enumerate()
        .fold(Complex::default(), |sum, (p, &x)| sum + Complex::unit(-2.0 * PI * (k * p) as f64 / count) * x)
}

/// Every bin of the DFT, as the baseband processor applies it to the eight samples.
pub fn dft(samples: &[f64]) -> Vec<Complex> {
    (0..samples.len()).map(|k| bin(samples, k)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cosine_lands_in_its_bin_and_its_image() {
        let samples: Vec<f64> = (0..8).map(|p| (2.0 * PI * 2.0 * p as f64 / 8.0).cos()).collect();
        let bins = dft(&samples);
        for (k, value) in bins.iter().enumerate() {
            let expected = if k == 2 || k == 6 { 4.0 } else { 0.0 };
            assert!((value.abs() - expected).abs() < 1e-12, "bin {k}: {value:?}");
        }
        assert!((bins[2].re - 4.0).abs() < 1e-12);
    }

    #[test]
    fn sign_of_the_exponent() {
        // a delayed impulse turns its phase clockwise with k
        let mut samples = [0.0; 8];
        samples[1] = 1.0;
        let one = bin(&samples, 1);
        assert!((one.re - (PI / 4.0).cos()).abs() < 1e-12);
        assert!((one.im + (PI / 4.0).sin()).abs() < 1e-12);
    }

    #[test]
    fn dc_is_the_sum() {
        assert!((bin(&[1.0, 2.0, 3.0], 0).re - 6.0).abs() < 1e-12);
    }
}
