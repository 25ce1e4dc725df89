// ============================================================================
// description.rs : description faults and their limit twins
// ============================================================================

use std::path::{Path, PathBuf};

use taftile::tiler::cell;
use taftile::tiler::description;

fn case(name: &str) -> PathBuf {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/descriptions")).join(name)
}

/// Load a case that must fail, and check that its message names the file and
/// the key at fault.
fn fails(name: &str, key: &str) -> String {
    let path = case(name);
    let error = match description::load(&path) {
        Ok(_) => panic!("{name} loaded, but it must fail on `{key}`"),
        Err(error) => error,
    };
    let text = error.to_string();
    assert!(text.contains(&path.display().to_string()), "{name}: the message does not name the file: {text}");
    assert!(text.contains(&format!("`{key}`")), "{name}: the message does not name `{key}`: {text}");
    text
}

fn loads(name: &str) -> cell::Description {
    description::load(&case(name)).unwrap_or_else(|error| panic!("{name} must load: {error}"))
}

// ----------------------------------------------------------------------------
// Files that cannot be read
// ----------------------------------------------------------------------------

#[test]
fn garbled_file() {
    let path = case("garbled.toml");
    let text = description::load(&path).expect_err("garbled TOML must fail").to_string();
    assert!(text.contains("garbled.toml"), "{text}");
}

#[test]
fn missing_file() {
    let path = case("absent.toml");
    assert!(!path.exists(), "{} must not exist", path.display());
    let text = description::load(&path).expect_err("a missing file must fail").to_string();
    assert!(text.contains("absent.toml"), "{text}");
}

// ----------------------------------------------------------------------------
// Keys and kinds
// ----------------------------------------------------------------------------

#[test]
fn unknown_top_level_key() {
    fails("unknown_key_top.toml", "colour");
}

#[test]
fn unknown_device_key() {
    fails("unknown_key_device.toml", "devices.A.share");
}

#[test]
fn unknown_kind() {
    let text = fails("unknown_kind.toml", "kind");
    assert!(text.contains("nokit"), "{text}");
}

// ----------------------------------------------------------------------------
// Pattern and unit counts
// ----------------------------------------------------------------------------

#[test]
fn letter_without_device() {
    fails("letter_without_device.toml", "pattern");
}

#[test]
fn explicit_rows_overfill() {
    fails("rows_overfill.toml", "devices.A.units");
}

#[test]
fn abba_unequal_units() {
    fails("abba_unequal.toml", "devices.B.units");
}

#[test]
fn missing_kind() {
    fails("missing_kind.toml", "kind");
}

#[test]
fn unknown_pattern() {
    fails("unknown_pattern.toml", "pattern");
}

#[test]
fn abba_one_unit_a_row() {
    fails("abba_odd_rows.toml", "devices.B.units");
}

#[test]
fn units_uneven_over_rows() {
    fails("uneven_rows.toml", "devices.A.units");
}

#[test]
fn zero_units() {
    fails("zero_units.toml", "devices.A.units");
}

#[test]
fn zero_fingers() {
    fails("zero_fingers.toml", "fingers");
}

// ----------------------------------------------------------------------------
// Contacts and current wiring
// ----------------------------------------------------------------------------

/// good_mirror.toml with one more line after `fingers`.
fn with_line(line: &str) -> Result<cell::Description, description::DescriptionError> {
    let path = case("good_mirror.toml");
    let text = std::fs::read_to_string(&path).expect("good_mirror.toml").replace("fingers = 1\n", &format!("fingers = 1\n{line}\n"));
    description::parse(&path, &text)
}

#[test]
fn contacts_and_vias_default() {
    let description = loads("good_mirror.toml");
    assert_eq!((description.contacts, description.strap_vias, description.track_vias), (2, 3, 2));
}

#[test]
fn contacts_and_vias_either_side_of_their_limits() {
    for (key, most) in [("contacts", 8), ("strap_vias", 12), ("track_vias", 12)] {
        for count in [1, most] {
            let description = with_line(&format!("{key} = {count}")).unwrap_or_else(|error| panic!("{error}"));
            let found = match key {
                "contacts" => description.contacts,
                "strap_vias" => description.strap_vias,
                _ => description.track_vias,
            };
            assert_eq!(found, count as usize, "{key}");
        }
        for count in [0, most + 1, -1] {
            let text = with_line(&format!("{key} = {count}")).err().unwrap_or_else(|| panic!("{key} = {count} loaded")).to_string();
            assert!(text.contains(&format!("`{key}`")) && text.contains(&format!("from 1 to {most}")), "{text}");
        }
    }
}

#[test]
fn contacts_garbled() {
    let text = with_line("contacts = \"two\"").err().expect("a string count must fail").to_string();
    assert!(text.contains("good_mirror.toml"), "{text}");
}

// ----------------------------------------------------------------------------
// Kit limits
// ----------------------------------------------------------------------------

#[test]
fn length_below_minimum() {
    fails("l_below_min.toml", "l");
}

#[test]
fn length_at_minimum() {
    assert_eq!(loads("l_at_min.toml").l, 500);
}

#[test]
fn width_below_minimum() {
    fails("w_below_min.toml", "w");
}

#[test]
fn width_at_minimum() {
    assert_eq!(loads("w_at_min.toml").w, 420);
}

#[test]
fn ring_below_minimum() {
    fails("ring_below_min.toml", "guard_ring.width");
}

#[test]
fn ring_at_minimum() {
    let ring = loads("ring_at_min.toml").guard_ring.expect("ring is described");
    assert_eq!(ring.width, 290);
}

#[test]
fn substrate_ring_on_pfet() {
    fails("pfet_substrate_ring.toml", "guard_ring.type");
}

// ----------------------------------------------------------------------------
// Isolated ring
// ----------------------------------------------------------------------------

#[test]
fn isolated_ring_loads() {
    let ring = loads("isolated_good.toml").guard_ring.expect("ring is described");
    assert_eq!(ring.kind, cell::RingKind::Isolated);
    assert_eq!((ring.well.as_deref(), ring.substrate.as_deref()), (Some("VDD"), Some("VSS")));
}

#[test]
fn isolated_ring_unknown_kind() {
    let text = fails("isolated_nokit.toml", "kind");
    assert!(text.contains("nokit"), "{text}");
}

#[test]
fn isolated_ring_on_pfet() {
    let text = fails("isolated_on_pfet.toml", "guard_ring.type");
    assert!(text.contains("isolated"), "{text}");
}

#[test]
fn isolated_ring_without_well_net() {
    fails("isolated_no_well.toml", "guard_ring.well");
}

#[test]
fn isolated_ring_without_substrate_net() {
    fails("isolated_no_substrate.toml", "guard_ring.substrate");
}

#[test]
fn isolated_ring_garbled_net() {
    fails("isolated_garbled_net.toml", "guard_ring.well");
}

#[test]
fn isolated_ring_one_net_twice() {
    fails("isolated_same_net.toml", "guard_ring.substrate");
}

#[test]
fn isolated_ring_bulk_on_well() {
    fails("isolated_bulk_as_well.toml", "guard_ring.well");
}

#[test]
fn isolated_ring_net_not_a_port() {
    let text = fails("isolated_net_not_port.toml", "ports");
    assert!(text.contains("VSS"), "{text}");
}

#[test]
fn well_net_on_substrate_ring() {
    fails("well_on_substrate_ring.toml", "guard_ring.well");
}

// ----------------------------------------------------------------------------
// Common centroid counts
// ----------------------------------------------------------------------------

#[test]
fn common_centroid_one_row() {
    fails("cc_one_row.toml", "rows");
}

#[test]
fn common_centroid_two_odd_counts() {
    let text = fails("cc_two_odd.toml", "pattern");
    assert!(text.contains("A and B"), "{text}");
}

#[test]
fn common_centroid_uneven_rows() {
    fails("cc_uneven_rows.toml", "rows");
}

#[test]
fn common_centroid_one_device() {
    fails("cc_one_device.toml", "pattern");
}

#[test]
fn common_centroid_default_rows() {
    assert_eq!(loads("cc_default_rows.toml").rows, 2);
}

// ----------------------------------------------------------------------------
// Standalone rings
// ----------------------------------------------------------------------------

fn ring_loads(name: &str) -> cell::RingDescription {
    match description::load_cell(&case(name)) {
        Ok(cell::CellDescription::Ring(ring)) => ring,
        other => panic!("{name} must load as a ring: {other:?}"),
    }
}

/// Like `fails`, through the reader of either kind of description.
fn ring_fails(name: &str, key: &str) {
    let path = case(name);
    let text = match description::load_cell(&path) {
        Ok(_) => panic!("{name} loaded, but it must fail on `{key}`"),
        Err(error) => error.to_string(),
    };
    assert!(text.contains(&path.display().to_string()), "{name}: the message does not name the file: {text}");
    assert!(text.contains(&format!("`{key}`")), "{name}: the message does not name `{key}`: {text}");
}

#[test]
fn ring_cell_loads() {
    let ring = ring_loads("ring_good.toml");
    assert_eq!((ring.kind, ring.net.as_str(), ring.width, ring.opening), (cell::RingKind::Substrate, "VSS", 340, (20000, 10000)));
}

#[test]
fn ring_cell_is_not_an_array() {
    fails("ring_good.toml", "ring");
}

#[test]
fn ring_cell_unknown_type() {
    ring_fails("ring_unknown_type.toml", "ring");
}

#[test]
fn ring_cell_opening_count() {
    ring_fails("ring_opening_count.toml", "opening");
}

#[test]
fn ring_cell_opening_below_minimum() {
    ring_fails("ring_opening_below_min.toml", "opening");
}

#[test]
fn ring_cell_opening_at_minimum() {
    assert_eq!(ring_loads("ring_opening_at_min.toml").opening, (1270, 10000));
}

#[test]
fn ring_cell_garbled_width() {
    ring_fails("ring_garbled_width.toml", "width");
}

#[test]
fn ring_cell_width_below_minimum() {
    ring_fails("ring_width_below_min.toml", "width");
}

#[test]
fn ring_cell_unknown_key() {
    ring_fails("ring_unknown_key.toml", "colour");
}

#[test]
fn ring_cell_without_net() {
    ring_fails("ring_no_net.toml", "net");
}

// ----------------------------------------------------------------------------
// Build writes nothing on a fault
// ----------------------------------------------------------------------------

#[test]
fn build_stops_on_one_bad_description() {
    let out = std::env::temp_dir().join(format!("taftile_build_fault_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);

    let files = [case("good_mirror.toml"), case("zero_fingers.toml")];
    loads("good_mirror.toml");
    let result = taftile::tiler::build(&files, &out);

    let written: Vec<PathBuf> = match std::fs::read_dir(&out) {
        Ok(entries) => entries.map(|entry| entry.expect("folder entry").path()).collect(),
        Err(_) => Vec::new(),
    };
    let _ = std::fs::remove_dir_all(&out);
    let message = result.expect_err("build must fail when one description is bad");
    assert!(message.contains("zero_fingers.toml"), "{message}");
    assert!(written.is_empty(), "build wrote {written:?}");
}
