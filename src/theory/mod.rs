/// Cells of the line, taps and samples of the DFT.
pub const TAPS: usize = 8;
/// A line meets the H2 row when DSC gains at least this much over the static line.
pub const GAIN_TARGET_DB: f64 = 20.0;

pub mod bandwidth;
pub mod dft;
pub mod leakage;
pub mod random;
pub mod rotation;
pub mod study;
pub mod study_plot;
pub mod variance;
