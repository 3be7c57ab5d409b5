use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{bail, Context, Result};

use crate::kit::Kit;

/// Seed of ngspice's random numbers in every run.
pub const SEED: u32 = 1;

/// ngspice 45 set up for one kit: the models, the OSDI libraries, one thread and a fixed seed.
#[derive(Debug, Clone)]
pub struct Ngspice {
    pub program: String,
    pub library: PathBuf,
    pub osdi: Vec<PathBuf>,
    pub spiceinit: Vec<String>,
}

impl Ngspice {
    /// ngspice for decks of ideal elements, which load no models.
    pub fn without_kit() -> Ngspice {
        Ngspice { program: "ngspice".into(), library: PathBuf::new(), osdi: Vec::new(), spiceinit: Vec::new() }
    }

    pub fn for_kit(kit: &Kit) -> Result<Ngspice> {
        Ngspice::with_pdk_root(kit, std::env::var("PDK_ROOT").ok().as_deref())
    }

    pub fn with_pdk_root(kit: &Kit, pdk_root: Option<&str>) -> Result<Ngspice> {
        let expand = |path: &str| -> Result<PathBuf> {
            let path = if path.contains("$PDK_ROOT") {
                let root = pdk_root.filter(|root| !root.is_empty()).context("PDK_ROOT is not set")?;
                path.replace("$PDK_ROOT", root)
            } else {
                path.to_string()
            };
            let path = PathBuf::from(path);
            if !path.is_file() {
                bail!("kit {}: {} is missing", kit.name, path.display());
            }
            Ok(path)
        };
        Ok(Ngspice {
            program: "ngspice".into(),
            library: expand(&kit.models.library)?,
            osdi: kit.models.osdi.iter().map(|path| expand(path)).collect::<Result<_>>()?,
            spiceinit: kit.models.spiceinit.clone(),
        })
    }

    /// The model lines of one corner section.
    pub fn models(&self, section: &str) -> String {
        format!(".lib {} {section}\n", self.library.display())
    }

    fn spiceinit(&self) -> String {
        let mut text = format!("set num_threads=1\nset rndseed={SEED}\n");
        if let Some(folder) = self.library.parent() {
            text += &format!("setcs sourcepath = ( $sourcepath {} )\n", folder.display());
        }
        for library in &self.osdi {
            text += &format!("osdi {}\n", library.display());
        }
        for line in &self.spiceinit {
            text += &format!("{line}\n");
        }
        text
    }

    /// Writes the deck and its .spiceinit into the folder, runs ngspice there in batch mode and
    /// reads back every value it printed.
    pub fn run(&self, folder: &Path, deck: &str) -> Result<Output> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        std::fs::write(folder.join(".spiceinit"), self.spiceinit())?;
        std::fs::write(folder.join("deck.spice"), seeded(deck))?;

        let log_path = folder.join("ngspice.log");
        let log = File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
        let status = Command::new(&self.program)
            .arg("-b")
            .arg("deck.spice")
            .current_dir(folder)
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log)
            .status()
            .with_context(|| format!("cannot start {} (is ngspice 45 installed?)", self.program))?;

        let text = std::fs::read_to_string(&log_path).with_context(|| format!("cannot read {}", log_path.display()))?;
        let errors = error_lines(&text);
        if !status.success() || !errors.is_empty() {
            bail!(
                "ngspice failed in {} ({status}){}",
                folder.display(),
                errors.iter().map(|line| format!("\n  {line}")).collect::<String>()
            );
        }
        let mut output = Output::parse(&text);
        output.folder = folder.to_path_buf();
        Ok(output)
    }
}

/// The deck with its seed as an option below the title line. ngspice 45 leaves the agauss() draws
/// of the netlist unseeded when rndseed is set only in .spiceinit, and they change from run to run.
fn seeded(deck: &str) -> String {
    let (title, rest) = deck.split_once('\n').unwrap_or((deck, ""));
    format!("{title}\n.options seed={SEED}\n{rest}")
}

/// The values that one run printed as "name = number".
#[derive(Debug, Clone, Default)]
pub struct Output {
    pub folder: PathBuf,
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<String>,
    pub garbled: Vec<String>,
    pub analysis_s: Option<f64>,
}

impl Output {
    pub fn parse(log: &str) -> Output {
        let mut output = Output::default();
        for line in log.lines() {
            let trimmed = line.trim();
            let words: Vec<&str> = trimmed.split_whitespace().collect();

            // ".meas tran name ... failed!" from the deck, "meas tran name ..." from a control block
            if matches!(words.first(), Some(&".meas") | Some(&".measure") | Some(&"meas") | Some(&"measure"))
                && trimmed.ends_with("failed!")
            {
                if let Some(name) = words.get(2) {
                    output.failed.push(name.to_lowercase());
                }
                continue;
            }

            if let Some(time) = trimmed.strip_prefix("Transient analysis time") {
                output.analysis_s = time.trim_start().strip_prefix('=').and_then(|value| value.trim().parse().ok());
                continue;
            }

            let Some((name, rest)) = trimmed.split_once('=') else { continue };
            let name = name.trim();
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                continue;
            }
            let number = rest.split_whitespace().next().unwrap_or("");
            match number.parse::<f64>() {
                Ok(value) if value.is_finite() => {
                    output.values.insert(name.to_lowercase(), value);
                }
                _ => output.garbled.push(name.to_lowercase()),
            }
        }
        output
    }

    /// A value that must be there: a failed measure, a garbled number or a missing line is an error.
    pub fn value(&self, name: &str) -> Result<f64> {
        let key = name.to_lowercase();
        if self.failed.contains(&key) {
            bail!("measure {name} failed, see {}", self.log().display());
        }
        if self.garbled.contains(&key) {
            bail!("ngspice printed no number for {name}, see {}", self.log().display());
        }
        self.values
            .get(&key)
            .copied()
            .with_context(|| format!("ngspice printed no value for {name}, see {}", self.log().display()))
    }

    /// A value that may be missing, as when a measure fails before a waveform has settled.
    pub fn get(&self, name: &str) -> Option<f64> {
        let key = name.to_lowercase();
        if self.garbled.contains(&key) {
            return None;
        }
        self.values.get(&key).copied()
    }

    pub fn log(&self) -> PathBuf {
        self.folder.join("ngspice.log")
    }
}

/// Lines that void a run. ngspice exits with 0 after most netlist errors, so the log is read too;
/// a failed measure is left to the caller.
pub fn error_lines(log: &str) -> Vec<String> {
    log.lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_lowercase();
            let error = lower.starts_with("error") && !lower.contains("measure");
            error
                || lower.contains("simulation interrupted")
                || lower.contains("no simulations run")
                || lower.contains("simulation(s) aborted")
                || lower.contains("timestep too small")
                || lower.starts_with("unable to find definition of model")
                || lower.contains("could not find a valid modelname")
        })
        .map(str::to_string)
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "
Error: measure  late  trig(TRIG) : out of interval
 .meas tran late trig v(b) val=5 rise=1 targ v(b) val=0.5 fall=1 failed!

tr                  =  5.570982e-10 targ=  1.255250e-09 trig=  6.981515e-10
p                   =  1.11420e-09
Delay_Fall = -3e-12
broken = 1.2.3e-9
Total analysis time (seconds) = 0.0224796
Transient analysis time = 0.0223168
No. of Data Rows : 4029
";

    #[test]
    fn values_failed_measures_and_time_are_read() {
        let output = Output::parse(LOG);
        assert_eq!(output.value("tr").unwrap(), 5.570982e-10);
        assert_eq!(output.value("P").unwrap(), 1.11420e-09);
        assert_eq!(output.value("delay_fall").unwrap(), -3e-12);
        assert_eq!(output.analysis_s, Some(0.0223168));
        assert!(!output.values.contains_key("total analysis time (seconds)"));
    }

    fn unusable(name: &str, expected: &str) {
        let output = Output::parse(LOG);
        assert!(output.get(name).is_none());
        let error = output.value(name).unwrap_err().to_string();
        assert!(error.contains(expected), "{error}");
    }

    #[test]
    fn failed_measure_is_an_error() {
        unusable("late", "measure late failed");
    }

    #[test]
    fn garbled_number_is_an_error() {
        unusable("broken", "no number for broken");
    }

    #[test]
    fn missing_value_is_an_error() {
        let error = Output::parse(LOG).value("delay_rise").unwrap_err().to_string();
        assert!(error.contains("no value for delay_rise"), "{error}");
        assert!(Output::parse("").value("tr").is_err());
    }

    #[test]
    fn error_lines_skip_failed_measures() {
        let errors = error_lines(LOG);
        assert!(errors.is_empty(), "{errors:?}");
        let errors = error_lines("Error: unknown subckt: x1 a b nosuchcell\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n");
        assert_eq!(errors.len(), 2, "{errors:?}");
    }

    fn draw(name: &str) -> f64 {
        let ngspice = Ngspice::without_kit();
        let deck = "one random source\nv1 a 0 'agauss(0, 1, 1)'\nr1 a 0 1k\n.control\nop\nlet drawn = v(a)\nprint drawn\n.endc\n.end\n";
        let folder = Path::new("build/tests/ngspice_seed").join(name);
        ngspice.run(&folder, deck).unwrap().value("drawn").unwrap()
    }

    #[test]
    fn seed_repeats_the_draw() {
        assert_eq!(draw("first"), draw("again"));
        assert_eq!(seeded("title\nv1 a 0 1\n"), "title\n.options seed=1\nv1 a 0 1\n");
    }

    #[test]
    fn kit_without_osdi_takes_its_own_spiceinit() {
        let kit = Kit::by_name("sky130A").unwrap();
        let ngspice = Ngspice::with_pdk_root(&kit, Some("/opt/pdk")).unwrap();
        assert!(ngspice.osdi.is_empty());
        let text = ngspice.spiceinit();
        assert!(text.starts_with("set num_threads=1\n"), "{text}");
        assert!(text.ends_with("set ngbehavior=hsa\nset ng_nomodcheck\n"), "{text}");
        assert!(!text.contains("osdi"), "{text}");
    }

    #[test]
    fn missing_pdk_root_is_refused() {
        let kit = Kit::by_name("ihp-sg13g2").unwrap();
        let error = Ngspice::with_pdk_root(&kit, None).unwrap_err().to_string();
        assert!(error.contains("PDK_ROOT is not set"), "{error}");
        let error = Ngspice::with_pdk_root(&kit, Some("tests/cases/no_such_pdk")).unwrap_err().to_string();
        assert!(error.contains("is missing"), "{error}");
    }
}
