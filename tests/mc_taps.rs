use std::path::{Path, PathBuf};
use std::process::Command;

use spectral_taps::bench::mc_taps::{Figures, Sweep, FILE};
use spectral_taps::theory::leakage::{first_order_leakage_dbc, ideal_times, leakage_dbc, static_leakage_dbc};
use spectral_taps::theory::rotation::Rotation;

const BINARY: &str = env!("CARGO_BIN_EXE_spectral-taps");
const PERIOD: f64 = 2.5e-9;
const EIGHTH: f64 = PERIOD / 8.0;
/// cell delay errors of a line, fractions of T/8, about 3 % of spread
const CELLS: [f64; 8] = [0.031, -0.024, 0.042, -0.011, 0.006, -0.037, 0.019, -0.026];

fn folder(name: &str) -> PathBuf {
    let folder = Path::new("build/tests/mc_taps").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Times by position of a locked line whose cells have the given errors, in state r.
fn locked(state: usize) -> Vec<f64> {
    let rotation = Rotation::new(8).unwrap();
    let delays: Vec<f64> = rotation.by_position(state, &CELLS).unwrap().iter().map(|error| EIGHTH * (1.0 + error)).collect();
    let scale = PERIOD / delays.iter().sum::<f64>();
    let mut time = 0.0;
    delays.iter().map(|delay| {
        time += delay * scale;
        time
    }).collect()
}

fn ideal(_state: usize) -> Vec<f64> {
    ideal_times(8, PERIOD)
}

fn plus(mut times: Vec<f64>, position: usize, error: f64) -> Vec<f64> {
    times[position] += error;
    times
}

/// The file that mc_taps writes, from the times by position of each period.
fn sweep_text(times: &dyn Fn(&str, usize) -> Vec<f64>) -> String {
    let rotation = Rotation::new(8).unwrap();
    let mut text = format!("period {PERIOD:e}\n");
    let mut periods = vec![("live", 0), ("held", 0), ("held", 1), ("second", 1)];
    periods.extend((2..8).map(|state| ("held", state)));
    for (index, (kind, state)) in periods.into_iter().enumerate() {
        let reference = 10e-9 + index as f64 * PERIOD;
        let by_position = times(kind, state);
        let taps: Vec<String> = (0..8).map(|cell| format!("{:e}", reference + by_position[rotation.position(state, cell)])).collect();
        text += &format!("{kind} {state} {reference:e} {}\n", taps.join(" "));
    }
    text
}

fn figures(times: &dyn Fn(&str, usize) -> Vec<f64>) -> Figures {
    Sweep::parse(&sweep_text(times)).unwrap().figures().unwrap()
}

#[test]
fn position_error_by_hand() {
    // 0.5 ps at position 0 in every state: spacing 1 is 0.16 % long and spacing 2 as short, and
    // H2 is (2 pi 400 MHz 0.5 ps)^2 / 32, -73.07 dBc, before and after DSC
    let figures = figures(&|_, state| plus(ideal(state), 0, 0.5e-12));
    assert!((figures.spacing_pct[0] - 0.16).abs() < 1e-6, "{:?}", figures.spacing_pct);
    assert!((figures.spacing_pct[1] + 0.16).abs() < 1e-6, "{:?}", figures.spacing_pct);
    assert!(figures.spacing_pct[2..].iter().all(|spacing| spacing.abs() < 1e-6));
    assert!((figures.h2_static_dbc + 73.07).abs() < 0.02, "{}", figures.h2_static_dbc);
    assert!((figures.h2_dsc_dbc + 73.07).abs() < 0.02, "{}", figures.h2_dsc_dbc);
    assert!(!figures.h2_gain_met());
}

#[test]
fn cell_errors_cancel_and_the_static_line_meets_the_closed_form() {
    let figures = figures(&|_, state| locked(state));
    let errors: Vec<f64> = locked(0).iter().zip(ideal_times(8, PERIOD)).map(|(time, ideal)| time - ideal).collect();
    let closed = first_order_leakage_dbc(&errors, PERIOD, 2).unwrap();
    assert!((figures.h2_static_dbc - closed).abs() < 0.5, "{} against {closed}", figures.h2_static_dbc);
    assert!((figures.spacing_pct[2] - (locked(0)[2] - locked(0)[1] - EIGHTH) / EIGHTH * 100.0).abs() < 1e-9);
    assert!(figures.h2_gain_db() > 30.0, "{figures:?}");
    assert!(figures.h2_gain_met());
}

#[test]
fn pump_disturbance_is_added_to_every_state() {
    // the live cycle of state 0 has position 0 late by 0.5 ps; that error survives DSC
    let figures = figures(&|kind, state| if kind == "live" { plus(locked(state), 0, 0.5e-12) } else { locked(state) });
    let every_state: Vec<Vec<f64>> = (0..8).map(|state| plus(locked(state), 0, 0.5e-12)).collect();
    let expected = leakage_dbc(&every_state, PERIOD, 2).unwrap();
    assert!((figures.h2_dsc_dbc - expected).abs() < 1e-9, "{figures:?} against {expected}");
    let without_pump = self::figures(&|_, state| locked(state));
    assert!(figures.h2_dsc_dbc > without_pump.h2_dsc_dbc + 10.0);
    let static_line = static_leakage_dbc(&plus(locked(0), 0, 0.5e-12), PERIOD, 2).unwrap();
    assert!((figures.h2_static_dbc - static_line).abs() < 1e-9);
    // the spacings are those of the held period
    assert!((figures.spacing_pct[0] - (locked(0)[0] - EIGHTH) / EIGHTH * 100.0).abs() < 1e-9);
}

#[test]
fn second_period_of_state_one_corrects_states_one_to_seven() {
    let measured = figures(&|kind, state| if kind == "second" { plus(locked(state), 0, 1e-12) } else { locked(state) });
    let steady = figures(&|kind, state| if state > 0 && kind != "second" { plus(locked(state), 0, 1e-12) } else if kind == "second" { plus(locked(state), 0, 1e-12) } else { locked(state) });
    assert!((measured.h2_dsc_dbc - steady.h2_dsc_dbc).abs() < 1e-9, "{measured:?} {steady:?}");
    // state 0 keeps its own times
    assert_eq!(measured.h2_static_dbc, steady.h2_static_dbc);
    let uncorrected = figures(&|_, state| locked(state));
    assert!(measured.h2_dsc_dbc > uncorrected.h2_dsc_dbc + 10.0);
}

fn refused(text: &str, expected: &str) {
    let error = format!("{:#}", Sweep::parse(text).and_then(|sweep| sweep.figures()).unwrap_err());
    assert!(error.contains(expected), "{error}");
}

#[test]
fn garbled_and_short_files_fail() {
    let good = sweep_text(&|_, state| locked(state));
    assert!(Sweep::parse(&good).is_ok());
    let lines: Vec<&str> = good.lines().collect();
    let without = |index: usize| lines.iter().enumerate().filter(|(at, _)| *at != index).map(|(_, line)| format!("{line}\n")).collect::<String>();

    refused(&without(0), "no period line");
    refused(&without(7), "no line for held 4");
    refused(&without(1), "no line for live 0");
    refused(&without(4), "no line for second 1");
    refused("", "no period line");
    refused(&good.replacen("held 3", "held 9", 1), "state 9 is not 0 to 7");
    refused(&good.replacen("live 0", "live 2", 1), "a live period of state 2");
    refused(&good.replacen("second 1", "second 0", 1), "a second period of state 0");
    refused(&good.replacen("held 5", "sampled 5", 1), "sampled is not live, held or second");
    refused(&format!("{good}{}\n", lines[3]), "appears twice");
    refused(&format!("{good}period 2.5e-9\n"), "one period line");
    refused(&good.replacen("period 2.5e-9", "period -2.5e-9", 1), "not positive");

    let mut words: Vec<String> = lines[2].split_whitespace().map(String::from).collect();
    words[7] = "nan".into();
    refused(&good.replacen(lines[2], &words.join(" "), 1), "tap 4 nan is not a number");
    words[7] = "1.2.3e-9".into();
    refused(&good.replacen(lines[2], &words.join(" "), 1), "is not a number");
    refused(&good.replacen(lines[2], &lines[2][..lines[2].rfind(' ').unwrap()], 1), "10 fields, not 11");
}

#[test]
fn wrong_edges_fail() {
    // tap 2 swapped with tap 3 in held state 0, and tap 7 a period late in held state 4
    let swapped = sweep_text(&|kind, state| {
        let mut times = locked(state);
        if kind == "held" && state == 0 {
            times.swap(2, 3);
        }
        if kind == "held" && state == 4 {
            times[7] += PERIOD;
        }
        times
    });
    refused(&swapped, "position 3 (tap 3)");
    let late = sweep_text(&|kind, state| if kind == "held" && state == 4 { plus(locked(state), 7, PERIOD) } else { locked(state) });
    refused(&late, "position 7 (tap 3)");
}

#[test]
fn post_step_reads_its_run_folder() {
    let run = folder("run");
    std::fs::write(run.join(FILE), sweep_text(&|_, state| locked(state))).unwrap();
    let output = Command::new(BINARY).arg("mc-taps-post").env("SIGNOFF_DIR", &run).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8(output.stdout).unwrap();
    let names: Vec<&str> = text.lines().map(|line| line.split(" = ").next().unwrap()).collect();
    let mut expected: Vec<String> = (1..=8).map(|k| format!("spacing{k}_pct")).collect();
    expected.extend(["h2_static_dbc", "h2_dsc_dbc", "h2_gain_db", "h2_gain_met"].map(String::from));
    assert_eq!(names, expected);
    assert!(text.ends_with("h2_gain_met = 1\n"), "{text}");

    let empty = folder("empty");
    let output = Command::new(BINARY).arg("mc-taps-post").env("SIGNOFF_DIR", &empty).output().unwrap();
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read the tap times"));

    let output = Command::new(BINARY).arg("mc-taps-post").env_remove("SIGNOFF_DIR").output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR is not set"));

    let garbled = folder("garbled");
    std::fs::write(garbled.join(FILE), "period 2.5e-9\nlive 0 1e-9 2e-9\n").unwrap();
    let output = Command::new(BINARY).arg("mc-taps-post").arg(garbled.join(FILE)).output().unwrap();
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
}
