use std::path::Path;

use anyhow::{Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::Layout;
use crate::kit::Kit;

/// One library holding the cell, in nanometre database units. Dates stay zero so that a rebuild
/// gives the same bytes.
pub fn write(kit: &Kit, layout: &Layout, path: &Path) -> Result<()> {
    let mut cell = GdsStruct::new(&layout.name);
    for rect in &layout.rects {
        let (layer, datatype) = kit.layer(rect.layer);
        let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
            ..Default::default()
        }));
    }
    for label in &layout.labels {
        let (layer, texttype) = kit.layer(label.layer);
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(&layout.name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library.save(path).map_err(|error| anyhow::anyhow!("{error:?}")).with_context(|| format!("cannot write {}", path.display()))
}
