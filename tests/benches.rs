use std::path::{Path, PathBuf};

use spectral_taps::bench::ngspice::{Ngspice, Output};
use spectral_taps::kit::Kit;

const FAST: &str = "benches/cell_window_fast.sp";
const SLOW: &str = "benches/cell_window_slow.sp";
const STAND_IN: &str = "tests/cases/stand_in_pair.spice";

/// Global parameters of the behavioural pair; see its netlist.
#[derive(Debug, Clone, Copy)]
struct Pair {
    rise_gain: f64,
    rise_threshold: f64,
    fall_gain: f64,
    fall_threshold: f64,
    coupling: f64,
    coupling_prev: f64,
}

// a rising delay of 312.5 ps at vbn = 0.75 V, which the transfer gives at vctrl = 0.6 V and 1.2 V
const EVEN: Pair = Pair { rise_gain: 44.36e-6, rise_threshold: 0.25, fall_gain: 44.36e-6, fall_threshold: 0.25, coupling: 0.0, coupling_prev: 0.0 };

fn folder(name: &str) -> PathBuf {
    let folder = Path::new("build/tests/benches").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::path::absolute(folder).unwrap()
}

/// The deck at tt as signoff lays it out: title, models, supply, cells, then the deck's own lines.
fn run(deck: &str, cells: Option<&str>, pair: Pair, name: &str) -> anyhow::Result<Output> {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let corner = kit.corner("tt").unwrap();
    let ngspice = Ngspice::for_kit(&kit)?;
    let text = std::fs::read_to_string(deck)?;
    let (title, body) = text.split_once('\n').unwrap();
    let mut composed = format!("{title}\n{}.temp {}\n.param vdd={}\n", ngspice.models(&corner.section), corner.temp, corner.vdd);
    composed += &format!(
        ".param rise_gain={:e} rise_threshold={} fall_gain={:e} fall_threshold={} coupling={:e} coupling_prev={:e}\n",
        pair.rise_gain, pair.rise_threshold, pair.fall_gain, pair.fall_threshold, pair.coupling, pair.coupling_prev
    );
    if let Some(cells) = cells {
        composed += &format!(".include {}\n", std::path::absolute(cells)?.display());
    }
    ngspice.run(&folder(name), &(composed + body))
}

fn value(output: &Output, name: &str) -> f64 {
    output.value(name).unwrap()
}

fn fast(pair: Pair, name: &str) -> Output {
    run(FAST, Some(STAND_IN), pair, name).unwrap()
}

#[test]
fn lock_point_of_the_stand_in_is_found() {
    let output = fast(EVEN, "lock_point");
    assert!((value(&output, "vctrl_lock400_v") - 0.6).abs() < 0.005, "{}", value(&output, "vctrl_lock400_v"));
    assert!((value(&output, "lock_rise_ps") - 312.5).abs() < 0.01 * 312.5, "{}", value(&output, "lock_rise_ps"));
    assert!(value(&output, "live_ref_change_ps") < 0.01);
    assert!(value(&output, "live_prev_change_ps") < 0.01);
    assert!(value(&output, "switch_skew_ps") < 0.01);
}

// the stand-in at the top of the window takes 165 ps at EVEN's gain, so 312.5 ps there needs a gain of 23.44 uS/V
#[test]
fn lock_point_just_above_the_window_leaves_no_figure() {
    let output = fast(Pair { rise_gain: 24.0e-6, ..EVEN }, "lock_inside");
    assert!(value(&output, "vctrl_lock400_v") < 0.9);
    assert!(value(&output, "lock_rise_ps") < 1.01 * 312.5);

    let output = fast(Pair { rise_gain: 23.0e-6, ..EVEN }, "lock_above");
    for name in ["vctrl_lock400_v", "lock_rise_ps", "switch_skew_ps", "live_ref_change_ps", "live_prev_change_ps", "rise_fall_pct"] {
        let error = format!("{:#}", output.value(name).unwrap_err());
        assert!(error.contains(&format!("no number for {name}")), "{error}");
    }
    assert!(value(&output, "delay_fast_ps") > 312.5);
}

#[test]
fn fast_end_takes_the_later_edge() {
    for (fall_gain, name) in [(30e-6, "fast_fall_later"), (60e-6, "fast_rise_later")] {
        let output = fast(Pair { fall_gain, ..EVEN }, name);
        let rise = value(&output, "fast_rise_s") * 1e12;
        let fall = value(&output, "fast_fall_s") * 1e12;
        assert_eq!(fall > rise, fall_gain < EVEN.rise_gain, "{name}: {rise} / {fall}");
        assert!((value(&output, "delay_fast_ps") - rise.max(fall)).abs() < 1e-3, "{name}");
    }
}

// the ref coupling moves the live chain only, so it must not reach the figure
#[test]
fn rise_fall_is_the_quiet_chain_at_the_lock_point_in_either_sense() {
    for (fall_gain, name) in [(40e-6, "fall_slower"), (50e-6, "fall_faster")] {
        let output = fast(Pair { fall_gain, coupling: 0.5e-15, ..EVEN }, name);
        let rise = value(&output, "quiet_rise_s");
        let fall = value(&output, "quiet_fall_s");
        assert_eq!(fall > rise, fall_gain < EVEN.rise_gain, "{name}: {rise} / {fall}");
        let expected = 100.0 * (fall - rise).abs() / rise;
        assert!(expected > 1.0, "{name}: {expected}");
        assert!((value(&output, "rise_fall_pct") - expected).abs() < 1e-4, "{name}");
    }
}

/// The figure `live` is the larger change of the two edges, rise and fall each run as the larger.
fn larger_edge(live: &str, cases: [(Pair, &str, bool); 2]) -> Vec<Output> {
    let mut outputs = Vec::new();
    for (pair, name, rise_is_larger) in cases {
        let output = fast(pair, name);
        let rise = value(&output, &format!("{live}_rise_ps"));
        let fall = value(&output, &format!("{live}_fall_ps"));
        assert_eq!(rise.abs() > fall.abs(), rise_is_larger, "{name}: {rise} / {fall}");
        assert!((value(&output, &format!("{live}_change_ps")) - rise.abs().max(fall.abs())).abs() < 1e-3, "{name}");
        outputs.push(output);
    }
    outputs
}

#[test]
fn live_prev_change_takes_the_larger_edge() {
    let prev = |fall_gain| Pair { fall_gain, coupling_prev: 0.5e-15, ..EVEN };
    for output in larger_edge("live_prev", [(prev(60e-6), "prev_rise_larger", true), (prev(30e-6), "prev_fall_larger", false)]) {
        assert!(value(&output, "live_ref_change_ps") < 0.01);
    }
}

#[test]
fn live_ref_change_takes_the_larger_edge() {
    let reference = |fall_gain| Pair { fall_gain, coupling: 0.5e-15, ..EVEN };
    for output in larger_edge("live_ref", [(reference(30e-6), "rise_larger", true), (reference(60e-6), "fall_larger", false)]) {
        assert!(value(&output, "switch_skew_ps") > 1.0);
    }
}

#[test]
fn slow_end_takes_the_earlier_edge() {
    for (fall_gain, name) in [(30e-6, "slow_fall_later"), (60e-6, "slow_rise_later")] {
        let output = run(SLOW, Some(STAND_IN), Pair { fall_gain, ..EVEN }, name).unwrap();
        let rise = value(&output, "slow_rise_s") * 1e12;
        let fall = value(&output, "slow_fall_s") * 1e12;
        assert_eq!(fall > rise, fall_gain < EVEN.rise_gain, "{name}: {rise} / {fall}");
        assert!((value(&output, "delay_slow_ps") / rise.min(fall) - 1.0).abs() < 1e-5, "{name}");
        assert!((value(&output, "period_slow_ns") * 1e3 / (8.0 * rise) - 1.0).abs() < 0.01, "{name}");
    }
}

// two pair delays of 51.2 us fill the last window of 102.4 us
#[test]
fn slow_end_past_the_last_window_fails() {
    let slow = Pair { rise_gain: 14.2e-9, rise_threshold: 0.29, fall_gain: 14.2e-9, fall_threshold: 0.29, coupling: 0.0, coupling_prev: 0.0 };
    let output = run(SLOW, Some(STAND_IN), slow, "last_window").unwrap();
    assert!(value(&output, "delay_slow_ps") > 40e6);

    let output = run(SLOW, Some(STAND_IN), Pair { rise_gain: 12.9e-9, fall_gain: 12.9e-9, ..slow }, "past_last_window").unwrap();
    let error = format!("{:#}", output.value("delay_slow_ps").unwrap_err());
    assert!(error.contains("no number for delay_slow_ps"), "{error}");
}

#[test]
fn decks_without_the_pair_fail() {
    for (deck, name) in [(FAST, "fast_missing"), (SLOW, "slow_missing")] {
        let error = format!("{:#}", run(deck, None, EVEN, name).unwrap_err());
        assert!(error.contains("ngspice failed"), "{error}");
    }
}

#[test]
fn decks_with_a_garbled_pair_fail() {
    for (deck, name) in [(FAST, "fast_garbled"), (SLOW, "slow_garbled")] {
        let error = format!("{:#}", run(deck, Some("tests/cases/garbled_pair.spice"), EVEN, name).unwrap_err());
        assert!(error.contains("ngspice failed"), "{error}");
    }
}
