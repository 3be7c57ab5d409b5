pub mod delay;
pub mod ngspice;
