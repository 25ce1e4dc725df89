// ============================================================================
// pattern.rs : pattern expansion and drawn gate centroids
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use taftile::tiler::cell::Description;
use taftile::tiler::description;
use taftile::tiler::pattern::{self, Slot};

/// An n array of the given devices (letter, units) on the keyword `pattern`.
fn array(pattern: &str, devices: &[(char, usize)], extra: &str) -> String {
    let letters: Vec<String> = devices.iter().map(|(letter, _)| format!("D{letter}")).collect();
    let mut text = format!(
        "kind    = \"nfet_g5v0d10v5\"\n\
         w       = 5.0\n\
         l       = 2.0\n\
         bulk    = \"VSS\"\n\
         ports   = [\"IN\", {}, \"VSS\"]\n\
         pattern = \"{pattern}\"\n\
         {extra}\n",
        letters.iter().map(|net| format!("\"{net}\"")).collect::<Vec<_>>().join(", ")
    );
    for (letter, units) in devices {
        text.push_str(&format!("\n[devices.{letter}]\nd = \"D{letter}\"\ng = \"IN\"\ns = \"VSS\"\nunits = {units}\n"));
    }
    text
}

fn parse(text: &str) -> Result<Description, description::DescriptionError> {
    description::parse(Path::new("array.toml"), text)
}

fn rows(text: &str) -> Vec<String> {
    let description = parse(text).unwrap_or_else(|error| panic!("{error}"));
    pattern::letters(&pattern::expand(&description).expect("pattern expands"))
}

/// Mean position of each letter in one row of letters.
fn centroids(row: &str) -> BTreeMap<char, f64> {
    let mut sums: BTreeMap<char, (f64, f64)> = BTreeMap::new();
    for (index, letter) in row.chars().enumerate() {
        let entry = sums.entry(letter).or_default();
        entry.0 += index as f64;
        entry.1 += 1.0;
    }
    sums.into_iter().map(|(letter, (sum, count))| (letter, sum / count)).collect()
}

// ----------------------------------------------------------------------------
// ABBA
// ----------------------------------------------------------------------------

#[test]
fn abba_two_units() {
    assert_eq!(rows(&array("abba", &[('A', 2), ('B', 2)], "")), ["ABBA"]);
}

#[test]
fn abba_four_units() {
    assert_eq!(rows(&array("abba", &[('A', 4), ('B', 4)], "")), ["ABBAABBA"]);
}

#[test]
fn abba_two_rows_repeat() {
    assert_eq!(rows(&array("abba", &[('A', 4), ('B', 4)], "rows = 2")), ["ABBA", "ABBA"]);
}

#[test]
fn abba_centroids_meet() {
    for units in [2, 4, 8] {
        for row in rows(&array("abba", &[('A', units), ('B', units)], "")) {
            let centre = centroids(&row);
            assert_eq!(centre[&'A'], centre[&'B'], "{row}");
        }
    }
}

// ----------------------------------------------------------------------------
// Interdigitated
// ----------------------------------------------------------------------------

#[test]
fn interdigitated_one_to_two() {
    assert_eq!(rows(&array("interdigitated", &[('A', 2), ('B', 4)], "")), ["BABBAB"]);
}

#[test]
fn interdigitated_two_to_one() {
    assert_eq!(rows(&array("interdigitated", &[('A', 4), ('B', 2)], "")), ["ABAABA"]);
}

#[test]
fn interdigitated_centroids_meet() {
    for counts in [[2, 4], [4, 2], [2, 6], [6, 4]] {
        for row in rows(&array("interdigitated", &[('A', counts[0]), ('B', counts[1])], "")) {
            let centre = centroids(&row);
            assert_eq!(centre[&'A'], centre[&'B'], "{row}");
        }
    }
}

#[test]
fn interdigitated_odd_device_in_centre() {
    let row = &rows(&array("interdigitated", &[('A', 2), ('B', 2), ('C', 1)], ""))[0];
    assert_eq!(row.len(), 5);
    assert_eq!(row.chars().nth(2), Some('C'), "{row}");
    let centre = centroids(row);
    assert_eq!(centre[&'A'], 2.0, "{row}");
    assert_eq!(centre[&'B'], 2.0, "{row}");
}

#[test]
fn interdigitated_two_odd_counts() {
    let error = parse(&array("interdigitated", &[('A', 1), ('B', 1)], "")).expect_err("two odd counts must fail");
    assert!(error.to_string().contains("`pattern`"), "{error}");
}

// ----------------------------------------------------------------------------
// Common centroid
// ----------------------------------------------------------------------------

/// Mean (column, row) of each letter over the whole array.
fn array_centroids(rows: &[String]) -> BTreeMap<char, (f64, f64)> {
    let mut sums: BTreeMap<char, (f64, f64, f64)> = BTreeMap::new();
    for (row_index, row) in rows.iter().enumerate() {
        for (column, letter) in row.chars().enumerate() {
            let entry = sums.entry(letter).or_default();
            entry.0 += column as f64;
            entry.1 += row_index as f64;
            entry.2 += 1.0;
        }
    }
    sums.into_iter().map(|(letter, (x, y, count))| (letter, (x / count, y / count))).collect()
}

/// Every device's centroid on the centre of the array, and every unit placed.
fn centroids_coincide(devices: &[(char, usize)], rows_line: &str) -> Vec<String> {
    let rows = rows(&array("common_centroid", devices, rows_line));
    let centre = array_centroids(&rows);
    let width = rows[0].len() as f64;
    for (letter, units) in devices {
        let placed: usize = rows.iter().map(|row| row.chars().filter(|c| c == letter).count()).sum();
        assert_eq!(placed, *units, "{letter} in {rows:?}");
        let (x, y) = centre[letter];
        assert_eq!((x, y), ((width - 1.0) / 2.0, (rows.len() as f64 - 1.0) / 2.0), "{letter} in {rows:?}");
    }
    rows
}

#[test]
fn common_centroid_abba_over_baab() {
    assert_eq!(centroids_coincide(&[('A', 4), ('B', 4)], "rows = 2"), ["ABBA", "BAAB"]);
}

#[test]
fn common_centroid_unequal_counts_both_orders() {
    assert_eq!(centroids_coincide(&[('A', 2), ('B', 6)], "rows = 2"), ["BABB", "BBAB"]);
    assert_eq!(centroids_coincide(&[('A', 6), ('B', 2)], "rows = 2"), ["AABA", "ABAA"]);
}

#[test]
fn common_centroid_three_devices() {
    assert_eq!(centroids_coincide(&[('A', 4), ('B', 4), ('C', 4)], "rows = 2"), ["ABCCBA", "BCAACB"]);
    centroids_coincide(&[('A', 2), ('B', 2), ('C', 4)], "rows = 2");
    centroids_coincide(&[('A', 4), ('B', 2), ('C', 2)], "rows = 2");
}

#[test]
fn common_centroid_odd_device_at_centre() {
    let rows = centroids_coincide(&[('A', 1), ('B', 4), ('C', 4)], "rows = 3");
    assert_eq!(rows[1].chars().nth(1), Some('A'), "{rows:?}");
}

#[test]
fn common_centroid_four_rows() {
    centroids_coincide(&[('A', 8), ('B', 8)], "rows = 4");
    centroids_coincide(&[('A', 4), ('B', 12)], "rows = 4");
}

#[test]
fn common_centroid_two_odd_counts() {
    let error = parse(&array("common_centroid", &[('A', 3), ('B', 5)], "rows = 2")).expect_err("two odd counts must fail");
    assert!(error.to_string().contains("`pattern`"), "{error}");
}

// ----------------------------------------------------------------------------
// Dummies
// ----------------------------------------------------------------------------

#[test]
fn dummy_ends_and_rows() {
    let text = array("abba", &[('A', 2), ('B', 2)], "[dummies]\nends = 1\nrows = 1");
    let description = parse(&text).expect("description loads");
    let expanded = pattern::expand(&description).expect("pattern expands");

    assert_eq!(expanded.len(), 3);
    assert!(expanded.iter().all(|row| row.len() == 6));
    assert!(expanded[0].iter().all(|slot| *slot == Slot::Dummy));
    assert!(expanded[2].iter().all(|slot| *slot == Slot::Dummy));
    assert_eq!(expanded[1][0], Slot::Dummy);
    assert_eq!(expanded[1][5], Slot::Dummy);
    let dummies = expanded.iter().flatten().filter(|slot| **slot == Slot::Dummy).count();
    assert_eq!(dummies, 14);
    assert_eq!(pattern::letters(&expanded), ["ABBA"]);
}

// ----------------------------------------------------------------------------
// Drawn gate centroids
// ----------------------------------------------------------------------------

/// Gate centres of every device must meet within 5 nm in every row of the cell.
fn drawn_centroids_meet(file: &str) {
    let description = description::load(Path::new(file)).unwrap_or_else(|error| panic!("{error}"));
    let cell = taftile::tiler::strips::draw(&description).unwrap_or_else(|error| panic!("{}: {}", error.key, error.message));

    let mut rows: BTreeMap<i64, BTreeMap<char, Vec<i64>>> = BTreeMap::new();
    for (slot, rect) in &cell.gates {
        if let Slot::Unit(letter) = slot {
            rows.entry(rect.y0).or_default().entry(*letter).or_default().push(rect.x0 + rect.x1);
        }
    }
    assert!(!rows.is_empty(), "{file}: no gate is drawn");

    for (y, letters) in &rows {
        let mean = |letter: char| -> f64 {
            let doubled = &letters[&letter];
            doubled.iter().sum::<i64>() as f64 / doubled.len() as f64 / 2.0
        };
        let first = mean('A');
        for letter in letters.keys() {
            let centre = mean(*letter);
            assert!((centre - first).abs() <= 5.0, "{file}: row at y = {y} nm has A at {first} nm and {letter} at {centre} nm");
        }
    }
}

#[test]
fn drawn_centroids_nmirror_abba() {
    drawn_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/nmirror_abba.toml"));
}

#[test]
fn drawn_centroids_pmirror_abba() {
    drawn_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/pmirror_abba.toml"));
}

#[test]
fn drawn_centroids_nmirror_1to2() {
    drawn_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/nmirror_1to2.toml"));
}

#[test]
fn drawn_centroids_comp_input_pair() {
    drawn_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/comp_input_pair.toml"));
}

#[test]
fn drawn_centroids_mode_switch() {
    drawn_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/mode_switch_n.toml"));
    drawn_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/mode_switch_p.toml"));
}

#[test]
fn drawn_centroids_mos_resistor() {
    drawn_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/mos_resistor.toml"));
}

/// Gate centres of every device must meet within 5 nm in x and y over the
/// whole cell.
fn drawn_array_centroids_meet(file: &str) {
    let description = description::load(Path::new(file)).unwrap_or_else(|error| panic!("{error}"));
    let cell = taftile::tiler::strips::draw(&description).unwrap_or_else(|error| panic!("{}: {}", error.key, error.message));

    let mut sums: BTreeMap<char, (i64, i64, i64)> = BTreeMap::new();
    for (slot, rect) in &cell.gates {
        if let Slot::Unit(letter) = slot {
            let entry = sums.entry(*letter).or_default();
            entry.0 += rect.x0 + rect.x1;
            entry.1 += rect.y0 + rect.y1;
            entry.2 += 2;
        }
    }
    assert_eq!(sums.len(), description.devices.len(), "{file}: not every device is drawn");
    let centres: Vec<(char, f64, f64)> = sums
        .iter()
        .map(|(letter, (x, y, count))| (*letter, *x as f64 / *count as f64, *y as f64 / *count as f64))
        .collect();
    let (_, x0, y0) = centres[0];
    for (letter, x, y) in &centres {
        assert!((x - x0).abs() <= 5.0 && (y - y0).abs() <= 5.0, "{file}: {letter} at ({x}, {y}) nm, first device at ({x0}, {y0}) nm");
    }
}

#[test]
fn drawn_array_centroids_amp_input_pair() {
    drawn_array_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/amp_input_pair.toml"));
}

#[test]
fn drawn_array_centroids_diode_quad() {
    drawn_array_centroids_meet(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/diode_quad.toml"));
}
