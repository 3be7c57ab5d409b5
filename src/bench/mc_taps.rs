use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, ensure, Context, Result};

use crate::theory::leakage::{leakage_dbc, static_leakage_dbc};
use crate::theory::rotation::Rotation;

pub use crate::theory::{GAIN_TARGET_DB, TAPS};

/// Name of the file that the mc_taps deck writes into its run folder.
pub const FILE: &str = "taps.txt";

/// Which period of the sweep a line of the file holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    /// the last cycle of state 0 with the pump live
    Live,
    /// the first period of a state with the pump held
    Held,
    /// the second period of state 1
    Second,
}

/// Rising edges of one period: the reference edge on ref_line and tap[0] to tap[7], s.
#[derive(Debug, Clone, PartialEq)]
pub struct Period {
    pub reference_s: f64,
    pub taps_s: [f64; TAPS],
}

/// The tap times that one run of mc_taps wrote: a line "period T", then one line per measured
/// period, "KIND STATE REF TAP0 ... TAP7", with KIND live (state 0), held (every state) or
/// second (state 1).
#[derive(Debug, Clone)]
pub struct Sweep {
    pub period_s: f64,
    periods: BTreeMap<(Kind, usize), Period>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    /// delay of each position in held state 0 less T/8, in % of T/8
    pub spacing_pct: [f64; TAPS],
    pub h2_static_dbc: f64,
    pub h2_dsc_dbc: f64,
}

impl Figures {
    pub fn h2_gain_db(&self) -> f64 {
        self.h2_static_dbc - self.h2_dsc_dbc
    }

    pub fn h2_gain_met(&self) -> bool {
        self.h2_gain_db() >= GAIN_TARGET_DB
    }

    /// The figures as the bench prints them for signoff.
    pub fn to_text(&self) -> String {
        let mut text = String::new();
        for (index, spacing) in self.spacing_pct.iter().enumerate() {
            text += &format!("spacing{}_pct = {spacing:.6}\n", index + 1);
        }
        text += &format!("h2_static_dbc = {:.4}\n", self.h2_static_dbc);
        text += &format!("h2_dsc_dbc = {:.4}\n", self.h2_dsc_dbc);
        text += &format!("h2_gain_db = {:.4}\n", self.h2_gain_db());
        text += &format!("h2_gain_met = {}\n", u8::from(self.h2_gain_met()));
        text
    }
}

fn number(word: &str, what: &str) -> Result<f64> {
    word.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("{what} {word} is not a number"))
}

impl Sweep {
    pub fn read(path: &Path) -> Result<Sweep> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the tap times {}", path.display()))?;
        Sweep::parse(&text).with_context(|| format!("tap times {} are garbled", path.display()))
    }

    pub fn parse(text: &str) -> Result<Sweep> {
        let mut period_s = None;
        let mut periods = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.is_empty() || words[0].starts_with('#') {
                continue;
            }
            let place = || format!("line {}", index + 1);
            if words[0] == "period" {
                ensure!(words.len() == 2 && period_s.is_none(), "{}: one period line with one value is expected", place());
                let value = number(words[1], "period").with_context(place)?;
                ensure!(value > 0.0, "{}: period {value} s is not positive", place());
                period_s = Some(value);
                continue;
            }
            let kind = match words[0] {
                "live" => Kind::Live,
                "held" => Kind::Held,
                "second" => Kind::Second,
                other => bail!("{}: {other} is not live, held or second", place()),
            };
            ensure!(words.len() == 3 + TAPS, "{}: {} fields, not {}", place(), words.len(), 3 + TAPS);
            let state: usize = words[1].parse().ok().filter(|&state| state < TAPS).with_context(|| format!("{}: state {} is not 0 to 7", place(), words[1]))?;
            let allowed = match kind {
                Kind::Live => state == 0,
                Kind::Held => true,
                Kind::Second => state == 1,
            };
            ensure!(allowed, "{}: a {} period of state {state} is not part of the sweep", place(), words[0]);
            let reference_s = number(words[2], "reference edge").with_context(place)?;
            let mut taps_s = [0.0; TAPS];
            for (tap, word) in words[3..].iter().enumerate() {
                taps_s[tap] = number(word, &format!("tap {tap}")).with_context(place)?;
            }
            ensure!(periods.insert((kind, state), Period { reference_s, taps_s }).is_none(), "{}: the {} period of state {state} appears twice", place(), words[0]);
        }

        let period_s = period_s.context("no period line")?;
        let mut missing = Vec::new();
        let mut wanted = vec![(Kind::Live, 0), (Kind::Second, 1)];
        wanted.extend((0..TAPS).map(|state| (Kind::Held, state)));
        for key in wanted {
            if !periods.contains_key(&key) {
                missing.push(format!("{:?} {}", key.0, key.1).to_lowercase());
            }
        }
        ensure!(missing.is_empty(), "no line for {}", missing.join(", "));
        let sweep = Sweep { period_s, periods };
        for &(kind, state) in sweep.periods.keys() {
            sweep.times(kind, state)?;
        }
        Ok(sweep)
    }

    /// Sample times of one period by position, from its reference edge. Every tap must rise
    /// after the one before it in the line and within two periods of the reference edge, or the
    /// deck has measured another edge.
    pub fn times(&self, kind: Kind, state: usize) -> Result<Vec<f64>> {
        let period = self.periods.get(&(kind, state)).with_context(|| format!("no {kind:?} period of state {state}"))?;
        let rotation = Rotation::new(TAPS)?;
        let times: Vec<f64> = rotation.by_position(state, &period.taps_s)?.iter().map(|tap| tap - period.reference_s).collect();
        let mut earlier = 0.0;
        for (position, &time) in times.iter().enumerate() {
            ensure!(
                time > earlier && time < 2.0 * self.period_s,
                "{kind:?} period of state {state}: position {position} (tap {}) rises {:.2} ps after the reference edge, after position {} at {:.2} ps",
                rotation.cell(state, position),
                time * 1e12,
                position as i64 - 1,
                earlier * 1e12
            );
            earlier = time;
        }
        Ok(times)
    }

    /// Held state 0, and every state with the disturbance of the switching pump (live less held
    /// state 0) added, and states 1 to 7 also with the change of the second period of state 1
    /// over its first, which a state measured in its first period has not seen yet.
    pub fn figures(&self) -> Result<Figures> {
        let difference = |a: &[f64], b: &[f64]| -> Vec<f64> { a.iter().zip(b).map(|(x, y)| x - y).collect() };
        let held_zero = self.times(Kind::Held, 0)?;
        let pump = difference(&self.times(Kind::Live, 0)?, &held_zero);
        let dwell = difference(&self.times(Kind::Second, 1)?, &self.times(Kind::Held, 1)?);

        let eighth = self.period_s / TAPS as f64;
        let mut spacing_pct = [0.0; TAPS];
        let mut earlier = 0.0;
        for (position, &time) in held_zero.iter().enumerate() {
            spacing_pct[position] = (time - earlier - eighth) / eighth * 100.0;
            earlier = time;
        }

        let mut states = Vec::new();
        for state in 0..TAPS {
            let times = self.times(Kind::Held, state)?;
            states.push(
                (0..TAPS)
                    .map(|position| times[position] + pump[position] + if state > 0 { dwell[position] } else { 0.0 })
                    .collect::<Vec<f64>>(),
            );
        }
        Ok(Figures {
            spacing_pct,
            h2_static_dbc: static_leakage_dbc(&states[0], self.period_s, 2)?,
            h2_dsc_dbc: leakage_dbc(&states, self.period_s, 2)?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gain_just_either_side_of_the_target() {
        let figures = |dsc: f64| Figures { spacing_pct: [0.0; TAPS], h2_static_dbc: -50.0, h2_dsc_dbc: dsc };
        assert!(figures(-70.0).h2_gain_met());
        assert!(!figures(-69.99).h2_gain_met());
        assert!(figures(-70.01).h2_gain_met());
        assert!(figures(-70.0).to_text().ends_with("h2_gain_met = 1\n"));
        assert!(figures(-69.99).to_text().ends_with("h2_gain_met = 0\n"));
    }
}
