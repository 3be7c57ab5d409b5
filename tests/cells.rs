use std::path::Path;

use spectral_taps::cells;
use spectral_taps::design::Description;
use spectral_taps::kit::Kit;
use spectral_taps::layout::cell::{draw, finger, Slice};
use spectral_taps::netlist::Kind;

fn description() -> Description {
    Description::from_file(Path::new("designs/ihp_sg13g2.toml")).unwrap()
}

fn message(error: anyhow::Error) -> String {
    format!("{error:#}")
}

#[test]
fn missing_description_fails() {
    let error = message(Description::from_file(Path::new("tests/cases/no_such_description.toml")).unwrap_err());
    assert!(error.contains("cannot read description"), "{error}");
}

#[test]
fn garbled_description_fails() {
    let error = message(Description::from_file(Path::new("tests/cases/description_garbled.toml")).unwrap_err());
    assert!(error.contains("is garbled"), "{error}");
}

#[test]
fn one_tap_line_is_refused() {
    let error = message(Description::from_file(Path::new("tests/cases/description_one_tap.toml")).unwrap_err());
    assert!(error.contains("at least 2 taps"), "{error}");
}

#[test]
fn description_for_nokit_is_refused() {
    let description = Description::from_file(Path::new("tests/cases/description_nokit.toml")).unwrap();
    let error = message(Kit::by_name(&description.kit).unwrap_err());
    assert!(error.contains("unknown kit 'nokit'"), "{error}");
}

#[test]
fn every_port_has_a_labelled_pin() {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    for name in cells::NAMES {
        let (circuit, slices) = cells::build(&description(), name).unwrap();
        let layout = draw(&kit, &circuit, &slices, None).unwrap();
        for port in &circuit.ports {
            assert!(layout.pins.iter().any(|pin| &pin.net == port), "{name}: no pin for {port}");
            assert!(layout.labels.iter().any(|label| &label.text == port), "{name}: no label for {port}");
        }
    }
}

#[test]
fn cells_share_the_frame_they_are_given() {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let (circuit, slices) = cells::build(&description(), "delay_cell").unwrap();
    let natural = draw(&kit, &circuit, &slices, None).unwrap();
    let framed = draw(&kit, &circuit, &slices, Some(spectral_taps::layout::cell::Frame { height: natural.height + 1000, well: None })).unwrap();
    assert_eq!(framed.height, natural.height + 1000);
    let error = message(draw(&kit, &circuit, &slices, Some(spectral_taps::layout::cell::Frame { height: natural.height - 5, well: None })).unwrap_err());
    assert!(error.contains("needs a height"), "{error}");
}

#[test]
fn crossing_trunks_are_refused() {
    // both gate pairs of the switch in shared columns: selt must lie above selb and below it
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let (circuit, _) = cells::build(&description(), "rotation_switch").unwrap();
    let row = |name: &str| -> Vec<_> {
        let count = circuit.device(name).unwrap().fingers;
        (0..count).map(|index| finger(name, index % 2 == 1)).collect()
    };
    let slices = vec![
        Slice { pmos: row("mp_inv"), nmos: row("mn_inv") },
        Slice { pmos: row("mp_buf"), nmos: row("mn_buf") },
        Slice { pmos: row("mp_prev"), nmos: row("mn_prev") },
        Slice { pmos: row("mp_ref"), nmos: row("mn_ref") },
    ];
    let error = message(draw(&kit, &circuit, &slices, None).unwrap_err());
    assert!(error.contains("crossing trunks"), "{error}");
}

#[test]
fn unplaced_finger_is_refused() {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let (circuit, mut slices) = cells::build(&description(), "delay_cell").unwrap();
    slices.pop();
    let error = message(draw(&kit, &circuit, &slices, None).unwrap_err());
    assert!(error.contains("fingers but 0 are placed"), "{error}");
}

#[test]
fn device_in_wrong_strip_is_refused() {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let (circuit, mut slices) = cells::build(&description(), "rotation_switch").unwrap();
    let first = &mut slices[0];
    std::mem::swap(&mut first.pmos, &mut first.nmos);
    assert_eq!(circuit.device("mp_inv").unwrap().kind, Kind::Pmos);
    let error = message(draw(&kit, &circuit, &slices, None).unwrap_err());
    assert!(error.contains("wrong strip"), "{error}");
}

#[test]
fn well_edge_outside_its_range_is_refused() {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let (circuit, slices) = cells::build(&description(), "delay_cell").unwrap();
    let natural = draw(&kit, &circuit, &slices, None).unwrap();
    let (lowest, highest) = natural.well_range;
    assert!(lowest < highest);
    for well in [lowest, highest] {
        let frame = spectral_taps::layout::cell::Frame { height: natural.height, well: Some(well) };
        assert!(draw(&kit, &circuit, &slices, Some(frame)).is_ok());
    }
    for well in [lowest - 5, highest + 5] {
        let frame = spectral_taps::layout::cell::Frame { height: natural.height, well: Some(well) };
        let error = message(draw(&kit, &circuit, &slices, Some(frame)).unwrap_err());
        assert!(error.contains("well edge"), "{error}");
    }
}

#[test]
fn line_pair_joins_switch_and_cell() {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let frame = |height| Some(spectral_taps::layout::cell::Frame { height, well: None });
    let built: Vec<_> = cells::NAMES.iter().map(|name| cells::build(&description(), name).unwrap()).collect();
    let drawn: Vec<_> = built.iter().map(|(circuit, slices)| draw(&kit, circuit, slices, frame(12000)).unwrap()).collect();
    let children: Vec<_> = built.iter().map(|(circuit, _)| circuit).zip(&drawn).collect();
    let composite = cells::line_pair();
    let pair = spectral_taps::layout::compose::row(&kit, &composite, &children).unwrap();
    assert_eq!(pair.width, drawn[0].width + drawn[1].width);
    for port in &composite.ports {
        assert!(pair.pins.iter().any(|pin| &pin.net == port), "no pin for {port}");
    }
    assert_eq!(pair.rects.iter().filter(|rect| rect.layer == "via2").count(), 2);
    let tap = pair.pins.iter().find(|pin| pin.net == "tap").unwrap();
    assert!(tap.rect.x0 > drawn[0].width, "tap must be the cell's output pin");

    let taller = draw(&kit, &built[1].0, &built[1].1, frame(12005)).unwrap();
    let children = vec![(&built[0].0, &drawn[0]), (&built[1].0, &taller)];
    let error = message(spectral_taps::layout::compose::row(&kit, &composite, &children).unwrap_err());
    assert!(error.contains("differ in height"), "{error}");
    let error = message(spectral_taps::layout::compose::row(&kit, &composite, &children[..1]).unwrap_err());
    assert!(error.contains("no layout of delay_cell"), "{error}");
}

#[test]
fn rebuilt_gds_is_the_same_file() {
    let kit = Kit::by_name("ihp-sg13g2").unwrap();
    let (circuit, slices) = cells::build(&description(), "rotation_switch").unwrap();
    let layout = draw(&kit, &circuit, &slices, None).unwrap();
    let folder = Path::new("build/tests");
    std::fs::create_dir_all(folder).unwrap();
    let (first, second) = (folder.join("first.gds"), folder.join("second.gds"));
    spectral_taps::layout::gds::write(&kit, &layout, &first).unwrap();
    // the GDS clock counts whole seconds
    std::thread::sleep(std::time::Duration::from_millis(1100));
    spectral_taps::layout::gds::write(&kit, &layout, &second).unwrap();
    assert_eq!(std::fs::read(&first).unwrap(), std::fs::read(&second).unwrap());
}
