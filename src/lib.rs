pub mod bench;
pub mod cells;
pub mod design;
pub mod gmid;
pub mod kit;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod size;
pub mod statistics;
pub mod theory;

/// Micrometres as whole nanometres, the unit of the layout and the grid.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}
