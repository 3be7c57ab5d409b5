use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};

use crate::bench::ngspice::{Ngspice, Output};
use crate::cells;
use crate::design::Description;
use crate::kit::{Corner, Kit};
use crate::netlist::{Circuit, Kind, Mos, Role};
use crate::size::Block;

/// Half period of the stimulus: long enough for the pair near the lowest lock point on both kits.
const HALF_S: f64 = 4e-9;
const START_S: f64 = 0.1e-9;

/// A minimum inverter in the kit's least widths times the block's multiples.
pub fn inverter(kit: &Kit, name: &str, nmos: f64, pmos: f64) -> Circuit {
    let device = |kind: Kind, multiple: f64| {
        let (limits, rail, prefix) = match kind {
            Kind::Nmos => (&kit.devices.nmos, "vss", "mn"),
            Kind::Pmos => (&kit.devices.pmos, "vdd", "mp"),
        };
        Mos {
            name: prefix.into(),
            kind,
            role: Role::Select,
            drain: "out".into(),
            gate: "in".into(),
            source: rail.into(),
            w_um: multiple * limits.min_w_um,
            l_um: limits.min_l_um,
            fingers: 1,
        }
    };
    Circuit {
        name: name.into(),
        ports: ["in", "out", "vdd", "vss"].iter().map(|net| net.to_string()).collect(),
        vdd: "vdd".into(),
        vss: "vss".into(),
        devices: vec![device(Kind::Nmos, nmos), device(Kind::Pmos, pmos)],
    }
}

/// One trial's chain: the pair under test between a driving pair and a loading pair, each tap
/// with a feedback buffer, prev selected through a select gate and ref held.
fn chain(text: &mut String, trial: usize, bias: usize) -> Result<()> {
    let cell = |name: &str| format!("{name}_{trial}");
    let (switch, delay) = (cell("rotation_switch"), cell("delay_cell"));
    let (vbn, vbp) = (format!("vbn{bias}"), format!("vbp{bias}"));
    writeln!(text, "Xselect_{trial} sel_in sel_{trial} vdd vss select_gate")?;
    let mut input = "source".to_string();
    for (stage, tap) in ["drive", "test", "load"].iter().zip(0..3) {
        writeln!(text, "Xswitch_{stage}_{trial} {input} vss sel_{trial} in_{stage}_{trial} vdd vss {switch}")?;
        writeln!(text, "Xcell_{stage}_{trial} in_{stage}_{trial} tap{tap}_{trial} {vbn} {vbp} vdd vss {delay}")?;
        writeln!(text, "Xbuffer_{stage}_{trial} tap{tap}_{trial} out{tap}_{trial} vdd vss feedback_buffer")?;
        input = format!("tap{tap}_{trial}");
    }
    Ok(())
}

/// Every trial description at one corner, each at its own vctrl, biased through the planned
/// transfer of bias_gen without its output resistance. Both edges are measured from tap0 to tap1
/// at mid-rail.
pub fn deck(kit: &Kit, ngspice: &Ngspice, block: &Block, trials: &[(&Description, f64)], corner: &Corner) -> Result<String> {
    let rules = &block.pair;
    let mut text = String::from("pair_delay: rotation_switch plus delay_cell of sized descriptions\n");
    text += &ngspice.models(&corner.section);
    writeln!(text, ".temp {}", corner.temp)?;
    text += &inverter(kit, "feedback_buffer", rules.buffer_nmos, rules.buffer_pmos).to_spice(kit)?;
    text += &inverter(kit, "select_gate", rules.buffer_nmos, rules.buffer_pmos).to_spice(kit)?;
    let vdd = corner.vdd;
    writeln!(text, "vdd vdd 0 {vdd}\nvss vss 0 0\nvsel_in sel_in 0 {vdd}")?;
    writeln!(text, "vsource source 0 pulse(0 {vdd} {START_S:e} 20p 20p {HALF_S:e} {:e})", 4.0 * HALF_S)?;
    for (index, (description, vctrl)) in trials.iter().enumerate() {
        for name in cells::NAMES {
            let (mut circuit, _) = cells::build(description, name)?;
            circuit.name = format!("{name}_{index}");
            text += &circuit.to_spice(kit)?;
        }
        let vbn = block.window.vbn(*vctrl, vdd);
        writeln!(text, "vbn{index} vbn{index} 0 {vbn}\nvbp{index} vbp{index} 0 {}", vdd - vbn)?;
        chain(&mut text, index, index)?;
    }
    writeln!(text, ".tran 1p {:e} 0 10p", START_S + 2.0 * HALF_S + 0.1e-9)?;
    let half = vdd / 2.0;
    for index in 0..trials.len() {
        writeln!(text, ".meas tran rise_{index} trig v(tap0_{index}) val={half} rise=1 targ v(tap1_{index}) val={half} rise=1")?;
        writeln!(text, ".meas tran fall_{index} trig v(tap0_{index}) val={half} fall=1 targ v(tap1_{index}) val={half} fall=1")?;
        writeln!(text, ".meas tran high_{index} find v(tap1_{index}) at={:e}", START_S + HALF_S)?;
        writeln!(text, ".meas tran low_{index} find v(tap1_{index}) at={:e}", START_S + 2.0 * HALF_S + 0.1e-9)?;
    }
    text += ".end\n";
    Ok(text)
}

/// Rise and fall of one trial from its run.
fn read(output: &Output, index: usize, vdd: f64) -> Result<(f64, f64)> {
    let (rise, fall) = (output.value(&format!("rise_{index}"))?, output.value(&format!("fall_{index}"))?);
    ensure!(rise > 0.0 && fall > 0.0, "trial {index} did not pass both edges, see {}", output.log().display());
    // each edge must have settled before the next, or a measure finds the wrong crossing
    let (high, low) = (output.value(&format!("high_{index}"))?, output.value(&format!("low_{index}"))?);
    ensure!(
        high > 0.9 * vdd && low < 0.1 * vdd,
        "trial {index} did not settle within a half period of {:.0} ns, see {}",
        HALF_S * 1e9,
        output.log().display()
    );
    Ok((rise, fall))
}

/// Rise and fall of every trial at every corner, s, indexed [trial][corner]: one ngspice run per
/// corner, in parallel, each in its own folder.
pub fn delays(
    kit: &Kit,
    ngspice: &Ngspice,
    block: &Block,
    descriptions: &[Description],
    points: &[(Corner, Vec<f64>)],
    folder: &Path,
) -> Result<Vec<Vec<(f64, f64)>>> {
    ensure!(!descriptions.is_empty(), "no trials to run");
    let folders: Vec<PathBuf> = points.iter().map(|(corner, _)| folder.join(&corner.name)).collect();
    let runs: Vec<Result<Vec<(f64, f64)>>> = std::thread::scope(|scope| {
        let handles: Vec<_> = points
            .iter()
            .zip(&folders)
            .map(|((corner, vctrl), folder)| {
                scope.spawn(move || -> Result<Vec<(f64, f64)>> {
                    ensure!(vctrl.len() == descriptions.len(), "one vctrl per trial is needed");
                    let trials: Vec<(&Description, f64)> = descriptions.iter().zip(vctrl.iter().copied()).collect();
                    let output = ngspice.run(folder, &deck(kit, ngspice, block, &trials, corner)?)?;
                    (0..trials.len()).map(|index| read(&output, index, corner.vdd)).collect()
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("pair run panicked")).collect()
    });
    let mut by_corner = Vec::new();
    for (run, (corner, _)) in runs.into_iter().zip(points) {
        by_corner.push(run.with_context(|| format!("pair runs at {}", corner.name))?);
    }
    Ok((0..descriptions.len()).map(|trial| by_corner.iter().map(|corner| corner[trial]).collect()).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    const RUN: &str = "rise_0 = 1.5e-10\nfall_0 = 1.4e-10\nhigh_0 = 1.2\nlow_0 = 0.001\n";

    #[test]
    fn settled_edges_are_read() {
        assert_eq!(read(&Output::parse(RUN), 0, 1.2).unwrap(), (1.5e-10, 1.4e-10));
    }

    #[test]
    fn missing_garbled_and_unsettled_runs_fail() {
        for (log, expected) in [
            (RUN.replace("fall_0 = 1.4e-10\n", ""), "no value for fall_0"),
            (RUN.replace("rise_0 = 1.5e-10", "rise_0 = x"), "no number for rise_0"),
            (RUN.replace("rise_0 = 1.5e-10", "rise_0 = -1.5e-10"), "did not pass both edges"),
            (RUN.replace("high_0 = 1.2", "high_0 = 1.07"), "did not settle"),
            (RUN.replace("low_0 = 0.001", "low_0 = 0.13"), "did not settle"),
        ] {
            let error = format!("{:#}", read(&Output::parse(&log), 0, 1.2).unwrap_err());
            assert!(error.contains(expected), "{error}");
        }
        // just inside the settling bounds
        let inside = RUN.replace("high_0 = 1.2", "high_0 = 1.081").replace("low_0 = 0.001", "low_0 = 0.119");
        assert!(read(&Output::parse(&inside), 0, 1.2).is_ok());
    }
}
