use std::path::Path;
use std::process::{Command, Output};

use spectral_taps::bench::devices::extracted_devices;
use spectral_taps::design::Description;

const BINARY: &str = env!("CARGO_BIN_EXE_spectral-taps");
const DESCRIPTION: &str = "tests/cases/description_budget.toml";

fn count(netlist: &str, cell: &str) -> Output {
    Command::new(BINARY).args(["devices", DESCRIPTION, netlist, cell]).output().unwrap()
}

fn passes(netlist: &str, expected: usize) {
    let output = count(netlist, "line_pair");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    assert_eq!(String::from_utf8_lossy(&output.stdout), format!("extracted_devices = {expected}\n"));
}

fn refused(netlist: &str, cell: &str, expected: &str) {
    let output = count(netlist, cell);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(expected), "{stderr}");
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
}

#[test]
fn budget_of_devices_passes() {
    passes("tests/cases/line_pair_30.spice", 30);
}

#[test]
fn one_device_over_the_budget_fails() {
    refused("tests/cases/line_pair_31.spice", "line_pair", "line_pair extracts to 31 devices, over its budget of 30");
}

// counted by reading the case: X0, x1, M2, m3, X4 and X5 of line_pair
#[test]
fn count_agrees_with_a_count_by_reading_each_line() {
    passes("tests/cases/devices_counted.spice", 6);
}

#[test]
fn empty_netlist_fails() {
    refused("tests/cases/empty_netlist.spice", "line_pair", "holds no subcircuit");
}

#[test]
fn garbled_netlist_fails() {
    refused("tests/cases/garbled_netlist.spice", "line_pair", "is garbled");
    refused("tests/cases/line_pair_truncated.spice", "line_pair", "X1 is neither sg13_lv_nmos nor sg13_lv_pmos");
}

#[test]
fn instances_of_other_cells_are_not_counted() {
    refused("tests/cases/line_pair_hierarchical.spice", "line_pair", "xswitch is neither");
}

#[test]
fn cell_without_devices_fails() {
    refused("tests/cases/line_pair_no_devices.spice", "line_pair", "has no devices");
}

#[test]
fn netlist_without_the_cell_fails() {
    refused("tests/cases/switch_only.spice", "line_pair", "no subcircuit line_pair");
}

#[test]
fn missing_netlist_fails() {
    refused("tests/cases/no_such_netlist.spice", "line_pair", "cannot read netlist");
}

#[test]
fn cell_without_a_budget_fails() {
    refused("tests/cases/devices_counted.spice", "delay_cell", "no device budget for delay_cell");

    let text = std::fs::read_to_string(DESCRIPTION).unwrap();
    let unbudgeted = Description::parse(text.split("[device_budget]").next().unwrap()).unwrap();
    let error = extracted_devices(&unbudgeted, Path::new("tests/cases/line_pair_30.spice"), "line_pair").unwrap_err();
    assert!(error.to_string().contains("no device budget for line_pair"), "{error}");
}

#[test]
fn zero_budget_is_refused() {
    let text = std::fs::read_to_string(DESCRIPTION).unwrap().replace("line_pair = 30", "line_pair = 0");
    let error = Description::parse(&text).unwrap_err();
    assert!(error.to_string().contains("device budget of line_pair must be at least 1"), "{error}");
}
