// ============================================================================
// terminals.rs : strapped source and drain columns of the units
// ============================================================================

use std::path::Path;

use taftile::tiler::cell::{CellDescription, Description};
use taftile::tiler::description;
use taftile::tiler::geometry::{Drawing, Rect};
use taftile::tiler::layout::Cell;
use taftile::tiler::pattern::expand;
use taftile::tiler::rules::{DIFF, LI, LICON, MCON, MET1};
use taftile::tiler::strips::draw;
use taftile::tiler::terminals::{self, TerminalFigures, LICON_TO_MCON_LIMIT};
use taftile::tiler::well_rules;

fn cell_file(name: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells").join(name)
}

fn load(name: &str) -> Description {
    description::load(&cell_file(name)).unwrap_or_else(|error| panic!("{error}"))
}

fn drawn(description: &Description) -> Cell {
    draw(description).unwrap_or_else(|error| panic!("{}: {}", error.key, error.message))
}

fn refusal(description: &Description, cell: &Cell) -> String {
    match well_rules(&CellDescription::Array(description.clone()), cell) {
        Ok(()) => panic!("{}: the cut cell is accepted", description.name),
        Err(message) => message,
    }
}

/// The column strap that covers the most diffusion licons, by its index
/// among the shapes.
fn a_column_strap(drawing: &Drawing) -> usize {
    let diff: Vec<Rect> = drawing.on(DIFF).copied().collect();
    let licons: Vec<Rect> =
        drawing.on(LICON).filter(|licon| diff.iter().any(|shape| within(licon, shape))).copied().collect();
    let (index, _) = drawing
        .shapes
        .iter()
        .enumerate()
        .filter(|(_, shape)| shape.layer == MET1)
        .map(|(index, shape)| (index, licons.iter().filter(|licon| within(licon, &shape.rect)).count()))
        .max_by_key(|(_, count)| *count)
        .expect("a strap");
    index
}

fn within(inner: &Rect, outer: &Rect) -> bool {
    inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1
}

// ----------------------------------------------------------------------------
// Every cell
// ----------------------------------------------------------------------------

/// Every source and drain column of every cell carries mcons within half an
/// mcon pitch of each licon and metal 1 over its whole licon array, and
/// the figures count one column for each side of each finger.
#[test]
fn every_cell_is_strapped() {
    for entry in std::fs::read_dir(cell_file("")).expect("cells folder") {
        let path = entry.expect("entry").path();
        let Ok(CellDescription::Array(array)) = description::load_cell(&path) else { continue };
        let figures = terminals::measure(&drawn(&array).drawing);
        let slots: usize = expand(&array).expect("pattern").iter().map(Vec::len).sum();
        assert_eq!(figures.columns, slots * (array.fingers + 1), "{}", array.name);
        assert!(figures.licon_to_mcon.is_some_and(|figure| figure <= LICON_TO_MCON_LIMIT), "{}: {figures:?}", array.name);
        assert_eq!(figures.uncovered, 0, "{}", array.name);
    }
}

/// Two licons across each column at the licon pitch, and two mcons across
/// at the mcon pitch over the same span.
#[test]
fn a_column_holds_two_licons_across() {
    let cell = drawn(&load("mos_resistor.toml"));
    let strap = cell.drawing.shapes[a_column_strap(&cell.drawing)].rect;
    let mut licon_x: Vec<i64> = cell.drawing.on(LICON).filter(|licon| within(licon, &strap)).map(|licon| licon.x0).collect();
    licon_x.sort_unstable();
    licon_x.dedup();
    assert_eq!(licon_x.len(), 2);
    assert_eq!(licon_x[1] - licon_x[0], 340);
    let mut mcon_x: Vec<i64> = cell.drawing.on(MCON).filter(|cut| within(cut, &strap)).map(|cut| cut.x0).collect();
    mcon_x.sort_unstable();
    mcon_x.dedup();
    assert_eq!(mcon_x, vec![licon_x[0] - 10, licon_x[0] + 350]);
}

// ----------------------------------------------------------------------------
// Cut straps and missing mcons
// ----------------------------------------------------------------------------

/// A strap cut in one place by a 140 nm gap leaves 140 nm of its licon
/// array uncovered, and the build refuses the cell.
#[test]
fn a_cut_strap_is_found() {
    let description = load("mos_resistor.toml");
    let mut cell = drawn(&description);
    let index = a_column_strap(&cell.drawing);
    let strap = cell.drawing.shapes[index].rect;
    let middle = (strap.y0 + strap.y1) / 2 / 5 * 5;
    cell.drawing.shapes[index].rect = Rect::new(strap.x0, strap.y0, strap.x1, middle);
    cell.drawing.add(MET1, Rect::new(strap.x0, middle + 140, strap.x1, strap.y1));

    let figures = terminals::measure(&cell.drawing);
    assert_eq!(figures.uncovered, 140);
    let message = refusal(&description, &cell);
    assert!(message.contains("terminal met1 gap: 140 nm, at most 0 nm"), "{message}");
}

/// A column that lost one mcon in its middle leaves a licon farther than
/// half a pitch from the nearest mcon.
#[test]
fn a_missing_mcon_is_found() {
    let description = load("mos_resistor.toml");
    let mut cell = drawn(&description);
    let strap = cell.drawing.shapes[a_column_strap(&cell.drawing)].rect;
    let mut cuts: Vec<(usize, Rect)> = cell
        .drawing
        .shapes
        .iter()
        .enumerate()
        .filter(|(_, shape)| shape.layer == MCON && within(&shape.rect, &strap))
        .map(|(index, shape)| (index, shape.rect))
        .collect();
    cuts.sort_by_key(|(_, rect)| (rect.y0, rect.x0));
    let (index, _) = cuts[cuts.len() / 2];
    cell.drawing.shapes.remove(index);

    let figures = terminals::measure(&cell.drawing);
    assert!(figures.licon_to_mcon.is_some_and(|figure| figure > LICON_TO_MCON_LIMIT), "{figures:?}");
    let message = refusal(&description, &cell);
    assert!(message.contains("terminal mcon"), "{message}");
}

/// An array whose diffusion holds no licon is refused, because its columns
/// cannot be measured.
#[test]
fn an_array_without_columns_is_refused() {
    let description = load("nmirror_abba.toml");
    let mut cell = drawn(&description);
    let diff: Vec<Rect> = cell.drawing.on(DIFF).copied().collect();
    cell.drawing.shapes.retain(|shape| !(shape.layer == LICON && diff.iter().any(|area| within(&shape.rect, area))));
    assert_eq!(terminals::measure(&cell.drawing).licon_to_mcon, None);
    let message = refusal(&description, &cell);
    assert!(message.contains("must show its source and drain columns"), "{message}");
}

// ----------------------------------------------------------------------------
// Limits on a drawn column
// ----------------------------------------------------------------------------

/// One column of `licons` licons at the licon pitch, with mcons at the given
/// lower edges and a metal 1 strap over y0..y1.
fn column(x: i64, licons: usize, mcons: &[i64], strap: (i64, i64)) -> Drawing {
    let mut drawing = Drawing::default();
    let top = licons as i64 * 340 - 170;
    drawing.add(DIFF, Rect::new(x - 200, -200, x + 370, top + 200));
    drawing.add(LI, Rect::new(x, -80, x + 170, top + 80));
    for index in 0..licons as i64 {
        drawing.add(LICON, Rect::new(x, index * 340, x + 170, index * 340 + 170));
    }
    for y in mcons {
        drawing.add(MCON, Rect::new(x, *y, x + 170, y + 170));
    }
    drawing.add(MET1, Rect::new(x - 45, strap.0, x + 215, strap.1));
    drawing
}

fn merged(first: Drawing, second: Drawing) -> Drawing {
    let mut drawing = first;
    drawing.shapes.extend(second.shapes);
    drawing
}

#[test]
fn licon_to_mcon_either_side_of_its_limit() {
    // licons at 0 and 340 nm; one mcon at 160 or at 155 nm, 180 or 185 nm from the second
    let inside = terminals::measure(&column(0, 2, &[160], (-60, 570)));
    assert_eq!(inside.licon_to_mcon, Some(180));
    assert!(terminals::check(&inside).is_empty());
    let past = terminals::measure(&column(0, 2, &[155], (-60, 570)));
    assert_eq!(past.licon_to_mcon, Some(185));
    assert_eq!(terminals::check(&past).len(), 1);
}

#[test]
fn strap_gap_either_side_of_its_limit() {
    // the licon array spans 0 to 510 nm
    let covered = terminals::measure(&column(0, 2, &[0, 340], (0, 510)));
    assert_eq!(covered.uncovered, 0);
    assert!(terminals::check(&covered).is_empty());
    let short = terminals::measure(&column(0, 2, &[0, 340], (0, 505)));
    assert_eq!(short.uncovered, 5);
    assert_eq!(terminals::check(&short).len(), 1);
}

/// Of two columns the worse one sets each figure, whichever is drawn first.
#[test]
fn the_worse_column_sets_the_figures() {
    let near = column(0, 3, &[0, 340, 680], (-60, 910));
    let far = column(2000, 3, &[100, 440, 760], (40, 910));
    for drawing in [merged(near.clone(), far.clone()), merged(far, near)] {
        let figures = terminals::measure(&drawing);
        assert_eq!(figures, TerminalFigures { columns: 2, licon_to_mcon: Some(100), uncovered: 40 });
    }
}

#[test]
fn a_column_without_mcon_reads_its_length() {
    let figures = terminals::measure(&column(0, 2, &[], (-60, 570)));
    assert_eq!(figures.licon_to_mcon, Some(670));
    assert_eq!(terminals::check(&figures).len(), 1);
}
