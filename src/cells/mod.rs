use anyhow::Result;

use crate::design::Description;
use crate::layout::cell::{finger, Finger, Floorplan, Shield, Side, Slice};
use crate::netlist::{Circuit, Composite, Instance, Kind, Mos, Role};

pub const NAMES: &[&str] = &["rotation_switch", "delay_cell"];

pub fn build(description: &Description, name: &str) -> Result<(Circuit, Floorplan)> {
    match name {
        "rotation_switch" => rotation_switch(description),
        "delay_cell" => delay_cell(description),
        _ => anyhow::bail!("no cell named {name}"),
    }
}

struct Devices<'a> {
    description: &'a Description,
    cell: &'static str,
    list: Vec<Mos>,
}

impl Devices<'_> {
    fn add(&mut self, name: &str, kind: Kind, role: Role, drain: &str, gate: &str, source: &str) -> Result<()> {
        let size = self.description.size(self.cell, name)?;
        self.list.push(Mos {
            name: name.into(),
            kind,
            role,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            w_um: size.w,
            l_um: size.l,
            fingers: self.description.row.fingers(kind, size.w, role.shared_drain()),
        });
        Ok(())
    }

    /// The fingers of one device, every other one mirrored so that neighbours share their diffusion.
    fn fingers(&self, name: &str) -> Vec<Finger> {
        let count = self.list.iter().find(|device| device.name == name).map_or(0, |device| device.fingers);
        (0..count).map(|index| finger(name, index % 2 == 1)).collect()
    }

    /// One PMOS device over one NMOS device.
    fn slice(&self, pmos: &str, nmos: &str, taps: Side) -> Slice {
        Slice { pmos: self.fingers(pmos), nmos: self.fingers(nmos), taps, ..Default::default() }
    }

    fn floorplan(&self, slices: Vec<Slice>, shields: &[(&str, &str)], raised: &[&str], outward: &[&str]) -> Floorplan {
        let shields = shields.iter().map(|(net, supply)| Shield { net: net.to_string(), supply: supply.to_string() }).collect();
        let nets = |list: &[&str]| list.iter().map(|net| net.to_string()).collect();
        Floorplan { row: self.description.row, slices, shields, raised: nets(raised), outward: nets(outward) }
    }
}

fn circuit(name: &str, ports: &[&str], devices: Vec<Mos>) -> Circuit {
    Circuit {
        name: name.into(),
        ports: ports.iter().map(|port| port.to_string()).collect(),
        vdd: "vdd".into(),
        vss: "vss".into(),
        devices,
    }
}

/// sel high passes ref, sel low passes prev. Both gate polarities come from equal inverters,
/// because a gate pair held from outside and one held by an inverter passed edges 3 ps apart, an
/// error that stays at position 0 in every state.
fn rotation_switch(description: &Description) -> Result<(Circuit, Floorplan)> {
    let mut devices = Devices { description, cell: "rotation_switch", list: Vec::new() };
    devices.add("mp_inv", Kind::Pmos, Role::Select, "selb", "sel", "vdd")?;
    devices.add("mn_inv", Kind::Nmos, Role::Select, "selb", "sel", "vss")?;
    devices.add("mp_buf", Kind::Pmos, Role::Select, "selt", "selb", "vdd")?;
    devices.add("mn_buf", Kind::Nmos, Role::Select, "selt", "selb", "vss")?;
    devices.add("mp_prev", Kind::Pmos, Role::Switching, "out", "selt", "prev")?;
    devices.add("mn_prev", Kind::Nmos, Role::Switching, "out", "selb", "prev")?;
    devices.add("mp_ref", Kind::Pmos, Role::Switching, "out", "selb", "ref")?;
    devices.add("mn_ref", Kind::Nmos, Role::Switching, "out", "selt", "ref")?;

    // the ref gates are the prev gates mirrored about the output, so both paths carry the same
    // parasitics. Their PMOS and NMOS bars take selt and selb in opposite order, so each bar is
    // tapped in a column of its own or the two gate trunks would have to cross.
    let mut prev = devices.slice("mp_prev", "mn_prev", Side::Left);
    let mut reference = devices.slice("mp_ref", "mn_ref", Side::Right);
    prev.split_taps = true;
    reference.split_taps = true;
    // a free column between the pairs halves the coupling of their facing input columns
    reference.gap_columns = 1;
    // the select inverters close the cell at both ends, each with its supply column facing the
    // link of the gate pair beside it, and the selt inverter keeps the ref link off the input
    // taps of delay_cell
    let mut inverter = devices.slice("mp_inv", "mn_inv", Side::Right);
    for finger in inverter.pmos.iter_mut().chain(inverter.nmos.iter_mut()) {
        finger.flip = !finger.flip;
    }
    let slices = vec![inverter, prev, reference, devices.slice("mp_buf", "mn_buf", Side::Left)];
    // prev and ref leave their strips away from the channel, so that none of their stubs runs
    // beside an out stub. out takes the highest track, nearest the in trunk of delay_cell, which
    // keeps the Metal3 link of line_pair short.
    let floorplan = devices.floorplan(slices, &[], &["out"], &["prev", "ref"]);
    Ok((circuit("rotation_switch", &["prev", "ref", "sel", "out", "vdd", "vss"], devices.list), floorplan))
}

/// Two current-starved inverters. The cell does not invert, and every edge passes one
/// NMOS-starved and one PMOS-starved transition.
fn delay_cell(description: &Description) -> Result<(Circuit, Floorplan)> {
    let mut devices = Devices { description, cell: "delay_cell", list: Vec::new() };
    let mut slices = Vec::new();
    for (stage, input, output) in [(1, "in", "n1"), (2, "n1", "out")] {
        let (upper, lower) = (format!("x{stage}p"), format!("x{stage}n"));
        let names = [format!("mp_bias{stage}"), format!("mp{stage}"), format!("mn{stage}"), format!("mn_bias{stage}")];
        devices.add(&names[0], Kind::Pmos, Role::Starving, &upper, "vbp", "vdd")?;
        devices.add(&names[1], Kind::Pmos, Role::Switching, output, input, &upper)?;
        devices.add(&names[2], Kind::Nmos, Role::Switching, output, input, &lower)?;
        devices.add(&names[3], Kind::Nmos, Role::Starving, &lower, "vbn", "vss")?;
        // the inverter's gates are tapped on its input side, which keeps n1 short; the tail
        // nodes run through the channel to the starving devices beside it
        slices.push(devices.slice(&names[1], &names[2], Side::Left));
        slices.push(devices.slice(&names[0], &names[3], Side::Right));
    }
    devices.add("mp_decap", Kind::Pmos, Role::Decoupling, "vdd", "vbp", "vdd")?;
    devices.add("mn_decap", Kind::Nmos, Role::Decoupling, "vss", "vbn", "vss")?;
    slices.push(devices.slice("mp_decap", "mn_decap", Side::Right));
    let floorplan = devices.floorplan(slices, &[("vbn", "vss"), ("vbp", "vdd")], &[], &[]);
    Ok((circuit("delay_cell", &["in", "out", "vbn", "vbp", "vdd", "vss"], devices.list), floorplan))
}

/// One position of the line: the switch feeds the cell through net mid.
pub fn line_pair() -> Composite {
    let nets = |list: &[&str]| list.iter().map(|net| net.to_string()).collect::<Vec<_>>();
    Composite {
        name: "line_pair".into(),
        ports: nets(&["prev", "ref", "sel", "vbn", "vbp", "tap", "vdd", "vss"]),
        instances: vec![
            Instance { name: "switch".into(), cell: "rotation_switch".into(), nets: nets(&["prev", "ref", "sel", "mid", "vdd", "vss"]) },
            Instance { name: "cell".into(), cell: "delay_cell".into(), nets: nets(&["mid", "tap", "vbn", "vbp", "vdd", "vss"]) },
        ],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn description() -> Description {
        Description::from_file(Path::new("designs/ihp_sg13g2.toml")).unwrap()
    }

    #[test]
    fn delay_cell_does_not_invert() {
        let (cell, _) = build(&description(), "delay_cell").unwrap();
        for level in [false, true] {
            let levels = cell.logic_levels(&[("in", level), ("vbn", true), ("vbp", false)]).unwrap();
            assert_eq!(levels["out"], Some(level), "delay_cell output for input {level}");
        }
    }

    #[test]
    fn starved_stages_alternate() {
        // a rising input must pass one NMOS-starved and one PMOS-starved transition
        let (cell, _) = build(&description(), "delay_cell").unwrap();
        let levels = cell.logic_levels(&[("in", true), ("vbn", true), ("vbp", false)]).unwrap();
        assert_eq!(levels["n1"], Some(false));
        assert_eq!(levels["out"], Some(true));
        // n1 falls through the NMOS starving device and out rises through the PMOS one
        let pull = |output: &str, kind: Kind| {
            let switching = cell.devices.iter().find(|device| device.drain == output && device.kind == kind).unwrap();
            cell.devices.iter().any(|device| device.drain == switching.source && device.gate.starts_with("vb"))
        };
        assert!(pull("n1", Kind::Nmos) && pull("out", Kind::Pmos));
    }

    #[test]
    fn rotation_switch_selects() {
        let (cell, _) = build(&description(), "rotation_switch").unwrap();
        let levels = cell.logic_levels(&[("sel", true), ("ref", true), ("prev", false)]).unwrap();
        assert_eq!(levels["out"], Some(true));
        let levels = cell.logic_levels(&[("sel", false), ("ref", true), ("prev", false)]).unwrap();
        assert_eq!(levels["out"], Some(false));
        assert_eq!((levels["selb"], levels["selt"]), (Some(true), Some(false)));
    }

    #[test]
    fn missing_size_fails() {
        let text = std::fs::read_to_string("designs/ihp_sg13g2.toml").unwrap().replace("mn_ref =", "mn_reference =");
        let description = Description::parse(&text).unwrap();
        let error = build(&description, "rotation_switch").unwrap_err().to_string();
        assert!(error.contains("no size for rotation_switch.mn_ref"), "{error}");
    }
}
