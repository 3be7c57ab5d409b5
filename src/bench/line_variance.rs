use std::fmt::Write;
use std::path::Path;
use std::time::{Duration, Instant};

use anyhow::{ensure, Context, Result};

use crate::bench::ngspice::{Ngspice, Output};
use crate::cells;
use crate::design::Description;
use crate::kit::{Corner, Kit};
use crate::size::bench::inverter;
use crate::size::Block;
pub use crate::statistics::sample_sigma;
use crate::statistics::mean;
use crate::theory::variance::tap_sigma_s;

pub const DEFAULT_SAMPLES: usize = 40;
/// The line without mismatch runs this far below and above its lock point, and the parabola
/// through the three runs gives every tap's response to vctrl. The lock points of single samples
/// spread about 0.7 mV at tt (a tap-8 spread near 24 ps over a gain near 34 ps/mV), so every
/// sample is held inside that span.
pub const OFFSET_V: f64 = 0.003;
/// Two-sided confidence of the band of a measured sigma.
pub const CONFIDENCE: f64 = 0.95;
/// Output resistance of the planned bias_gen.
const BIAS_OHMS: f64 = 2e3;
const START_S: f64 = 0.1e-9;
const EDGE_S: f64 = 20e-12;
/// On four samples the held taps lay within 0.07 ps of a run at 2 ps, and at 40 ps they moved by
/// up to 0.8 ps from sample to sample.
const MAX_STEP_S: f64 = 20e-12;
/// ref's own pair is this many pairs in parallel. Under the eight ref inputs of the line one pair
/// ramped in 403 ps (20 to 80 %) against 199 ps of a tap near the tt lock point, and two in 227 ps.
const REF_DRIVE: u32 = 2;
const SEARCH_STEP_V: f64 = 0.05;
const SEARCH_RUNS: usize = 10;
/// The nominal search ends within 1 % of one period, about 1 mV from the lock point, and the
/// nominal run at the two Monte Carlo points gives the lock point itself.
const SEARCH_TOLERANCE: f64 = 0.01;
/// The Monte Carlo run stops this fraction of the period after the nominal line's last tap at the
/// lock point, about six sigma of a sample's last tap at tt.
const STOP_MARGIN: f64 = 0.06;
/// Newton steps of the hold, whose parabola is nearly straight.
const HOLD_STEPS: usize = 8;

/// One sigma pooled over positions, each taken about its own mean, so that offsets tied to a
/// position do not count.
pub fn pooled_sigma(positions: &[Vec<f64>]) -> Result<f64> {
    ensure!(!positions.is_empty(), "no positions to pool");
    let (mut squares, mut freedom) = (0.0, 0usize);
    for (index, values) in positions.iter().enumerate() {
        let sigma = sample_sigma(values).with_context(|| format!("position {index}"))?;
        squares += sigma.powi(2) * (values.len() - 1) as f64;
        freedom += values.len() - 1;
    }
    Ok((squares / freedom as f64).sqrt())
}

/// Lanczos approximation, g = 7, for x of at least 0.5.
fn ln_gamma(x: f64) -> f64 {
    const G: f64 = 7.0;
    const COEFFICIENTS: [f64; 9] = [
        0.999_999_999_999_809_9,
        676.520_368_121_885_1,
        -1_259.139_216_722_402_8,
        771.323_428_777_653_1,
        -176.615_029_162_140_6,
        12.507_343_278_686_905,
        -0.138_571_095_265_720_12,
        9.984_369_578_019_572e-6,
        1.505_632_735_149_311_6e-7,
    ];
    let x = x - 1.0;
    let sum = COEFFICIENTS[1..].iter().enumerate().fold(COEFFICIENTS[0], |sum, (index, c)| sum + c / (x + index as f64 + 1.0));
    let t = x + G + 0.5;
    0.5 * (2.0 * std::f64::consts::PI).ln() + (x + 0.5) * t.ln() - t + sum.ln()
}

/// Regularized lower incomplete gamma function P(a, x): the series below a + 1, the continued
/// fraction of Q = 1 - P above.
fn lower_gamma(a: f64, x: f64) -> f64 {
    if x <= 0.0 {
        return 0.0;
    }
    let front = (-x + a * x.ln() - ln_gamma(a)).exp();
    if x < a + 1.0 {
        let (mut term, mut sum) = (1.0 / a, 1.0 / a);
        for n in 1..1000 {
            term *= x / (a + n as f64);
            sum += term;
            if term.abs() < sum.abs() * 1e-16 {
                break;
            }
        }
        return sum * front;
    }
    let tiny = 1e-300;
    let mut b = x + 1.0 - a;
    let mut c = 1.0 / tiny;
    let mut d = 1.0 / b;
    let mut fraction = d;
    for i in 1..1000 {
        let an = -(i as f64) * (i as f64 - a);
        b += 2.0;
        d = an * d + b;
        if d.abs() < tiny {
            d = tiny;
        }
        c = b + an / c;
        if c.abs() < tiny {
            c = tiny;
        }
        d = 1.0 / d;
        let step = d * c;
        fraction *= step;
        if (step - 1.0).abs() < 1e-16 {
            break;
        }
    }
    1.0 - front * fraction
}

/// The value below which a chi-square variable of `freedom` degrees falls with the given
/// probability.
pub fn chi_square_quantile(freedom: usize, probability: f64) -> Result<f64> {
    ensure!(freedom >= 1, "a chi-square quantile needs at least one degree of freedom");
    ensure!(probability > 0.0 && probability < 1.0, "probability {probability} is not between 0 and 1");
    let a = freedom as f64 / 2.0;
    let mut high = freedom as f64 + 10.0;
    while lower_gamma(a, high / 2.0) < probability {
        high *= 2.0;
    }
    let mut low = 0.0;
    for _ in 0..200 {
        let middle = (low + high) / 2.0;
        if lower_gamma(a, middle / 2.0) < probability {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((low + high) / 2.0)
}

/// Where the true sigma lies, at CONFIDENCE, given the sample sigma of some samples.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Band {
    pub low: f64,
    pub high: f64,
}

/// The band of the true sigma from a sample sigma s of n samples: s sqrt((n - 1) / q) at the
/// upper and lower chi-square quantiles q of n - 1 degrees. For 40 samples these are 58.120 and
/// 23.654.
pub fn band(sigma: f64, samples: usize) -> Result<Band> {
    ensure!(samples >= 2, "{samples} samples give no band");
    ensure!(sigma.is_finite() && sigma >= 0.0, "sigma {sigma} is not a spread");
    let freedom = samples - 1;
    let tail = (1.0 - CONFIDENCE) / 2.0;
    let upper = chi_square_quantile(freedom, 1.0 - tail)?;
    let lower = chi_square_quantile(freedom, tail)?;
    Ok(Band { low: sigma * (freedom as f64 / upper).sqrt(), high: sigma * (freedom as f64 / lower).sqrt() })
}

/// One tap of the line: its measured sigma, the law's and the band of the measured one.
#[derive(Debug, Clone, PartialEq)]
pub struct Tap {
    pub tap: usize,
    pub measured_s: f64,
    pub law_s: f64,
    pub band: Band,
}

impl Tap {
    pub fn new(tap: usize, measured_s: f64, law_s: f64, samples: usize) -> Result<Tap> {
        Ok(Tap { tap, measured_s, law_s, band: band(measured_s, samples)? })
    }

    pub fn inside(&self) -> bool {
        self.law_s >= self.band.low && self.law_s <= self.band.high
    }

    /// How far the law lies past the nearer end of the band, as a log ratio: positive outside,
    /// negative inside.
    pub fn excess(&self) -> f64 {
        (self.band.low / self.law_s).ln().max((self.law_s / self.band.high).ln())
    }

    fn check(&self) -> Result<()> {
        for (what, value) in [("measured", self.measured_s), ("law", self.law_s), ("band", self.band.low), ("band", self.band.high)] {
            ensure!(value.is_finite() && value > 0.0, "tap {}: the {what} sigma {value} is not a spread", self.tap);
        }
        Ok(())
    }

    pub fn line(&self) -> String {
        format!(
            "tap {}: measured {:.2} ps, law {:.2} ps, band {:.2} to {:.2} ps, {}",
            self.tap,
            self.measured_s * 1e12,
            self.law_s * 1e12,
            self.band.low * 1e12,
            self.band.high * 1e12,
            if self.inside() { "inside" } else { "outside" }
        )
    }
}

/// The tap whose law lies furthest past its band, or nearest its edge when all are inside.
pub fn worst(taps: &[Tap]) -> Result<&Tap> {
    let mut worst: Option<&Tap> = None;
    for tap in taps {
        tap.check()?;
        if worst.is_none_or(|known| tap.excess() > known.excess()) {
            worst = Some(tap);
        }
    }
    worst.context("no taps to compare")
}

/// Tap times of one line at one vctrl, from the ref edge, s; tap n is after n pairs.
pub type Times = Vec<f64>;

/// The tap times of line `line` of a run. Each must come after the one before it.
pub fn read_line(output: &Output, line: usize, taps: usize) -> Result<Times> {
    let mut times = Vec::with_capacity(taps);
    for tap in 1..=taps {
        let time = output.value(&format!("tap{tap}_{line}"))?;
        let before = times.last().copied().unwrap_or(0.0);
        ensure!(
            time > before,
            "line {line}: tap {tap} at {:.2} ps does not follow the edge before it at {:.2} ps, see {}",
            time * 1e12,
            before * 1e12,
            output.log().display()
        );
        times.push(time);
    }
    Ok(times)
}

/// Every tap of the line without mismatch against vctrl near its lock point: the parabola through
/// its runs at the centre and OFFSET_V either side.
#[derive(Debug, Clone, PartialEq)]
pub struct Response {
    pub centre_v: f64,
    pub step_v: f64,
    /// d(tap time)/d(vctrl) at the centre, s/V
    pub slope: Vec<f64>,
    /// half the second derivative, s/V^2
    pub curvature: Vec<f64>,
}

impl Response {
    pub fn new(low: (f64, &[f64]), centre: (f64, &[f64]), high: (f64, &[f64])) -> Result<Response> {
        let taps = centre.1.len();
        ensure!(taps >= 2 && low.1.len() == taps && high.1.len() == taps, "the three lines give {}, {} and {} taps", low.1.len(), taps, high.1.len());
        let step = high.0 - centre.0;
        ensure!(step > 0.0 && ((centre.0 - low.0) / step - 1.0).abs() < 1e-6, "the runs at {} V, {} V and {} V are not equally spaced upwards", low.0, centre.0, high.0);
        let values = low.1.iter().chain(centre.1).chain(high.1);
        ensure!(values.into_iter().all(|time| time.is_finite()), "a tap of the line without mismatch is not a number");
        let slope: Vec<f64> = (0..taps).map(|tap| (high.1[tap] - low.1[tap]) / (2.0 * step)).collect();
        let curvature = (0..taps).map(|tap| (high.1[tap] - 2.0 * centre.1[tap] + low.1[tap]) / (2.0 * step * step)).collect();
        ensure!(
            slope[taps - 1] < 0.0,
            "the last tap does not come earlier as vctrl rises ({:.2} ps at {} V, {:.2} ps at {} V)",
            low.1[taps - 1] * 1e12,
            low.0,
            high.1[taps - 1] * 1e12,
            high.0
        );
        Ok(Response { centre_v: centre.0, step_v: step, slope, curvature })
    }

    fn shift(&self, tap: usize, change_v: f64) -> f64 {
        self.slope[tap] * change_v + self.curvature[tap] * change_v * change_v
    }

    /// The change of vctrl from the centre that puts the last tap of a line run at the centre
    /// exactly one period after ref, and the line's taps there. The line is taken to move as the
    /// line without mismatch does, which leaves errors of the second order in its mismatch.
    pub fn hold(&self, times: &[f64], period_s: f64) -> Result<(f64, Times)> {
        let taps = self.slope.len();
        ensure!(times.len() == taps, "a line of {} taps against a response of {taps}", times.len());
        ensure!(times.iter().all(|time| time.is_finite()), "a tap is not a number");
        let last = taps - 1;
        let mut change = (period_s - times[last]) / self.slope[last];
        for _ in 0..HOLD_STEPS {
            let error = times[last] + self.shift(last, change) - period_s;
            change -= error / (self.slope[last] + 2.0 * self.curvature[last] * change);
        }
        let error = times[last] + self.shift(last, change) - period_s;
        ensure!(error.abs() < 1e-15, "the hold leaves the last tap {:.3} ps from one period", error * 1e12);
        ensure!(
            change.abs() <= self.step_v,
            "the line locks {:+.2} mV from the centre, outside the {:.1} mV of the runs without mismatch",
            change * 1e3,
            self.step_v * 1e3
        );
        Ok((change, (0..taps).map(|tap| times[tap] + self.shift(tap, change)).collect()))
    }
}

/// The statistics of the samples.
#[derive(Debug, Clone)]
pub struct Statistics {
    pub samples: usize,
    /// per-sample lock points, V
    pub locks: Vec<f64>,
    /// vctrl where the mean of the last tap over the samples is one period
    pub common_vctrl: f64,
    /// one sigma of a cell's delay as a fraction of T/N, pooled over the positions
    pub cell_sigma: f64,
    /// taps 1 to N - 1
    pub taps: Vec<Tap>,
    /// sigma of the last tap, which the hold sets to zero
    pub last_tap_s: f64,
}

/// Holds every sample, run at the centre of the response, at its own lock point and compares
/// each tap's spread with the law, whose cell sigma comes from the same samples at one common
/// vctrl. The delays of a held sample sum to exactly one period, which takes 1/N of the variance
/// out of each, so the cell sigma is taken where the samples run free.
pub fn statistics(period_s: f64, response: &Response, samples: &[Times]) -> Result<Statistics> {
    let count = samples.len();
    ensure!(count >= 2, "{count} samples give no spread");
    let taps = response.slope.len();
    for (index, times) in samples.iter().enumerate() {
        ensure!(times.len() == taps, "sample {index} gives {} taps, not {taps}", times.len());
        ensure!(times.iter().all(|time| time.is_finite()), "sample {index} has a tap that is not a number");
    }

    // each sample held at its own lock point
    let mut locks = Vec::with_capacity(count);
    let mut held = Vec::with_capacity(count);
    for (index, times) in samples.iter().enumerate() {
        let (change, times) = response.hold(times, period_s).with_context(|| format!("sample {index}"))?;
        locks.push(response.centre_v + change);
        held.push(times);
    }
    let cells = taps as f64;
    let mut rows = Vec::new();
    for tap in 1..taps {
        let errors: Vec<f64> = held.iter().map(|times| times[tap - 1] - tap as f64 * period_s / cells).collect();
        rows.push((tap, sample_sigma(&errors)?));
    }
    let last_tap_s = sample_sigma(&held.iter().map(|times| times[taps - 1]).collect::<Vec<_>>())?;

    // cell delays at one vctrl for every sample
    let mean_line: Vec<f64> = (0..taps).map(|tap| mean(&samples.iter().map(|times| times[tap]).collect::<Vec<_>>())).collect();
    let (common, _) = response.hold(&mean_line, period_s).context("mean of the samples")?;
    let mut positions = vec![Vec::with_capacity(count); taps];
    for times in samples {
        let times: Vec<f64> = (0..taps).map(|tap| times[tap] + response.shift(tap, common)).collect();
        for (position, delays) in positions.iter_mut().enumerate() {
            let before = if position == 0 { 0.0 } else { times[position - 1] };
            delays.push(times[position] - before);
        }
    }
    let cell_sigma = pooled_sigma(&positions)? / (period_s / cells);

    let mut taps_out = Vec::new();
    for (tap, measured) in rows {
        taps_out.push(Tap::new(tap, measured, tap_sigma_s(tap, taps, period_s, cell_sigma)?, count)?);
    }
    Ok(Statistics { samples: count, locks, common_vctrl: response.centre_v + common, cell_sigma, taps: taps_out, last_tap_s })
}

/// One ngspice run of the bench.
#[derive(Debug, Clone)]
pub struct Run {
    pub name: String,
    pub lines: usize,
    pub simulated_s: f64,
    pub analysis_s: Option<f64>,
    pub wall: Duration,
}

impl Run {
    pub fn line(&self) -> String {
        let analysis = self.analysis_s.map_or("not printed".to_string(), |seconds| format!("{seconds:.1} s"));
        format!(
            "run {}: {} lines, {:.2} ns simulated, transient analysis {analysis}, wall {:.1} s",
            self.name,
            self.lines,
            self.simulated_s * 1e9,
            self.wall.as_secs_f64()
        )
    }
}

/// How the hold by the bias differs from a line scaled to one period, on the line without
/// mismatch at the centre.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Residual {
    /// how far the last tap at the centre lies from a straight line through the outer runs, s
    pub last_s: f64,
    /// the held tap furthest from its place on the centre line scaled to one period, s
    pub worst_s: f64,
    pub worst_tap: usize,
}

impl Residual {
    /// The centre line must lie close to one period, so that scaling its taps by T over its last
    /// tap holds it to first order.
    pub fn new(response: &Response, centre: &[f64], period_s: f64) -> Result<Residual> {
        let taps = centre.len();
        ensure!(taps == response.slope.len(), "a line of {taps} taps against a response of {}", response.slope.len());
        let last = centre[taps - 1];
        ensure!((last / period_s - 1.0).abs() < 0.05, "the centre line's last tap at {:.1} ps lies more than 5 % from one period", last * 1e12);
        let (_, held) = response.hold(centre, period_s)?;
        let step = response.step_v;
        let mut residual = Residual { last_s: -response.curvature[taps - 1] * step * step, worst_s: 0.0, worst_tap: 1 };
        for tap in 1..taps {
            let error = held[tap - 1] - centre[tap - 1] * period_s / last;
            if error.abs() > residual.worst_s.abs() {
                residual.worst_s = error;
                residual.worst_tap = tap;
            }
        }
        Ok(residual)
    }
}

/// What the bench found.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub corner: String,
    pub period_s: f64,
    pub devices_per_line: usize,
    pub nominal_vctrl: f64,
    /// the runs without mismatch; the Monte Carlo runs at the middle one
    pub vctrl: [f64; 3],
    pub residual: Residual,
    /// 20 to 80 % ramps of ref and of the middle tap on the nominal line, s
    pub ramps: (f64, f64),
    pub statistics: Statistics,
    pub runs: Vec<Run>,
}

impl Outcome {
    pub fn met(&self) -> bool {
        self.statistics.taps.iter().all(Tap::inside)
    }

    pub fn worst(&self) -> Result<&Tap> {
        worst(&self.statistics.taps)
    }

    pub fn report(&self) -> String {
        let stats = &self.statistics;
        let cells = stats.taps.len() + 1;
        let mut text = String::new();
        let _ = writeln!(
            text,
            "line of {cells} pairs at {}, T {:.3} ns, {} samples, {} devices a line",
            self.corner,
            self.period_s * 1e9,
            stats.samples,
            self.devices_per_line
        );
        for tap in &stats.taps {
            let _ = writeln!(text, "{}", tap.line());
        }
        let _ = writeln!(text, "tap {cells}: measured {:.3} ps, held at one period", stats.last_tap_s * 1e12);
        let _ = writeln!(
            text,
            "sigma_e {:.3} % of T/{cells} ({:.2} ps), pooled over {cells} positions at vctrl {:.4} V",
            stats.cell_sigma * 100.0,
            stats.cell_sigma * self.period_s / cells as f64 * 1e12,
            stats.common_vctrl
        );
        let locks_sigma = sample_sigma(&stats.locks).unwrap_or(f64::NAN);
        let lowest = stats.locks.iter().copied().fold(f64::INFINITY, f64::min);
        let highest = stats.locks.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let _ = writeln!(
            text,
            "lock points: nominal {:.4} V, runs without mismatch at {:.4}, {:.4} and {:.4} V, Monte Carlo at {:.4} V, samples mean {:.4} V, sigma {:.3} mV, {:.4} to {:.4} V",
            self.nominal_vctrl,
            self.vctrl[0],
            self.vctrl[1],
            self.vctrl[2],
            self.vctrl[1],
            mean(&stats.locks),
            locks_sigma * 1e3,
            lowest,
            highest
        );
        let _ = writeln!(
            text,
            "hold on the line without mismatch: tap {} {:.3} ps from the line scaled to one period, tap {cells} {:.3} ps off the straight line through the outer runs",
            self.residual.worst_tap,
            self.residual.worst_s * 1e12,
            self.residual.last_s * 1e12
        );
        let _ = writeln!(text, "ramps 20 to 80 %: ref {:.1} ps, tap {} {:.1} ps", self.ramps.0 * 1e12, cells / 2, self.ramps.1 * 1e12);
        for run in &self.runs {
            let _ = writeln!(text, "{}", run.line());
        }
        text
    }
}

/// A schematic line of N rotation_switch and delay_cell pairs of a sized description in rotation
/// state 0: pair 0 takes ref through its ref gate, every other pair the tap before it through its
/// prev gate, and the unselected gates see ref and the last tap as in the line. Each sample is an
/// instance of the line with its own bias sources, so each draws its own mismatch.
pub struct Bench<'a> {
    pub kit: &'a Kit,
    pub ngspice: &'a Ngspice,
    pub description: &'a Description,
    pub block: &'a Block,
    pub corner: &'a Corner,
    pub period_s: f64,
}

impl Bench<'_> {
    fn taps(&self) -> usize {
        self.description.taps as usize
    }

    fn sample_line(&self) -> Result<String> {
        let taps = self.taps();
        let mut text = String::from(".subckt sample_line source vdd vss vbn_set=0 vbp_set=0\n");

        // planned bias_gen
        writeln!(text, "vbn_source vbn_source 0 {{vbn_set}}\nvbp_source vbp_source 0 {{vbp_set}}")?;
        writeln!(text, "rbn vbn_source vbn {BIAS_OHMS}\nrbp vbp_source vbp {BIAS_OHMS}")?;

        // selects of state 0
        text += "xselect_ref vss sel_ref vdd vss select_gate\nxselect_prev vdd sel_prev vdd vss select_gate\n";

        // ref from a pair of its own, for a tap's slope
        writeln!(text, "xswitch_ref source vss sel_prev in_ref vdd vss rotation_switch m={REF_DRIVE}")?;
        writeln!(text, "xcell_ref in_ref ref vbn vbp vdd vss delay_cell m={REF_DRIVE}")?;

        // the line
        for pair in 0..taps {
            let (prev, select) = if pair == 0 { (format!("tap{taps}"), "sel_ref") } else { (format!("tap{pair}"), "sel_prev") };
            let tap = pair + 1;
            writeln!(text, "xswitch{pair} {prev} ref {select} in{pair} vdd vss rotation_switch")?;
            writeln!(text, "xcell{pair} in{pair} tap{tap} vbn vbp vdd vss delay_cell")?;
            writeln!(text, "xbuffer{tap} tap{tap} buffered{tap} vdd vss feedback_buffer")?;
        }
        text += ".ends sample_line\n";
        Ok(text)
    }

    pub fn devices_per_line(&self) -> Result<usize> {
        let count = |name: &str| -> Result<usize> { Ok(cells::build(self.description, name)?.0.devices.len()) };
        let pair = count("rotation_switch")? + count("delay_cell")?;
        Ok((self.taps() + 1) * pair + 2 * (self.taps() + 2))
    }

    /// One line per vctrl, with or without the corner's mismatch models.
    pub fn deck(&self, lines: &[f64], mismatch: bool, stop_s: f64) -> Result<String> {
        ensure!(!lines.is_empty(), "a run needs at least one line");
        let corner = self.corner;
        let section = if mismatch {
            corner.mismatch.as_deref().with_context(|| format!("kit {} gives no mismatch section for corner {}", self.kit.name, corner.name))?
        } else {
            corner.section.as_str()
        };
        let vdd = corner.vdd;
        let taps = self.taps();
        let kind = if mismatch { "Monte Carlo" } else { "nominal" };
        let mut text = format!("tap_variance: {} {kind} lines of {taps} rotation_switch plus delay_cell pairs in state 0\n", lines.len());
        text += &self.ngspice.models(section);
        writeln!(text, ".temp {}", corner.temp)?;
        for name in cells::NAMES {
            text += &cells::build(self.description, name)?.0.to_spice(self.kit)?;
        }
        let rules = &self.block.pair;
        text += &inverter(self.kit, "feedback_buffer", rules.buffer_nmos, rules.buffer_pmos).to_spice(self.kit)?;
        text += &inverter(self.kit, "select_gate", rules.buffer_nmos, rules.buffer_pmos).to_spice(self.kit)?;
        text += &self.sample_line()?;

        writeln!(text, "vdd vdd 0 {vdd}\nvss vss 0 0")?;
        writeln!(text, "vsource source 0 pwl(0 0 {START_S:e} 0 {:e} {vdd})", START_S + EDGE_S)?;
        for (index, vctrl) in lines.iter().enumerate() {
            let vbn = self.block.window.vbn(*vctrl, vdd);
            writeln!(text, "xline{index} source vdd vss sample_line vbn_set={vbn:.6} vbp_set={:.6}", vdd - vbn)?;
        }

        writeln!(text, ".options klu acct")?;
        writeln!(text, ".tran 1p {stop_s:e} 0 {MAX_STEP_S:e}")?;
        let half = vdd / 2.0;
        for index in 0..lines.len() {
            writeln!(text, ".meas tran ref_at_{index} when v(xline{index}.ref)={half} rise=1")?;
            for tap in 1..=taps {
                writeln!(
                    text,
                    ".meas tran tap{tap}_{index} trig v(xline{index}.ref) val={half} rise=1 targ v(xline{index}.tap{tap}) val={half} rise=1"
                )?;
            }
        }
        let (low, high) = (0.2 * vdd, 0.8 * vdd);
        for (name, node) in [("ref_ramp", "ref".to_string()), ("tap_ramp", format!("tap{}", taps / 2))] {
            writeln!(text, ".meas tran {name} trig v(xline0.{node}) val={low} rise=1 targ v(xline0.{node}) val={high} rise=1")?;
        }
        text += ".end\n";
        Ok(text)
    }

    fn run(&self, folder: &Path, name: &str, lines: &[f64], mismatch: bool, stop_s: f64) -> Result<(Output, Run)> {
        let deck = self.deck(lines, mismatch, stop_s)?;
        let started = Instant::now();
        let output = self.ngspice.run(&folder.join(name), &deck)?;
        let run = Run { name: name.to_string(), lines: lines.len(), simulated_s: stop_s, analysis_s: output.analysis_s, wall: started.elapsed() };
        eprintln!("tap-variance: {}", run.line());
        Ok((output, run))
    }

    /// A vctrl near which the nominal line's last tap lies one period after ref: steps from the
    /// lower quarter of the window, where the lowest frequency locks, until one period is
    /// bracketed, then false position on the logarithm of the last tap. A line whose last tap has
    /// not risen by the stop time is slower than one period.
    fn search(&self, folder: &Path, runs: &mut Vec<Run>) -> Result<f64> {
        let vdd = self.corner.vdd;
        let window = self.block.window;
        let (bottom, top) = (window.margin_v, vdd - window.margin_v);
        let stop = START_S + 2.0 * self.period_s;
        let taps = self.taps();
        let target = self.period_s.ln();
        let mut slow: Option<(f64, Option<f64>)> = None;
        let mut fast: Option<(f64, f64)> = None;
        let mut vctrl = bottom + (top - bottom) / 4.0;
        for step in 0..SEARCH_RUNS {
            let (output, run) = self.run(folder, &format!("search_{step}"), &[vctrl], false, stop)?;
            runs.push(run);
            output.value("ref_at_0")?;
            let last = format!("tap{taps}_0");
            if output.failed.contains(&last) {
                slow = Some((vctrl, None));
            } else {
                let times = read_line(&output, 0, taps).with_context(|| format!("nominal line at vctrl {vctrl:.4} V"))?;
                let time = times[taps - 1].ln();
                if (time - target).abs() < SEARCH_TOLERANCE {
                    return Ok(vctrl);
                }
                if time > target {
                    slow = Some((vctrl, Some(time)));
                } else {
                    fast = Some((vctrl, time));
                }
            }
            vctrl = match (slow, fast) {
                (Some((slow_v, slow_time)), Some((fast_v, fast_time))) => {
                    ensure!(slow_v < fast_v, "the nominal line is slower at {slow_v:.4} V than at {fast_v:.4} V");
                    let middle = (slow_v + fast_v) / 2.0;
                    match slow_time {
                        Some(slow_time) => {
                            let next = slow_v + (target - slow_time) * (fast_v - slow_v) / (fast_time - slow_time);
                            if next > slow_v && next < fast_v { next } else { middle }
                        }
                        None => middle,
                    }
                }
                (None, Some((fast_v, _))) => fast_v - SEARCH_STEP_V,
                (Some((slow_v, _)), None) => slow_v + SEARCH_STEP_V,
                (None, None) => unreachable!("every step is slow or fast"),
            };
            ensure!(
                vctrl >= bottom - 1e-9 && vctrl <= top + 1e-9,
                "the nominal line does not reach one period within the window, {bottom} to {top} V"
            );
        }
        anyhow::bail!("the nominal line's last tap is not within {} % of one period after {SEARCH_RUNS} runs", SEARCH_TOLERANCE * 100.0)
    }

    /// A point near the lock point of the line without mismatch, the line's response to vctrl
    /// there, then one Monte Carlo run at that point.
    pub fn run_all(&self, samples: usize, folder: &Path) -> Result<Outcome> {
        ensure!(samples >= 2, "{samples} samples give no spread");
        let taps = self.taps();
        let mut runs = Vec::new();
        let found = self.search(folder, &mut runs)?;

        // the line without mismatch about the point that the search found
        let points = [found - OFFSET_V, found, found + OFFSET_V];
        let (output, run) = self.run(folder, "nominal", &points, false, START_S + 1.5 * self.period_s)?;
        runs.push(run);
        let lines: Vec<Times> = (0..points.len()).map(|line| read_line(&output, line, taps)).collect::<Result<_>>()?;
        let response = Response::new((points[0], &lines[0]), (points[1], &lines[1]), (points[2], &lines[2])).context("line without mismatch")?;
        let residual = Residual::new(&response, &lines[1], self.period_s)?;
        let nominal = found + response.hold(&lines[1], self.period_s).context("line without mismatch")?.0;
        let ramps = (output.value("ref_ramp")?, output.value("tap_ramp")?);
        let stop = output.value("ref_at_1")? + lines[1][taps - 1] + STOP_MARGIN * self.period_s;

        let name = "monte_carlo";
        let (output, run) = self.run(folder, name, &vec![points[1]; samples], true, stop)?;
        runs.push(run);
        let times = (0..samples)
            .map(|line| read_line(&output, line, taps))
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("{name}: a tap that does not rise before {:.2} ns counts as missing", stop * 1e9))?;
        let statistics = statistics(self.period_s, &response, &times)?;
        Ok(Outcome {
            corner: self.corner.name.clone(),
            period_s: self.period_s,
            devices_per_line: self.devices_per_line()?,
            nominal_vctrl: nominal,
            vctrl: points,
            residual,
            ramps,
            statistics,
            runs,
        })
    }
}

/// The pair mismatch that `spectral-taps size` predicts at one corner and frequency, as a fraction
/// of T/8, from the lock lines of its report.
pub fn sizing_mismatch(report: &str, corner: &str, fref_hz: f64) -> Result<f64> {
    let megahertz = format!("{:.0}", fref_hz / 1e6);
    let line = report
        .lines()
        .find(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 9 && words[0] == "lock" && words[1] == corner && words[2] == megahertz
        })
        .with_context(|| format!("the sizing report has no lock line for {corner} at {megahertz} MHz"))?;
    let word = line.split_whitespace().last().unwrap_or("");
    let percent: f64 = word
        .parse()
        .ok()
        .filter(|value: &f64| value.is_finite() && *value > 0.0)
        .with_context(|| format!("mismatch {word} is not a positive number"))?;
    Ok(percent / 100.0)
}
