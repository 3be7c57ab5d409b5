pub mod bandwidth;
pub mod delay;
pub mod devices;
pub mod line_variance;
pub mod mc_taps;
pub mod ngspice;
