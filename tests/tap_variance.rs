mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::judge;

use spectral_taps::bench::line_variance::{
    band, chi_square_quantile, pooled_sigma, read_line, sample_sigma, sizing_mismatch, statistics, worst, Bench, Residual, Response, Tap, Times,
    OFFSET_V,
};
use spectral_taps::bench::ngspice::{Ngspice, Output};
use spectral_taps::design::Description;
use spectral_taps::kit::Kit;
use spectral_taps::size::Block;
use spectral_taps::theory::random::Normal;
use spectral_taps::theory::variance::tap_sigma_s;

const BINARY: &str = env!("CARGO_BIN_EXE_spectral-taps");
const PERIOD: f64 = 2.5e-9;

fn folder(name: &str) -> PathBuf {
    let folder = Path::new("build/tests/tap_variance").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::path::absolute(folder).unwrap()
}

/// 40 samples of the schematic line at tt and 400 MHz, held at one period, against the law with
/// the cell sigma of the same samples.
#[test]
fn monte_carlo_of_the_line_against_the_law() {
    let description = Description::from_file(Path::new("designs/ihp_sg13g2.toml")).unwrap();
    let kit = Kit::by_name(&description.kit).unwrap();
    let block = Block::from_file(Path::new("designs/block.toml")).unwrap();
    let ngspice = Ngspice::for_kit(&kit).unwrap();
    let corner = kit.corner("tt").unwrap().clone();
    let bench = Bench { kit: &kit, ngspice: &ngspice, description: &description, block: &block, corner: &corner, period_s: 1.0 / description.fref_min_hz };
    let outcome = bench.run_all(40, &folder("monte_carlo")).unwrap_or_else(|error| panic!("{error:#}"));
    print!("{}", outcome.report());
    match std::fs::read_to_string("build/size/ihp-sg13g2/report.txt") {
        Ok(text) => println!("pair mismatch predicted by the sizing: {:.2} % of T/8", sizing_mismatch(&text, "tt", 400e6).unwrap() * 100.0),
        Err(_) => println!("pair mismatch predicted by the sizing: build/size/ihp-sg13g2/report.txt is missing"),
    }

    let statistics = &outcome.statistics;
    assert_eq!(statistics.samples, 40);
    assert_eq!(statistics.taps.len(), 7);
    assert!(statistics.last_tap_s < 1e-15, "tap 8 spreads {:e} s under the hold", statistics.last_tap_s);
    for run in &outcome.runs {
        assert!(run.analysis_s.is_some(), "run {} printed no analysis time", run.name);
    }
    let worst = outcome.worst().unwrap();
    let figure = format!(
        "tap {}: law {:.2} ps against {:.2} to {:.2} ps around the measured {:.2} ps, sigma_e {:.2} % of T/8",
        worst.tap,
        worst.law_s * 1e12,
        worst.band.low * 1e12,
        worst.band.high * 1e12,
        worst.measured_s * 1e12,
        statistics.cell_sigma * 100.0
    );
    judge("miss:ihp_sg13g2_tap_variance", outcome.met(), &figure);
}

#[test]
fn chi_square_quantiles_of_39_degrees() {
    assert!((chi_square_quantile(39, 0.025).unwrap() - 23.654).abs() < 1e-3);
    assert!((chi_square_quantile(39, 0.975).unwrap() - 58.120).abs() < 1e-3);
    assert!((chi_square_quantile(1, 0.975).unwrap() - 5.0239).abs() < 1e-4);
    assert!(chi_square_quantile(0, 0.5).is_err());
    assert!(chi_square_quantile(39, 1.0).is_err());
}

fn tap(tap: usize, law: f64) -> Tap {
    Tap::new(tap, 10e-12, law, 40).unwrap()
}

#[test]
fn law_just_inside_and_just_outside_the_band() {
    let band = band(10e-12, 40).unwrap();
    assert!((band.low - 10e-12 * (39.0f64 / 58.120).sqrt()).abs() < 1e-16, "{band:?}");
    assert!((band.high - 10e-12 * (39.0f64 / 23.654).sqrt()).abs() < 1e-16, "{band:?}");
    for law in [band.low * 1.001, band.high * 0.999] {
        assert!(tap(1, law).inside(), "{law:e}");
        assert!(tap(1, law).excess() < 0.0);
    }
    for law in [band.low * 0.999, band.high * 1.001] {
        assert!(!tap(1, law).inside(), "{law:e}");
        assert!(tap(1, law).excess() > 0.0);
    }
}

#[test]
fn worst_tap_in_either_order() {
    let band = band(10e-12, 40).unwrap();
    let (inside, outside) = (tap(2, band.high * 0.99), tap(5, band.low * 0.9));
    for list in [[inside.clone(), outside.clone()], [outside.clone(), inside.clone()]] {
        assert_eq!(worst(&list).unwrap().tap, 5);
    }
    // both inside: the one nearer its edge
    let (near, far) = (tap(3, band.high * 0.99), tap(4, 10e-12));
    for list in [[near.clone(), far.clone()], [far.clone(), near.clone()]] {
        assert_eq!(worst(&list).unwrap().tap, 3);
    }
    assert!(worst(&[]).is_err());
    let error = worst(&[tap(1, 0.0)]).unwrap_err().to_string();
    assert!(error.contains("law sigma 0 is not a spread"), "{error}");
    assert!(worst(&[tap(1, f64::NAN)]).is_err());
}

#[test]
fn pooled_sigma_leaves_out_the_positions_means() {
    // variances 2 and 8 about their own means
    let pooled = pooled_sigma(&[vec![1.0, 3.0], vec![10.0, 14.0]]).unwrap();
    assert!((pooled - 5.0f64.sqrt()).abs() < 1e-12, "{pooled}");
    let shifted = pooled_sigma(&[vec![101.0, 103.0], vec![-10.0, -6.0]]).unwrap();
    assert!((shifted - pooled).abs() < 1e-12, "{shifted}");
    assert!(pooled_sigma(&[]).is_err());
    assert!(pooled_sigma(&[vec![1.0, 3.0], vec![2.0, f64::NAN]]).is_err());
}

#[test]
fn fewer_than_two_samples_are_refused() {
    assert!(sample_sigma(&[1.0]).unwrap_err().to_string().contains("1 samples give no spread"));
    assert!(sample_sigma(&[]).is_err());
    assert!(band(1e-12, 1).is_err());
    assert!(pooled_sigma(&[vec![1.0, 2.0], vec![3.0]]).is_err());
    let line: Times = (1..=8).map(|tap| tap as f64 * PERIOD / 8.0).collect();
    let error = statistics(PERIOD, &straight(), std::slice::from_ref(&line)).unwrap_err().to_string();
    assert!(error.contains("1 samples give no spread"), "{error}");
}

const RUN: &str = "ref_at_0 = 4.1e-10\ntap1_0 = 3.1e-10\ntap2_0 = 6.2e-10\ntap3_0 = 9.4e-10 targ= 1.35e-09 trig= 4.1e-10\n";

#[test]
fn tap_times_are_read() {
    assert_eq!(read_line(&Output::parse(RUN), 0, 3).unwrap(), vec![3.1e-10, 6.2e-10, 9.4e-10]);
}

#[test]
fn missing_or_garbled_tap_fails() {
    for (log, expected) in [
        (RUN.replace("tap3_0 = 9.4e-10 targ= 1.35e-09 trig= 4.1e-10\n", ""), "no value for tap3_0"),
        (RUN.replace("6.2e-10", "nan"), "no number for tap2_0"),
        (RUN.replace("tap2_0 = 6.2e-10", ".meas tran tap2_0 trig v(xline0.ref) val=0.6 rise=1 targ v(xline0.tap2) val=0.6 rise=1 failed!"), "measure tap2_0 failed"),
        (RUN.replace("6.2e-10", "2.0e-10"), "does not follow"),
        (RUN.replace("3.1e-10", "-3.1e-10"), "does not follow"),
    ] {
        let error = format!("{:#}", read_line(&Output::parse(&log), 0, 3).unwrap_err());
        assert!(error.contains(expected), "{expected}: {error}");
    }
    assert!(read_line(&Output::parse(RUN), 1, 3).is_err());
}

/// How fast the made-up line speeds up, per volt of vctrl: 100 ps/mV at 400 MHz, near the 34 ps/mV
/// of the sized line, so that lines of cells at 3 % lock within the span of the runs.
const SPEED_UP: f64 = 40.0;

/// Lines of cells T/8 (1 + e) (1 - SPEED_UP (vctrl - 0.45) + bend (vctrl - 0.45)^2).
fn lines(cells: &[Vec<f64>], vctrl: f64, bend: f64) -> Vec<Times> {
    let change = vctrl - 0.45;
    let scale = 1.0 - SPEED_UP * change + bend * change * change;
    cells
        .iter()
        .map(|errors| {
            let mut time = 0.0;
            errors.iter().map(|error| {
                time += PERIOD / 8.0 * (1.0 + error) * scale;
                time
            }).collect()
        })
        .collect()
}

fn response(bend: f64) -> Response {
    let nominal = vec![vec![0.0; 8]];
    let at = |vctrl: f64| lines(&nominal, vctrl, bend).remove(0);
    Response::new((0.45 - OFFSET_V, &at(0.45 - OFFSET_V)), (0.45, &at(0.45)), (0.45 + OFFSET_V, &at(0.45 + OFFSET_V))).unwrap()
}

fn straight() -> Response {
    response(0.0)
}

fn draw_cells(samples: usize, sigma: f64, seed: u64) -> Vec<Vec<f64>> {
    let mut normal = Normal::new(seed);
    (0..samples).map(|_| (0..8).map(|_| sigma * normal.draw()).collect()).collect()
}

#[test]
fn law_holds_for_a_made_up_line() {
    // 20000 lines give each sigma to about 0.5 %; held delays would put sigma_e sqrt(7/8) low.
    // The samples move with vctrl in proportion to their own delays, the hold as the line
    // without mismatch does, which the tolerance of 3 % must absorb.
    let cells = draw_cells(20000, 0.03, 11);
    let statistics = statistics(PERIOD, &straight(), &lines(&cells, 0.45, 0.0)).unwrap();
    assert!((statistics.cell_sigma / 0.03 - 1.0).abs() < 0.02, "{}", statistics.cell_sigma);
    assert!(statistics.last_tap_s < 1e-18);
    for tap in &statistics.taps {
        assert!((tap.measured_s / tap.law_s - 1.0).abs() < 0.03, "{}", tap.line());
        assert!((tap.law_s / tap_sigma_s(tap.tap, 8, PERIOD, statistics.cell_sigma).unwrap() - 1.0).abs() < 1e-12);
    }
    let mean = statistics.locks.iter().sum::<f64>() / statistics.locks.len() as f64;
    assert!((mean - 0.45).abs() < 1e-3, "{mean}");
}

#[test]
fn hold_follows_a_bent_response() {
    // a line one per cent slow moves as the line without mismatch does and locks where the
    // parabola of its last tap has come down by 0.01 T
    let bend = 4000.0;
    let response = response(bend);
    let slow: Times = lines(&[vec![0.0; 8]], 0.45, bend).remove(0).iter().map(|time| time * 1.01).collect();
    let (change, held) = response.hold(&slow, PERIOD).unwrap();
    assert!((-SPEED_UP * change + bend * change * change + 0.01).abs() < 1e-12, "{change}");
    assert!(change > 0.0 && (change - 0.01 / SPEED_UP).abs() > 1e-6, "{change}");
    assert!((held[7] - PERIOD).abs() < 1e-18);
    assert!((held[3] - PERIOD / 2.0).abs() < 1e-15, "{}", held[3]);
}

#[test]
fn lock_outside_the_runs_is_refused() {
    // the last tap comes SPEED_UP T per volt earlier, so an error of e T needs e / SPEED_UP V
    let response = straight();
    let shifted = |error: f64| -> Times { (1..=8).map(|tap| tap as f64 * PERIOD / 8.0 * (1.0 + error)).collect() };
    assert!(response.hold(&shifted(SPEED_UP * OFFSET_V * 0.99), PERIOD).is_ok());
    let error = format!("{:#}", response.hold(&shifted(SPEED_UP * OFFSET_V * 1.01), PERIOD).unwrap_err());
    assert!(error.contains("outside the 3.0 mV of the runs"), "{error}");
    assert!(response.hold(&shifted(-SPEED_UP * OFFSET_V * 0.99), PERIOD).is_ok());
    assert!(response.hold(&shifted(-SPEED_UP * OFFSET_V * 1.01), PERIOD).is_err());
}

#[test]
fn garbled_runs_are_refused() {
    let cells = draw_cells(4, 0.03, 3);
    let samples = lines(&cells, 0.45, 0.0);
    let mut broken = samples.clone();
    broken[2][3] = f64::NAN;
    assert!(statistics(PERIOD, &straight(), &broken).unwrap_err().to_string().contains("not a number"));
    let mut short = samples.clone();
    short[1].pop();
    assert!(statistics(PERIOD, &straight(), &short).is_err());

    // the last tap must come earlier as vctrl rises, and the runs must be equally spaced upwards
    let nominal = vec![vec![0.0; 8]];
    let at = |vctrl: f64| lines(&nominal, vctrl, 0.0).remove(0);
    let error = format!("{:#}", Response::new((0.453, &at(0.447)), (0.45, &at(0.45)), (0.447, &at(0.453))).unwrap_err());
    assert!(error.contains("equally spaced"), "{error}");
    let error = format!("{:#}", Response::new((0.447, &at(0.453)), (0.45, &at(0.45)), (0.453, &at(0.447))).unwrap_err());
    assert!(error.contains("does not come earlier"), "{error}");
    assert!(Response::new((0.447, &at(0.447)), (0.45, &at(0.45)), (0.454, &at(0.454))).is_err());
    let mut garbled = at(0.45);
    garbled[5] = f64::INFINITY;
    assert!(Response::new((0.447, &at(0.447)), (0.45, &garbled), (0.453, &at(0.453))).is_err());
    assert!(Response::new((0.447, &at(0.447)), (0.45, &at(0.45)[..7]), (0.453, &at(0.453))).is_err());
}

#[test]
fn hold_residual_of_a_straight_line_is_nil() {
    let centre = lines(&[vec![0.01, -0.02, 0.0, 0.03, -0.01, 0.0, 0.02, -0.03]], 0.45, 0.0).remove(0);
    let residual = Residual::new(&straight(), &centre, PERIOD).unwrap();
    assert!(residual.last_s.abs() < 1e-20 && residual.worst_s.abs() < 1e-16, "{residual:?}");

    // the centre line must lie within 5 % of one period
    for (factor, fits) in [(1.049, true), (1.051, false), (0.951, true), (0.949, false)] {
        let stretched: Times = (1..=8).map(|tap| tap as f64 * PERIOD / 8.0 * factor).collect();
        let wide = Response { step_v: 0.01, ..straight() };
        assert_eq!(Residual::new(&wide, &stretched, PERIOD).is_ok(), fits, "{factor}");
    }
}

#[test]
fn sizing_figure_is_read() {
    let report = "lock tt 400 0.537 0.458 4.001 153.3 1.20 2.51\nlock tt 500 0.567 0.478 2.571 205.4 1.10 2.20\n";
    assert!((sizing_mismatch(report, "tt", 400e6).unwrap() - 0.0251).abs() < 1e-12);
    assert!(sizing_mismatch(report, "ss_hot", 400e6).is_err());
    assert!(sizing_mismatch(&report.replace("2.51", "x"), "tt", 400e6).is_err());
    assert!(sizing_mismatch(&report.replace(" 2.51", ""), "tt", 400e6).is_err());
}

#[test]
fn command_refuses_bad_arguments() {
    for (args, expected) in [
        (vec!["tests/cases/no_such_description.toml"], "cannot read"),
        (vec!["designs/ihp_sg13g2.toml", "--samples", "1"], "--samples needs a count of 2 or more"),
        (vec!["designs/ihp_sg13g2.toml", "--corner", "sf"], "no corner sf"),
        (vec!["designs/ihp_sg13g2.toml", "--jobs", "2"], "unknown argument --jobs"),
        (vec!["designs/ihp_sg13g2.toml", "--seed", "2"], "unknown argument --seed"),
    ] {
        let output = Command::new(BINARY).arg("tap-variance").args(&args).output().unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{args:?}");
        assert!(stderr.contains(expected), "{args:?}: {stderr}");
    }
}
