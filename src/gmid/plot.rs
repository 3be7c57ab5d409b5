use std::path::{Path, PathBuf};

use anyhow::{anyhow, ensure, Context, Result};
use plotters::coord::Shift;
use plotters::prelude::*;

use super::{Curve, Table};

/// The font of every label. It is read when the plots are drawn, so that the crate builds without
/// a font library (Debian package fonts-dejavu-core).
pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";

const SIZE: (u32, u32) = (1000, 700);

pub fn register_font(path: &Path) -> Result<()> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read the font {}", path.display()))?;
    // plotters keeps the font for the whole run
    let bytes: &'static [u8] = Box::leak(bytes.into_boxed_slice());
    plotters::style::register_font("sans-serif", FontStyle::Normal, bytes)
        .map_err(|_| anyhow!("{} is not a font that can be read", path.display()))
}

pub(crate) fn failed<E: std::fmt::Debug>(path: &Path) -> impl Fn(E) -> anyhow::Error + '_ {
    move |error| anyhow!("cannot draw {}: {error:?}", path.display())
}

/// Every length's curve as (x, y) pairs, with points outside a log axis left out.
fn series(table: &Table, x: fn(&Curve, usize) -> f64, y: fn(&Curve, usize) -> f64) -> Vec<(f64, Vec<(f64, f64)>)> {
    table
        .curves
        .iter()
        .map(|curve| (curve.l_um, (0..curve.points.len()).map(|index| (x(curve, index), y(curve, index))).collect()))
        .collect()
}

fn span(values: impl Iterator<Item = f64>) -> (f64, f64) {
    values.fold((f64::MAX, f64::MIN), |(low, high), value| (low.min(value), high.max(value)))
}

fn tick(value: f64, log: bool) -> String {
    if log {
        format!("{value:.0e}")
    } else {
        format!("{value}")
    }
}

struct Axes<'a> {
    x: &'a str,
    y: &'a str,
    log_x: bool,
    log_y: bool,
}

fn draw(area: &DrawingArea<BitMapBackend, Shift>, caption: &str, axes: &Axes, lines: &[(f64, Vec<(f64, f64)>)], path: &Path) -> Result<()> {
    area.fill(&WHITE).map_err(failed(path))?;
    let (x_low, x_high) = span(lines.iter().flat_map(|(_, points)| points.iter().map(|point| point.0)));
    let (y_low, y_high) = span(lines.iter().flat_map(|(_, points)| points.iter().map(|point| point.1)));
    ensure!(x_low < x_high && y_low < y_high, "{}: the curves have no extent", path.display());
    let mut builder = ChartBuilder::on(area);
    builder.caption(caption, ("sans-serif", 24)).margin(20).x_label_area_size(50).y_label_area_size(80);

    // the four pairings of linear and log axes are four chart types in plotters
    macro_rules! plot {
        ($x:expr, $y:expr) => {{
            let mut chart = builder.build_cartesian_2d($x, $y).map_err(failed(path))?;
            let x_ticks = |value: &f64| tick(*value, axes.log_x);
            let y_ticks = |value: &f64| tick(*value, axes.log_y);
            chart
                .configure_mesh()
                .x_label_formatter(&x_ticks)
                .y_label_formatter(&y_ticks)
                .x_desc(axes.x)
                .y_desc(axes.y)
                .label_style(("sans-serif", 16))
                .axis_desc_style(("sans-serif", 18))
                .draw()
                .map_err(failed(path))?;
            for (index, (l_um, points)) in lines.iter().enumerate() {
                let colour = Palette99::pick(index).to_rgba();
                chart
                    .draw_series(LineSeries::new(points.iter().copied(), colour.stroke_width(2)))
                    .map_err(failed(path))?
                    .label(format!("L = {l_um} um"))
                    .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour.stroke_width(2)));
            }
            chart
                .configure_series_labels()
                .label_font(("sans-serif", 16))
                .background_style(WHITE.mix(0.8))
                .border_style(BLACK)
                .position(SeriesLabelPosition::UpperRight)
                .draw()
                .map_err(failed(path))?;
        }};
    }
    match (axes.log_x, axes.log_y) {
        (true, false) => plot!((x_low..x_high).log_scale(), y_low..y_high),
        (false, true) => plot!(x_low..x_high, (y_low..y_high).log_scale()),
        (true, true) => plot!((x_low..x_high).log_scale(), (y_low..y_high).log_scale()),
        (false, false) => plot!(x_low..x_high, y_low..y_high),
    }
    area.present().map_err(failed(path))?;
    Ok(())
}

fn plot(path: &Path, caption: &str, axes: &Axes, lines: &[(f64, Vec<(f64, f64)>)]) -> Result<()> {
    let area = BitMapBackend::new(path, SIZE).into_drawing_area();
    draw(&area, caption, axes, lines, path)
}

/// gm/ID against ID/W and fT against gm/ID, one line per length, as PNG files in the folder.
pub fn plot_table(table: &Table, folder: &Path) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let caption = format!(
        "{} {}, {} C, |VDS| = {} V, W = {} um",
        table.model, table.corner, table.temp, table.vds, table.w_um
    );
    let stem = format!("{}_{}", table.model, table.corner);

    let gm_id = folder.join(format!("{stem}_gm_id.png"));
    let axes = Axes { x: "ID/W (A/um)", y: "gm/ID (1/V)", log_x: true, log_y: false };
    plot(&gm_id, &caption, &axes, &series(table, |curve, index| curve.points[index].id_w, |curve, index| curve.points[index].gm_id))?;

    let ft = folder.join(format!("{stem}_ft.png"));
    let axes = Axes { x: "gm/ID (1/V)", y: "fT (Hz)", log_x: false, log_y: true };
    plot(&ft, &caption, &axes, &series(table, |curve, index| curve.points[index].gm_id, |curve, index| curve.points[index].ft))?;
    Ok(vec![gm_id, ft])
}

/// Plots every table at tt in a folder of tables. A folder without one, or with a garbled table,
/// is an error.
pub fn plot_folder(tables: &Path, out: &Path, font: &Path) -> Result<Vec<PathBuf>> {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(tables)
        .with_context(|| format!("cannot read the folder of tables {}", tables.display()))?
        .map(|entry| entry.map(|entry| entry.path()))
        .collect::<std::io::Result<_>>()?;
    paths.retain(|path| path.is_file() && path.extension().is_some_and(|ending| ending == "txt"));
    paths.sort();
    let mut typical = Vec::new();
    for path in paths {
        let table = Table::read(&path)?;
        if table.corner == "tt" {
            typical.push(table);
        }
    }
    ensure!(!typical.is_empty(), "{} holds no gm/ID table at tt", tables.display());

    register_font(font)?;
    let mut written = Vec::new();
    for table in &typical {
        written.extend(plot_table(table, out)?);
    }
    Ok(written)
}
