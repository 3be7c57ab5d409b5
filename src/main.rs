use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Context, Result};
use spectral_taps::cells;
use spectral_taps::design::Description;
use spectral_taps::kit::Kit;
use spectral_taps::layout;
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

fn file(out: &Path, folder: &str, name: &str, ending: &str) -> PathBuf {
    out.join(folder).join(format!("{name}.{ending}"))
}

fn write_views(kit: &Kit, layout: &layout::Layout, out: &Path) -> Result<()> {
    layout::gds::write(kit, layout, &file(out, "gds", &layout.name, "gds"))?;
    lef::write(kit, layout, &file(out, "lef", &layout.name, "lef"))?;
    println!("{}: {:.3} x {:.3} um", layout.name, layout.width as f64 / 1e3, layout.height as f64 / 1e3);
    Ok(())
}

fn write_cells(path: &Path, out: &Path) -> Result<()> {
    let description = Description::from_file(path)?;
    let kit = Kit::by_name(&description.kit)?;
    let mut built = Vec::new();
    for name in cells::NAMES {
        built.push(cells::build(&description, name)?);
    }

    let frame = layout::cell::common_frame(&kit, &built)?;
    for folder in ["spice", "gds", "lef"] {
        std::fs::create_dir_all(out.join(folder)).with_context(|| format!("cannot make {}", out.join(folder).display()))?;
    }
    let mut drawn = Vec::new();
    for (circuit, slices) in &built {
        let layout = layout::cell::draw(&kit, circuit, slices, Some(frame))?;
        std::fs::write(file(out, "spice", &circuit.name, "spice"), circuit.to_spice(&kit)?)?;
        write_views(&kit, &layout, out)?;
        drawn.push(layout);
    }

    // one position of the line
    let pair = cells::line_pair();
    let circuits: Vec<_> = built.iter().map(|(circuit, _)| circuit).collect();
    std::fs::write(file(out, "spice", &pair.name, "spice"), pair.to_spice(&circuits)?)?;
    let children: Vec<_> = circuits.iter().copied().zip(&drawn).collect();
    let layout = layout::compose::row(&kit, &pair, &children)?;
    write_views(&kit, &layout, out)?;
    Ok(())
}
