// ============================================================================
// description.rs : description faults and their limit twins
// ============================================================================

use std::path::{Path, PathBuf};

use taftile::description;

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

fn loads(name: &str) -> description::Description {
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
// Build writes nothing on a fault
// ----------------------------------------------------------------------------

#[test]
fn build_stops_on_one_bad_description() {
    let out = std::env::temp_dir().join(format!("taftile_build_fault_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);

    let files = [case("good_mirror.toml"), case("zero_fingers.toml")];
    loads("good_mirror.toml");
    let result = taftile::build(&files, &out);

    let written: Vec<PathBuf> = match std::fs::read_dir(&out) {
        Ok(entries) => entries.map(|entry| entry.expect("folder entry").path()).collect(),
        Err(_) => Vec::new(),
    };
    let _ = std::fs::remove_dir_all(&out);
    let message = result.expect_err("build must fail when one description is bad");
    assert!(message.contains("zero_fingers.toml"), "{message}");
    assert!(written.is_empty(), "build wrote {written:?}");
}
