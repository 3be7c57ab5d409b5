pub mod bandwidth;
pub mod dft;
pub mod leakage;
pub mod random;
pub mod rotation;
pub mod variance;
