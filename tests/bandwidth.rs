use std::path::Path;
use std::process::Command;

#[test]
fn code_bandwidth_meets_the_transient_of_the_eight_path_network() {
    let folder = Path::new("build/tests/bandwidth");
    let _ = std::fs::remove_dir_all(folder);
    let output = Command::new(env!("CARGO_BIN_EXE_spectral-taps")).args(["bandwidth", "--run-dir"]).arg(folder).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout);
    println!("{text}");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let value = |name: &str| -> f64 {
        let line = text.lines().find(|line| line.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in {text}"));
        line.split(" = ").nth(1).unwrap().parse().unwrap()
    };
    assert!((value("bandwidth_code_hz") - 397_887.0).abs() < 1.0);
    assert!(value("bandwidth_error_pct").abs() <= 10.0);
}
