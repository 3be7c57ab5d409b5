pub mod delay;
pub mod devices;
pub mod ngspice;
