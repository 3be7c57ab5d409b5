use std::fmt::Write;

use anyhow::{ensure, Context, Result};

use super::leakage::{leakage_dbc, static_leakage_dbc};
use super::random::Normal;
use super::rotation::Rotation;

pub use super::{GAIN_TARGET_DB, TAPS};
pub const PERIOD_S: f64 = 2.5e-9;
pub const DEFAULT_LINES: usize = 300;
pub const DEFAULT_SEED: u64 = 1;

// sweep of the cell mismatch, % of T/8
pub const LOWEST_PCT: f64 = 0.5;
pub const REFERENCE_PCT: f64 = 4.5;
pub const HIGHEST_PCT: f64 = 10.0;
pub const POINTS_PER_DECADE: f64 = 12.0;
pub const FLOORS_PS: [f64; 3] = [0.0, 1.0, 3.0];

// table of single errors at position 0
pub const POSITION_ERRORS_PS: [f64; 4] = [0.5, 1.0, 1.5, 2.0];
pub const POSITION_MISMATCH_PCT: [f64; 2] = [2.0, 3.0];

/// Gain of DSC on H2 at 4.5 % of T/8 as read from Fig. 5 of the reference. It is printed beside
/// the model's figure and never judged.
pub const REFERENCE_GAIN_DB: f64 = 35.0;

/// Standard normal errors of the eight cells of every line. They are drawn once and scaled by the
/// mismatch of each point, so every point of the sweep sees the same lines.
#[derive(Debug, Clone, PartialEq)]
pub struct Lines {
    seed: u64,
    errors: Vec<[f64; TAPS]>,
}

impl Lines {
    pub fn draw(count: usize, seed: u64) -> Result<Lines> {
        ensure!(count > 0, "a study needs at least one line");
        let mut normal = Normal::new(seed);
        let errors = (0..count).map(|_| std::array::from_fn(|_| normal.draw())).collect();
        Ok(Lines { seed, errors })
    }

    pub fn seed(&self) -> u64 {
        self.seed
    }

    pub fn count(&self) -> usize {
        self.errors.len()
    }

    pub fn errors(&self) -> &[[f64; TAPS]] {
        &self.errors
    }
}

fn check_mismatch(mismatch_pct: f64) -> Result<()> {
    ensure!(mismatch_pct.is_finite() && mismatch_pct > 0.0, "cell mismatch {mismatch_pct} % of T/8 is not positive");
    Ok(())
}

fn check_floor(floor_ps: f64) -> Result<()> {
    ensure!(floor_ps.is_finite() && floor_ps >= 0.0, "position error {floor_ps} ps is negative or not a number");
    Ok(())
}

/// Sample times of every state of one locked line, [state][position], in s from the reference
/// edge. Cell c takes T/8 (1 + sigma e_c), the cell at position p of state r is (r + p) mod 8, the
/// floor is added to position 0 in every state, and every state is scaled to one period.
pub fn state_times(errors: &[f64; TAPS], mismatch_pct: f64, floor_ps: f64) -> Result<Vec<Vec<f64>>> {
    check_mismatch(mismatch_pct)?;
    check_floor(floor_ps)?;
    ensure!(errors.iter().all(|error| error.is_finite()), "a cell error is not a number");
    let spacing = PERIOD_S / TAPS as f64;
    let cells: Vec<f64> = errors.iter().map(|error| spacing * (1.0 + mismatch_pct / 100.0 * error)).collect();
    ensure!(cells.iter().all(|&delay| delay > 0.0), "a cell delay at {mismatch_pct} % of T/8 is not positive");

    let rotation = Rotation::new(TAPS)?;
    (0..TAPS)
        .map(|state| {
            let mut delays = rotation.by_position(state, &cells)?;
            delays[0] += floor_ps * 1e-12;
            let scale = PERIOD_S / delays.iter().sum::<f64>();
            let mut time = 0.0;
            Ok(delays
                .iter()
                .map(|delay| {
                    time += delay * scale;
                    time
                })
                .collect())
        })
        .collect()
}

/// H2 and H3 of one line in dBc, from state 0 alone and from all eight states averaged.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LineLeakage {
    pub static_h2: f64,
    pub static_h3: f64,
    pub dsc_h2: f64,
    pub dsc_h3: f64,
}

impl LineLeakage {
    pub fn h2_gain_db(&self) -> f64 {
        self.static_h2 - self.dsc_h2
    }
}

pub fn line_leakage(errors: &[f64; TAPS], mismatch_pct: f64, floor_ps: f64) -> Result<LineLeakage> {
    let states = state_times(errors, mismatch_pct, floor_ps)?;
    Ok(LineLeakage {
        static_h2: static_leakage_dbc(&states[0], PERIOD_S, 2)?,
        static_h3: static_leakage_dbc(&states[0], PERIOD_S, 3)?,
        dsc_h2: leakage_dbc(&states, PERIOD_S, 2)?,
        dsc_h3: leakage_dbc(&states, PERIOD_S, 3)?,
    })
}

/// Leakage into bin k of a line whose only error is one of `error_ps` at position 0, closed to one
/// period: the floor that rotation leaves.
pub fn single_error_dbc(error_ps: f64, k: usize) -> Result<f64> {
    check_floor(error_ps)?;
    let error = error_ps * 1e-12;
    let scale = PERIOD_S / (PERIOD_S + error);
    let times: Vec<f64> = (0..TAPS).map(|p| (error + (p + 1) as f64 * PERIOD_S / TAPS as f64) * scale).collect();
    static_leakage_dbc(&times, PERIOD_S, k)
}

/// Median of figures in dB, the mean of the middle two for an even count.
pub fn median(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "no figures for a median");
    ensure!(values.iter().all(|value| value.is_finite()), "a figure is not a number");
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len().is_multiple_of(2) { (sorted[middle - 1] + sorted[middle]) / 2.0 } else { sorted[middle] })
}

/// The power of figures in dBc averaged over the lines, in dBc.
pub fn mean_power_dbc(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "no figures for a mean");
    ensure!(values.iter().all(|value| value.is_finite()), "a figure is not a number");
    let power = values.iter().map(|value| 10f64.powf(value / 10.0)).sum::<f64>() / values.len() as f64;
    Ok(10.0 * power.log10())
}

/// A figure over the lines of one point: the leakage of the mean power, and the median in dB.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub mean_power_dbc: f64,
    pub median_db: f64,
}

impl Spread {
    fn of(values: &[f64]) -> Result<Spread> {
        Ok(Spread { mean_power_dbc: mean_power_dbc(values)?, median_db: median(values)? })
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub mismatch_pct: f64,
    pub floor_ps: f64,
    pub static_h2: Spread,
    pub static_h3: Spread,
    pub dsc_h2: Spread,
    pub dsc_h3: Spread,
    /// static H2 less DSC H2 of each line, median over the lines
    pub median_gain_db: f64,
    /// share of lines whose H2 gain reaches GAIN_TARGET_DB
    pub gain_share: f64,
}

impl Point {
    /// Gain of DSC on the mean power of H2.
    pub fn mean_gain_db(&self) -> f64 {
        self.static_h2.mean_power_dbc - self.dsc_h2.mean_power_dbc
    }
}

pub fn point(lines: &Lines, mismatch_pct: f64, floor_ps: f64) -> Result<Point> {
    let figures: Vec<LineLeakage> = lines
        .errors
        .iter()
        .map(|errors| line_leakage(errors, mismatch_pct, floor_ps))
        .collect::<Result<_>>()?;
    let column = |figure: fn(&LineLeakage) -> f64| -> Vec<f64> { figures.iter().map(figure).collect() };
    let gains = column(LineLeakage::h2_gain_db);
    Ok(Point {
        mismatch_pct,
        floor_ps,
        static_h2: Spread::of(&column(|line| line.static_h2))?,
        static_h3: Spread::of(&column(|line| line.static_h3))?,
        dsc_h2: Spread::of(&column(|line| line.dsc_h2))?,
        dsc_h3: Spread::of(&column(|line| line.dsc_h3))?,
        median_gain_db: median(&gains)?,
        gain_share: gains.iter().filter(|&&gain| gain >= GAIN_TARGET_DB).count() as f64 / gains.len() as f64,
    })
}

/// Mismatch points log-spaced from lowest to highest that hold `through` exactly. Each of the two
/// spans takes its own whole number of steps, close to `per_decade` a decade.
pub fn mismatch_sweep(lowest_pct: f64, through_pct: f64, highest_pct: f64, per_decade: f64) -> Result<Vec<f64>> {
    check_mismatch(lowest_pct)?;
    ensure!(
        lowest_pct < through_pct && through_pct < highest_pct,
        "{through_pct} % does not lie between {lowest_pct} and {highest_pct} %"
    );
    ensure!(per_decade.is_finite() && per_decade > 0.0, "{per_decade} points a decade is not a count");
    let mut points = Vec::new();
    for (from, to) in [(lowest_pct, through_pct), (through_pct, highest_pct)] {
        let steps = ((to / from).log10() * per_decade).round().max(1.0) as usize;
        points.extend((0..steps).map(|step| from * (to / from).powf(step as f64 / steps as f64)));
    }
    points.push(highest_pct);
    Ok(points)
}

/// Every mismatch at every floor, floor by floor in the order given.
pub fn sweep(lines: &Lines, mismatches_pct: &[f64], floors_ps: &[f64]) -> Result<Vec<Point>> {
    ensure!(!mismatches_pct.is_empty(), "the sweep holds no mismatch");
    ensure!(!floors_ps.is_empty(), "the sweep holds no floor");
    mismatches_pct.iter().try_for_each(|&mismatch| check_mismatch(mismatch))?;
    floors_ps.iter().try_for_each(|&floor| check_floor(floor))?;
    let mut points = Vec::new();
    for &floor in floors_ps {
        for &mismatch in mismatches_pct {
            points.push(point(lines, mismatch, floor)?);
        }
    }
    Ok(points)
}

/// Least-squares slope of figures in dB against log10 of the mismatch, in dB a decade.
pub fn slope_db_per_decade(mismatches_pct: &[f64], values_db: &[f64]) -> Result<f64> {
    ensure!(mismatches_pct.len() == values_db.len(), "{} mismatches for {} figures", mismatches_pct.len(), values_db.len());
    ensure!(mismatches_pct.len() >= 2, "a slope needs two points or more");
    mismatches_pct.iter().try_for_each(|&mismatch| check_mismatch(mismatch))?;
    ensure!(values_db.iter().all(|value| value.is_finite()), "a figure is not a number");
    let x: Vec<f64> = mismatches_pct.iter().map(|mismatch| mismatch.log10()).collect();
    let count = x.len() as f64;
    let x_mean = x.iter().sum::<f64>() / count;
    let y_mean = values_db.iter().sum::<f64>() / count;
    let spread: f64 = x.iter().map(|x| (x - x_mean).powi(2)).sum();
    ensure!(spread > 0.0, "every point lies at the same mismatch");
    Ok(x.iter().zip(values_db).map(|(x, y)| (x - x_mean) * (y - y_mean)).sum::<f64>() / spread)
}

pub type Figure = fn(&Point) -> Spread;

/// The figures that the table and the plot show.
pub const FIGURES: [(&str, Figure); 4] = [
    ("H2 static", |point| point.static_h2),
    ("H2 DSC", |point| point.dsc_h2),
    ("H3 static", |point| point.static_h3),
    ("H3 DSC", |point| point.dsc_h3),
];

#[derive(Debug, Clone, PartialEq)]
pub struct Study {
    pub seed: u64,
    pub lines: usize,
    pub mismatches_pct: Vec<f64>,
    pub floors_ps: Vec<f64>,
    pub points: Vec<Point>,
    /// single errors at position 0 against the mismatches of the budget table
    pub position_points: Vec<Point>,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

pub fn run(lines: usize, seed: u64) -> Result<Study> {
    let drawn = Lines::draw(lines, seed)?;
    let mismatches_pct = mismatch_sweep(LOWEST_PCT, REFERENCE_PCT, HIGHEST_PCT, POINTS_PER_DECADE)?;
    let points = sweep(&drawn, &mismatches_pct, &FLOORS_PS)?;
    let position_points = sweep(&drawn, &POSITION_MISMATCH_PCT, &POSITION_ERRORS_PS)?;
    Ok(Study { seed, lines, mismatches_pct, floors_ps: FLOORS_PS.to_vec(), points, position_points })
}

impl Study {
    /// The points of one floor, in the order of the mismatches.
    pub fn curve(&self, floor_ps: f64) -> Vec<&Point> {
        self.points.iter().filter(|point| same(point.floor_ps, floor_ps)).collect()
    }

    pub fn at(&self, mismatch_pct: f64, floor_ps: f64) -> Result<&Point> {
        self.points
            .iter()
            .chain(&self.position_points)
            .find(|point| same(point.mismatch_pct, mismatch_pct) && same(point.floor_ps, floor_ps))
            .with_context(|| format!("the study holds no point at {mismatch_pct} % of T/8 and {floor_ps} ps"))
    }

    /// Slope of one figure over the whole sweep at one floor, dB a decade.
    pub fn slope(&self, floor_ps: f64, figure: impl Fn(&Point) -> f64) -> Result<f64> {
        let curve = self.curve(floor_ps);
        ensure!(!curve.is_empty(), "the study holds no curve at {floor_ps} ps");
        let mismatches: Vec<f64> = curve.iter().map(|point| point.mismatch_pct).collect();
        let values: Vec<f64> = curve.iter().map(|point| figure(point)).collect();
        slope_db_per_decade(&mismatches, &values)
    }

    /// The generated table, whose first line names the command that wrote it.
    pub fn table(&self, command: &str) -> Result<String> {
        let mut text = String::new();
        writeln!(text, "Generated by `{command}`. Run the command again instead of editing this file.")?;
        writeln!(text)?;
        writeln!(text, "# Leakage of H1 into H2 and H3 against cell mismatch")?;
        writeln!(text)?;
        writeln!(
            text,
            "{} lines from seed {}, N = {TAPS}, T = {} ns, the same lines at every point. \
             Mean is the leakage of the mean power over the lines in dBc, which the plot shows, and median is the median in dB. \
             Gain is static H2 less DSC H2 of each line, as its median over the lines and as the share of lines at {GAIN_TARGET_DB} dB or more.",
            self.lines,
            self.seed,
            PERIOD_S * 1e9
        )?;

        // sweep, one table per floor
        for &floor in &self.floors_ps {
            writeln!(text)?;
            writeln!(text, "## Floor of {floor} ps at position 0")?;
            writeln!(text)?;
            writeln!(
                text,
                "| Mismatch (% of T/8) | H2 static mean | H2 static median | H2 DSC mean | H2 DSC median | \
                 H3 static mean | H3 static median | H3 DSC mean | H3 DSC median | H2 gain median (dB) | Share at {GAIN_TARGET_DB} dB |"
            )?;
            writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
            for point in self.curve(floor) {
                write!(text, "| {:.3} ", point.mismatch_pct)?;
                for (_, figure) in FIGURES {
                    let spread = figure(point);
                    write!(text, "| {:.1} | {:.1} ", spread.mean_power_dbc, spread.median_db)?;
                }
                writeln!(text, "| {:.1} | {:.2} |", point.median_gain_db, point.gain_share)?;
            }
        }

        writeln!(text)?;
        writeln!(text, "## Floors")?;
        writeln!(text)?;
        writeln!(text, "DSC at {LOWEST_PCT} % of T/8 beside a line whose only error is the floor at position 0, closed to one period, in dBc.")?;
        writeln!(text)?;
        writeln!(text, "| Floor (ps) | H2 of the floor alone | H2 DSC mean | H3 of the floor alone | H3 DSC mean |")?;
        writeln!(text, "|---|---|---|---|---|")?;
        for &floor in self.floors_ps.iter().filter(|&&floor| floor > 0.0) {
            let point = self.at(LOWEST_PCT, floor)?;
            writeln!(
                text,
                "| {floor} | {:.2} | {:.2} | {:.2} | {:.2} |",
                single_error_dbc(floor, 2)?,
                point.dsc_h2.mean_power_dbc,
                single_error_dbc(floor, 3)?,
                point.dsc_h3.mean_power_dbc
            )?;
        }

        writeln!(text)?;
        writeln!(text, "## Slopes")?;
        writeln!(text)?;
        writeln!(
            text,
            "Least squares of the figure in dB against log10 of the mismatch from {LOWEST_PCT} to {HIGHEST_PCT} % of T/8, floor 0 ps, in dB a decade."
        )?;
        writeln!(text)?;
        writeln!(text, "| Figure | Mean | Median |")?;
        writeln!(text, "|---|---|---|")?;
        for (name, figure) in FIGURES {
            let mean = self.slope(0.0, |point| figure(point).mean_power_dbc)?;
            let median = self.slope(0.0, |point| figure(point).median_db)?;
            writeln!(text, "| {name} | {mean:.2} | {median:.2} |")?;
        }

        writeln!(text)?;
        writeln!(text, "## Gain at {REFERENCE_PCT} % of T/8")?;
        writeln!(text)?;
        writeln!(text, "The reference reads {REFERENCE_GAIN_DB} dB from its Fig. 5 at this mismatch.")?;
        writeln!(text)?;
        writeln!(text, "| Floor (ps) | H2 static mean | H2 DSC mean | Gain of the mean (dB) | Gain median (dB) | Share at {GAIN_TARGET_DB} dB |")?;
        writeln!(text, "|---|---|---|---|---|---|")?;
        for &floor in &self.floors_ps {
            let point = self.at(REFERENCE_PCT, floor)?;
            writeln!(
                text,
                "| {floor} | {:.1} | {:.1} | {:.1} | {:.1} | {:.2} |",
                point.static_h2.mean_power_dbc,
                point.dsc_h2.mean_power_dbc,
                point.mean_gain_db(),
                point.median_gain_db,
                point.gain_share
            )?;
        }

        writeln!(text)?;
        writeln!(text, "## Single error at position 0")?;
        writeln!(text)?;
        writeln!(text, "Median H2 gain and share of lines at {GAIN_TARGET_DB} dB or more.")?;
        writeln!(text)?;
        write!(text, "| Error at position 0 ")?;
        for mismatch in POSITION_MISMATCH_PCT {
            write!(text, "| Cells at {mismatch} % of T/8 ")?;
        }
        writeln!(text, "|")?;
        writeln!(text, "|---{}|", "|---".repeat(POSITION_MISMATCH_PCT.len()))?;
        for error in POSITION_ERRORS_PS {
            write!(text, "| {error:.1} ps ")?;
            for mismatch in POSITION_MISMATCH_PCT {
                let point = self.at(mismatch, error)?;
                write!(text, "| {:.1} dB, {:.2} ", point.median_gain_db, point.gain_share)?;
            }
            writeln!(text, "|")?;
        }
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::theory::leakage::ideal_times;

    const DISTINCT: [f64; TAPS] = [0.3, -1.2, 0.7, 2.0, -0.4, -0.9, 1.1, -1.6];

    #[test]
    fn perfect_line_samples_at_the_ideal_times() {
        for state in state_times(&[0.0; TAPS], 4.5, 0.0).unwrap() {
            for (time, ideal) in state.iter().zip(ideal_times(TAPS, PERIOD_S)) {
                assert!((time - ideal).abs() < 1e-21, "{time} {ideal}");
            }
        }
    }

    #[test]
    fn every_state_is_locked_to_one_period() {
        for state in state_times(&DISTINCT, 10.0, 3.0).unwrap() {
            assert!((state[TAPS - 1] - PERIOD_S).abs() < 1e-21);
        }
    }

    #[test]
    fn cells_rotate_through_the_positions() {
        // the spacing of position p in state r belongs to cell (r + p) mod 8, scaled by one factor
        let states = state_times(&DISTINCT, 5.0, 0.0).unwrap();
        let scale = TAPS as f64 / (TAPS as f64 + 0.05 * DISTINCT.iter().sum::<f64>());
        for (state, times) in states.iter().enumerate() {
            for position in 1..TAPS {
                let cell = (state + position) % TAPS;
                let expected = PERIOD_S / TAPS as f64 * (1.0 + 0.05 * DISTINCT[cell]) * scale;
                assert!((times[position] - times[position - 1] - expected).abs() < 1e-21);
            }
        }
    }

    #[test]
    fn floor_stays_at_position_zero() {
        // 2 ps on 312.5 ps, then closed to the period
        let states = state_times(&[0.0; TAPS], 1.0, 2.0).unwrap();
        let scale = PERIOD_S / (PERIOD_S + 2e-12);
        for times in &states {
            assert!((times[0] - (PERIOD_S / 8.0 + 2e-12) * scale).abs() < 1e-21);
            assert!((times[1] - times[0] - PERIOD_S / 8.0 * scale).abs() < 1e-21);
        }
    }

    #[test]
    fn floor_alone_by_hand() {
        // 0.5 ps unclosed gives -73.07 dBc, and closing the line hardly moves it
        let h2 = single_error_dbc(0.5, 2).unwrap();
        assert!((h2 + 73.07).abs() < 0.1, "{h2}");
        let states = state_times(&[0.0; TAPS], 1.0, 0.5).unwrap();
        assert!((h2 - static_leakage_dbc(&states[0], PERIOD_S, 2).unwrap()).abs() < 1e-9);
        assert!(single_error_dbc(0.0, 2).unwrap() < -250.0);
        assert!(single_error_dbc(-0.5, 2).is_err());
    }

    #[test]
    fn rotation_takes_out_the_first_order() {
        let line = line_leakage(&DISTINCT, 2.0, 0.0).unwrap();
        assert!(line.dsc_h2 < line.static_h2 - 30.0, "{line:?}");
        assert!(line.dsc_h3 < line.static_h3 - 30.0, "{line:?}");
        assert_eq!(line.h2_gain_db(), line.static_h2 - line.dsc_h2);
    }

    #[test]
    fn same_seed_same_lines() {
        let lines = Lines::draw(5, 3).unwrap();
        assert_eq!(lines, Lines::draw(5, 3).unwrap());
        assert_ne!(lines.errors(), Lines::draw(5, 4).unwrap().errors());
        assert_eq!((lines.count(), lines.seed()), (5, 3));
    }

    #[test]
    fn sweep_holds_its_ends_and_the_reference_point() {
        let points = mismatch_sweep(0.5, 4.5, 10.0, 12.0).unwrap();
        assert_eq!(points.len(), 16);
        assert_eq!(points[0], 0.5);
        assert_eq!(points[11], 4.5);
        assert_eq!(points[15], 10.0);
        for pair in points.windows(2) {
            let step = (pair[1] / pair[0]).log10();
            assert!((step - 1.0 / 12.0).abs() < 0.005, "{pair:?}");
        }
        assert!(mismatch_sweep(0.5, 0.5, 10.0, 12.0).is_err());
        assert!(mismatch_sweep(0.5, 10.0, 10.0, 12.0).is_err());
        assert!(mismatch_sweep(0.0, 4.5, 10.0, 12.0).is_err());
        assert!(mismatch_sweep(0.5, 4.5, 10.0, 0.0).is_err());
    }

    #[test]
    fn statistics_by_hand() {
        assert_eq!(median(&[3.0, -1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, -1.0, 2.0, 1.0]).unwrap(), 1.5);
        let mean = mean_power_dbc(&[-20.0, -40.0]).unwrap();
        assert!((mean - 10.0 * (0.010_1f64 / 2.0).log10()).abs() < 1e-12, "{mean}");
        assert!(median(&[]).is_err());
        assert!(mean_power_dbc(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
        assert!(mean_power_dbc(&[f64::INFINITY]).is_err());
    }

    #[test]
    fn slope_of_a_straight_line() {
        let mismatches = [0.5, 1.0, 2.0, 10.0];
        let second: Vec<f64> = mismatches.iter().map(|x: &f64| 40.0 * x.log10() - 90.0).collect();
        assert!((slope_db_per_decade(&mismatches, &second).unwrap() - 40.0).abs() < 1e-9);
        assert!(slope_db_per_decade(&mismatches[..1], &second[..1]).is_err());
        assert!(slope_db_per_decade(&mismatches, &second[..3]).is_err());
        assert!(slope_db_per_decade(&[2.0, 2.0], &[1.0, 3.0]).is_err());
        assert!(slope_db_per_decade(&[-1.0, 2.0], &[1.0, 3.0]).is_err());
    }

    #[test]
    fn refused_inputs() {
        let lines = Lines::draw(2, 1).unwrap();
        assert!(Lines::draw(0, 1).is_err());
        for mismatch in [0.0, -1.0, f64::NAN] {
            assert!(state_times(&DISTINCT, mismatch, 0.0).is_err(), "{mismatch}");
            assert!(sweep(&lines, &[1.0, mismatch], &[0.0]).is_err(), "{mismatch}");
        }
        assert!(Lines::draw(1, 1).is_ok());
        assert!(state_times(&DISTINCT, 1e-6, 0.0).is_ok());

        // a cell of -2.5 sigma at 40 % of T/8 has no delay left
        assert!(state_times(&[-2.5; TAPS], 40.0, 0.0).is_err());
        assert!(state_times(&[-2.49; TAPS], 40.0, 0.0).is_ok());

        assert!(state_times(&DISTINCT, 1.0, -1e-6).is_err());
        assert!(state_times(&DISTINCT, 1.0, f64::NAN).is_err());
        let mut broken = DISTINCT;
        broken[5] = f64::NAN;
        assert!(state_times(&broken, 1.0, 0.0).is_err());
        assert!(sweep(&lines, &[], &[0.0]).is_err());
        assert!(sweep(&lines, &[1.0], &[]).is_err());
        assert!(sweep(&lines, &[1.0], &[1.0, -1.0]).is_err());
    }
}
