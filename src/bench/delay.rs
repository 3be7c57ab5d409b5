use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{bail, ensure, Context, Result};

use crate::bench::ngspice::{Ngspice, Output};
use crate::design::Row;
use crate::kit::{Corner, Kit};
use crate::netlist::read::{scale_starving, Subcircuit, Subcircuits};

const DECK: &str = include_str!("../../benches/cell_delay.sp");

/// vctrl stays this far from either rail.
pub const WINDOW_MARGIN_V: f64 = 0.30;
pub const VCTRL_STEP_V: f64 = 0.05;
const START_S: f64 = 0.1e-9;
const TAIL_S: f64 = 20e-12;
// four feedback buffers and the select gate
const OTHER_TRANSISTORS: usize = 10;

/// The half periods that one point may try: the first, doubled at most `doublings` times. Below
/// the first point whose delay passes `deepest_s` no point is run, because the delay only grows
/// towards the bottom of the window and the slow end is a row of its own.
#[derive(Debug, Clone, Copy)]
pub struct Settle {
    pub first_half_s: f64,
    pub doublings: u32,
    pub deepest_s: f64,
}

/// 1 ns to 256 ns, and no point below one of 10 ns.
pub const SETTLE: Settle = Settle { first_half_s: 1e-9, doublings: 8, deepest_s: 10e-9 };

impl Settle {
    fn half(&self, step: u32) -> f64 {
        self.first_half_s * f64::from(1u32 << step)
    }

    /// The first step whose half period is at least four delays of the point before.
    fn first_step(&self, longest_s: f64) -> u32 {
        (0..=self.doublings).find(|&step| self.half(step) >= 4.0 * longest_s).unwrap_or(self.doublings)
    }
}

#[derive(Debug, Clone)]
pub struct Sweep {
    pub corners: Vec<Corner>,
    /// Control voltages to run; empty for the window in 50 mV steps.
    pub vctrl: Vec<f64>,
    pub stages: bool,
    pub jobs: usize,
    pub settle: Settle,
    /// Reference frequencies whose lock points the table gives.
    pub lock_hz: Vec<f64>,
    pub lock_steps: usize,
}

#[derive(Debug, Clone)]
pub struct Point {
    pub vctrl: f64,
    pub rise_s: f64,
    pub fall_s: f64,
    /// Rise and fall of every stage, in the order of the stage names.
    pub stages: Vec<(f64, f64)>,
    pub half_s: f64,
    pub simulated_s: f64,
    pub analysis_s: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct CornerRun {
    pub corner: Corner,
    pub points: Vec<Point>,
    /// per reference frequency, None where the points run do not bracket T/8
    pub locks: Vec<(f64, Option<Lock>)>,
    /// points left out below a delay past the deepest
    pub beyond: Vec<f64>,
}

#[derive(Debug, Clone)]
pub struct Characterization {
    pub netlists: Vec<PathBuf>,
    pub transistors: usize,
    pub stage_names: Vec<String>,
    pub corners: Vec<CornerRun>,
    pub deepest_s: f64,
}

/// Secant steps that refine a lock point, and how close to T/8 the last one must come.
pub const LOCK_STEPS: usize = 3;
const LOCK_TOLERANCE: f64 = 0.005;

/// Where the rising delay of the pair equals T/8, and the delay gain there.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Lock {
    pub vctrl: f64,
    /// magnitude of d(delay)/d(vctrl)
    pub gain_s_per_v: f64,
}

/// The vctrl where the delay reaches the target and the gain there, from two (vctrl, delay)
/// points, taking the delay as exponential in vctrl between them.
fn estimate(a: (f64, f64), b: (f64, f64), target_s: f64) -> Lock {
    let slope = (b.1.ln() - a.1.ln()) / (b.0 - a.0);
    Lock { vctrl: b.0 - (b.1 / target_s).ln() / slope, gain_s_per_v: (target_s * slope).abs() }
}

/// Neighbouring points whose rising delays lie on either side of the target.
fn bracket(points: &[Point], target_s: f64) -> Option<(&Point, &Point)> {
    points.windows(2).find_map(|pair| {
        let (low, high) = (&pair[0], &pair[1]);
        let across = (low.rise_s - target_s) * (high.rise_s - target_s) <= 0.0;
        (across && low.rise_s > 0.0 && high.rise_s > 0.0 && low.rise_s != high.rise_s).then_some((low, high))
    })
}

#[derive(Debug, Clone)]
struct Stage {
    name: String,
    from: (String, bool),
    to: (String, bool),
}

/// vctrl from 0.3 V to vdd - 0.3 V in 50 mV steps, with the top of the window as the last point.
pub fn window(vdd: f64) -> Vec<f64> {
    let high = round_mv(vdd - WINDOW_MARGIN_V);
    let mut points = Vec::new();
    let mut step = 0;
    loop {
        let vctrl = round_mv(WINDOW_MARGIN_V + step as f64 * VCTRL_STEP_V);
        if vctrl >= high - 1e-6 {
            break;
        }
        points.push(vctrl);
        step += 1;
    }
    points.push(high);
    points
}

fn round_mv(volts: f64) -> f64 {
    (volts * 1000.0).round() / 1000.0
}

/// The stage outputs n1, n2 and so on of delay_cell alternate in polarity, so a cell that does
/// not invert has an odd number of them.
fn stage_path(cell: &Subcircuit) -> Result<Vec<Stage>> {
    let found = cell.numbered_nets("n");
    let count = found.len() as u32;
    let consecutive = found.iter().copied().eq(1..=count);
    ensure!(
        count > 0 && consecutive && count % 2 == 1,
        "stage delays need a delay_cell with internal nets n1 to nK, K odd, found {found:?}"
    );
    let mut nodes = vec![("tap0".to_string(), false), ("in1".to_string(), false)];
    nodes.extend((1..=count).map(|k| (format!("xcell.n{k}"), k % 2 == 1)));
    nodes.push(("tap1".to_string(), false));
    let mut names = vec!["switch".to_string()];
    names.extend((1..=count + 1).map(|k| format!("stage{k}")));
    Ok(names
        .into_iter()
        .zip(nodes.windows(2))
        .map(|(name, pair)| Stage { name, from: pair[0].clone(), to: pair[1].clone() })
        .collect())
}

fn stage_measures(vdd: f64, stages: &[Stage]) -> String {
    let mut text = String::new();
    for edge in ["rise", "fall"] {
        for stage in stages {
            let direction = |inverted: bool| if (edge == "rise") == inverted { "fall" } else { "rise" };
            let _ = writeln!(
                text,
                ".meas tran {}_{edge} trig v({}) val={} {}=1 targ v({}) val={} {}=1",
                stage.name,
                stage.from.0,
                vdd / 2.0,
                direction(stage.from.1),
                stage.to.0,
                vdd / 2.0,
                direction(stage.to.1)
            );
        }
    }
    text
}

fn deck(ngspice: &Ngspice, corner: &Corner, netlists: &[PathBuf], vctrl: f64, half: f64, stages: &[Stage]) -> String {
    let (title, body) = DECK.split_once('\n').unwrap_or((DECK, ""));
    let stop = START_S + 2.0 * half + TAIL_S;
    let mut text = format!("{title}\n");
    text += &ngspice.models(&corner.section);
    let _ = writeln!(text, ".temp {}", corner.temp);
    for netlist in netlists {
        let _ = writeln!(text, ".include {}", netlist.display());
    }
    let _ = writeln!(text, ".param vsupply={} vctrl={vctrl} start={START_S:e} half={half:e} stop={stop:e}", corner.vdd);
    text += &stage_measures(corner.vdd, stages);
    text + body
}

/// tap1 must have reached the rail before the falling edge and be back at the end, so that the
/// falling edge starts from a settled line.
fn settled(output: &Output, vdd: f64) -> bool {
    output.get("delay_rise").is_some()
        && output.get("delay_fall").is_some()
        && output.get("tap1_before_fall").is_some_and(|v| v > 0.9 * vdd)
        && output.get("tap1_at_end").is_some_and(|v| v < 0.1 * vdd)
}

/// A cell that does not invert hands on each edge after a positive delay.
fn follows(rise: f64, fall: f64) -> bool {
    rise > 0.0 && fall > 0.0
}

fn next_longest(longest: f64, rise: f64, fall: f64) -> f64 {
    longest.max(rise).max(fall)
}

struct Job<'a> {
    ngspice: &'a Ngspice,
    netlists: &'a [PathBuf],
    stages: &'a [Stage],
    settle: Settle,
    lock_steps: usize,
    run_root: &'a Path,
}

impl Job<'_> {
    fn corner(&self, corner: &Corner, points: &[f64], lock_hz: &[f64]) -> Result<CornerRun> {
        let mut order = points.to_vec();
        order.sort_by(|a, b| b.total_cmp(a));
        order.dedup();

        let mut done = Vec::new();
        let mut beyond = Vec::new();
        let mut longest = 0.0_f64;
        for vctrl in order {
            if longest > self.settle.deepest_s {
                beyond.push(vctrl);
                continue;
            }
            let folder = self.run_root.join(&corner.name).join(format!("vctrl_{vctrl:.3}"));
            let point = self.point(corner, vctrl, longest, &folder)?;
            longest = next_longest(longest, point.rise_s, point.fall_s);
            done.push(point);
        }
        done.sort_by(|a, b| a.vctrl.total_cmp(&b.vctrl));

        let mut locks = Vec::new();
        for &hz in lock_hz {
            locks.push((hz, self.lock(corner, &done, hz)?));
        }
        Ok(CornerRun { corner: corner.clone(), points: done, locks, beyond })
    }

    /// Secant steps on the logarithm of the rising delay from the two points that bracket T/8.
    fn lock(&self, corner: &Corner, points: &[Point], hz: f64) -> Result<Option<Lock>> {
        let target = 1.0 / (8.0 * hz);
        let Some(start) = bracket(points, target) else { return Ok(None) };
        let mut a = (start.0.vctrl, start.0.rise_s);
        let mut b = (start.1.vctrl, start.1.rise_s);
        for step in 0..self.lock_steps {
            let vctrl = estimate(a, b, target).vctrl;
            let folder = self.run_root.join(&corner.name).join(format!("lock_{:.0}MHz_{step}", hz / 1e6));
            let point = self.point(corner, vctrl, a.1.max(b.1), &folder)?;
            (a, b) = (b, (vctrl, point.rise_s));
        }
        let off = b.1 / target - 1.0;
        ensure!(
            off.abs() < LOCK_TOLERANCE,
            "{} lock at {:.0} MHz: the rising delay is still {:.2} % from T/8 after {} secant steps",
            corner.name,
            hz / 1e6,
            off * 100.0,
            self.lock_steps
        );
        Ok(Some(estimate(a, b, target)))
    }

    fn point(&self, corner: &Corner, vctrl: f64, longest: f64, folder: &Path) -> Result<Point> {
        let mut step = self.settle.first_step(longest);
        let (output, half) = loop {
            let half = self.settle.half(step);
            let deck = deck(self.ngspice, corner, self.netlists, vctrl, half, self.stages);
            let output = self.ngspice.run(folder, &deck).with_context(|| format!("{} vctrl={vctrl}", corner.name))?;
            if settled(&output, corner.vdd) {
                break (output, half);
            }
            if step >= self.settle.doublings {
                bail!(
                    "{} vctrl={vctrl}: tap1 did not settle within a half period of {:.0} ns ({} doublings), see {}",
                    corner.name,
                    half * 1e9,
                    self.settle.doublings,
                    output.log().display()
                );
            }
            step += 1;
        };

        let rise = output.value("delay_rise")?;
        let fall = output.value("delay_fall")?;
        if !follows(rise, fall) {
            bail!("{} vctrl={vctrl}: delay not positive, so tap1 does not follow tap0 (an inverting cell?)", corner.name);
        }
        let mut stages = Vec::new();
        for stage in self.stages {
            let rise = output.value(&format!("{}_rise", stage.name)).with_context(|| format!("{} vctrl={vctrl}", corner.name))?;
            let fall = output.value(&format!("{}_fall", stage.name)).with_context(|| format!("{} vctrl={vctrl}", corner.name))?;
            stages.push((rise, fall));
        }
        eprintln!(
            "characterize: {} vctrl {vctrl:.4} V: {:.1} / {:.1} ps (half period {:.0} ns)",
            corner.name,
            rise * 1e12,
            fall * 1e12,
            half * 1e9
        );
        Ok(Point {
            vctrl,
            rise_s: rise,
            fall_s: fall,
            stages,
            half_s: half,
            simulated_s: START_S + 2.0 * half + TAIL_S,
            analysis_s: output.analysis_s,
        })
    }
}

/// Delay of rotation_switch plus delay_cell, from a netlist that defines both, against vctrl at the
/// kit's corners. Each corner is stepped from the top of the window down in its own run folders,
/// and up to `jobs` corners run at once.
pub fn characterize(kit: &Kit, ngspice: &Ngspice, netlists: &[PathBuf], sweep: &Sweep, run_root: &Path) -> Result<Characterization> {
    ensure!(!sweep.corners.is_empty(), "no corner to run");
    let cells = Subcircuits::read(netlists)?;
    let models = [kit.devices.nmos.model.as_str(), kit.devices.pmos.model.as_str()];
    let mut pair = 0;
    for name in ["rotation_switch", "delay_cell"] {
        let count = cells.cell(name)?.count_devices(&models).with_context(|| format!("subcircuit {name}"))?;
        ensure!(count > 0, "no {} or {} devices in subcircuit {name}", models[0], models[1]);
        pair += count;
    }
    let stages = if sweep.stages { stage_path(cells.cell("delay_cell")?)? } else { Vec::new() };
    let netlists: Vec<PathBuf> = netlists
        .iter()
        .map(|path| path.canonicalize().with_context(|| format!("cannot find netlist {}", path.display())))
        .collect::<Result<_>>()?;

    let job = Job { ngspice, netlists: &netlists, stages: &stages, settle: sweep.settle, lock_steps: sweep.lock_steps, run_root };
    let results: Vec<Mutex<Option<Result<CornerRun>>>> = sweep.corners.iter().map(|_| Mutex::new(None)).collect();
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        for _ in 0..sweep.jobs.clamp(1, sweep.corners.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(corner) = sweep.corners.get(index) else { break };
                let points = if sweep.vctrl.is_empty() { window(corner.vdd) } else { sweep.vctrl.clone() };
                let result = job.corner(corner, &points, &sweep.lock_hz);
                *results[index].lock().unwrap() = Some(result);
            });
        }
    });

    let mut corners = Vec::new();
    for result in results {
        corners.push(result.into_inner().unwrap().context("a corner was not run")??);
    }
    Ok(Characterization {
        netlists,
        transistors: 4 * pair + OTHER_TRANSISTORS,
        stage_names: stages.into_iter().map(|stage| stage.name).collect(),
        corners,
        deepest_s: sweep.settle.deepest_s,
    })
}

/// Copies of the netlists with the starving devices of delay_cell scaled by one factor, written into
/// the folder; a netlist without delay_cell is used as it is.
pub fn scaled_netlists(netlists: &[PathBuf], factor: f64, row: &Row, folder: &Path) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let mut scaled = Vec::new();
    let mut found = false;
    for path in netlists {
        let cells = Subcircuits::read(std::slice::from_ref(path))?;
        if !cells.cells.contains_key("delay_cell") {
            scaled.push(path.clone());
            continue;
        }
        let text = std::fs::read_to_string(path)?;
        let name = path.file_name().context("netlist without a file name")?;
        let copy = folder.join(name);
        std::fs::write(&copy, scale_starving(&text, factor, row).with_context(|| path.display().to_string())?)?;
        scaled.push(copy);
        found = true;
    }
    ensure!(found, "no netlist defines delay_cell, so there is nothing to scale");
    Ok(scaled)
}

impl Characterization {
    pub fn table(&self) -> String {
        let sources: Vec<String> = self.netlists.iter().map(|path| relative(path)).collect();
        let mut text = format!(
            "cells: {}\ndelay from the switch input at vdd/2 to the cell output at vdd/2, prev input selected, ref toggling\nagainst it, biases from vctrl through the planned bias_gen transfer and its 2 kOhm\n",
            sources.join(", ")
        );
        for run in &self.corners {
            let corner = &run.corner;
            let _ = write!(
                text,
                "\ncorner {}: {}, vdd {:.2} V, {} C, {} transistors\n{:>8} {:>8} {:>8} {:>8} {:>8} {:>10}\n",
                corner.name, corner.section, corner.vdd, corner.temp, self.transistors, "vctrl_v", "rise_ps", "fall_ps", "diff_ps",
                "sim_ns", "analysis_s"
            );
            for vctrl in run.beyond.iter().rev() {
                let _ = writeln!(text, "{vctrl:8.3}  not run, below a point slower than {:.1} ns", self.deepest_s * 1e9);
            }
            for point in &run.points {
                let (rise, fall) = (point.rise_s * 1e12, point.fall_s * 1e12);
                let analysis = point.analysis_s.map_or("-".to_string(), |seconds| format!("{seconds:.2}"));
                let _ = writeln!(
                    text,
                    "{:8.3} {rise:8.1} {fall:8.1} {:8.1} {:8.2} {analysis:>10}",
                    point.vctrl,
                    rise - fall,
                    point.simulated_s * 1e9
                );
            }
            for (hz, lock) in &run.locks {
                let target = 1.0 / (8.0 * hz);
                let _ = match lock {
                    Some(lock) => writeln!(
                        text,
                        "lock at {:.0} MHz ({:.1} ps): vctrl {:.4} V, delay gain {:.2} ps/mV",
                        hz / 1e6,
                        target * 1e12,
                        lock.vctrl,
                        lock.gain_s_per_v * 1e9
                    ),
                    None => writeln!(text, "lock at {:.0} MHz ({:.1} ps): outside the points run", hz / 1e6, target * 1e12),
                };
            }
            if !self.stage_names.is_empty() {
                let _ = write!(text, "\nstage delays of {} in ps, rise / fall of the cell input\n{:>8}", corner.name, "vctrl_v");
                for name in &self.stage_names {
                    let _ = write!(text, " {name:>13}");
                }
                text.push('\n');
                for point in &run.points {
                    let _ = write!(text, "{:8.3}", point.vctrl);
                    for (rise, fall) in &point.stages {
                        let _ = write!(text, " {:>13}", format!("{:6.1}/{:6.1}", rise * 1e12, fall * 1e12));
                    }
                    text.push('\n');
                }
            }
        }
        text
    }
}

fn relative(path: &Path) -> String {
    let here = std::env::current_dir().ok();
    here.and_then(|here| path.strip_prefix(here).ok().map(|rest| rest.display().to_string()))
        .unwrap_or_else(|| path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn points(list: &[(f64, f64)]) -> Vec<Point> {
        list.iter()
            .map(|&(vctrl, rise_ps)| Point {
                vctrl,
                rise_s: rise_ps * 1e-12,
                fall_s: rise_ps * 1e-12,
                stages: Vec::new(),
                half_s: 1e-9,
                simulated_s: 2e-9,
                analysis_s: None,
            })
            .collect()
    }

    #[test]
    fn lock_estimate_against_a_hand_calculation() {
        // ln(300/250) / ln(300/200) of the 50 mV step, and 250 ps times ln(1.5) / 50 mV
        let lock = estimate((0.55, 300e-12), (0.60, 200e-12), 250e-12);
        assert!((lock.vctrl - 0.572483).abs() < 1e-6, "{lock:?}");
        assert!((lock.gain_s_per_v * 1e9 - 2.02733).abs() < 1e-4, "{lock:?}");
        let swapped = estimate((0.60, 200e-12), (0.55, 300e-12), 250e-12);
        assert!((swapped.vctrl - lock.vctrl).abs() < 1e-9 && (swapped.gain_s_per_v - lock.gain_s_per_v).abs() < 1e-15);
    }

    #[test]
    fn bracket_takes_the_ends_of_its_interval() {
        let sweep = points(&[(0.50, 400.0), (0.55, 300.0), (0.60, 200.0)]);
        assert_eq!(bracket(&sweep, 250e-12).map(|(a, b)| (a.vctrl, b.vctrl)), Some((0.55, 0.60)));
        assert_eq!(bracket(&sweep, 350e-12).map(|(a, b)| (a.vctrl, b.vctrl)), Some((0.50, 0.55)));
        assert!(bracket(&sweep, 200e-12).is_some());
        assert!(bracket(&sweep, 400e-12).is_some());
        assert!(bracket(&sweep, 199.9e-12).is_none());
        assert!(bracket(&sweep, 400.1e-12).is_none());
    }

    #[test]
    fn bracket_in_either_sense() {
        let rising = points(&[(0.55, 200.0), (0.60, 300.0)]);
        assert!(bracket(&rising, 250e-12).is_some());
        let falling = points(&[(0.55, 300.0), (0.60, 200.0)]);
        assert!(bracket(&falling, 250e-12).is_some());
    }

    #[test]
    fn bracket_needs_two_points_and_delays() {
        assert!(bracket(&points(&[(0.55, 250.0)]), 250e-12).is_none());
        assert!(bracket(&points(&[]), 250e-12).is_none());
        assert!(bracket(&points(&[(0.55, 0.0), (0.60, 200.0)]), 100e-12).is_none());
        assert!(bracket(&points(&[(0.55, 250.0), (0.60, 250.0)]), 250e-12).is_none());
    }

    #[test]
    fn window_ends_at_the_top() {
        let points = window(1.2);
        assert_eq!(points.first(), Some(&0.3));
        assert_eq!(points.last(), Some(&0.9));
        assert_eq!(points.len(), 13);
        let points = window(1.08);
        assert_eq!(&points[points.len() - 2..], [0.75, 0.78]);
    }

    #[test]
    fn half_period_starts_at_four_delays() {
        assert_eq!(SETTLE.first_step(0.0), 0);
        assert_eq!(SETTLE.first_step(249e-12), 0);
        assert_eq!(SETTLE.first_step(251e-12), 1);
        assert_eq!(SETTLE.first_step(1e-6), SETTLE.doublings);
        assert_eq!(SETTLE.half(SETTLE.doublings), 256e-9);
    }

    #[test]
    fn stage_measures_follow_polarity() {
        let cell = Subcircuit {
            ports: vec![],
            lines: vec!["Xmn1 n1 in x1n vss sg13_lv_nmos".into(), "Xmn2 out n1 x2n vss sg13_lv_nmos".into()],
        };
        let stages = stage_path(&cell).unwrap();
        let names: Vec<_> = stages.iter().map(|stage| stage.name.as_str()).collect();
        assert_eq!(names, ["switch", "stage1", "stage2"]);
        let text = stage_measures(1.2, &stages);
        assert!(text.contains(".meas tran stage1_rise trig v(in1) val=0.6 rise=1 targ v(xcell.n1) val=0.6 fall=1"), "{text}");
        assert!(text.contains(".meas tran stage2_fall trig v(xcell.n1) val=0.6 rise=1 targ v(tap1) val=0.6 fall=1"), "{text}");
    }

    #[test]
    fn even_stage_count_is_refused() {
        let cell = Subcircuit { ports: vec![], lines: vec!["Xm1 n1 in a b m".into(), "Xm2 n2 n1 a b m".into()] };
        assert!(stage_path(&cell).unwrap_err().to_string().contains("K odd"));
        let cell = Subcircuit { ports: vec![], lines: vec!["Xm1 out in a b m".into()] };
        assert!(stage_path(&cell).is_err());
    }

    #[test]
    fn longest_delay_takes_either_edge() {
        assert_eq!(next_longest(0.0, 3e-10, 2e-10), 3e-10);
        assert_eq!(next_longest(0.0, 2e-10, 3e-10), 3e-10);
        assert_eq!(next_longest(4e-10, 2e-10, 3e-10), 4e-10);
    }

    #[test]
    fn both_edges_must_follow() {
        assert!(follows(1e-15, 1e-15));
        assert!(!follows(-1e-15, 1e-15));
        assert!(!follows(1e-15, -1e-15));
        assert!(!follows(0.0, 1e-10));
    }

    #[test]
    fn settling_needs_both_levels() {
        let output = |before: f64, end: f64| Output::parse(&format!("delay_rise = 1e-10\ndelay_fall = 1e-10\ntap1_before_fall = {before}\ntap1_at_end = {end}\n"));
        assert!(settled(&output(1.19, 0.01), 1.2));
        assert!(!settled(&output(1.08, 0.01), 1.2));
        assert!(!settled(&output(1.19, 0.12), 1.2));
        assert!(!settled(&Output::parse("delay_rise = 1e-10\ntap1_before_fall = 1.2\ntap1_at_end = 0\n"), 1.2));
    }
}
