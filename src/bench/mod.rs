pub mod delay;
pub mod devices;
pub mod line_variance;
pub mod ngspice;
