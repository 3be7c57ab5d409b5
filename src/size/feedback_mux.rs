use anyhow::{bail, ensure, Result};

use super::gates::{self, ff, ps, Corner, Devices, Edge, Gate, Node, KitData, Pull};
use crate::design::{Row, Size};
use crate::gmid::Tables;
use crate::kit::Kit;
use crate::netlist::{Circuit, Kind, Role};

pub use crate::theory::TAPS;

/// A tap edge at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct TapEdge {
    pub corner: String,
    pub edge_20_80_s: f64,
}

#[derive(Debug, Clone)]
pub struct Target {
    /// corner of the gate ratios and fanouts
    pub typical: String,
    pub edges: Vec<TapEdge>,
    /// load on a tap without its buffer
    pub tap_load_f: f64,
    /// most that the buffer may add to a tap's load, as a fraction of it
    pub buffer_share: f64,
    /// gate load of each PFD input
    pub pfd_input_f: f64,
    pub fref_max_hz: f64,
    pub fanout: f64,
    pub budget: usize,
    pub data: KitData,
    pub row: Row,
}

/// Figures of one tap edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    pub corner: String,
    pub edge_20_80_s: f64,
    /// tap at VDD/2 to the PFD input at VDD/2, the same on both paths
    pub delay_s: f64,
    pub output_20_80_s: f64,
    /// time for the pull-up to bring the multiplexer node to VDD/2 after a tap falls
    pub recover_s: f64,
    /// the multiplexer node's low level against its pull-up, and the NMOS threshold it must stay
    /// below half of
    pub low_v: f64,
    pub threshold_v: f64,
}

#[derive(Debug, Clone)]
pub struct Sized {
    pub circuit: Circuit,
    pub paths: Vec<Path>,
    pub buffer_f: f64,
    pub devices: usize,
    pub report: Vec<String>,
}

pub fn size(kit: &Kit, tables: &Tables, target: &Target) -> Result<Sized> {
    ensure!(target.fanout > 1.0, "a fanout of {} does not taper", target.fanout);
    ensure!(target.tap_load_f > 0.0 && target.buffer_share > 0.0, "tap load and buffer share must be positive");
    ensure!(target.pfd_input_f > 0.0 && target.fref_max_hz > 0.0, "PFD load and frequency must be positive");
    ensure!(!target.edges.is_empty(), "no tap edge to time the multiplexer at");
    let typical = Corner::new(kit, tables, &target.typical, &target.data)?;
    let names: Vec<String> = target.edges.iter().map(|edge| edge.corner.clone()).collect();
    let corners = gates::corners(kit, tables, &names, &target.data)?;
    let l = gates::shortest(kit, Kind::Nmos).max(gates::shortest(kit, Kind::Pmos));
    let ratio = gates::balance(&typical, l)?;

    let buffer = gates::inverter_for_load(kit, &typical, target.buffer_share * target.tap_load_f, l, ratio)?;
    let restorer = gates::inverter_for_load(kit, &typical, target.pfd_input_f / target.fanout, l, ratio)?;
    let pass = buffer.0;

    // the pull-up is as strong as it may be while the selected path holds the node below half the
    // NMOS threshold at every corner
    let strongest = l / buffer.1.w;
    let weakest = tables.get(Kind::Pmos, &target.typical)?.lengths().into_iter().fold(l, f64::max) / gates::least(kit, target.data.narrowest_um, Kind::Pmos);
    let margin = |length_per_width: f64| -> Result<f64> {
        let pull_up = gates::weak(kit, target.data.narrowest_um, Kind::Pmos, length_per_width);
        let mut least = f64::INFINITY;
        for corner in &corners {
            let level = corner.fight(&Pull::series(Kind::Nmos, &[(pass, Gate::On), (buffer.0, Gate::On)]), &Pull::new(Kind::Pmos, pull_up, Gate::On))?;
            least = least.min(corner.threshold(Kind::Nmos, l)? / 2.0 - level);
        }
        Ok(least)
    };
    let pull_up = match gates::solve(strongest, weakest, 0.0, margin)? {
        Some(weakness) => gates::weak(kit, target.data.narrowest_um, Kind::Pmos, weakness),
        None => bail!("feedback_mux: no pull-up down to the least width and the longest length lets the selected path hold its node low"),
    };

    let devices = build(kit, target.row, buffer, pass, restorer, pull_up)?;
    let mut paths = Vec::new();
    for (corner, edge) in corners.iter().zip(&target.edges) {
        paths.push(path(corner, target, &devices, edge)?);
    }
    let count = devices.count();
    let buffer_f = typical.gate(Kind::Nmos, devices.size("mn_buffer0")?)? + typical.gate(Kind::Pmos, devices.size("mp_buffer0")?)?;
    let circuit = circuit(devices.list);
    check(&paths, target, buffer_f, count)?;

    let mut report = vec![format!(
        "feedback_mux: {count} devices (budget {}); buffer {:.3} / {:.3} um, pull-up {:.3} / {:.3} um",
        target.budget,
        buffer.0.w,
        buffer.1.w,
        pull_up.w,
        pull_up.l
    )];
    report.push(format!("feedback_mux: buffer load on each tap {} at {}, {:.1} % of the tap's {}", ff(buffer_f), target.typical, 100.0 * buffer_f / target.tap_load_f, ff(target.tap_load_f)));
    for path in &paths {
        report.push(format!(
            "feedback_mux: {} tap edge {}: tap to PFD input {}, output edge {}, node recovers in {}, low at {:.0} mV against a threshold of {:.0} mV",
            path.corner,
            ps(path.edge_20_80_s),
            ps(path.delay_s),
            ps(path.output_20_80_s),
            ps(path.recover_s),
            path.low_v * 1e3,
            path.threshold_v * 1e3
        ));
    }
    Ok(Sized { circuit, paths, buffer_f, devices: count, report })
}

fn build(kit: &Kit, row: Row, buffer: (Size, Size), pass: Size, restorer: (Size, Size), pull_up: Size) -> Result<Devices<'_>> {
    let mut devices = Devices::new(kit, row);
    for tap in 0..TAPS {
        let (input, buffered) = (format!("tap{tap}"), format!("buffered{tap}"));
        devices.add(&format!("mp_buffer{tap}"), Kind::Pmos, Role::Select, &buffered, &input, "vdd", buffer.1)?;
        devices.add(&format!("mn_buffer{tap}"), Kind::Nmos, Role::Select, &buffered, &input, "vss", buffer.0)?;
        // the last tap is the one before the cell that rot selects
        let select = format!("rot{}", (tap + 1) % TAPS);
        devices.add(&format!("mn_pass{tap}"), Kind::Nmos, Role::Select, "selected", &select, &buffered, pass)?;
    }

    // the reference path: the same buffer and an always-on gate into a node that carries the
    // drains of seven more gates, held off
    devices.add("mp_buffer_ref", Kind::Pmos, Role::Select, "buffered_ref", "ref_line", "vdd", buffer.1)?;
    devices.add("mn_buffer_ref", Kind::Nmos, Role::Select, "buffered_ref", "ref_line", "vss", buffer.0)?;
    devices.add("mn_pass_ref", Kind::Nmos, Role::Select, "dummy", "vdd", "buffered_ref", pass)?;
    for index in 1..TAPS {
        devices.add(&format!("mn_off{index}"), Kind::Nmos, Role::Select, "dummy", "vss", "vss", pass)?;
    }

    // NMOS gates pass the buffered tap's falling edge, which the PFD times, at full strength; the
    // weak pull-ups finish the rising edge, which an NMOS gate leaves a threshold below VDD, so the
    // restorers never depend on that level
    for (node, output) in [("selected", "fb"), ("dummy", "ref")] {
        devices.add(&format!("mp_pull_{output}"), Kind::Pmos, Role::Select, node, "vss", "vdd", pull_up)?;
        devices.add(&format!("mp_restore_{output}"), Kind::Pmos, Role::Select, output, node, "vdd", restorer.1)?;
        devices.add(&format!("mn_restore_{output}"), Kind::Nmos, Role::Select, output, node, "vss", restorer.0)?;
    }
    Ok(devices)
}

fn circuit(devices: Vec<crate::netlist::Mos>) -> Circuit {
    let mut ports: Vec<String> = (0..TAPS).map(|tap| format!("tap{tap}")).collect();
    ports.push("ref_line".into());
    ports.extend((0..TAPS).map(|tap| format!("rot{tap}")));
    ports.extend(["fb", "ref", "vdd", "vss"].iter().map(|port| port.to_string()));
    Circuit { name: "feedback_mux".into(), ports, vdd: "vdd".into(), vss: "vss".into(), devices }
}

/// The selected path at one tap edge. The buffer output and the multiplexer node are taken as one
/// node behind the buffer's NMOS and the gate in series.
fn path(corner: &Corner, target: &Target, devices: &Devices, edge: &TapEdge) -> Result<Path> {
    ensure!(edge.edge_20_80_s > 0.0, "tap edge of {} s at {}", edge.edge_20_80_s, edge.corner);
    let size = |name: &str| devices.size(name);
    let gate = |kind, name: &str| -> Result<f64> { corner.gate(kind, size(name)?) };
    let drain = |kind, name: &str| -> Result<f64> { Ok(corner.drain(kind, size(name)?.w)) };
    let overlap = |kind: Kind, name: &str| -> Result<f64> { Ok(corner.data.overlap(kind) * size(name)?.w) };
    let tap = Edge::from_20_80(edge.edge_20_80_s);

    let node_load = drain(Kind::Nmos, "mn_buffer0")? + drain(Kind::Pmos, "mp_buffer0")? + (TAPS as f64 + 1.0) * drain(Kind::Nmos, "mn_pass0")?
        + drain(Kind::Pmos, "mp_pull_fb")?
        + gate(Kind::Nmos, "mn_restore_fb")?
        + gate(Kind::Pmos, "mp_restore_fb")?;
    let stack = Pull::series(Kind::Nmos, &[(size("mn_pass0")?, Gate::On), (size("mn_buffer0")?, Gate::Input)]);
    let pull_up = Pull::new(Kind::Pmos, size("mp_pull_fb")?, Gate::On);
    let node = Node {
        pull_down: vec![stack.clone()],
        pull_up: vec![pull_up.clone(), Pull::new(Kind::Pmos, size("mp_buffer0")?, Gate::Input)],
        load: node_load,
        coupling: overlap(Kind::Nmos, "mn_buffer0")? + overlap(Kind::Pmos, "mp_buffer0")?,
    };
    let falls = corner.switch(&node, true, tap.transition)?;
    // the buffer's PMOS lifts the node only to a threshold below VDD through the gate, so the
    // pull-up is taken to recover it alone
    let recovery = Node { pull_up: vec![pull_up.clone()], ..node.clone() };
    let recovers = corner.switch(&recovery, false, tap.transition)?;
    let restorer = Node {
        pull_down: vec![Pull::new(Kind::Nmos, size("mn_restore_fb")?, Gate::Input)],
        pull_up: vec![Pull::new(Kind::Pmos, size("mp_restore_fb")?, Gate::Input)],
        load: target.pfd_input_f + drain(Kind::Nmos, "mn_restore_fb")? + drain(Kind::Pmos, "mp_restore_fb")?,
        coupling: overlap(Kind::Nmos, "mn_restore_fb")? + overlap(Kind::Pmos, "mp_restore_fb")?,
    };
    let output = corner.switch(&restorer, false, falls.transition)?;
    let low_v = corner.fight(&stack.on(), &pull_up)?;
    Ok(Path {
        corner: edge.corner.clone(),
        edge_20_80_s: edge.edge_20_80_s,
        delay_s: falls.delay + output.delay,
        output_20_80_s: output.time_20_80(),
        recover_s: recovers.delay,
        low_v,
        threshold_v: corner.threshold(Kind::Nmos, size("mn_restore_fb")?.l)?,
    })
}

/// The buffer must keep to its share of the tap load, every node must recover within a quarter of
/// the shortest period and sit below half the threshold when pulled low, and the cell must fit its
/// budget.
pub fn check(paths: &[Path], target: &Target, buffer_f: f64, devices: usize) -> Result<()> {
    let share = buffer_f / target.tap_load_f;
    if !(share <= target.buffer_share * (1.0 + 1e-6)) {
        bail!("feedback_mux: the buffer adds {:.1} % to a tap's load, over {:.1} %", 100.0 * share, 100.0 * target.buffer_share);
    }
    ensure!(!paths.is_empty(), "feedback_mux: no path predicted");
    let quarter = 0.25 / target.fref_max_hz;
    for path in paths {
        if !(path.recover_s <= quarter) {
            bail!("feedback_mux: the node recovers in {} at {}, over a quarter period of {}", ps(path.recover_s), path.corner, ps(quarter));
        }
        if !(path.low_v <= path.threshold_v / 2.0) {
            bail!("feedback_mux: the selected node sits at {:.0} mV at {}, over half the threshold of {:.0} mV", path.low_v * 1e3, path.corner, path.threshold_v * 1e3);
        }
    }
    gates::within_budget("feedback_mux", devices, target.budget)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::size::gates::tests::{data, kit, tables, ROW};

    fn target() -> Target {
        let edge = |corner: &str, edge_ps: f64| TapEdge { corner: corner.into(), edge_20_80_s: edge_ps * 1e-12 };
        Target {
            typical: "tt".into(),
            edges: vec![edge("tt", 100.0), edge("ss_hot", 120.0), edge("ff_cold", 60.0), edge("ss_cold", 120.0)],
            tap_load_f: 40e-15,
            buffer_share: 0.05,
            pfd_input_f: 2e-15,
            fref_max_hz: 600e6,
            fanout: 3.0,
            budget: 40,
            data: data(),
            row: ROW,
        }
    }

    #[test]
    fn sized_multiplexer_fits_its_budget() {
        let sized = size(&kit(), &tables(), &target()).unwrap();
        assert_eq!(sized.devices, 40);
        assert!(sized.buffer_f <= 0.05 * 40e-15 * 1.000001);
        assert!(sized.circuit.to_spice(&kit()).is_ok());
        // the reference path copies the selected one
        let c = &sized.circuit;
        assert_eq!(c.device("mn_pass_ref").unwrap().w_um, c.device("mn_pass3").unwrap().w_um);
        assert_eq!(c.devices.iter().filter(|device| device.drain == "dummy").count(), c.devices.iter().filter(|device| device.drain == "selected").count());
    }

    #[test]
    fn rot_selects_the_tap_before_its_cell() {
        let sized = size(&kit(), &tables(), &target()).unwrap();
        for rot in 0..TAPS {
            let pass = sized.circuit.devices.iter().find(|device| device.gate == format!("rot{rot}")).unwrap();
            assert_eq!(pass.source, format!("buffered{}", (rot + TAPS - 1) % TAPS));
        }
    }

    fn path(corner: &str) -> Path {
        Path { corner: corner.into(), edge_20_80_s: 100e-12, delay_s: 80e-12, output_20_80_s: 30e-12, recover_s: 200e-12, low_v: 0.1, threshold_v: 0.44 }
    }

    #[test]
    fn limits_just_past_fail() {
        let target = target();
        let paths = [path("tt"), path("ss_hot")];
        assert!(check(&paths, &target, 2e-15, 40).is_ok());
        let error = check(&paths, &target, 2.01e-15, 40).unwrap_err().to_string();
        assert!(error.contains("5.0 % to a tap's load, over 5.0 %") || error.contains("over 5.0 %"), "{error}");
        let error = check(&paths, &target, 2e-15, 41).unwrap_err().to_string();
        assert!(error.contains("41 devices, over its budget of 40"), "{error}");
        for (index, order) in [[0, 1], [1, 0]].iter().enumerate() {
            let mut late = [path("tt"), path("ss_hot")];
            late[order[0]].recover_s = 417e-12;
            let error = check(&late, &target, 2e-15, 40).unwrap_err().to_string();
            assert!(error.contains("recovers in 417.0 ps"), "{index}: {error}");
            let mut high = [path("tt"), path("ss_hot")];
            high[order[0]].low_v = 0.221;
            let error = check(&high, &target, 2e-15, 40).unwrap_err().to_string();
            assert!(error.contains("221 mV"), "{index}: {error}");
        }
        assert!(check(&[], &target, 2e-15, 40).is_err());
    }

    #[test]
    fn tiny_tap_load_leaves_no_room_for_a_buffer() {
        let mut target = target();
        target.tap_load_f = 5e-15;
        let error = size(&kit(), &tables(), &target).unwrap_err().to_string();
        assert!(error.contains("to a tap's load"), "{error}");
    }

    #[test]
    fn garbled_edge_fails() {
        let mut target = target();
        target.edges[2].edge_20_80_s = -1.0;
        assert!(size(&kit(), &tables(), &target).is_err());
        target.edges.clear();
        assert!(size(&kit(), &tables(), &target).is_err());
    }
}
