use std::path::Path;

use anyhow::{ensure, Context, Result};
use plotters::coord::Shift;
use plotters::element::DashedPathElement;
use plotters::prelude::*;

use super::study::{Point, Study, HIGHEST_PCT, LOWEST_PCT};
use crate::gmid::plot::failed;

const SIZE: (u32, u32) = (1500, 650);
const COLOURS: [RGBColor; 3] = [RGBColor(0, 0, 0), RGBColor(0, 90, 200), RGBColor(210, 60, 0)];

const MISMATCH_TICKS: [f64; 5] = [0.5, 1.0, 2.0, 5.0, 10.0];
const MISMATCH_GRID: [f64; 10] = [0.6, 0.7, 0.8, 0.9, 3.0, 4.0, 6.0, 7.0, 8.0, 9.0];

fn mismatch_tick(value: &f64) -> String {
    format!("{value}")
}

fn decibel_tick(value: &f64) -> String {
    format!("{value:.0}")
}

/// One harmonic: static (dashed) and DSC (solid) of the mean power against mismatch, one colour
/// per floor.
fn panel(
    area: &DrawingArea<BitMapBackend, Shift>,
    study: &Study,
    harmonic: &str,
    figures: [fn(&Point) -> f64; 2],
    range: (f64, f64),
    path: &Path,
) -> Result<()> {
    let caption = format!("{harmonic} against H1, mean power of {} lines, seed {}", study.lines, study.seed);
    let mut chart = ChartBuilder::on(area)
        .caption(caption, ("sans-serif", 22))
        .margin(20)
        .x_label_area_size(50)
        .y_label_area_size(70)
        .build_cartesian_2d(
            (LOWEST_PCT * 0.95..HIGHEST_PCT * 1.05)
                .log_scale()
                .with_key_points(MISMATCH_TICKS.to_vec())
                .with_light_points(MISMATCH_GRID),
            range.0..range.1,
        )
        .map_err(failed(path))?;
    chart
        .configure_mesh()
        .x_label_formatter(&mismatch_tick)
        .y_label_formatter(&decibel_tick)
        .x_desc("cell mismatch (% of T/8)")
        .y_desc(format!("{harmonic} (dBc)"))
        .label_style(("sans-serif", 16))
        .axis_desc_style(("sans-serif", 18))
        .draw()
        .map_err(failed(path))?;

    for (index, &floor) in study.floors_ps.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let curve = study.curve(floor);
        let points = |figure: fn(&Point) -> f64| -> Vec<(f64, f64)> { curve.iter().map(|point| (point.mismatch_pct, figure(point))).collect() };
        chart
            .draw_series(DashedLineSeries::new(points(figures[0]), 8, 6, colour.stroke_width(2)))
            .map_err(failed(path))?
            .label(format!("static, floor {floor} ps"))
            .legend(move |(x, y)| DashedPathElement::new(vec![(x, y), (x + 24, y)], 6, 4, colour.stroke_width(2)));
        chart
            .draw_series(LineSeries::new(points(figures[1]), colour.stroke_width(3)))
            .map_err(failed(path))?
            .label(format!("DSC, floor {floor} ps"))
            .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 24, y)], colour.stroke_width(3)));
    }
    chart
        .configure_series_labels()
        .label_font(("sans-serif", 16))
        .background_style(WHITE.mix(0.85))
        .border_style(BLACK)
        .position(SeriesLabelPosition::LowerRight)
        .draw()
        .map_err(failed(path))?;
    Ok(())
}

/// H2 and H3 side by side on one y range, rounded out to 10 dB.
pub fn draw(study: &Study, path: &Path, font: &Path) -> Result<()> {
    ensure!(!study.points.is_empty(), "the study holds no point to draw");
    crate::gmid::plot::register_font(font)?;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }

    let values: Vec<f64> = study
        .points
        .iter()
        .flat_map(|point| [point.static_h2, point.dsc_h2, point.static_h3, point.dsc_h3])
        .map(|spread| spread.mean_power_dbc)
        .collect();
    ensure!(values.iter().all(|value| value.is_finite()), "a figure of the study is not a number");
    let low = (values.iter().copied().fold(f64::MAX, f64::min) / 10.0).floor() * 10.0;
    let high = (values.iter().copied().fold(f64::MIN, f64::max) / 10.0).ceil() * 10.0;

    let area = BitMapBackend::new(path, SIZE).into_drawing_area();
    area.fill(&WHITE).map_err(failed(path))?;
    let (left, right) = area.split_horizontally(SIZE.0 / 2);
    panel(&left, study, "H2", [|point| point.static_h2.mean_power_dbc, |point| point.dsc_h2.mean_power_dbc], (low, high), path)?;
    panel(&right, study, "H3", [|point| point.static_h3.mean_power_dbc, |point| point.dsc_h3.mean_power_dbc], (low, high), path)?;
    area.present().map_err(failed(path))?;
    Ok(())
}
