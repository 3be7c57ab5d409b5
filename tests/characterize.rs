use std::path::{Path, PathBuf};
use std::process::Command;

use spectral_taps::bench::delay::{characterize, Characterization, Settle, Sweep, SETTLE};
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
    let sweep = Sweep { corners: vec![kit.corner("tt").unwrap().clone()], vctrl: vec![vctrl], stages: false, jobs: 1, settle };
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

// the first sizes at tt and 0.6 V gave 249.0 / 251.8 ps from the earlier Python driver
// (First sizes of rotation_switch and delay_cell on SG13G2, Simulated check at tt)
#[test]
fn first_sizes_give_the_recorded_delay() {
    let result = run("benches/first_sizes.spice", 0.6, SETTLE, "first_sizes").unwrap();
    let point = &result.corners[0].points[0];
    assert!((point.rise_s * 1e12 - 249.0).abs() < 0.1, "{}", point.rise_s);
    assert!((point.fall_s * 1e12 - 251.8).abs() < 0.1, "{}", point.fall_s);
    assert_eq!(result.transistors, 46);
    assert_eq!(point.half_s, 1e-9);
}

// factor 1.1 gave 229.2 / 235.8 ps from the earlier scaling script (First sizes, Starving width and the
// tt delay), which split fingers wider than 2 um
#[test]
fn scaled_starving_devices_give_the_recorded_delay() {
    let (output, out) = command_on("tests/cases/description_two_um_row.toml", "scaled", "benches/first_sizes.spice", &["--starving-scale", "1.1"]);
    assert!(output.status.success(), "{}", stderr(&output));
    let table = std::fs::read_to_string(out).unwrap();
    assert!(table.contains("   0.600    229.2    235.8"), "{table}");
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

// at tt and 0.40 V the first sizes settle with a half period of 16 ns, four doublings of 1 ns
#[test]
fn settle_limit_one_doubling_short_fails() {
    let short = Settle { first_half_s: 1e-9, doublings: 3 };
    refused("benches/first_sizes.spice", 0.4, short, "short", "did not settle within a half period of 8 ns");
    let enough = Settle { first_half_s: 1e-9, doublings: 4 };
    let result = run("benches/first_sizes.spice", 0.4, enough, "enough").unwrap();
    assert_eq!(result.corners[0].points[0].half_s, 16e-9);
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
