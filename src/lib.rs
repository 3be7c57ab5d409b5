pub mod bench;
pub mod cells;
pub mod design;
pub mod kit;
pub mod layout;
pub mod lef;
pub mod netlist;
