use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

/// The block's description on one kit: frequency range and the size of every device.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub kit: String,
    pub taps: u32,
    pub fref_min_hz: f64,
    pub fref_max_hz: f64,
    pub cells: BTreeMap<String, BTreeMap<String, Size>>,
    /// Most devices that extraction may give each cell, one per finger.
    #[serde(default)]
    pub device_budget: BTreeMap<String, usize>,
}

#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Size {
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: u32,
}

fn one() -> u32 {
    1
}

impl Description {
    pub fn from_file(path: &Path) -> Result<Description> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read description {}", path.display()))?;
        Description::parse(&text).with_context(|| format!("description {} is garbled", path.display()))
    }

    pub fn parse(text: &str) -> Result<Description> {
        let description: Description = toml::from_str(text)?;
        if description.taps < 2 {
            bail!("a line needs at least 2 taps, not {}", description.taps);
        }
        if !(description.fref_min_hz > 0.0 && description.fref_max_hz >= description.fref_min_hz) {
            bail!("the frequency range {} to {} Hz is empty", description.fref_min_hz, description.fref_max_hz);
        }
        for (cell, devices) in &description.cells {
            for (device, size) in devices {
                if !(size.w > 0.0 && size.l > 0.0) || size.fingers == 0 {
                    bail!("{cell}.{device}: w, l and fingers must be positive");
                }
            }
        }
        for (cell, budget) in &description.device_budget {
            if *budget == 0 {
                bail!("the device budget of {cell} must be at least 1");
            }
        }
        Ok(description)
    }

    pub fn size(&self, cell: &str, device: &str) -> Result<Size> {
        self.cells
            .get(cell)
            .with_context(|| format!("the description has no sizes for {cell}"))?
            .get(device)
            .copied()
            .with_context(|| format!("the description has no size for {cell}.{device}"))
    }

    pub fn device_budget(&self, cell: &str) -> Result<usize> {
        self.device_budget.get(cell).copied().with_context(|| format!("the description has no device budget for {cell}"))
    }
}
