use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, ensure, Context, Result};
use spectral_taps::bench::delay::{self, Sweep, LOCK_STEPS, SETTLE};
use spectral_taps::bench::devices;
use spectral_taps::bench::line_variance::{self, Bench};
use spectral_taps::bench::ngspice::Ngspice;
use spectral_taps::cells;
use spectral_taps::design::Description;
use spectral_taps::gmid::sweep::{self as gmid_sweep, Request};
use spectral_taps::gmid::mismatch::{self, DEFAULT_SAMPLES, DEFAULT_W_UM};
use spectral_taps::gmid::Table;
use spectral_taps::kit::Kit;
use spectral_taps::layout;
use spectral_taps::gmid::Tables;
use spectral_taps::lef;
use spectral_taps::size;

const USAGE: &str = "usage:
  spectral-taps cells DESCRIPTION OUT
      writes OUT/spice/CELL.spice, OUT/gds/CELL.gds and OUT/lef/CELL.lef for every cell of the description
  spectral-taps characterize DESCRIPTION NETLIST... [--corner NAME]... [--vctrl VOLTS]... [--jobs N]
                             [--stages] [--starving-scale FACTOR] [--out FILE] [--run-dir FOLDER]
      delay of rotation_switch plus delay_cell against vctrl at the corners of the description's kit
  spectral-taps deck DESCRIPTION DECK FOLDER
      runs one ngspice deck in FOLDER with the models of the description's kit and prints its values
  spectral-taps devices DESCRIPTION NETLIST CELL
      counts the devices of subcircuit CELL in an extracted netlist against the cell's budget
  spectral-taps gmid KIT [--corner NAME]... [--jobs N] [--out FOLDER]
      sweeps the kit's NMOS and PMOS and writes one gm/ID table per device and corner into FOLDER
      (build/gmid/KIT by default)
  spectral-taps plot-gmid FOLDER OUT
      draws gm/ID against ID/W and fT against gm/ID for every table at tt in FOLDER, as PNG files in OUT
  spectral-taps pelgrom KIT [--samples N] [--jobs N] [--w UM] [--l UM] [--out FILE] [--run-dir FOLDER]
      Pelgrom coefficients of the kit's NMOS and PMOS from a Monte Carlo of single devices at tt
  spectral-taps size KIT [--block FILE] [--gmid FOLDER] [--pelgrom FILE] [--out FOLDER] [--pair-only]
      sizes the line's pair on KIT from its gm/ID tables and Pelgrom coefficients, then bias_gen,
      charge_pump and loop_cap from the pair's lock points; writes OUT/KIT.toml, the sized
      description, OUT/locks.txt, OUT/bias_gen.spice, OUT/charge_pump.spice, OUT/loop_cap.txt and
      OUT/report.txt; with --pair-only the pair alone
  spectral-taps bandwidth [--run-dir FOLDER]
      the mixer bandwidth of the code against the -3 dB point of an ngspice transient of the
      eight-path switch and capacitor network, run in FOLDER (build/bandwidth by default)
  spectral-taps mc-taps-post [FILE]
      the post step of mc_taps: spacings, H2 of the static line and after DSC, and the gain, from
      the tap times in FILE ($SIGNOFF_DIR/taps.txt by default)
  spectral-taps study [--lines N] [--seed S] [--out FOLDER]
      H2 and H3 leakage of a model of the locked line against cell mismatch, with and without rotation;
      writes FOLDER/table.md and FOLDER/leakage.png (build/dsc_study by default)
  spectral-taps tap-variance DESCRIPTION [--samples N] [--corner NAME] [--run-dir FOLDER]
      tap sigmas of a Monte Carlo of the schematic line held at one period against the tap-variance law";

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
        ["characterize", description, rest @ ..] => characterize(Path::new(description), rest),
        ["deck", description, deck, folder] => run_deck(Path::new(description), Path::new(deck), Path::new(folder)),
        ["devices", description, netlist, cell] => count_devices(Path::new(description), Path::new(netlist), cell),
        ["size", kit, rest @ ..] => size(kit, rest),
        ["gmid", kit, rest @ ..] => gmid(kit, rest),
        ["plot-gmid", tables, out] => {
            for path in spectral_taps::gmid::plot::plot_folder(Path::new(tables), Path::new(out), Path::new(spectral_taps::gmid::plot::FONT))? {
                println!("{}", path.display());
            }
            Ok(())
        }
        ["pelgrom", kit, rest @ ..] => pelgrom(kit, rest),
        ["bandwidth", rest @ ..] => bandwidth(rest),
        ["mc-taps-post"] => {
            let folder = std::env::var("SIGNOFF_DIR").context("SIGNOFF_DIR is not set, and no file of tap times is given")?;
            mc_taps_post(&Path::new(&folder).join(spectral_taps::bench::mc_taps::FILE))
        }
        ["mc-taps-post", file] => mc_taps_post(Path::new(file)),
        ["study", rest @ ..] => study(rest),
        ["tap-variance", description, rest @ ..] => tap_variance(Path::new(description), rest),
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
    kit.drawable()?;
    let mut built = Vec::new();
    for name in cells::NAMES {
        built.push(cells::build(&description, name)?);
    }

    let frame = layout::cell::common_frame(&kit, &built)?;
    for folder in ["spice", "gds", "lef"] {
        std::fs::create_dir_all(out.join(folder)).with_context(|| format!("cannot make {}", out.join(folder).display()))?;
    }
    let mut drawn = Vec::new();
    for (circuit, floorplan) in &built {
        let layout = layout::cell::draw(&kit, circuit, floorplan, Some(frame))?;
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

fn kit_of(description: &Path) -> Result<Kit> {
    Kit::by_name(&Description::from_file(description)?.kit)
}

fn characterize(description: &Path, args: &[&str]) -> Result<()> {
    let description = Description::from_file(description)?;
    let kit = Kit::by_name(&description.kit)?;
    let lock_hz = vec![description.fref_min_hz, (description.fref_min_hz + description.fref_max_hz) / 2.0, description.fref_max_hz];
    let mut netlists = Vec::new();
    let mut corners = Vec::new();
    let mut vctrl = Vec::new();
    let mut jobs = 1;
    let mut stages = false;
    let mut factor = None;
    let mut out = PathBuf::from("build/cell_delay/cell_delay.txt");
    let mut run_dir = PathBuf::from("build/cell_delay");

    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |option: &str| words.next().copied().with_context(|| format!("{option} needs a value\n{USAGE}"));
        match *word {
            "--corner" => corners.push(kit.corner(value("--corner")?)?.clone()),
            "--vctrl" => vctrl.push(number(value("--vctrl")?, "--vctrl")?),
            "--jobs" => jobs = value("--jobs")?.parse().ok().filter(|&count| count > 0).context("--jobs needs a count of 1 or more")?,
            "--stages" => stages = true,
            "--starving-scale" => factor = Some(number(value("--starving-scale")?, "--starving-scale")?),
            "--out" => out = PathBuf::from(value("--out")?),
            "--run-dir" => run_dir = PathBuf::from(value("--run-dir")?),
            option if option.starts_with("--") => bail!("unknown option {option}\n{USAGE}"),
            netlist => netlists.push(PathBuf::from(netlist)),
        }
    }
    ensure!(!netlists.is_empty(), "no netlist given\n{USAGE}");
    for volts in &vctrl {
        ensure!(*volts > 0.0, "--vctrl {volts} is not a control voltage");
    }
    if corners.is_empty() {
        corners = kit.corners.clone();
    }

    // no table is left from an earlier run when this one fails
    if out.exists() {
        std::fs::remove_file(&out).with_context(|| format!("cannot remove {}", out.display()))?;
    }
    let run_dir = std::path::absolute(&run_dir)?;
    if let Some(factor) = factor {
        netlists = delay::scaled_netlists(&netlists, factor, &description.row, &run_dir.join("netlists"))?;
    }
    let ngspice = Ngspice::for_kit(&kit)?;
    let sweep = Sweep { corners, vctrl, stages, jobs, settle: SETTLE, lock_hz, lock_steps: LOCK_STEPS };
    let result = delay::characterize(&kit, &ngspice, &netlists, &sweep, &run_dir)?;

    let table = result.table();
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    std::fs::write(&out, &table).with_context(|| format!("cannot write {}", out.display()))?;
    print!("{table}");
    Ok(())
}

fn number(text: &str, option: &str) -> Result<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("{option} {text} is not a number"))
}

fn run_deck(description: &Path, deck: &Path, folder: &Path) -> Result<()> {
    let kit = kit_of(description)?;
    let text = std::fs::read_to_string(deck).with_context(|| format!("cannot read deck {}", deck.display()))?;
    let output = Ngspice::for_kit(&kit)?.run(folder, &text)?;
    ensure!(output.failed.is_empty(), "measures failed: {}, see {}", output.failed.join(", "), output.log().display());
    ensure!(output.garbled.is_empty(), "no number for {}, see {}", output.garbled.join(", "), output.log().display());
    ensure!(!output.values.is_empty(), "the deck printed no values, see {}", output.log().display());
    for (name, value) in &output.values {
        println!("{name} = {value:e}");
    }
    Ok(())
}

fn count_devices(description: &Path, netlist: &Path, cell: &str) -> Result<()> {
    let count = devices::extracted_devices(&Description::from_file(description)?, netlist, cell)?;
    println!("extracted_devices = {count}");
    Ok(())
}

fn size(kit: &str, args: &[&str]) -> Result<()> {
    let kit = Kit::by_name(kit)?;
    let mut block = PathBuf::from("designs/block.toml");
    let mut gmid = PathBuf::from("build/gmid").join(&kit.name);
    let mut pelgrom = PathBuf::from("build/pelgrom").join(format!("{}.txt", kit.name));
    let mut out = PathBuf::from("build/size").join(&kit.name);
    let mut pair_only = false;
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |option: &str| words.next().copied().with_context(|| format!("{option} needs a value\n{USAGE}"));
        match *word {
            "--pair-only" => pair_only = true,
            "--block" => block = PathBuf::from(value("--block")?),
            "--gmid" => gmid = PathBuf::from(value("--gmid")?),
            "--pelgrom" => pelgrom = PathBuf::from(value("--pelgrom")?),
            "--out" => out = PathBuf::from(value("--out")?),
            other => bail!("unknown argument {other}\n{USAGE}"),
        }
    }
    let block = size::Block::from_file(&block)?;
    let corners: Vec<&str> = kit.corners.iter().map(|corner| corner.name.as_str()).collect();
    let tables = Tables::load(&gmid, &[&kit.devices.nmos.model, &kit.devices.pmos.model], &corners)?;
    let coefficients = size::read_matching(&pelgrom, &kit)?;
    let ngspice = Ngspice::for_kit(&kit)?;
    let out = std::path::absolute(&out)?;

    // make takes the report for the whole sizing, so no report or loop circuit is left from an
    // earlier run when this one fails or sizes the pair alone
    let report_path = out.join("report.txt");
    for name in ["report.txt", "bias_gen.spice", "charge_pump.spice", "loop_cap.txt"] {
        let path = out.join(name);
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }
    let charges = size::charges(&kit, &ngspice, &out.join("charges"))?;
    let generator = format!("spectral-taps size {}", kit.name);
    let (sized, description) = size::size_pair(&kit, &block, &tables, &charges, &coefficients, &ngspice, &out.join("pair"), &generator)?;
    let mut report = size::report(&kit, &sized);
    std::fs::write(out.join(format!("{}.toml", kit.name)), &description)?;
    let locks_path = out.join("locks.txt");
    std::fs::write(&locks_path, size::locks_text(&kit, &sized, &generator))?;
    print!("{report}");
    if pair_only {
        std::fs::write(&report_path, &report)?;
        return Ok(());
    }

    // the loop from the lock points as the file gives them
    let locks = size::control_loop::read_locks(&locks_path, &kit)?;
    let rules = size::control_loop::Rules::new(block.taps, block.target(&kit.name)?.row);
    let sized_loop = size::control_loop::size(&kit, &tables, &locks, &rules, &ngspice, &out.join("loop")).context("sizing the loop")?;
    std::fs::write(out.join("bias_gen.spice"), sized_loop.bias.circuit.to_spice(&kit)?)?;
    std::fs::write(out.join("charge_pump.spice"), sized_loop.pump.circuit.to_spice(&kit)?)?;
    std::fs::write(out.join("loop_cap.txt"), size::control_loop::loop_cap_text(&kit, &locks, &sized_loop.cap, &generator)?)?;
    for line in &sized_loop.report {
        println!("{line}");
        report += line;
        report.push('\n');
    }
    std::fs::write(&report_path, &report)?;
    Ok(())
}

fn gmid(kit: &str, args: &[&str]) -> Result<()> {
    let kit = Kit::by_name(kit)?;
    let mut corners = Vec::new();
    let mut jobs = std::thread::available_parallelism().map_or(1, |count| count.get());
    let mut out = PathBuf::from("build/gmid").join(&kit.name);

    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |option: &str| words.next().copied().with_context(|| format!("{option} needs a value\n{USAGE}"));
        match *word {
            "--corner" => corners.push(kit.corner(value("--corner")?)?.clone()),
            "--jobs" => jobs = value("--jobs")?.parse().ok().filter(|&count| count > 0).context("--jobs needs a count of 1 or more")?,
            "--out" => out = PathBuf::from(value("--out")?),
            other => bail!("unknown argument {other}\n{USAGE}"),
        }
    }
    if corners.is_empty() {
        corners = kit.corners.clone();
    }

    // no table is left from an earlier run when its sweep fails
    let requests = Request::all(&kit, &corners);
    let table_path = |request: &Request| out.join(Table::file_name(request.model(&kit), &request.corner.name));
    for request in &requests {
        let path = table_path(request);
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }
    let out = std::path::absolute(&out)?;
    let ngspice = Ngspice::for_kit(&kit)?;
    let finished = std::sync::atomic::AtomicUsize::new(0);
    let done = |request: &Request, result: &Result<Table>, time: std::time::Duration| {
        let count = finished.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
        let lengths = &request.lengths_um;
        let outcome = if result.is_ok() { "" } else { ", failed" };
        println!(
            "gmid: {count}/{} {} {} L = {} to {} um, {:.1} s{outcome}",
            requests.len(),
            request.model(&kit),
            request.corner.name,
            lengths[0],
            lengths[lengths.len() - 1],
            time.as_secs_f64()
        );
    };
    let results = gmid_sweep::sweep_all(&kit, &ngspice, &requests, jobs, &out.join("runs"), &done);

    let generator = format!("spectral-taps gmid {}", kit.name);
    let mut failures = Vec::new();
    for (request, result) in requests.iter().zip(results) {
        match result {
            Ok(table) => {
                let path = table_path(request);
                table.write(&path, &generator)?;
                println!("{} -> {}", table.summary(), path.display());
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    ensure!(failures.is_empty(), "{} of {} sweeps failed:\n{}", failures.len(), requests.len(), failures.join("\n"));
    Ok(())
}

fn pelgrom(kit: &str, args: &[&str]) -> Result<()> {
    let kit = Kit::by_name(kit)?;
    let mut samples = DEFAULT_SAMPLES;
    let mut jobs = 1;
    let mut w_um = DEFAULT_W_UM;
    let mut l_um = None;
    let mut out = PathBuf::from(format!("build/pelgrom/{}.txt", kit.name));
    let mut run_dir = PathBuf::from(format!("build/pelgrom/{}", kit.name));

    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |option: &str| words.next().copied().with_context(|| format!("{option} needs a value\n{USAGE}"));
        match *word {
            "--samples" => samples = value("--samples")?.parse().ok().filter(|&count| count >= 2).context("--samples needs a count of 2 or more")?,
            "--jobs" => jobs = value("--jobs")?.parse().ok().filter(|&count| count > 0).context("--jobs needs a count of 1 or more")?,
            "--w" => w_um = number(value("--w")?, "--w")?,
            "--l" => l_um = Some(number(value("--l")?, "--l")?),
            "--out" => out = PathBuf::from(value("--out")?),
            "--run-dir" => run_dir = PathBuf::from(value("--run-dir")?),
            other => bail!("unknown argument {other}\n{USAGE}"),
        }
    }

    // no file is left from an earlier run when this one fails
    if out.exists() {
        std::fs::remove_file(&out).with_context(|| format!("cannot remove {}", out.display()))?;
    }
    let run_dir = std::path::absolute(&run_dir)?;
    let ngspice = Ngspice::for_kit(&kit)?;
    let finished = std::sync::atomic::AtomicUsize::new(0);
    let done = |pelgrom: &mismatch::Pelgrom, time: std::time::Duration| {
        let count = finished.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
        println!(
            "pelgrom: {count}/2 {} W {} um L {} um, {} samples, A_VT {:.2} mV um, A_beta {:.2} % um, {:.1} s",
            pelgrom.model,
            pelgrom.w_um,
            pelgrom.l_um,
            pelgrom.samples,
            pelgrom.a_vt_mv_um,
            pelgrom.a_beta_pct_um,
            time.as_secs_f64()
        );
    };
    let coefficients = mismatch::kit_coefficients(&kit, &ngspice, "tt", w_um, l_um, samples, jobs, &run_dir, &done)?;

    let generator = format!("spectral-taps pelgrom {} {}", kit.name, args.join(" "));
    coefficients.write(&out, generator.trim_end())?;
    print!("{}", std::fs::read_to_string(&out).with_context(|| format!("cannot read {}", out.display()))?);
    Ok(())
}

fn bandwidth(args: &[&str]) -> Result<()> {
    let folder = match args {
        [] => PathBuf::from("build/bandwidth"),
        ["--run-dir", folder] => PathBuf::from(folder),
        _ => bail!("{USAGE}"),
    };
    let (comparison, responses) = spectral_taps::bench::bandwidth::compare(&Ngspice::without_kit(), &folder)?;
    let reference = responses.iter().find(|response| response.offset_hz == 0.0).map_or(f64::NAN, |response| response.bin1_v);
    for response in &responses {
        println!("offset {:7.1} kHz: bin 1 {:.5} V, {:6.2} dB", response.offset_hz / 1e3, response.bin1_v, 20.0 * (response.bin1_v / reference).log10());
    }
    println!("bandwidth_code_hz = {:.1}", comparison.code_hz);
    println!("bandwidth_ngspice_hz = {:.1}", comparison.ngspice_hz);
    println!("bandwidth_error_pct = {:.2}", comparison.error_pct());
    comparison.check()
}

fn mc_taps_post(file: &Path) -> Result<()> {
    let figures = spectral_taps::bench::mc_taps::Sweep::read(file)?.figures()?;
    print!("{}", figures.to_text());
    Ok(())
}

fn study(args: &[&str]) -> Result<()> {
    use spectral_taps::theory::study::{self, FLOORS_PS, GAIN_TARGET_DB, LOWEST_PCT, REFERENCE_GAIN_DB, REFERENCE_PCT};

    let mut lines = study::DEFAULT_LINES;
    let mut seed = study::DEFAULT_SEED;
    let mut out = PathBuf::from("build/dsc_study");
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |option: &str| words.next().copied().with_context(|| format!("{option} needs a value\n{USAGE}"));
        match *word {
            "--lines" => lines = value("--lines")?.parse().ok().filter(|&count| count > 0).context("--lines needs a count of 1 or more")?,
            "--seed" => seed = value("--seed")?.parse().ok().context("--seed needs a whole number of 0 or more")?,
            "--out" => out = PathBuf::from(value("--out")?),
            other => bail!("unknown argument {other}\n{USAGE}"),
        }
    }

    // no table or plot is left from an earlier run when this one fails
    let table_path = out.join("table.md");
    let plot_path = out.join("leakage.png");
    for path in [&table_path, &plot_path] {
        if path.exists() {
            std::fs::remove_file(path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }
    let result = study::run(lines, seed)?;
    let command = format!("spectral-taps study --lines {lines} --seed {seed} --out {}", out.display());
    let table = result.table(&command)?;
    std::fs::create_dir_all(&out).with_context(|| format!("cannot make {}", out.display()))?;
    spectral_taps::theory::study_plot::draw(&result, &plot_path, Path::new(spectral_taps::gmid::plot::FONT))?;
    std::fs::write(&table_path, table).with_context(|| format!("cannot write {}", table_path.display()))?;

    println!("study: {lines} lines, seed {seed}");
    for (name, figure) in study::FIGURES {
        println!("slope {name}: {:.2} dB/decade", result.slope(0.0, |point| figure(point).mean_power_dbc)?);
    }
    let reference = result.at(REFERENCE_PCT, 0.0)?;
    println!(
        "H2 gain at {REFERENCE_PCT} % of T/8, floor 0: {:.1} dB of the mean, {:.1} dB median (reference {REFERENCE_GAIN_DB} dB)",
        reference.mean_gain_db(),
        reference.median_gain_db
    );
    for floor in FLOORS_PS {
        let lowest = result.at(LOWEST_PCT, floor)?;
        print!("DSC H2 at {LOWEST_PCT} % of T/8, floor {floor} ps: {:.2} dBc", lowest.dsc_h2.mean_power_dbc);
        if floor > 0.0 {
            print!(", the floor alone {:.2} dBc", study::single_error_dbc(floor, 2)?);
        }
        println!();
    }
    for point in &result.position_points {
        println!(
            "error {} ps at position 0, cells at {} % of T/8: median H2 gain {:.1} dB, {:.2} of lines at {GAIN_TARGET_DB} dB",
            point.floor_ps, point.mismatch_pct, point.median_gain_db, point.gain_share
        );
    }
    println!("{}", table_path.display());
    println!("{}", plot_path.display());
    Ok(())
}

fn tap_variance(path: &Path, args: &[&str]) -> Result<()> {
    let description = Description::from_file(path)?;
    let kit = Kit::by_name(&description.kit)?;
    let block = size::Block::from_file(Path::new("designs/block.toml"))?;
    let mut samples = line_variance::DEFAULT_SAMPLES;
    let mut corner = "tt".to_string();
    let mut run_dir = PathBuf::from("build/tap_variance");

    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |option: &str| words.next().copied().with_context(|| format!("{option} needs a value\n{USAGE}"));
        match *word {
            "--samples" => samples = value("--samples")?.parse().ok().filter(|&count| count >= 2).context("--samples needs a count of 2 or more")?,
            "--corner" => corner = value("--corner")?.to_string(),
            "--run-dir" => run_dir = PathBuf::from(value("--run-dir")?),
            other => bail!("unknown argument {other}\n{USAGE}"),
        }
    }
    let corner = kit.corner(&corner)?.clone();
    let ngspice = Ngspice::for_kit(&kit)?;
    let run_dir = std::path::absolute(&run_dir)?;
    let bench = Bench { kit: &kit, ngspice: &ngspice, description: &description, block: &block, corner: &corner, period_s: 1.0 / description.fref_min_hz };
    let outcome = bench.run_all(samples, &run_dir)?;
    print!("{}", outcome.report());

    // the sizing's own figure, for comparison only
    let report = PathBuf::from("build/size").join(&kit.name).join("report.txt");
    match std::fs::read_to_string(&report) {
        Ok(text) => {
            let predicted = line_variance::sizing_mismatch(&text, &corner.name, description.fref_min_hz).with_context(|| format!("{}", report.display()))?;
            println!("pair mismatch predicted by the sizing: {:.2} % of T/8 (starving devices only, {})", predicted * 100.0, report.display());
        }
        Err(_) => println!("pair mismatch predicted by the sizing: not printed, {} is missing (make size)", report.display()),
    }

    let worst = outcome.worst()?;
    ensure!(outcome.met(), "tap {}: the law's {:.2} ps lies outside the band of the measured {:.2} ps", worst.tap, worst.law_s * 1e12, worst.measured_s * 1e12);
    Ok(())
}
