// ============================================================================
// strips.rs : tap strips that hold the latch-up rules
// ============================================================================

use std::path::{Path, PathBuf};

use taftile::tiler::cell::Description;
use taftile::tiler::description;
use taftile::tiler::geometry::Rect;
use taftile::tiler::layout::{self, Cell, Strips};
use taftile::tiler::measure::{self, LatchUpFigures};
use taftile::tiler::rules::{self, Layer};
use taftile::tiler::strips::{centroid_spread, draw, plan, symmetric};

/// The cell with its planned strips; a refused description fails the test.
fn drawn(description: &Description) -> Cell {
    draw(description).unwrap_or_else(|error| panic!("{}: {}", error.key, error.message))
}

const REACH: i64 = rules::LATCHUP_REACH;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/descriptions").join(name)
}

fn load(name: &str) -> Description {
    description::load(&case(name)).unwrap_or_else(|error| panic!("{error}"))
}

fn figures(cell: &Cell) -> LatchUpFigures {
    measure::latch_up(&cell.drawing).unwrap_or_else(|error| panic!("{error}"))
}

fn strips(rows: &[usize], columns: &[usize]) -> Strips {
    Strips { rows: rows.to_vec(), columns: columns.to_vec() }
}

// ----------------------------------------------------------------------------
// Places
// ----------------------------------------------------------------------------

#[test]
fn symmetric_places() {
    assert_eq!(symmetric(4, 0), Some(vec![]));
    assert_eq!(symmetric(4, 1), Some(vec![2]));
    assert_eq!(symmetric(7, 1), None);
    assert_eq!(symmetric(7, 2), Some(vec![2, 5]));
    assert_eq!(symmetric(10, 3), Some(vec![3, 5, 7]));
    assert_eq!(symmetric(5, 4), Some(vec![1, 2, 3, 4]));
    assert_eq!(symmetric(3, 3), None);
    assert_eq!(symmetric(1, 1), None);
}

// ----------------------------------------------------------------------------
// Cells that need no strip
// ----------------------------------------------------------------------------

/// Every cell of cells/ is held without strips and drawn as before them.
#[test]
fn cells_need_no_strip() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells");
    for entry in std::fs::read_dir(&folder).expect("cells folder") {
        let path = entry.expect("folder entry").path();
        let Ok(taftile::tiler::cell::CellDescription::Array(array)) = description::load_cell(&path) else {
            continue;
        };
        assert_eq!(plan(&array), Ok(Strips::default()), "{}", path.display());
        let drawn = drawn(&array);
        let plain = layout::draw_with(&array, &Strips::default());
        assert_eq!(drawn.drawing.shapes, plain.drawing.shapes, "{}", path.display());
    }
}

// ----------------------------------------------------------------------------
// The three large arrays
// ----------------------------------------------------------------------------

/// The array of issue 12 breaks LU.2 without strips and needs one strip
/// between its middle rows.
#[test]
fn issue_array_takes_one_row_strip() {
    let array = load("lu_nfet_substrate.toml");
    let plain = figures(&layout::draw_with(&array, &Strips::default()));
    assert_eq!(plain.ndiff_to_ptap, Some(22365));

    assert_eq!(plan(&array), Ok(strips(&[2], &[])));
    let cell = drawn(&array);
    let found = figures(&cell);
    assert_eq!((found.ndiff_to_dnwell_ptap, found.pdiff_to_ntap), (None, None));
    assert!(found.ndiff_to_ptap.is_some_and(|figure| figure <= REACH), "{found:?}");
    assert!(centroid_spread(&array, &cell) < 1e-6);
    assert!(taftile::tiler::well_rules(&taftile::tiler::cell::CellDescription::Array(array), &cell).is_ok());
}

#[test]
fn pfet_and_isolated_arrays_take_one_row_strip() {
    for (name, rule) in [("lu_pfet_nwell.toml", "LU.3"), ("lu_nfet_isolated.toml", "LU.2.1")] {
        let array = load(name);
        let plain = measure::check_latch_up(&figures(&layout::draw_with(&array, &Strips::default())));
        assert_eq!(plain.iter().map(|violation| violation.rule).collect::<Vec<_>>(), [rule], "{name}");

        assert_eq!(plan(&array), Ok(strips(&[2], &[])), "{name}");
        let cell = drawn(&array);
        assert!(measure::check_latch_up(&figures(&cell)).is_empty(), "{name}");
        assert!(centroid_spread(&array, &cell) < 1e-6, "{name}");
        let description = taftile::tiler::cell::CellDescription::Array(array);
        assert!(taftile::tiler::well_rules(&description, &cell).is_ok(), "{name}");
    }
}

#[test]
fn tall_row_takes_column_strips() {
    let array = load("lu_columns.toml");
    assert_eq!(plan(&array), Ok(strips(&[], &[2, 4])));
    let cell = drawn(&array);
    assert!(measure::check_latch_up(&figures(&cell)).is_empty());
    assert!(centroid_spread(&array, &cell) < 1e-6);
}

// ----------------------------------------------------------------------------
// Centroids
// ----------------------------------------------------------------------------

/// The pair of column strips that holds LU.2 moves A 0.39 um from B in
/// this row, so the plan takes the four strips that keep them together.
#[test]
fn strips_keep_the_centroids_together() {
    let array = load("strips_antisymmetric_rows.toml");
    assert!(centroid_spread(&array, &layout::draw_with(&array, &Strips::default())) < 1e-6);

    let pair = layout::draw_with(&array, &strips(&[], &[4, 7]));
    assert!(measure::check_latch_up(&figures(&pair)).is_empty());
    assert!((centroid_spread(&array, &pair) - 390.0).abs() < 1e-6, "{}", centroid_spread(&array, &pair));

    assert_eq!(plan(&array), Ok(strips(&[], &[2, 4, 7, 9])));
    assert!(centroid_spread(&array, &drawn(&array)) < 1e-6);
}

/// An AABB row is unmatched with or without strips, so it takes its strips
/// and the layout check fails it, as the abba_to_aabb fault needs.
#[test]
fn unmatched_row_still_takes_its_strips() {
    let path = case("lu_columns.toml");
    let text = std::fs::read_to_string(&path).expect("lu_columns.toml").replace("pattern = \"abba\"", "pattern = [\"AABB\"]");
    let array = description::parse(&path, &text).unwrap_or_else(|error| panic!("{error}"));
    assert!(centroid_spread(&array, &layout::draw_with(&array, &Strips::default())) > 5.0);
    assert_eq!(plan(&array), Ok(strips(&[], &[2, 4])));
}

// ----------------------------------------------------------------------------
// Refused descriptions
// ----------------------------------------------------------------------------

fn refused(name: &str) -> String {
    let out = std::env::temp_dir().join(format!("taftile_strips_{}_{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let result = taftile::tiler::build(&[case(name)], &out);
    let written = std::fs::read_dir(&out).map(|entries| entries.count()).unwrap_or(0);
    let _ = std::fs::remove_dir_all(&out);
    assert_eq!(written, 0, "{name}: build wrote files");
    match result {
        Ok(built) => panic!("{name}: built {:?}", built.files),
        Err(message) => message,
    }
}

#[test]
fn unit_too_large_is_refused() {
    let message = refused("strips_unit_too_large.toml");
    assert!(message.contains("strips_unit_too_large.toml: key `w`"), "{message}");
    assert!(message.contains("19.25 um") && message.contains("LU.2 allows at most 14.915 um"), "{message}");
}

#[test]
fn array_without_ring_is_refused() {
    let message = refused("strips_no_ring.toml");
    assert!(message.contains("strips_no_ring.toml: key `guard_ring`"), "{message}");
    assert!(message.contains("LU.2"), "{message}");
}

// ----------------------------------------------------------------------------
// Strip geometry
// ----------------------------------------------------------------------------

fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.drawing.on(layer).copied().collect()
}

fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1);
    dx.max(dy)
}

/// Least spacing between two cuts of one layer that do not touch.
fn least_space(rects: &[Rect]) -> i64 {
    let mut least = i64::MAX;
    for (index, a) in rects.iter().enumerate() {
        for b in &rects[index + 1..] {
            least = least.min(gap(a, b));
        }
    }
    least
}

/// Contacts of the strips keep the contact spacings to each other and to
/// the ring, and the HVNTM and implant of the columns on either side of a
/// column strip keep their spacings across it.
#[test]
fn strip_contacts_and_implants_keep_their_spacings() {
    for name in ["lu_nfet_substrate.toml", "lu_pfet_nwell.toml", "lu_nfet_isolated.toml", "lu_columns.toml"] {
        let cell = drawn(&load(name));
        assert!(least_space(&on(&cell, rules::LICON)) >= rules::LICON_SPACE, "{name}: licon");
        assert!(least_space(&on(&cell, rules::MCON)) >= rules::MCON_SPACE, "{name}: mcon");
        let hvntm = on(&cell, rules::HVNTM);
        if hvntm.len() > 1 {
            assert!(least_space(&hvntm) >= rules::HVNTM_SPACE, "{name}: hvntm");
        }
    }

    // Strips between every row and every column, crossing each other
    for name in ["lu_nfet_substrate.toml", "lu_pfet_nwell.toml", "lu_nfet_isolated.toml"] {
        let array = load(name);
        let cell = layout::draw_with(&array, &strips(&[1, 2, 3], &[1, 2, 3, 4, 5, 6]));
        assert!(least_space(&on(&cell, rules::LICON)) >= rules::LICON_SPACE, "{name}: licon");
        assert!(least_space(&on(&cell, rules::MCON)) >= rules::MCON_SPACE, "{name}: mcon");
        assert!(measure::check_latch_up(&figures(&cell)).is_empty(), "{name}");
        let description = taftile::tiler::cell::CellDescription::Array(array);
        assert!(taftile::tiler::well_rules(&description, &cell).is_ok(), "{name}");
    }

    // A ring of the least width needs the strips moved out to 0.39 um
    let array = load("lu_columns.toml");
    assert_eq!(array.guard_ring.as_ref().map(|ring| ring.width), Some(290));
    let cell = drawn(&array);
    let hvntm = on(&cell, rules::HVNTM);
    assert_eq!(hvntm.len(), 3);
    assert_eq!(least_space(&hvntm), rules::HVNTM_SPACE);
    let nsdm = on(&cell, rules::NSDM);
    assert_eq!(nsdm.len(), 3);
    assert!(least_space(&nsdm) >= rules::IMPLANT_WIDTH);
}

/// A column strip carries no metal 1 and its local interconnect touches no
/// local interconnect but the ring's and the strips'.
#[test]
fn column_strip_crosses_only_its_own_net() {
    let cell = drawn(&load("lu_columns.toml"));
    let taps = on(&cell, rules::TAP);
    let strip = *taps.iter().max_by_key(|rect| rect.height() - rect.width()).expect("taps");
    assert!(strip.height() > strip.width());
    let ring = cell.drawing.bounds_on(rules::TAP).expect("ring");
    assert_eq!((strip.y0, strip.y1), (ring.y0, ring.y1), "the strip runs into both sides");

    let strip_metal = on(&cell, rules::MET1).into_iter().filter(|rect| *rect == strip).count();
    assert_eq!(strip_metal, 0);
    let tap_li: Vec<Rect> = taps.clone();
    for li in on(&cell, rules::LI) {
        if gap(&li, &strip) <= 0 {
            assert!(tap_li.contains(&li), "li {li:?} meets the strip");
        } else {
            assert!(gap(&li, &strip) >= rules::LI_SPACE, "li {li:?} is {} nm from the strip", gap(&li, &strip));
        }
    }
}
