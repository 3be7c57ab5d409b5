use std::path::{Path, PathBuf};
use std::process::Command;

use spectral_taps::bench::delay::{characterize, Characterization, Settle, Sweep, LOCK_STEPS, SETTLE};
use spectral_taps::bench::ngspice::Ngspice;
use spectral_taps::kit::Kit;

const BINARY: &str = env!("CARGO_BIN_EXE_spectral-taps");

fn kit() -> Kit {
    Kit::by_name("ihp-sg13g2").unwrap()
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new("build/tests/characterize").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::path::absolute(folder).unwrap()
}

fn run(netlist: &str, vctrl: f64, settle: Settle, name: &str) -> anyhow::Result<Characterization> {
    let kit = kit();
    let sweep = Sweep { corners: vec![kit.corner("tt").unwrap().clone()], vctrl: vec![vctrl], stages: false, jobs: 1, settle, lock_hz: vec![400e6], lock_steps: LOCK_STEPS };
    characterize(&kit, &Ngspice::for_kit(&kit)?, &[PathBuf::from(netlist)], &sweep, &folder(name))
}

fn command(name: &str, netlist: &str, extra: &[&str]) -> (std::process::Output, PathBuf) {
    command_on("designs/ihp_sg13g2.toml", name, netlist, extra)
}

fn command_on(description: &str, name: &str, netlist: &str, extra: &[&str]) -> (std::process::Output, PathBuf) {
    let run = folder(name);
    let out = run.join("table.txt");
    let output = Command::new(BINARY)
        .args(["characterize", description, netlist, "--corner", "tt", "--vctrl", "0.6"])
        .args(extra)
        .arg("--out")
        .arg(&out)
        .arg("--run-dir")
        .arg(run.join("runs"))
        .output()
        .unwrap();
    (output, out)
}

fn stderr(output: &std::process::Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

fn message(error: anyhow::Error) -> String {
    format!("{error:#}")
}

/// A deck of tests/cases run by itself at tt, half period 1 ns, on the given netlist.
fn separate_deck(deck: &str, netlist: &Path, vctrl: f64, name: &str) -> (f64, f64) {
    let kit = kit();
    let ngspice = Ngspice::for_kit(&kit).unwrap();
    let body = std::fs::read_to_string(deck).unwrap();
    let (title, body) = body.split_once('\n').unwrap();
    let text = format!(
        "{title}\n{}.temp 27\n.include {}\n.param vsupply=1.2 vctrl={vctrl} start=0.1n half=1n stop=2.12n\n{body}",
        ngspice.models("mos_tt"),
        std::path::absolute(netlist).unwrap().display()
    );
    let output = ngspice.run(&folder(name), &text).unwrap();
    (output.value("delay_rise").unwrap(), output.value("delay_fall").unwrap())
}

// the first sizes at tt and 0.6 V, with ideal bias and ref held, gave 249.0 / 251.8 ps from the
// earlier Python driver (First sizes of rotation_switch and delay_cell on SG13G2, Simulated check at tt)
#[test]
fn separate_deck_gives_the_recorded_delay() {
    let (rise, fall) = separate_deck("tests/cases/pair_ideal_bias.sp", Path::new("benches/first_sizes.spice"), 0.6, "ideal_bias");
    assert!((rise * 1e12 - 249.0).abs() < 0.1, "{rise}");
    assert!((fall * 1e12 - 251.8).abs() < 0.1, "{fall}");
}

// vctrl = 0.5 V maps onto vbn = 0.6 V at tt
#[test]
fn characterization_agrees_with_a_separate_deck() {
    let result = run("benches/first_sizes.spice", 0.5, SETTLE, "first_sizes").unwrap();
    let point = &result.corners[0].points[0];
    let (rise, fall) = separate_deck("tests/cases/pair_planned_bias.sp", Path::new("benches/first_sizes.spice"), 0.5, "planned_bias");
    assert!((point.rise_s - rise).abs() < 0.1e-12, "{} against {rise}", point.rise_s);
    assert!((point.fall_s - fall).abs() < 0.1e-12, "{} against {fall}", point.fall_s);
    assert_eq!(result.transistors, 66);
    assert_eq!(point.half_s, 1e-9);
}

fn lock_run(steps: usize, name: &str) -> anyhow::Result<Characterization> {
    let kit = kit();
    let corners = vec![kit.corner("tt").unwrap().clone()];
    let sweep = Sweep { corners, vctrl: vec![0.45, 0.5, 0.55], stages: false, jobs: 1, settle: SETTLE, lock_hz: vec![400e6], lock_steps: steps };
    characterize(&kit, &Ngspice::for_kit(&kit)?, &[PathBuf::from("benches/first_sizes.spice")], &sweep, &folder(name))
}

// from the points at 0.45 and 0.50 V one secant step leaves the delay 3 % off T/8, two come within 0.5 %
#[test]
fn lock_point_one_step_short_fails() {
    let error = message(lock_run(1, "lock_short").unwrap_err());
    assert!(error.contains("still") && error.contains("after 1 secant steps"), "{error}");
    assert!(lock_run(2, "lock_enough").is_ok());
}

// the lock point and its gain against the separate deck at that vctrl and 2 mV either side
#[test]
fn lock_point_agrees_with_a_separate_deck() {
    let result = lock_run(LOCK_STEPS, "lock").unwrap();
    let lock = result.corners[0].locks[0].1.unwrap();
    let netlist = Path::new("benches/first_sizes.spice");
    let (rise, _) = separate_deck("tests/cases/pair_planned_bias.sp", netlist, lock.vctrl, "lock_at");
    assert!((rise / 312.5e-12 - 1.0).abs() < 0.005, "{rise} at {}", lock.vctrl);
    let (slow, _) = separate_deck("tests/cases/pair_planned_bias.sp", netlist, lock.vctrl - 0.002, "lock_below");
    let (fast, _) = separate_deck("tests/cases/pair_planned_bias.sp", netlist, lock.vctrl + 0.002, "lock_above");
    let gain = (slow - fast) / 0.004;
    assert!((lock.gain_s_per_v / gain - 1.0).abs() < 0.05, "{} against {gain}", lock.gain_s_per_v);
}

// factor 1.1 gave 229.2 / 235.8 ps at 0.6 V from the earlier scaling script (First sizes, Starving
// width and the tt delay), which split fingers wider than 2 um; here on the netlist that the crate scaled
#[test]
fn scaled_starving_devices_give_the_recorded_delay() {
    let (output, _) = command_on("tests/cases/description_two_um_row.toml", "scaled", "benches/first_sizes.spice", &["--starving-scale", "1.1"]);
    assert!(output.status.success(), "{}", stderr(&output));
    let scaled = Path::new("build/tests/characterize/scaled/runs/netlists/first_sizes.spice");
    let (rise, fall) = separate_deck("tests/cases/pair_ideal_bias.sp", scaled, 0.6, "scaled_separate");
    assert!((rise * 1e12 - 229.2).abs() < 0.1, "{rise}");
    assert!((fall * 1e12 - 235.8).abs() < 0.1, "{fall}");
}

#[test]
fn scaled_fingers_reach_the_row_of_the_description() {
    let (output, out) = command("scaled_row", "benches/first_sizes.spice", &["--starving-scale", "1.1"]);
    assert!(output.status.success(), "{}", stderr(&output));
    let copy = std::fs::read_to_string(out.with_file_name("runs/netlists/first_sizes.spice")).unwrap();
    assert!(copy.contains("Xmp_bias1 x1p vbp vdd vdd sg13_lv_pmos w=14.85u l=0.13u ng=7"), "{copy}");
    assert!(copy.contains("Xmn_bias2 x2n vbn vss vss sg13_lv_nmos w=18.81u l=0.13u ng=9"), "{copy}");
}

fn refused_without_a_table(name: &str, netlist: &str, expected: &str) {
    let (output, out) = command(name, netlist, &[]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains(expected), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn missing_netlist_fails_without_a_table() {
    refused_without_a_table("missing", "tests/cases/no_such_netlist.spice", "cannot read netlist");
}

#[test]
fn garbled_netlist_fails_without_a_table() {
    refused_without_a_table("garbled", "tests/cases/garbled_netlist.spice", "garbled");
}

fn refused(netlist: &str, vctrl: f64, settle: Settle, name: &str, expected: &str) {
    let error = message(run(netlist, vctrl, settle, name).unwrap_err());
    assert!(error.contains(expected), "{error}");
}

#[test]
fn inverting_cell_fails() {
    refused("tests/cases/inverting_delay_cell.spice", 0.6, SETTLE, "inverting", "does not follow");
}

#[test]
fn cell_that_never_settles_fails() {
    refused("tests/cases/stuck_delay_cell.spice", 0.6, SETTLE, "stuck", "did not settle within a half period of 256 ns");
}

// at tt and 0.35 V the first sizes settle with a half period of 32 ns, five doublings of 1 ns
#[test]
fn settle_limit_one_doubling_short_fails() {
    let short = Settle { doublings: 4, ..SETTLE };
    refused("benches/first_sizes.spice", 0.35, short, "short", "did not settle within a half period of 16 ns");
    let enough = Settle { doublings: 5, ..SETTLE };
    let result = run("benches/first_sizes.spice", 0.35, enough, "enough").unwrap();
    assert_eq!(result.corners[0].points[0].half_s, 32e-9);
}

// at tt the first sizes take 1547 / 1574 ps at 0.40 V, so 0.35 V is left out below a limit just under the later edge
#[test]
fn points_below_one_past_the_deepest_delay_are_not_run() {
    let kit = kit();
    let sweep = |deepest_s: f64| Sweep {
        corners: vec![kit.corner("tt").unwrap().clone()],
        vctrl: vec![0.35, 0.4],
        stages: false,
        jobs: 1,
        settle: Settle { deepest_s, ..SETTLE },
        lock_hz: vec![],
        lock_steps: LOCK_STEPS,
    };
    let ngspice = Ngspice::for_kit(&kit).unwrap();
    let netlists = [PathBuf::from("benches/first_sizes.spice")];
    let past = characterize(&kit, &ngspice, &netlists, &sweep(1.57e-9), &folder("deepest_past")).unwrap();
    assert_eq!(past.corners[0].points.len(), 1);
    assert_eq!(past.corners[0].beyond, [0.35]);
    assert!(past.table().contains("   0.350  not run, below a point slower than 1.6 ns"), "{}", past.table());
    let inside = characterize(&kit, &ngspice, &netlists, &sweep(1.58e-9), &folder("deepest_inside")).unwrap();
    assert_eq!(inside.corners[0].points.len(), 2);
    assert!(inside.corners[0].beyond.is_empty());
}

#[test]
fn netlist_without_delay_cell_fails() {
    refused("tests/cases/switch_only.spice", 0.6, SETTLE, "switch_only", "no subcircuit delay_cell");
}

#[test]
fn unknown_corner_and_kit_are_refused() {
    let (output, _) = command("corner", "benches/first_sizes.spice", &["--corner", "nocorner"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("has no corner nocorner"), "{}", stderr(&output));
    let output = Command::new(BINARY)
        .args(["characterize", "tests/cases/description_nokit.toml", "benches/first_sizes.spice"])
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(stderr(&output).contains("unknown kit 'nokit'"), "{}", stderr(&output));
}

#[test]
fn ngspice_error_fails_the_run() {
    let kit = kit();
    let deck = "unknown cell\nx1 a 0 no_such_cell\nv1 a 0 1\n.tran 1p 10p\n.end\n";
    let error = message(Ngspice::for_kit(&kit).unwrap().run(&folder("ngspice_error"), deck).unwrap_err());
    assert!(error.contains("ngspice failed"), "{error}");
}

#[test]
fn failed_measure_is_reported() {
    let kit = kit();
    let deck = "one resistor\nv1 a 0 pulse(0 1 10p 10p 10p 1n 2n)\nr1 a 0 1k\n.tran 1p 2n\n\
                .meas tran high find v(a) at=0.5n\n.meas tran never trig v(a) val=5 rise=1 targ v(a) val=0.5 fall=1\n.end\n";
    let output = Ngspice::for_kit(&kit).unwrap().run(&folder("failed_measure"), deck).unwrap();
    assert!((output.value("high").unwrap() - 1.0).abs() < 1e-6);
    assert!(message(output.value("never").unwrap_err()).contains("measure never failed"));
}

#[test]
fn missing_ngspice_fails() {
    let kit = kit();
    let mut ngspice = Ngspice::for_kit(&kit).unwrap();
    ngspice.program = "no-such-ngspice".into();
    let error = message(ngspice.run(&folder("no_ngspice"), "title\n.end\n").unwrap_err());
    assert!(error.contains("cannot start no-such-ngspice"), "{error}");
}

fn deck_refused(name: &str, text: &str, expected: &str) {
    let run = folder(name);
    let deck = run.join("deck_in.sp");
    std::fs::write(&deck, text).unwrap();
    let output = Command::new(BINARY).args(["deck", "designs/ihp_sg13g2.toml"]).arg(&deck).arg(run.join("run")).output().unwrap();
    assert!(!output.status.success());
    assert!(stderr(&output).contains(expected), "{}", stderr(&output));
}

#[test]
fn deck_command_refuses_a_failed_measure() {
    let text = "one resistor\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 1n\n.meas tran never trig v(a) val=5 rise=1 targ v(a) val=0.5 fall=1\n.end\n";
    deck_refused("deck_command", text, "measures failed: never");
}

#[test]
fn deck_command_refuses_a_garbled_value() {
    let text = "one resistor\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho broken = 1.2.3\n.endc\n.end\n";
    deck_refused("deck_garbled", text, "no number for broken");
}
