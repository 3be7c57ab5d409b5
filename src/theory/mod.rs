pub mod bandwidth;
pub mod dft;
pub mod leakage;
pub mod random;
pub mod rotation;
pub mod study;
pub mod study_plot;
pub mod variance;
