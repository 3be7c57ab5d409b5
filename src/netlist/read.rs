use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{bail, ensure, Context, Result};

use super::Kind;
use crate::design::Row;

/// The subcircuits of SPICE files as the crate or Magic writes them, one device per line.
#[derive(Debug, Clone, Default)]
pub struct Subcircuits {
    pub files: Vec<PathBuf>,
    pub cells: BTreeMap<String, Subcircuit>,
}

#[derive(Debug, Clone)]
pub struct Subcircuit {
    pub ports: Vec<String>,
    pub lines: Vec<String>,
}

impl Subcircuits {
    pub fn read(paths: &[PathBuf]) -> Result<Subcircuits> {
        ensure!(!paths.is_empty(), "no netlist given");
        let mut found = Subcircuits::default();
        for path in paths {
            let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
            found.add(&text).with_context(|| format!("netlist {} is garbled", path.display()))?;
            found.files.push(path.clone());
        }
        Ok(found)
    }

    fn add(&mut self, text: &str) -> Result<()> {
        let mut open: Option<(String, Subcircuit)> = None;
        for (number, line) in text.lines().enumerate() {
            let words: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
            let Some(first) = words.first() else { continue };
            if first.starts_with('*') {
                continue;
            }
            match first.as_str() {
                ".subckt" => {
                    ensure!(open.is_none(), "line {}: .subckt inside another subcircuit", number + 1);
                    let name = words.get(1).with_context(|| format!("line {}: .subckt without a name", number + 1))?;
                    ensure!(!self.cells.contains_key(name), "line {}: {name} is defined twice", number + 1);
                    open = Some((name.clone(), Subcircuit { ports: words[2..].to_vec(), lines: Vec::new() }));
                }
                ".ends" => {
                    let (name, cell) = open.take().with_context(|| format!("line {}: .ends without .subckt", number + 1))?;
                    self.cells.insert(name, cell);
                }
                _ => {
                    if let Some((_, cell)) = open.as_mut() {
                        cell.lines.push(line.to_string());
                    }
                }
            }
        }
        if let Some((name, _)) = open {
            bail!("subcircuit {name} has no .ends");
        }
        Ok(())
    }

    pub fn cell(&self, name: &str) -> Result<&Subcircuit> {
        let files: Vec<String> = self.files.iter().map(|path| path.display().to_string()).collect();
        self.cells.get(name).with_context(|| format!("no subcircuit {name} in {}", files.join(", ")))
    }
}

impl Subcircuit {
    /// Device lines whose model is one of the given names.
    /// Devices of the given models. An instance line of any other model or subcircuit is refused,
    /// because only a flat netlist of the kit's devices can be counted.
    pub fn count_devices(&self, models: &[&str]) -> Result<usize> {
        let mut count = 0;
        for line in &self.lines {
            let words: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
            let Some(name) = words.first() else { continue };
            if !(name.starts_with('x') || name.starts_with('m')) {
                continue;
            }
            ensure!(
                words.iter().any(|word| models.contains(&word.as_str())),
                "{} is neither {}, and only a flat netlist of the kit's devices can be counted",
                line.split_whitespace().next().unwrap_or_default(),
                models.join(" nor ")
            );
            count += 1;
        }
        Ok(count)
    }

    /// Internal nets named n1, n2 and so on, by number.
    pub fn numbered_nets(&self, prefix: &str) -> Vec<u32> {
        let mut found = Vec::new();
        for line in &self.lines {
            for word in line.split_whitespace().skip(1) {
                let word = word.to_lowercase();
                let Some(digits) = word.strip_prefix(prefix) else { continue };
                if !digits.starts_with('0') && digits.chars().all(|c| c.is_ascii_digit()) {
                    found.extend(digits.parse::<u32>().ok());
                }
            }
        }
        found.sort_unstable();
        found.dedup();
        found
    }
}

/// Narrowest finger that a scaled device may take; the widest is the row's.
pub const FINGER_MIN_UM: f64 = 0.30;

/// A copy of a netlist with the starving devices of delay_cell (mn_bias1, mp_bias2 and so on)
/// widened or narrowed by one factor. A device keeps its finger count while every finger stays
/// between the least finger width and the row's finger width of its kind, and otherwise takes the
/// smallest odd count that fits.
pub fn scale_starving(text: &str, factor: f64, row: &Row) -> Result<String> {
    ensure!(factor > 0.0 && factor.is_finite(), "the scale factor must be positive, not {factor}");
    let mut lines = Vec::new();
    let mut in_cell = false;
    let mut scaled = 0;
    for line in text.lines() {
        let words: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
        match words.first().map(String::as_str) {
            Some(".subckt") => in_cell = words.get(1).is_some_and(|name| name == "delay_cell"),
            Some(".ends") => in_cell = false,
            Some(name) if in_cell => {
                if let Some(kind) = starving(name) {
                    lines.push(scale_line(line, factor, row.finger_um(kind))?);
                    scaled += 1;
                    continue;
                }
            }
            _ => {}
        }
        lines.push(line.to_string());
    }
    ensure!(scaled > 0, "no starving devices found in delay_cell");
    Ok(lines.join("\n") + "\n")
}

fn starving(name: &str) -> Option<Kind> {
    let name = name.strip_prefix('x').unwrap_or(name);
    let (kind, rest) = match (name.strip_prefix("mn_bias"), name.strip_prefix("mp_bias")) {
        (Some(rest), _) => (Kind::Nmos, rest),
        (_, Some(rest)) => (Kind::Pmos, rest),
        _ => return None,
    };
    (!rest.is_empty() && rest.chars().all(|c| c.is_ascii_digit())).then_some(kind)
}

fn scale_line(line: &str, factor: f64, widest: f64) -> Result<String> {
    let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
    let width = words.iter().position(|word| word.to_lowercase().starts_with("w=")).with_context(|| format!("starving device without w=: {line}"))?;
    let count = words.iter().position(|word| word.to_lowercase().starts_with("ng=")).with_context(|| format!("starving device without ng=: {line}"))?;
    let old_width: f64 = words[width][2..]
        .strip_suffix('u')
        .and_then(|value| value.parse().ok())
        .with_context(|| format!("starving device width not in um: {line}"))?;
    let old_count: u32 = words[count][3..].parse().with_context(|| format!("starving device finger count garbled: {line}"))?;
    let new_width = (old_width * factor * 100.0).round() / 100.0;
    let new_count = fingers(new_width, old_count, widest)?;
    words[width] = format!("w={}u", super::um(new_width));
    words[count] = format!("ng={new_count}");
    Ok(words.join(" "))
}

fn fingers(width: f64, keep: u32, widest: f64) -> Result<u32> {
    let fits = |count: u32| (FINGER_MIN_UM..=widest).contains(&(width / count as f64));
    if keep > 0 && fits(keep) {
        return Ok(keep);
    }
    let mut count = 1;
    while width / count as f64 > widest {
        count += 2;
    }
    ensure!(fits(count), "no odd finger count puts {width:.3} um within {FINGER_MIN_UM:.2} to {widest:.2} um per finger");
    Ok(count)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PAIR: &str = "\
* two cells
.subckt rotation_switch prev ref sel out vdd vss
Xmn_ref out sel ref vss sg13_lv_nmos w=5.6u l=0.13u ng=4
Xmn_inv selb sel vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
.ends
.subckt delay_cell in out vbn vbp vdd vss
Xmp_bias1 x1p vbp vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=7
Xmp1 n1 in x1p vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
Xmn_bias1 x1n vbn vss vss sg13_lv_nmos w=8.5u l=0.13u ng=5
Xmn2 out n1 x2n vss sg13_lv_nmos w=5.6u l=0.13u ng=4
Xmn_bias2 x2n vbn vss vss sg13_lv_nmos w=17.1u l=0.13u ng=9
.ends
";

    fn cells(text: &str) -> Result<Subcircuits> {
        let mut found = Subcircuits::default();
        found.add(text)?;
        Ok(found)
    }

    #[test]
    fn subcircuits_are_read() {
        let found = cells(PAIR).unwrap();
        let cell = found.cell("delay_cell").unwrap();
        assert_eq!(cell.ports, ["in", "out", "vbn", "vbp", "vdd", "vss"]);
        assert_eq!(cell.count_devices(&["sg13_lv_nmos", "sg13_lv_pmos"]).unwrap(), 5);
        let error = cell.count_devices(&["sg13_lv_pmos"]).unwrap_err().to_string();
        assert!(error.contains("is neither sg13_lv_pmos"), "{error}");
        assert_eq!(cell.numbered_nets("n"), [1]);
        assert!(found.cell("line_pair").is_err());
    }

    #[test]
    fn unclosed_or_doubled_subcircuits_are_garbled() {
        assert!(cells(".subckt a x\nm1 x x 0 0 n\n").unwrap_err().to_string().contains("no .ends"));
        assert!(cells(".subckt a x\n.ends\n.subckt a x\n.ends\n").unwrap_err().to_string().contains("twice"));
        assert!(cells(".ends\n").unwrap_err().to_string().contains("without .subckt"));
    }

    const ROW: Row = Row { nmos_finger_um: 9.6, pmos_finger_um: 10.2 };

    #[test]
    fn starving_devices_scale_and_others_stay() {
        let scaled = scale_starving(PAIR, 1.1, &ROW).unwrap();
        assert!(scaled.contains("Xmp_bias1 x1p vbp vdd vdd sg13_lv_pmos w=14.85u l=0.13u ng=7"), "{scaled}");
        assert!(scaled.contains("Xmn_bias1 x1n vbn vss vss sg13_lv_nmos w=9.35u l=0.13u ng=5"), "{scaled}");
        assert!(scaled.contains("Xmn_bias2 x2n vbn vss vss sg13_lv_nmos w=18.81u l=0.13u ng=9"), "{scaled}");
        assert!(scaled.contains("Xmp1 n1 in x1p vdd sg13_lv_pmos w=4.0u l=0.13u ng=2"));
        assert!(scaled.contains("Xmn_ref out sel ref vss sg13_lv_nmos w=5.6u l=0.13u ng=4"));
    }

    #[test]
    fn single_fingers_past_the_row_are_split() {
        let text = ".subckt delay_cell in out\nXmn_bias1 x1n vbn vss vss sg13_lv_nmos w=9.6u l=0.13u ng=1\n\
                    Xmp_bias1 x1p vbp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=1\n.ends\n";
        let scaled = scale_starving(text, 1.0625, &ROW).unwrap();
        assert!(scaled.contains("Xmn_bias1 x1n vbn vss vss sg13_lv_nmos w=10.2u l=0.13u ng=3"), "{scaled}");
        assert!(scaled.contains("Xmp_bias1 x1p vbp vdd vdd sg13_lv_pmos w=10.2u l=0.13u ng=1"), "{scaled}");
    }

    #[test]
    fn finger_limits() {
        // 48 um in 5 fingers is 9.6 um each, the NMOS row: it stays, and just past it takes 7
        assert_eq!(fingers(48.0, 5, 9.6).unwrap(), 5);
        assert_eq!(fingers(48.05, 5, 9.6).unwrap(), 7);
        assert_eq!(fingers(51.0, 5, 10.2).unwrap(), 5);
        assert_eq!(fingers(51.05, 5, 10.2).unwrap(), 7);
        assert_eq!(fingers(1.5, 5, 9.6).unwrap(), 5);
        assert_eq!(fingers(1.45, 5, 9.6).unwrap(), 1);
        assert!(fingers(0.25, 1, 9.6).is_err());
    }

    #[test]
    fn scaling_without_starving_devices_fails() {
        let error = scale_starving(".subckt delay_cell in out\nXmn1 out in 0 0 n w=1u l=0.13u ng=1\n.ends\n", 1.2, &ROW).unwrap_err();
        assert!(error.to_string().contains("no starving devices"));
        assert!(scale_starving(PAIR, 0.0, &ROW).is_err());
        let garbled = PAIR.replace("w=13.5u", "w=13.5");
        assert!(scale_starving(&garbled, 1.2, &ROW).unwrap_err().to_string().contains("not in um"));
    }
}
