use anyhow::{ensure, Context, Result};

use super::{Label, Layout, Pin, Rect, Supply};
use crate::kit::Kit;

fn text_layer(layer: &'static str) -> &'static str {
    match layer {
        "metal1" => "metal1_text",
        "metal2" => "metal2_text",
        _ => "metal3_text",
    }
}

fn pin_layer(layer: &'static str) -> &'static str {
    match layer {
        "metal1" => "metal1_pin",
        "metal2" => "metal2_pin",
        _ => "metal3_pin",
    }
}

fn pin<'a>(layout: &'a Layout, net: &str) -> Result<&'a Pin> {
    layout.pins.iter().find(|pin| pin.net == net).with_context(|| format!("{} has no pin {net}", layout.name))
}

/// The via1 on a trunk that lies nearest to one end of it.
fn end_via(layout: &Layout, trunk: &Rect, right: bool) -> Result<(i64, i64)> {
    let centres = layout
        .rects
        .iter()
        .filter(|rect| rect.layer == "via1")
        .map(|rect| ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2))
        .filter(|&(x, y)| x > trunk.x0 && x < trunk.x1 && y > trunk.y0 && y < trunk.y1);
    let found = if right { centres.max_by_key(|centre| centre.0) } else { centres.min_by_key(|centre| centre.0) };
    found.with_context(|| format!("{}: no via on the trunk at y = {}", layout.name, trunk.y0))
}

/// One position of the line: rotation_switch and delay_cell abutted, the switch output taken to the
/// cell input on Metal3. Ports keep their names, but the cell output is called tap.
pub fn line_pair(kit: &Kit, switch: &Layout, cell: &Layout) -> Result<Layout> {
    ensure!(switch.height == cell.height, "line_pair: the cells differ in height ({} and {} nm)", switch.height, cell.height);
    let offset = switch.width;
    let mut layout = Layout {
        name: "line_pair".into(),
        width: switch.width + cell.width,
        height: switch.height,
        well_range: (switch.well_range.0.max(cell.well_range.0), switch.well_range.1.min(cell.well_range.1)),
        ..Default::default()
    };
    for (child, dx) in [(switch, 0), (cell, offset)] {
        for rect in child.rects.iter().filter(|rect| !rect.layer.ends_with("_pin") && rect.layer != "boundary") {
            layout.add(Rect { x0: rect.x0 + dx, x1: rect.x1 + dx, ..rect.clone() });
        }
    }

    // switch output to cell input
    let via = kit.rule("V2.a");
    let endcap = via / 2 + kit.rule("M3.c1").max(kit.rule("V2.c1"));
    let wire = kit.rule("M3.a").max(via + 2 * kit.rule("M3.c")) + 40;
    let from = end_via(switch, &pin(switch, "out")?.rect, true)?;
    let to = end_via(cell, &pin(cell, "in")?.rect, false)?;
    let to = (to.0 + offset, to.1);
    for (x, y) in [from, to] {
        layout.add(Rect::centred("via2", x, y, via, via));
    }
    layout.add(Rect::new("metal3", from.0 - endcap, from.1 - wire / 2, to.0 + endcap, from.1 + wire / 2));
    if from.1 != to.1 {
        layout.add(Rect::new("metal3", to.0 - wire / 2, from.1.min(to.1) - endcap, to.0 + wire / 2, from.1.max(to.1) + endcap));
    }

    // ports
    let mut ports: Vec<(String, Rect, Option<Supply>)> = Vec::new();
    for net in ["prev", "ref", "sel"] {
        ports.push((net.into(), pin(switch, net)?.rect.clone(), None));
    }
    for (net, name) in [("vbn", "vbn"), ("vbp", "vbp"), ("out", "tap")] {
        let rect = &pin(cell, net)?.rect;
        ports.push((name.into(), Rect { x0: rect.x0 + offset, x1: rect.x1 + offset, ..rect.clone() }, None));
    }
    for net in ["vdd", "vss"] {
        let (left, right) = (pin(switch, net)?, pin(cell, net)?);
        ensure!(left.rect.y0 == right.rect.y0 && left.rect.y1 == right.rect.y1, "line_pair: the {net} rails do not meet");
        ports.push((net.into(), Rect { x1: right.rect.x1 + offset, ..left.rect.clone() }, left.supply));
    }
    for (net, rect, supply) in ports {
        layout.add(Rect { layer: pin_layer(rect.layer), ..rect.clone() });
        layout.labels.push(Label { layer: text_layer(rect.layer), text: net.clone(), x: (rect.x0 + rect.x1) / 2, y: (rect.y0 + rect.y1) / 2 });
        layout.pins.push(Pin { net, rect, supply });
    }
    layout.add(Rect::new("boundary", 0, 0, layout.width, layout.height));
    Ok(layout)
}
