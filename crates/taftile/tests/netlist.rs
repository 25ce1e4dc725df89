// ============================================================================
// netlist.rs : subcircuit instances, dummies and sizes
// ============================================================================

use std::path::Path;

use taftile::tiler::cell::{CellDescription, Description, DeviceKind};
use taftile::tiler::description;
use taftile::tiler::pattern::{self, Slot};

/// Every array description under cells/, with its subcircuit.
fn cells() -> Vec<(Description, String)> {
    let folder = concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells");
    let mut files: Vec<_> = std::fs::read_dir(folder)
        .expect("cells folder")
        .map(|entry| entry.expect("folder entry").path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    files.sort();
    let arrays: Vec<(Description, String)> = files
        .iter()
        .filter_map(|file| match description::load_cell(file).unwrap_or_else(|error| panic!("{error}")) {
            CellDescription::Array(description) => {
                let text = taftile::tiler::netlist::write(&description);
                Some((description, text))
            }
            CellDescription::Ring(_) => None,
        })
        .collect();
    assert!(arrays.len() >= 10, "only {} arrays under cells/", arrays.len());
    arrays
}

fn cell(name: &str) -> (Description, String) {
    cells().into_iter().find(|(description, _)| description.name == name).unwrap_or_else(|| panic!("no cell {name}"))
}

fn instances(text: &str) -> Vec<Vec<&str>> {
    text.lines()
        .filter(|line| line.starts_with('X') || line.starts_with('x'))
        .map(|line| line.split_whitespace().collect())
        .collect()
}

fn parameter<'a>(fields: &[&'a str], name: &str) -> Option<&'a str> {
    fields.iter().find_map(|field| {
        let (key, value) = field.split_once('=')?;
        key.eq_ignore_ascii_case(name).then_some(value)
    })
}

// ----------------------------------------------------------------------------
// Instances
// ----------------------------------------------------------------------------

#[test]
fn one_instance_per_unit_and_dummy() {
    for (description, text) in cells() {
        let slots = pattern::expand(&description).expect("pattern expands");
        let dummies = slots.iter().flatten().filter(|slot| **slot == Slot::Dummy).count();
        let units: usize = description.devices.iter().map(|device| device.units).sum();
        let lines = instances(&text);
        assert_eq!(lines.len(), units + dummies, "{}", description.name);

        let dummy_lines = lines.iter().filter(|fields| fields[0].starts_with("XDUMMY")).count();
        assert_eq!(dummy_lines, dummies, "{}", description.name);
        for device in &description.devices {
            let prefix = format!("X{}", device.letter);
            let count = lines
                .iter()
                .filter(|fields| fields[0].starts_with(&prefix) && fields[0][prefix.len()..].parse::<usize>().is_ok())
                .count();
            assert_eq!(count, device.units, "{} device {}", description.name, device.letter);
        }
    }
}

#[test]
fn every_instance_names_the_kit_model() {
    for (description, text) in cells() {
        let model = match description.kind {
            DeviceKind::Nfet => "sky130_fd_pr__nfet_g5v0d10v5",
            DeviceKind::Pfet => "sky130_fd_pr__pfet_g5v0d10v5",
        };
        for fields in instances(&text) {
            assert!(fields.len() > 5, "{}: short line {fields:?}", description.name);
            assert_eq!(fields[5], model, "{}: {fields:?}", description.name);
        }
    }
}

#[test]
fn no_multiplier() {
    for (description, text) in cells() {
        for line in text.lines().filter(|line| !line.starts_with('*')) {
            let fields: Vec<&str> = line.split_whitespace().collect();
            assert!(parameter(&fields, "m").is_none(), "{}: {line}", description.name);
        }
    }
}

#[test]
fn dummies_sit_on_the_bulk_net() {
    for (description, text) in cells() {
        for fields in instances(&text).into_iter().filter(|fields| fields[0].starts_with("XDUMMY")) {
            assert_eq!(fields[1..5], [description.bulk.as_str(); 4], "{}", description.name);
        }
    }
}

// ----------------------------------------------------------------------------
// Ports and sizes
// ----------------------------------------------------------------------------

#[test]
fn subckt_lists_ports_in_order() {
    for (description, text) in cells() {
        let line = text.lines().find(|line| line.starts_with(".subckt")).expect(".subckt line");
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(fields[1], description.name);
        assert_eq!(fields[2..], description.ports.iter().map(String::as_str).collect::<Vec<_>>()[..]);
        assert!(text.contains(&format!(".ends {}", description.name)));
    }
}

#[test]
fn width_spans_every_finger() {
    for (description, text) in cells() {
        let total_um = (description.w * description.fingers as i64) as f64 / 1000.0;
        let length_um = description.l as f64 / 1000.0;
        for fields in instances(&text) {
            let value = |name: &str| -> f64 {
                parameter(&fields, name)
                    .unwrap_or_else(|| panic!("{}: no {name} on {fields:?}", description.name))
                    .parse()
                    .expect("number")
            };
            assert!((value("W") - total_um).abs() < 1e-9, "{}: {fields:?}", description.name);
            assert!((value("L") - length_um).abs() < 1e-9, "{}: {fields:?}", description.name);
            assert_eq!(value("nf"), description.fingers as f64, "{}: {fields:?}", description.name);
        }
    }
}

// ----------------------------------------------------------------------------
// Primitive connections
// ----------------------------------------------------------------------------

/// (drain, gate, source, bulk) of every unit of one device.
fn terminals(text: &str, letter: char) -> Vec<[&str; 4]> {
    instances(text)
        .into_iter()
        .filter(|fields| fields[0].strip_prefix('X').and_then(|name| name.strip_prefix(letter)).is_some_and(|rest| rest.parse::<usize>().is_ok()))
        .map(|fields| [fields[1], fields[2], fields[3], fields[4]])
        .collect()
}

#[test]
fn diode_quad_connections() {
    let (_, text) = cell("diode_quad");
    let expected = [
        ('A', ["C", "C", "IN", "VSS"]),
        ('B', ["IP", "IP", "C", "VSS"]),
        ('C', ["B", "B", "IP", "VSS"]),
        ('D', ["IN", "IN", "B", "VSS"]),
    ];
    for (letter, nets) in expected {
        let units = terminals(&text, letter);
        assert_eq!(units.len(), 2, "M{} of the quad", letter as u8 - b'A' + 1);
        for unit in units {
            assert_eq!(unit, nets, "M{} of the quad", letter as u8 - b'A' + 1);
        }
    }
}

#[test]
fn capacitor_plates() {
    let (description, text) = cell("mos_cap");
    let units = terminals(&text, 'A');
    assert_eq!(units.len(), 8);
    for unit in units {
        assert_eq!(unit, ["VSS", "TOP", "VSS", "VSS"]);
    }
    assert_eq!((description.w, description.l), (5000, 4000));
}

#[test]
fn mos_resistor_in_isolated_well() {
    let (description, text) = cell("mos_resistor");
    assert_eq!(terminals(&text, 'A'), vec![["VO", "VA", "IN", "VREF"]; 4]);
    assert_eq!(terminals(&text, 'B'), vec![["VO", "VB", "IP", "VREF"]; 4]);
    let ring = description.guard_ring.expect("isolated ring");
    assert_eq!((ring.well.as_deref(), ring.substrate.as_deref()), (Some("VDD"), Some("VSS")));
}

#[test]
fn mode_switch_halves() {
    let (_, n_text) = cell("mode_switch_n");
    assert_eq!(terminals(&n_text, 'A'), vec![["B", "MODE", "IIN", "VSS"]; 2]);
    assert_eq!(terminals(&n_text, 'B'), vec![["C", "MODEB", "IIN", "VSS"]; 2]);
    assert_eq!(terminals(&n_text, 'C'), vec![["MODEB", "MODE", "VSS", "VSS"]; 1]);
    let (_, p_text) = cell("mode_switch_p");
    assert_eq!(terminals(&p_text, 'A'), vec![["B", "MODEB", "IIN", "VDD"]; 2]);
    assert_eq!(terminals(&p_text, 'B'), vec![["C", "MODE", "IIN", "VDD"]; 2]);
    assert_eq!(terminals(&p_text, 'C'), vec![["MODEB", "MODE", "VDD", "VDD"]; 1]);
}

#[test]
fn ring_cell_holds_no_device() {
    let file = concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/ring_nwell.toml");
    let CellDescription::Ring(ring) = description::load_cell(Path::new(file)).unwrap_or_else(|error| panic!("{error}")) else {
        panic!("ring_nwell is not a ring");
    };
    let text = taftile::tiler::netlist::write_ring(&ring);
    assert!(instances(&text).is_empty(), "{text}");
    assert!(text.contains(".subckt ring_nwell VDD\n"), "{text}");
}
