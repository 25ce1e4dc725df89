// ============================================================================
// rings.rs : well and tap rules on generated rings
// ============================================================================

use std::path::Path;

use taftile::tiler::cell::{CellDescription, RingKind};
use taftile::tiler::description;
use taftile::tiler::geometry::{Drawing, Rect};
use taftile::tiler::layout::{self, Cell};
use taftile::tiler::measure::{self, WellFigures};
use taftile::tiler::strips;
use taftile::tiler::rules::{self, Layer};

fn load(name: &str) -> CellDescription {
    let file = format!("{}/../../cells/{name}.toml", env!("CARGO_MANIFEST_DIR"));
    description::load_cell(Path::new(&file)).unwrap_or_else(|error| panic!("{error}"))
}

fn draw(description: &CellDescription) -> Cell {
    match description {
        CellDescription::Array(array) => strips::draw(array).unwrap_or_else(|error| panic!("{}: {}", error.key, error.message)),
        CellDescription::Ring(ring) => layout::draw_ring_cell(ring),
    }
}

fn figures(drawing: &Drawing) -> WellFigures {
    measure::measure(drawing).unwrap_or_else(|error| panic!("{error}"))
}

fn rules_broken(drawing: &Drawing) -> Vec<&'static str> {
    measure::check(&figures(drawing)).iter().map(|violation| violation.rule).collect()
}

/// The drawing with every rectangle on `layer` that `pick` accepts grown by
/// `amount` on each side (negative shrinks).
fn grown(drawing: &Drawing, layer: Layer, amount: i64, pick: impl Fn(&Rect) -> bool) -> Drawing {
    let mut changed = drawing.clone();
    for shape in changed.shapes.iter_mut().filter(|shape| shape.layer == layer && pick(&shape.rect)) {
        shape.rect = shape.rect.grow(amount);
    }
    changed
}

fn inside(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

/// Tap rectangles of the n+ ring.
fn is_ntap(drawing: &Drawing) -> impl Fn(&Rect) -> bool + '_ {
    move |tap| drawing.on(rules::NSDM).any(|implant| inside(implant, tap))
}

// ----------------------------------------------------------------------------
// Isolated array
// ----------------------------------------------------------------------------

#[test]
fn isolated_array_figures() {
    let cell = draw(&load("mos_resistor"));
    let found = figures(&cell.drawing);
    assert_eq!(found.nwell_outside_dnwell, Some(rules::NWELL_ENCLOSE_DNWELL));
    assert_eq!(found.nwell_inside_dnwell, Some(rules::DNWELL_ENCLOSE_NWELL_HOLE));
    assert_eq!(found.ntap_to_ptap, Some(rules::MV_NTAP_TO_PTAP));
    assert_eq!(found.nwell_to_ptap, Some(rules::HV_NWELL_TO_PTAP));
    assert_eq!(found.hvi_around_difftap, Some(rules::HVI_ENCLOSE));
    assert!(measure::check(&found).is_empty());
}

/// Move one feature of the generated array so that its figure lands exactly
/// on the limit (passes) and one grid step under it (fails naming the rule).
fn at_and_under(rule: &str, limit: i64, figure: fn(&WellFigures) -> Option<i64>, nudge: &dyn Fn(&Drawing, i64) -> Drawing) {
    let cell = draw(&load("mos_resistor"));
    let drawn = figure(&figures(&cell.drawing)).expect("figure is measured");
    let slack = drawn - limit;

    let at_limit = nudge(&cell.drawing, slack);
    assert_eq!(figure(&figures(&at_limit)), Some(limit), "{rule} at its limit");
    assert!(!rules_broken(&at_limit).contains(&rule), "{rule} must pass at {limit} nm");

    let under = nudge(&cell.drawing, slack + rules::GRID);
    assert_eq!(figure(&figures(&under)), Some(limit - rules::GRID), "{rule} one step under");
    assert!(rules_broken(&under).contains(&rule), "{rule} must fail at {} nm", limit - rules::GRID);
}

#[test]
fn nwell_outside_dnwell_limit() {
    at_and_under("nwell.5", rules::NWELL_ENCLOSE_DNWELL, |found| found.nwell_outside_dnwell, &|drawing, step| {
        grown(drawing, rules::DNWELL, step, |_| true)
    });
}

#[test]
fn nwell_inside_dnwell_limit() {
    at_and_under("nwell.6", rules::DNWELL_ENCLOSE_NWELL_HOLE, |found| found.nwell_inside_dnwell, &|drawing, step| {
        grown(drawing, rules::DNWELL, -step, |_| true)
    });
}

#[test]
fn ntap_to_ptap_limit() {
    at_and_under("diff/tap.20", rules::MV_NTAP_TO_PTAP, |found| found.ntap_to_ptap, &|drawing, step| {
        grown(drawing, rules::TAP, step, is_ntap(drawing))
    });
}

#[test]
fn nwell_to_ptap_limit() {
    at_and_under("hvdifftap.20", rules::HV_NWELL_TO_PTAP, |found| found.nwell_to_ptap, &|drawing, step| {
        grown(drawing, rules::NWELL, step, |_| true)
    });
}

#[test]
fn hvi_around_difftap_limit() {
    at_and_under("hvdifftap.22", rules::HVI_ENCLOSE_DIFFTAP, |found| found.hvi_around_difftap, &|drawing, step| {
        grown(drawing, rules::HVI, -step, |_| true)
    });
}

#[test]
fn build_refuses_a_broken_isolated_array() {
    let description = load("mos_resistor");
    let mut cell = draw(&description);
    assert!(taftile::tiler::well_rules(&description, &cell).is_ok());

    cell.drawing = grown(&cell.drawing, rules::HVI, -10, |_| true);
    let message = taftile::tiler::well_rules(&description, &cell).expect_err("a short HVI must fail");
    assert!(message.contains("hvdifftap.22") && message.contains("mos_resistor"), "{message}");
}

#[test]
fn build_refuses_an_isolated_array_without_deep_nwell() {
    let description = load("mos_resistor");
    let mut cell = draw(&description);
    cell.drawing.shapes.retain(|shape| shape.layer != rules::DNWELL);
    let message = taftile::tiler::well_rules(&description, &cell).expect_err("a missing deep n-well must fail");
    assert!(message.contains("every well figure"), "{message}");
}

// ----------------------------------------------------------------------------
// N-well and substrate arrays
// ----------------------------------------------------------------------------

#[test]
fn hvi_encloses_every_array() {
    for name in ["pmirror_abba", "amp_input_pair", "comp_input_pair", "mode_switch_p", "nmirror_abba", "diode_quad", "mos_cap"] {
        let found = figures(&draw(&load(name)).drawing);
        let hvi = found.hvi_around_difftap.expect("diffusion is drawn");
        assert!(hvi >= rules::HVI_ENCLOSE_DIFFTAP, "{name}: hvi encloses diffusion by {hvi} nm");
        assert_eq!(found.nwell_outside_dnwell, None, "{name}");
        assert!(measure::check(&found).is_empty(), "{name}");
    }
}

#[test]
fn nwell_array_holds_no_ptap() {
    let found = figures(&draw(&load("amp_input_pair")).drawing);
    assert_eq!((found.ntap_to_ptap, found.nwell_to_ptap), (None, None));
}

// ----------------------------------------------------------------------------
// Standalone rings
// ----------------------------------------------------------------------------

/// The four sides on `layer` close a frame around the opening.
fn closed_frame(cell: &Cell, layer: Layer, name: &str) {
    let sides: Vec<Rect> = cell.drawing.on(layer).copied().collect();
    assert_eq!(sides.len(), 4, "{name}: {layer:?} is not four sides");
    let outer = sides.iter().copied().reduce(|a, b| a.union(&b)).expect("four sides");
    let bottom = sides.iter().find(|side| side.y0 == outer.y0).expect("bottom side");
    let top = sides.iter().find(|side| side.y1 == outer.y1).expect("top side");
    assert_eq!((bottom.x0, bottom.x1, top.x0, top.x1), (outer.x0, outer.x1, outer.x0, outer.x1), "{name}");
    for side in sides.iter().filter(|side| side.y0 != outer.y0 && side.y1 != outer.y1) {
        assert_eq!((side.y0, side.y1), (bottom.y1, top.y0), "{name}: a side does not meet both ends");
        assert!(side.x0 == outer.x0 || side.x1 == outer.x1, "{name}: a side is not on the edge");
    }
}

/// Stands in for the layout-versus-schematic match that sign-off cannot run
/// on a cell without devices: the tap, local interconnect and metal 1 each
/// close, and the pin's via lands on the top side of metal 1.
#[test]
fn standalone_rings_are_closed_and_pinned() {
    for name in ["ring_substrate", "ring_nwell"] {
        let description = load(name);
        let cell = draw(&description);
        for layer in [rules::TAP, rules::LI, rules::MET1] {
            closed_frame(&cell, layer, name);
        }
        assert!(cell.drawing.on(rules::LICON).count() > 8, "{name}: tap is not contacted");
        assert!(cell.drawing.on(rules::MCON).count() > 8, "{name}: local interconnect is not contacted");

        let vias: Vec<Rect> = cell.drawing.on(rules::VIA1).copied().collect();
        assert_eq!(vias.len(), 1, "{name}");
        assert!(cell.drawing.on(rules::MET1).any(|side| inside(side, &vias[0])), "{name}: via off the ring");
        assert_eq!(cell.drawing.pins.len(), 1, "{name}");
        let pin = &cell.drawing.pins[0];
        assert!(inside(&pin.rect, &vias[0]), "{name}: via off the pin");
        assert_eq!(pin.rect.y1, cell.boundary.y1, "{name}: pin short of the edge");
        assert_eq!(pin.net, description.ports()[0]);

        let found = figures(&cell.drawing);
        assert!(measure::check(&found).is_empty(), "{name}");
    }
}

/// Clear box around the centre of the cell on one layer.
fn opening(cell: &Cell, layer: Layer) -> (i64, i64) {
    let (cx, cy) = ((cell.boundary.x0 + cell.boundary.x1) / 2, (cell.boundary.y0 + cell.boundary.y1) / 2);
    let rects: Vec<Rect> = cell.drawing.on(layer).copied().collect();
    assert!(!rects.iter().any(|rect| rect.x0 < cx && cx < rect.x1 && rect.y0 < cy && cy < rect.y1), "{layer:?} covers the centre");
    let left = rects.iter().filter(|rect| rect.x1 <= cx).map(|rect| rect.x1).max().expect("left side");
    let right = rects.iter().filter(|rect| rect.x0 >= cx).map(|rect| rect.x0).min().expect("right side");
    let bottom = rects.iter().filter(|rect| rect.y1 <= cy).map(|rect| rect.y1).max().expect("bottom side");
    let top = rects.iter().filter(|rect| rect.y0 >= cy).map(|rect| rect.y0).min().expect("top side");
    (right - left, top - bottom)
}

#[test]
fn standalone_ring_opening() {
    for name in ["ring_substrate", "ring_nwell"] {
        let CellDescription::Ring(ring) = load(name) else { panic!("{name} is not a ring") };
        let cell = layout::draw_ring_cell(&ring);
        let layers = match ring.kind {
            RingKind::Nwell => vec![rules::NWELL, rules::NSDM, rules::TAP, rules::MET1],
            _ => vec![rules::PSDM, rules::TAP, rules::MET1],
        };
        assert_eq!(opening(&cell, layers[0]), ring.opening, "{name}");
        for layer in &layers[1..] {
            let (width, height) = opening(&cell, *layer);
            assert!(width >= ring.opening.0 && height >= ring.opening.1, "{name}: {layer:?} reaches into the opening");
        }
    }
}

// ----------------------------------------------------------------------------
// Latch-up reach
// ----------------------------------------------------------------------------

/// Each array is reached by the taps of its own kind and no other, and
/// within the rule.
#[test]
fn latch_up_figures_of_every_cell() {
    let cells = [
        ("nmirror_abba", "LU.2"),
        ("nmirror_1to2", "LU.2"),
        ("diode_quad", "LU.2"),
        ("mode_switch_n", "LU.2"),
        ("mos_cap", "LU.2"),
        ("mos_resistor", "LU.2.1"),
        ("pmirror_abba", "LU.3"),
        ("amp_input_pair", "LU.3"),
        ("comp_input_pair", "LU.3"),
        ("mode_switch_p", "LU.3"),
    ];
    for (name, rule) in cells {
        let found = measure::latch_up(&draw(&load(name)).drawing).unwrap_or_else(|error| panic!("{name}: {error}"));
        let measured = [
            ("LU.2", found.ndiff_to_ptap),
            ("LU.2.1", found.ndiff_to_dnwell_ptap),
            ("LU.3", found.pdiff_to_ntap),
        ];
        for (other, figure) in measured {
            assert_eq!(figure.is_some(), other == rule, "{name}: {other} figure {figure:?}");
        }
        assert!(measure::check_latch_up(&found).is_empty(), "{name}: {found:?}");
    }
    for name in ["ring_substrate", "ring_nwell"] {
        let found = measure::latch_up(&draw(&load(name)).drawing).unwrap_or_else(|error| panic!("{name}: {error}"));
        assert_eq!((found.ndiff_to_ptap, found.ndiff_to_dnwell_ptap, found.pdiff_to_ntap), (None, None, None), "{name}");
    }
}
