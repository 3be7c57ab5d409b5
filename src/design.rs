use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::netlist::Kind;
use crate::nm;

/// The block's description on one kit: frequency range, the line's row and the size of every device.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub kit: String,
    pub taps: u32,
    pub fref_min_hz: f64,
    pub fref_max_hz: f64,
    pub row: Row,
    pub cells: BTreeMap<String, BTreeMap<String, Size>>,
    /// Most devices that extraction may give each cell, one per finger.
    #[serde(default)]
    pub device_budget: BTreeMap<String, usize>,
}

/// The widest finger that the line's row holds, for each device kind. The generator chooses every
/// finger count from these.
#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub nmos_finger_um: f64,
    pub pmos_finger_um: f64,
}

#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Size {
    pub w: f64,
    pub l: f64,
}

impl Row {
    pub fn finger_um(&self, kind: Kind) -> f64 {
        match kind {
            Kind::Nmos => self.nmos_finger_um,
            Kind::Pmos => self.pmos_finger_um,
        }
    }

    /// The fewest fingers of at most the row's width, or with a shared drain the least even count,
    /// so that every pair of fingers shares its drain.
    pub fn fingers(&self, kind: Kind, w_um: f64, shared_drain: bool) -> u32 {
        let width = nm(w_um);
        let finger = nm(self.finger_um(kind));
        if shared_drain {
            (2 * ((width + 2 * finger - 1) / (2 * finger))) as u32
        } else {
            ((width + finger - 1) / finger) as u32
        }
    }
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
        for (kind, width) in [("nmos", description.row.nmos_finger_um), ("pmos", description.row.pmos_finger_um)] {
            if !(width > 0.0 && width.is_finite()) {
                bail!("row.{kind}_finger_um must be positive, not {width}");
            }
        }
        for (cell, devices) in &description.cells {
            for (device, size) in devices {
                if !(size.w > 0.0 && size.l > 0.0) {
                    bail!("{cell}.{device}: w and l must be positive");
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

#[cfg(test)]
mod tests {
    use super::*;

    const ROW: Row = Row { nmos_finger_um: 9.6, pmos_finger_um: 10.2 };

    #[test]
    fn fewest_fingers_at_and_past_the_row() {
        assert_eq!(ROW.fingers(Kind::Nmos, 9.6, false), 1);
        assert_eq!(ROW.fingers(Kind::Nmos, 9.61, false), 2);
        assert_eq!(ROW.fingers(Kind::Pmos, 10.2, false), 1);
        assert_eq!(ROW.fingers(Kind::Pmos, 10.21, false), 2);
        assert_eq!(ROW.fingers(Kind::Pmos, 30.6, false), 3);
        assert_eq!(ROW.fingers(Kind::Nmos, 0.15, false), 1);
    }

    #[test]
    fn shared_drains_take_even_counts() {
        assert_eq!(ROW.fingers(Kind::Nmos, 1.4, true), 2);
        assert_eq!(ROW.fingers(Kind::Nmos, 19.2, true), 2);
        assert_eq!(ROW.fingers(Kind::Nmos, 19.21, true), 4);
        assert_eq!(ROW.fingers(Kind::Pmos, 20.4, true), 2);
        assert_eq!(ROW.fingers(Kind::Pmos, 20.41, true), 4);
    }

    fn landed() -> String {
        std::fs::read_to_string("designs/ihp_sg13g2.toml").unwrap()
    }

    #[test]
    fn row_must_be_given_and_positive() {
        let text = landed().replace("nmos_finger_um = 9.6", "nmos_finger_um = 0.0");
        let error = format!("{:#}", Description::parse(&text).unwrap_err());
        assert!(error.contains("row.nmos_finger_um must be positive"), "{error}");
        let text = landed().replace("pmos_finger_um = 10.2\n", "");
        let error = format!("{:#}", Description::parse(&text).unwrap_err());
        assert!(error.contains("pmos_finger_um"), "{error}");
    }
}
