use std::path::Path;

use anyhow::{ensure, Context, Result};

use crate::design::Description;
use crate::kit::Kit;
use crate::netlist::read::Subcircuits;

/// Devices of subcircuit `cell` in an extracted netlist, which must not exceed the cell's budget in
/// the description.
pub fn extracted_devices(description: &Description, netlist: &Path, cell: &str) -> Result<usize> {
    let budget = description.device_budget(cell)?;
    let kit = Kit::by_name(&description.kit)?;
    let models = [kit.devices.nmos.model.as_str(), kit.devices.pmos.model.as_str()];

    let cells = Subcircuits::read(&[netlist.to_path_buf()])?;
    ensure!(!cells.cells.is_empty(), "netlist {} holds no subcircuit", netlist.display());
    let subcircuit = cells.cell(cell)?;

    let count = subcircuit.count_devices(&models).with_context(|| format!("{cell} in {}", netlist.display()))?;
    ensure!(count > 0, "{cell} in {} has no devices", netlist.display());
    ensure!(count <= budget, "{cell} extracts to {count} devices, over its budget of {budget}");
    Ok(count)
}
