use std::path::Path;

use anyhow::{bail, ensure, Result};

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

    // refuse lines that the count would skip, such as subcircuit instances
    for line in &subcircuit.lines {
        let Some(name) = line.split_whitespace().next() else { continue };
        let is_device = name.to_lowercase().starts_with(['x', 'm']);
        if is_device && !line.split_whitespace().any(|word| models.contains(&word.to_lowercase().as_str())) {
            bail!(
                "{cell} in {}: {name} is neither {} nor {}, and only a flat netlist of the kit's devices can be counted",
                netlist.display(), models[0], models[1]
            );
        }
    }

    let count = subcircuit.count_devices(&models);
    ensure!(count > 0, "{cell} in {} has no devices", netlist.display());
    ensure!(count <= budget, "{cell} extracts to {count} devices, over its budget of {budget}");
    Ok(count)
}
