// ============================================================================
// netlist.rs : subcircuit instances, dummies and sizes
// ============================================================================

use std::path::Path;

use taftile::description::{self, Description, DeviceKind};
use taftile::pattern::{self, Slot};

const CELLS: [&str; 3] = [
    concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/nmirror_abba.toml"),
    concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/pmirror_abba.toml"),
    concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/nmirror_1to2.toml"),
];

fn cells() -> Vec<(Description, String)> {
    CELLS
        .iter()
        .map(|file| {
            let description = description::load(Path::new(file)).unwrap_or_else(|error| panic!("{error}"));
            let text = taftile::netlist::write(&description);
            (description, text)
        })
        .collect()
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
