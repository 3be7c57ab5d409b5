use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, ensure, Context, Result};

use super::{Label, Layout, Pin, Rect, Supply};
use crate::kit::Kit;
use crate::netlist::{Circuit, Kind};

/// One finger of a device in a diffusion strip. A flipped finger has its drain on the left.
#[derive(Debug, Clone)]
pub struct Finger {
    pub device: String,
    pub flip: bool,
}

pub fn finger(device: &str, flip: bool) -> Finger {
    Finger { device: device.to_string(), flip }
}

/// A column of the cell: a PMOS strip over an NMOS strip, gates aligned.
#[derive(Debug, Clone, Default)]
pub struct Slice {
    pub pmos: Vec<Finger>,
    pub nmos: Vec<Finger>,
}

#[derive(Debug, Clone)]
enum Element {
    Diffusion { net: String, contacted: bool },
    Gate { net: String, length: i64 },
}

struct Strip {
    kind: Kind,
    width: i64,
    elements: Vec<Element>,
    /// the gate net when every gate of the strip is one net, joined by a poly bar on the
    /// channel side and tapped once beyond the strip
    bar: Option<String>,
}

impl Strip {
    fn gate(&self, column: usize) -> Option<&Element> {
        self.elements.get(column).filter(|element| matches!(element, Element::Gate { .. }))
    }
}

/// Dimensions derived from the kit's rules, in nanometres.
struct Rules {
    grid: i64,
    cont: i64,
    cont_space: i64,
    active_enclosure: i64,
    cont_to_gate: i64,
    poly_enclosure: i64,
    poly_endcap: i64,
    poly_to_active: i64,
    gate_cont_to_active: i64,
    via: i64,
    via_endcap: i64,
    m1_space: i64,
    m2_width: i64,
    m2_area: i64,
    stub: i64,
    gate_pad: i64,
    gate_pad_height: i64,
    poly_pad: i64,
    column: i64,
    track: i64,
    slice_gap: i64,
    tap_cont_pitch: i64,
    bar: i64,
    gate_space: i64,
}

impl Rules {
    fn of(kit: &Kit) -> Rules {
        let grid = kit.grid_nm();
        let snap = |value: i64| (value + grid - 1) / grid * grid;
        let cont = kit.rule("Cnt.a");
        let via = kit.rule("V1.a");
        let m1_space = kit.rule("M1.b");
        let stub = snap(via + 2 * kit.rule("V1.c"));
        let gate_pad = cont + 2 * kit.rule("Cnt.d");
        let m1_area = (kit.rules["M1.d"] * 1e6).round() as i64;
        let gate_pad_height = snap((m1_area + gate_pad - 1) / gate_pad).max(via + 2 * kit.rule("V1.c1")) + 2 * grid;
        let poly_pad = gate_pad;
        let m2_width = kit.rule("M2.a").max(via + 2 * kit.rule("M2.c"));
        let via_endcap = via / 2 + kit.rule("V1.c1");
        // neighbouring gate pad and stub, and neighbouring vias on one trunk
        let column = snap((gate_pad / 2 + stub / 2 + m1_space).max(via + kit.rule("V1.b")));
        let track = snap(
            (gate_pad_height + m1_space)
                .max(poly_pad + kit.rule("Gat.b"))
                .max(m2_width + kit.rule("M2.b"))
                .max(2 * via_endcap + m1_space)
                .max(gate_pad_height / 2 + via_endcap + m1_space),
        ) + 4 * grid;
        Rules {
            grid,
            cont,
            cont_space: kit.rule("Cnt.b"),
            active_enclosure: kit.rule("Cnt.c"),
            cont_to_gate: kit.rule("Cnt.f"),
            poly_enclosure: kit.rule("Cnt.d"),
            poly_endcap: kit.rule("Gat.c"),
            poly_to_active: kit.rule("Gat.d"),
            gate_cont_to_active: kit.rule("Cnt.e"),
            via,
            via_endcap,
            m1_space,
            m2_width,
            m2_area: (kit.rules["M2.d"] * 1e6).round() as i64,
            stub,
            gate_pad,
            gate_pad_height,
            poly_pad,
            column,
            track,
            slice_gap: snap(2 * (cont / 2 + kit.rule("Cnt.c")) + kit.rule("Act.b").max(stub + m1_space)),
            tap_cont_pitch: 500,
            bar: snap(kit.rule("Gat.a").max(200)),
            gate_space: kit.rule("Gat.b"),
        }
    }

    fn snap(&self, value: i64) -> i64 {
        (value + self.grid - 1).div_euclid(self.grid) * self.grid
    }
}

/// Vertical frame shared by cells that abut in a row.
#[derive(Debug, Clone, Copy)]
pub struct Frame {
    pub height: i64,
    /// bottom edge of the n-well, so that neighbours' wells and implants meet without a step
    pub well: Option<i64>,
}

/// The frame that cells abutting in one row share: the tallest cell's height, and a well edge
/// that every cell can take.
pub fn common_frame(kit: &Kit, cells: &[(Circuit, Vec<Slice>)]) -> Result<Frame> {
    let mut height = 0;
    for (circuit, slices) in cells {
        height = height.max(draw(kit, circuit, slices, None)?.height);
    }
    let mut ranges = Vec::new();
    for (circuit, slices) in cells {
        ranges.push(draw(kit, circuit, slices, Some(Frame { height, well: None }))?.well_range);
    }
    Ok(Frame { height, well: Some(shared_well(&ranges)?) })
}

/// The lowest well edge inside every cell's legal range.
fn shared_well(ranges: &[(i64, i64)]) -> Result<i64> {
    let well = ranges.iter().map(|range| range.0).max().context("no cells to frame")?;
    ensure!(ranges.iter().all(|range| well <= range.1), "the cells leave no common well edge: {ranges:?}");
    Ok(well)
}

/// A wire that leaves a strip for the channel: a diffusion stub, a gate or a bar's tap.
struct Entry {
    x: i64,
    net: String,
    top: bool,
}

/// Draws a cell from its circuit and its floorplan of slices. With a frame the cell takes that
/// height, otherwise the least height that its strips and trunks need.
pub fn draw(kit: &Kit, circuit: &Circuit, slices: &[Slice], frame: Option<Frame>) -> Result<Layout> {
    circuit.check(kit)?;
    let rules = Rules::of(kit);
    let strips = strips(circuit, slices, &rules)?;

    // horizontal positions: the natural contact-to-gate distance, widened where a gate has its
    // own pad in the channel beside a diffusion stub that passes it
    let mut columns: Vec<Vec<i64>> = Vec::new();
    let mut taps: Vec<Option<i64>> = Vec::new();
    let edge = kit.rule("NW.c") + rules.grid;
    let mut x = rules.snap((rules.stub / 2 + rules.m1_space).max(edge + rules.cont / 2 + rules.active_enclosure));
    for (index, pair) in strips.iter().enumerate() {
        if index > 0 {
            x += rules.slice_gap;
        }
        let count = pair.iter().map(|strip| strip.elements.len()).max().unwrap_or(0);
        let padded = |column: usize| pair.iter().any(|strip| strip.bar.is_none() && strip.gate(column).is_some());
        let stubbed = |column: usize| pair.iter().any(|strip| strip.elements.get(column).is_some_and(|element| enters_channel(circuit, strip, element).is_some()));
        let mut positions = vec![x];
        for column in 1..count {
            let mut step = 0;
            for strip in pair.iter() {
                for element in strip.elements.iter().skip(column - 1).take(2) {
                    if let Element::Gate { length, .. } = element {
                        step = step.max(rules.snap(rules.cont / 2 + rules.cont_to_gate + length / 2));
                    }
                }
            }
            if (padded(column - 1) && stubbed(column)) || (padded(column) && stubbed(column - 1)) {
                step = step.max(rules.column);
            }
            x += step;
            positions.push(x);
        }
        if pair.iter().any(|strip| strip.bar.is_some()) {
            x += rules.column;
            taps.push(Some(x));
        } else {
            taps.push(None);
        }
        columns.push(positions);
    }
    let width = rules.snap(x + rules.cont / 2 + rules.active_enclosure + edge);

    // channel-entering elements by net, and the order of trunks
    let entries = entries(circuit, &strips, &columns, &taps);
    let mut channel: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for entry in &entries {
        channel.entry(entry.net.clone()).or_default().push(entry.x);
    }
    for port in &circuit.ports {
        if *port != circuit.vdd && *port != circuit.vss {
            channel.entry(port.clone()).or_default();
        }
    }
    let (order, above) = trunk_order(circuit, &entries, &channel)?;
    let mut extents: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for net in &order {
        let xs = &channel[net];
        let reach = rules.via_endcap.max(rules.via / 2 + 50);
        let mut x0 = xs.iter().min().copied().unwrap_or(width / 2) - reach;
        let mut x1 = xs.iter().max().copied().unwrap_or(width / 2) + reach;
        let least = rules.snap(rules.m2_area / rules.m2_width + 1);
        if x1 - x0 < least {
            let grow = rules.snap((least - (x1 - x0) + 1) / 2);
            x0 -= grow;
            x1 += grow;
        }
        let limit = rules.m1_space / 2 + rules.grid;
        let shift = (width - limit - x1).min(0) + (limit - x0).max(0);
        x0 += shift;
        x1 += shift;
        ensure!(x0 >= limit && x1 <= width - limit, "{}: trunk {net} is wider than the cell", circuit.name);
        extents.insert(net.clone(), (x0, x1));
    }
    let tracks = assign_tracks(&order, &above, &extents, kit.rule("M2.b") + rules.grid);
    let track_count = tracks.values().max().map_or(1, |top| top + 1);

    // vertical frame
    let tap_active = (240, 540);
    let nmos_bottom = rules.snap(
        (tap_active.1 + rules.poly_to_active + rules.poly_endcap).max(tap_active.1 + 30 + kit.rule("pSD.j")),
    );
    let nmos_width = strips.iter().flatten().filter(|strip| strip.kind == Kind::Nmos).map(|strip| strip.width).max().unwrap_or(0);
    let pmos_width = strips.iter().flatten().filter(|strip| strip.kind == Kind::Pmos).map(|strip| strip.width).max().unwrap_or(0);
    let nmos_top = nmos_bottom + nmos_width;
    let barred = strips.iter().flatten().any(|strip| strip.bar.is_some());
    let bar_reach = if barred { rules.poly_to_active + rules.bar + rules.gate_space } else { 0 };
    let margin = rules.snap(
        (rules.poly_to_active.max(rules.gate_cont_to_active - rules.poly_enclosure)).max(bar_reach) + rules.poly_pad / 2 + rules.grid,
    );
    let first_track = nmos_top + margin;
    let last_track = first_track + rules.track * (track_count as i64 - 1);
    let well_gap = kit.rule("NW.c") + kit.rule("NW.d");
    let mut pmos_bottom = (last_track + margin).max(nmos_top + well_gap).max(nmos_top + kit.rule("pSD.i") + kit.rule("pSD.j"));
    // above the PMOS strips: implant enclosure, tap spacing, the n-well tap and the well's enclosure of it
    let tap_height = 300;
    let above_pmos = kit.rule("pSD.i") + kit.rule("pSD.d1") + tap_height + kit.rule("NW.e");
    let natural = pmos_bottom + pmos_width + above_pmos;
    let height = match frame {
        Some(frame) => {
            ensure!(frame.height >= natural, "{} needs a height of {} nm, more than the frame's {}", circuit.name, natural, frame.height);
            frame.height
        }
        None => natural,
    };
    pmos_bottom += height - natural;
    let pmos_top = pmos_bottom + pmos_width;
    let track_y: BTreeMap<String, i64> =
        tracks.iter().map(|(net, track)| (net.clone(), first_track + rules.track * *track as i64)).collect();

    let mut layout = Layout { name: circuit.name.clone(), width, height, ..Default::default() };

    // wells, implants, taps and rails
    let lowest_well = nmos_top + kit.rule("NW.d").max(kit.rule("pSD.j") + kit.rule("pSD.i") - kit.rule("NW.c"));
    let highest_well = pmos_bottom - kit.rule("NW.c");
    layout.well_range = (lowest_well, highest_well);
    let nwell_bottom = match frame.and_then(|frame| frame.well) {
        Some(well) => {
            ensure!(
                (lowest_well..=highest_well).contains(&well),
                "{}: the frame's well edge at {well} nm lies outside {lowest_well} to {highest_well} nm",
                circuit.name
            );
            well
        }
        None => highest_well,
    };
    layout.add(Rect::new("nwell", 0, nwell_bottom, width, height));
    let implant_bottom = nwell_bottom + kit.rule("NW.c") - kit.rule("pSD.i");
    layout.add(Rect::new("psd", 0, implant_bottom, width, pmos_top + kit.rule("pSD.i")));
    let ntap_bottom = pmos_top + kit.rule("pSD.i") + kit.rule("pSD.d1");
    let ntap = (ntap_bottom, ntap_bottom + tap_height);
    let tap_inset = kit.rule("NW.e") + 10;
    for (y0, y1, implant) in [(tap_active.0, tap_active.1, true), (ntap.0, ntap.1, false)] {
        layout.add(Rect::new("activ", tap_inset, y0, width - tap_inset, y1));
        if implant {
            let enclosure = kit.rule("pSD.c1");
            layout.add(Rect::new("psd", 0, y0 - enclosure, width, y1 + enclosure));
        }
        let mut x = tap_inset + rules.active_enclosure;
        while x + rules.cont + rules.active_enclosure <= width - tap_inset {
            layout.add(Rect::new("cont", x, (y0 + y1) / 2 - rules.cont / 2, x + rules.cont, (y0 + y1) / 2 + rules.cont / 2));
            x += rules.tap_cont_pitch;
        }
    }
    let rail = 520;
    let vss_rail = Rect::new("metal1", 0, 0, width, rail);
    let vdd_rail = Rect::new("metal1", 0, height - rail, width, height);
    layout.add(vss_rail.clone());
    layout.add(vdd_rail.clone());
    for (net, rect, supply) in [(&circuit.vss, vss_rail, Supply::Ground), (&circuit.vdd, vdd_rail, Supply::Power)] {
        layout.labels.push(Label { layer: "metal1_text", text: net.clone(), x: (rect.x0 + rect.x1) / 2, y: (rect.y0 + rect.y1) / 2 });
        layout.add(Rect { layer: "metal1_pin", ..rect.clone() });
        layout.pins.push(Pin { net: net.clone(), rect, supply: Some(supply) });
    }

    // devices
    let mut gate_pads: BTreeSet<(i64, String)> = BTreeSet::new();
    for ((pair, positions), tap) in strips.iter().zip(&columns).zip(&taps) {
        for strip in pair {
            let (bottom, top) = match strip.kind {
                Kind::Nmos => (nmos_bottom, nmos_bottom + strip.width),
                Kind::Pmos => (pmos_top - strip.width, pmos_top),
            };
            // poly bar on the channel side, and its tap down or up to the trunk
            let bar = match strip.kind {
                Kind::Nmos => (top + rules.poly_to_active, top + rules.poly_to_active + rules.bar),
                Kind::Pmos => (bottom - rules.poly_to_active - rules.bar, bottom - rules.poly_to_active),
            };
            if let (Some(net), Some(tap)) = (&strip.bar, tap) {
                let first = strip.elements.iter().zip(positions).find_map(|(element, &x)| match element {
                    Element::Gate { length, .. } => Some(x - length / 2),
                    _ => None,
                });
                let first = first.with_context(|| format!("{}: a barred strip without gates", circuit.name))?;
                layout.add(Rect::new("gatpoly", first, bar.0, tap + rules.bar / 2, bar.1));
                let y = track_y[net];
                let (y0, y1) = match strip.kind {
                    Kind::Nmos => (bar.0, y),
                    Kind::Pmos => (y, bar.1),
                };
                layout.add(Rect::new("gatpoly", tap - rules.bar / 2, y0, tap + rules.bar / 2, y1));
                gate_pads.insert((*tap, net.clone()));
            }
            let left = positions[0] - rules.cont / 2 - rules.active_enclosure;
            let right = positions[strip.elements.len() - 1] + rules.cont / 2 + rules.active_enclosure;
            layout.add(Rect::new("activ", left, bottom, right, top));
            for (element, &x) in strip.elements.iter().zip(positions) {
                match element {
                    Element::Diffusion { net, contacted: true } => {
                        let conts = contact_column(&rules, bottom, top);
                        for &y in &conts {
                            layout.add(Rect::centred("cont", x, y, rules.cont, rules.cont));
                        }
                        let low = conts[0] - rules.cont / 2 - kit.rule("M1.c1");
                        let high = conts[conts.len() - 1] + rules.cont / 2 + kit.rule("M1.c1");
                        let (y0, y1) = if *net == circuit.vss {
                            ensure!(strip.kind == Kind::Nmos, "{}: a PMOS strip reaches {net}", circuit.name);
                            (rail / 2, high)
                        } else if *net == circuit.vdd {
                            ensure!(strip.kind == Kind::Pmos, "{}: an NMOS strip reaches {net}", circuit.name);
                            (low, height - rail / 2)
                        } else {
                            let y = track_y[net];
                            layout.add(Rect::centred("via1", x, y, rules.via, rules.via));
                            match strip.kind {
                                Kind::Nmos => (low, y + rules.via_endcap),
                                Kind::Pmos => (y - rules.via_endcap, high),
                            }
                        };
                        layout.add(Rect::new("metal1", x - rules.stub / 2, y0, x + rules.stub / 2, y1));
                    }
                    Element::Diffusion { contacted: false, .. } => {}
                    Element::Gate { net, length } => {
                        ensure!(*net != circuit.vdd && *net != circuit.vss, "{}: a gate tied to a supply is not drawn", circuit.name);
                        let reach = if strip.bar.is_some() {
                            match strip.kind {
                                Kind::Nmos => bar.1,
                                Kind::Pmos => bar.0,
                            }
                        } else {
                            gate_pads.insert((x, net.clone()));
                            track_y[net]
                        };
                        let (y0, y1) = match strip.kind {
                            Kind::Nmos => (bottom - rules.poly_endcap, reach),
                            Kind::Pmos => (reach, top + rules.poly_endcap),
                        };
                        layout.add(Rect::new("gatpoly", x - length / 2, y0, x + length - length / 2, y1));
                    }
                }
            }
        }
    }
    for (x, net) in gate_pads {
        let y = track_y[&net];
        layout.add(Rect::centred("gatpoly", x, y, rules.poly_pad, rules.poly_pad));
        layout.add(Rect::centred("cont", x, y, rules.cont, rules.cont));
        layout.add(Rect::centred("metal1", x, y, rules.gate_pad, rules.gate_pad_height));
        layout.add(Rect::centred("via1", x, y, rules.via, rules.via));
    }

    // trunks
    for net in &order {
        let (x0, x1) = extents[net];
        let y = track_y[net];
        let rect = Rect::new("metal2", x0, y - rules.m2_width / 2, x1, y + rules.m2_width / 2);
        layout.add(rect.clone());
        if circuit.ports.contains(net) {
            layout.add(Rect { layer: "metal2_pin", ..rect.clone() });
            layout.labels.push(Label { layer: "metal2_text", text: net.clone(), x: (x0 + x1) / 2, y });
            layout.pins.push(Pin { net: net.clone(), rect, supply: None });
        }
    }
    for port in &circuit.ports {
        ensure!(layout.pins.iter().any(|pin| &pin.net == port), "{}: port {port} has no pin", circuit.name);
    }
    layout.add(Rect::new("boundary", 0, 0, width, height));
    Ok(layout)
}

fn contact_column(rules: &Rules, bottom: i64, top: i64) -> Vec<i64> {
    let first = bottom + rules.active_enclosure + rules.cont / 2;
    let last = top - rules.active_enclosure - rules.cont / 2;
    if last <= first {
        return vec![(bottom + top) / 2];
    }
    let count = (last - first) / (rules.cont + rules.cont_space) + 1;
    if count == 1 {
        return vec![(bottom + top) / 2];
    }
    (0..count).map(|index| first + (last - first) * index / (count - 1) / rules.grid * rules.grid).collect()
}

fn strips(circuit: &Circuit, slices: &[Slice], rules: &Rules) -> Result<Vec<Vec<Strip>>> {
    let mut used: BTreeMap<&str, u32> = BTreeMap::new();
    let mut pairs = Vec::new();
    for slice in slices {
        let mut pair = Vec::new();
        for (kind, fingers) in [(Kind::Pmos, &slice.pmos), (Kind::Nmos, &slice.nmos)] {
            if fingers.is_empty() {
                continue;
            }
            let mut elements: Vec<Element> = Vec::new();
            let mut width = None;
            for finger in fingers {
                let device = circuit.device(&finger.device).with_context(|| format!("{}: no device {}", circuit.name, finger.device))?;
                ensure!(device.kind == kind, "{}: {} is placed in the wrong strip", circuit.name, device.name);
                *used.entry(&device.name).or_insert(0) += 1;
                let finger_width = rules.snap((device.finger_w_um() * 1000.0).round() as i64);
                match width {
                    None => width = Some(finger_width),
                    Some(width) => ensure!(width == finger_width, "{}: {} differs in width from its strip", circuit.name, device.name),
                }
                let (left, right) = if finger.flip { (&device.drain, &device.source) } else { (&device.source, &device.drain) };
                match elements.last() {
                    None => elements.push(Element::Diffusion { net: left.clone(), contacted: true }),
                    Some(Element::Diffusion { net, .. }) => {
                        ensure!(net == left, "{}: {} does not share {net} with its neighbour", circuit.name, device.name)
                    }
                    Some(Element::Gate { .. }) => unreachable!(),
                }
                elements.push(Element::Gate { net: device.gate.clone(), length: rules.snap((device.l_um * 1000.0).round() as i64) });
                elements.push(Element::Diffusion { net: right.clone(), contacted: true });
            }
            let gates: BTreeSet<&String> = elements
                .iter()
                .filter_map(|element| match element {
                    Element::Gate { net, .. } => Some(net),
                    _ => None,
                })
                .collect();
            let bar = if gates.len() == 1 { gates.into_iter().next().cloned() } else { None };
            pair.push(Strip { kind, width: width.unwrap(), elements, bar });
        }
        pairs.push(pair);
    }
    for device in &circuit.devices {
        let count = used.get(device.name.as_str()).copied().unwrap_or(0);
        ensure!(count == device.fingers, "{}: {} has {} fingers but {count} are placed", circuit.name, device.name, device.fingers);
    }

    // a diffusion node that nothing else touches needs no contact
    let mut columns: BTreeMap<&str, usize> = BTreeMap::new();
    let mut gates: BTreeSet<String> = BTreeSet::new();
    for element in pairs.iter().flatten().flat_map(|strip: &Strip| strip.elements.iter()) {
        match element {
            Element::Diffusion { net, .. } => *columns.entry(net.as_str()).or_insert(0) += 1,
            Element::Gate { net, .. } => {
                gates.insert(net.clone());
            }
        }
    }
    let shared: BTreeSet<String> = columns.iter().filter(|(_, count)| **count > 1).map(|(net, _)| net.to_string()).collect();
    for strip in pairs.iter_mut().flatten() {
        for element in strip.elements.iter_mut() {
            if let Element::Diffusion { net, contacted } = element {
                *contacted = circuit.ports.contains(net) || shared.contains(net) || gates.contains(net);
            }
        }
    }
    Ok(pairs)
}

fn enters_channel(circuit: &Circuit, strip: &Strip, element: &Element) -> Option<String> {
    match element {
        Element::Diffusion { net, contacted: true } if *net != circuit.vdd && *net != circuit.vss => Some(net.clone()),
        Element::Gate { net, .. } if strip.bar.is_none() => Some(net.clone()),
        _ => None,
    }
}

fn entries(circuit: &Circuit, strips: &[Vec<Strip>], columns: &[Vec<i64>], taps: &[Option<i64>]) -> Vec<Entry> {
    let mut found = Vec::new();
    for ((pair, positions), tap) in strips.iter().zip(columns).zip(taps) {
        for strip in pair {
            let top = strip.kind == Kind::Pmos;
            for (element, &x) in strip.elements.iter().zip(positions) {
                if let Some(net) = enters_channel(circuit, strip, element) {
                    found.push(Entry { x, net, top });
                }
            }
            if let (Some(net), Some(x)) = (&strip.bar, tap) {
                found.push(Entry { x: *x, net: net.clone(), top });
            }
        }
    }
    found
}

/// Trunks from bottom to top. Where a PMOS wire and an NMOS wire of different nets leave their
/// strips at one x, the PMOS net's trunk must lie above the NMOS net's, or the wires would cross.
fn trunk_order(
    circuit: &Circuit,
    entries: &[Entry],
    channel: &BTreeMap<String, Vec<i64>>,
) -> Result<(Vec<String>, BTreeMap<String, BTreeSet<String>>)> {
    let mut above: BTreeMap<String, BTreeSet<String>> = channel.keys().map(|net| (net.clone(), BTreeSet::new())).collect();
    for top in entries.iter().filter(|entry| entry.top) {
        for bottom in entries.iter().filter(|entry| !entry.top && entry.x == top.x && entry.net != top.net) {
            above.get_mut(&bottom.net).unwrap().insert(top.net.clone());
        }
    }
    let mut order = Vec::new();
    let mut placed = BTreeSet::new();
    while order.len() < above.len() {
        let next = above
            .keys()
            .find(|net| !placed.contains(*net) && above.iter().all(|(low, highs)| placed.contains(low) || !highs.contains(*net)))
            .cloned();
        match next {
            Some(net) => {
                placed.insert(net.clone());
                order.push(net);
            }
            None => bail!("{}: the floorplan asks for crossing trunks; reorder or flip its slices", circuit.name),
        }
    }
    Ok((order, above))
}

/// Tracks from the bottom, by the constrained left-edge rule: each net takes the lowest track
/// above every net that must pass below it, where its trunk clears the trunks already there.
fn assign_tracks(
    order: &[String],
    above: &BTreeMap<String, BTreeSet<String>>,
    extents: &BTreeMap<String, (i64, i64)>,
    space: i64,
) -> BTreeMap<String, usize> {
    let mut tracks: BTreeMap<String, usize> = BTreeMap::new();
    let mut occupied: Vec<Vec<(i64, i64)>> = Vec::new();
    for net in order {
        let lowest = above
            .iter()
            .filter(|(_, highs)| highs.contains(net))
            .map(|(low, _)| tracks[low] + 1)
            .max()
            .unwrap_or(0);
        let (x0, x1) = extents[net];
        let mut track = lowest;
        while track < occupied.len() && occupied[track].iter().any(|&(a, b)| x0 < b + space && a < x1 + space) {
            track += 1;
        }
        if track == occupied.len() {
            occupied.push(Vec::new());
        }
        occupied[track].push((x0, x1));
        tracks.insert(net.clone(), track);
    }
    tracks
}

#[cfg(test)]
mod tests {
    use super::*;

    fn extents(list: &[(&str, i64, i64)]) -> BTreeMap<String, (i64, i64)> {
        list.iter().map(|(net, x0, x1)| (net.to_string(), (*x0, *x1))).collect()
    }

    fn free(nets: &[&str]) -> BTreeMap<String, BTreeSet<String>> {
        nets.iter().map(|net| (net.to_string(), BTreeSet::new())).collect()
    }

    #[test]
    fn shared_well_is_the_highest_lower_bound() {
        assert_eq!(shared_well(&[(1000, 3000), (1500, 2000)]).unwrap(), 1500);
        assert_eq!(shared_well(&[(1500, 2000), (1000, 3000)]).unwrap(), 1500);
        assert_eq!(shared_well(&[(1000, 1500), (1500, 2000)]).unwrap(), 1500);
        assert!(shared_well(&[(1000, 1495), (1500, 2000)]).is_err());
        assert!(shared_well(&[(1500, 2000), (1000, 1495)]).is_err());
        assert!(shared_well(&[]).is_err());
    }

    #[test]
    fn apart_trunks_share_a_track() {
        let order: Vec<String> = vec!["a".into(), "b".into()];
        let tracks = assign_tracks(&order, &free(&["a", "b"]), &extents(&[("a", 0, 1000), ("b", 1215, 2000)]), 215);
        assert_eq!((tracks["a"], tracks["b"]), (0, 0));
    }

    #[test]
    fn trunks_just_too_close_do_not_share() {
        let order: Vec<String> = vec!["a".into(), "b".into()];
        let tracks = assign_tracks(&order, &free(&["a", "b"]), &extents(&[("a", 0, 1000), ("b", 1210, 2000)]), 215);
        assert_eq!((tracks["a"], tracks["b"]), (0, 1));
        let order: Vec<String> = vec!["b".into(), "a".into()];
        let tracks = assign_tracks(&order, &free(&["a", "b"]), &extents(&[("a", 0, 1000), ("b", 1210, 2000)]), 215);
        assert_eq!((tracks["b"], tracks["a"]), (0, 1));
    }

    #[test]
    fn a_net_above_another_stays_above() {
        let mut above = free(&["low", "high"]);
        above.get_mut("low").unwrap().insert("high".into());
        let order: Vec<String> = vec!["low".into(), "high".into()];
        let tracks = assign_tracks(&order, &above, &extents(&[("low", 0, 500), ("high", 3000, 4000)]), 215);
        assert_eq!((tracks["low"], tracks["high"]), (0, 1));
    }
}
