use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Context, Result};
use spectral_taps::cells;
use spectral_taps::design::Description;
use spectral_taps::kit::Kit;
use spectral_taps::layout::{self, cell::Frame};
use spectral_taps::lef;

const USAGE: &str = "usage: spectral-taps cells DESCRIPTION OUT
  writes OUT/spice/CELL.spice, OUT/gds/CELL.gds and OUT/lef/CELL.lef for every cell of the description";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("spectral-taps: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<()> {
    match args.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
        ["cells", description, out] => write_cells(Path::new(description), Path::new(out)),
        ["help"] | ["--help"] => {
            println!("{USAGE}");
            Ok(())
        }
        _ => bail!("{USAGE}"),
    }
}

fn write_cells(path: &Path, out: &Path) -> Result<()> {
    let description = Description::from_file(path)?;
    let kit = Kit::by_name(&description.kit)?;
    let mut built = Vec::new();
    for name in cells::NAMES {
        built.push(cells::build(&description, name)?);
    }

    // the cells share one height so that they abut in the line
    let mut height = 0;
    for (circuit, slices) in &built {
        height = height.max(layout::cell::draw(&kit, circuit, slices, None)?.height);
    }
    for folder in ["spice", "gds", "lef"] {
        std::fs::create_dir_all(out.join(folder)).with_context(|| format!("cannot make {}", out.join(folder).display()))?;
    }
    for (circuit, slices) in &built {
        let drawn = layout::cell::draw(&kit, circuit, slices, Some(Frame { height }))?;
        let file = |folder: &str, ending: &str| -> PathBuf { out.join(folder).join(format!("{}.{ending}", circuit.name)) };
        std::fs::write(file("spice", "spice"), circuit.to_spice(&kit)?)?;
        layout::gds::write(&kit, &drawn, &file("gds", "gds"))?;
        lef::write(&kit, &drawn, &file("lef", "lef"))?;
        println!("{}: {:.3} x {:.3} um, {} devices", circuit.name, drawn.width as f64 / 1e3, drawn.height as f64 / 1e3, circuit.devices.len());
    }
    Ok(())
}
