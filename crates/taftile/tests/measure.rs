// ============================================================================
// measure.rs : well, tap and HVI figures on synthetic drawings
// ============================================================================

use taftile::tiler::geometry::{Drawing, Rect};
use taftile::tiler::measure::{check, measure, WellFigures};
use taftile::tiler::rules::{DIFF, DNWELL, HVI, NSDM, NWELL, PSDM, TAP};

// ----------------------------------------------------------------------------
// Isolated well at every limit
// ----------------------------------------------------------------------------

/// Edges that the single-step tests move, in nm.
#[derive(Clone, Copy)]
struct Plan {
    /// Left edge of the deep n-well.
    dnwell_left: i64,
    /// Inner edge of the left n-well side.
    nwell_inner: i64,
    /// Left edge of the n+ tap, which is 430 wide.
    ntap_left: i64,
    /// Left edge of the p+ tap, which is 430 wide.
    ptap_left: i64,
    /// Right edge of the diffusion.
    diff_right: i64,
}

/// A deep n-well ring with an n+ tap in its left side, a p+ tap and one
/// diffusion in the hole, and HVI around both taps and the diffusion.
const AT_LIMITS: Plan = Plan {
    dnwell_left: 0,
    nwell_inner: 1030,
    ntap_left:   270,
    ptap_left:   1460,
    diff_right:  5000,
};

fn cell(plan: Plan) -> Drawing {
    let mut drawing = Drawing::default();

    // Wells
    drawing.add(DNWELL, Rect::new(plan.dnwell_left, 0, 20000, 20000));
    drawing.add(NWELL, Rect::new(-400, -400, 20400, 1030));
    drawing.add(NWELL, Rect::new(-400, 18970, 20400, 20400));
    drawing.add(NWELL, Rect::new(-400, -400, plan.nwell_inner, 20400));
    drawing.add(NWELL, Rect::new(18970, -400, 20400, 20400));

    // Taps and diffusion
    let ntap = Rect::new(plan.ntap_left, 2000, plan.ntap_left + 430, 18000);
    let ptap = Rect::new(plan.ptap_left, 2000, plan.ptap_left + 430, 18000);
    let diff = Rect::new(3000, 3000, plan.diff_right, 5000);
    drawing.add(TAP, ntap);
    drawing.add(NSDM, ntap.grow(125));
    drawing.add(TAP, ptap);
    drawing.add(PSDM, ptap.grow(125));
    drawing.add(DIFF, diff);
    drawing.add(NSDM, diff.grow(125));

    drawing.add(HVI, Rect::new(90, 1820, 5180, 18180));
    drawing
}

fn figures(drawing: &Drawing) -> WellFigures {
    measure(drawing).unwrap_or_else(|error| panic!("{error}"))
}

/// Rules that fail, with their figures.
fn failing(plan: Plan) -> Vec<(&'static str, i64)> {
    check(&figures(&cell(plan))).iter().map(|violation| (violation.rule, violation.figure)).collect()
}

#[test]
fn every_rule_passes_at_its_limit() {
    let measured = figures(&cell(AT_LIMITS));
    let expected = WellFigures {
        nwell_outside_dnwell: Some(400),
        nwell_inside_dnwell:  Some(1030),
        ntap_to_ptap:         Some(760),
        nwell_to_ptap:        Some(430),
        hvi_around_difftap:   Some(180),
    };
    assert_eq!(measured, expected);
    assert!(check(&measured).is_empty());
}

#[test]
fn nwell_outside_dnwell_one_step_short() {
    let plan = Plan { dnwell_left: -5, ..AT_LIMITS };
    assert_eq!(failing(plan), [("nwell.5", 395)]);
}

#[test]
fn nwell_inside_dnwell_one_step_short() {
    let plan = Plan { dnwell_left: 5, ..AT_LIMITS };
    assert_eq!(failing(plan), [("nwell.6", 1025)]);
}

#[test]
fn ntap_to_ptap_one_step_short() {
    let plan = Plan { ntap_left: 275, ..AT_LIMITS };
    assert_eq!(failing(plan), [("diff/tap.20", 755)]);
}

#[test]
fn nwell_to_ptap_one_step_short() {
    let plan = Plan { nwell_inner: 1035, ..AT_LIMITS };
    assert_eq!(failing(plan), [("hvdifftap.20", 425)]);
}

#[test]
fn hvi_around_difftap_one_step_short() {
    let plan = Plan { diff_right: 5005, ..AT_LIMITS };
    assert_eq!(failing(plan), [("hvdifftap.22", 175)]);
}

// ----------------------------------------------------------------------------
// Least distance over several shapes
// ----------------------------------------------------------------------------

fn tap(drawing: &mut Drawing, rect: Rect, implant: taftile::tiler::rules::Layer) {
    drawing.add(TAP, rect);
    drawing.add(implant, rect.grow(125));
}

#[test]
fn nearer_ptap_sets_nwell_spacing_in_either_order() {
    let near = Rect::new(2500, 0, 2930, 430);
    let far = Rect::new(3000, 1000, 3430, 1430);
    for order in [[near, far], [far, near]] {
        let mut drawing = Drawing::default();
        drawing.add(NWELL, Rect::new(0, 0, 2000, 2000));
        for rect in order {
            tap(&mut drawing, rect, PSDM);
        }
        assert_eq!(figures(&drawing).nwell_to_ptap, Some(500));
    }
}

#[test]
fn nearer_ntap_sets_tap_spacing_in_either_order() {
    let near = Rect::new(1230, 0, 1660, 430);
    let far = Rect::new(0, 1630, 430, 2060);
    for order in [[near, far], [far, near]] {
        let mut drawing = Drawing::default();
        tap(&mut drawing, Rect::new(0, 0, 430, 430), PSDM);
        for rect in order {
            tap(&mut drawing, rect, NSDM);
        }
        assert_eq!(figures(&drawing).ntap_to_ptap, Some(800));
    }
}

#[test]
fn corner_spacing_is_euclidean() {
    let corner = |ptap: Rect| {
        let ntap = Rect::new(0, 0, 430, 430);
        let mut drawing = Drawing::default();
        drawing.add(TAP, ntap);
        drawing.add(NSDM, ntap);
        drawing.add(TAP, ptap);
        drawing.add(PSDM, ptap);
        figures(&drawing).ntap_to_ptap
    };
    assert_eq!(corner(Rect::new(730, 830, 1160, 1260)), Some(500));
    assert_eq!(corner(Rect::new(435, 435, 865, 865)), Some(7));
}

#[test]
fn absent_shapes_give_no_figure() {
    let mut drawing = Drawing::default();
    tap(&mut drawing, Rect::new(0, 0, 430, 430), PSDM);
    let measured = figures(&drawing);
    assert_eq!(measured.nwell_outside_dnwell, None);
    assert_eq!(measured.nwell_inside_dnwell, None);
    assert_eq!(measured.ntap_to_ptap, None);
    assert_eq!(measured.nwell_to_ptap, None);
    assert_eq!(measured.hvi_around_difftap, Some(0));
    assert_eq!(check(&measured).len(), 1);
}

#[test]
fn tap_split_across_implants_is_classified() {
    let mut drawing = Drawing::default();
    drawing.add(TAP, Rect::new(0, 0, 1000, 430));
    drawing.add(PSDM, Rect::new(-125, -125, 500, 555));
    drawing.add(PSDM, Rect::new(500, -125, 1125, 555));
    tap(&mut drawing, Rect::new(2000, 0, 2430, 430), NSDM);
    assert_eq!(figures(&drawing).ntap_to_ptap, Some(1000));
}

// ----------------------------------------------------------------------------
// Garbled or missing input
// ----------------------------------------------------------------------------

fn refused(drawing: &Drawing) -> String {
    match measure(drawing) {
        Ok(measured) => panic!("measured {measured:?}"),
        Err(error) => error,
    }
}

#[test]
fn tap_without_implant_is_refused() {
    let mut drawing = Drawing::default();
    drawing.add(TAP, Rect::new(0, 0, 430, 430));
    let error = refused(&drawing);
    assert!(error.contains("TAP (0, 0)-(430, 430)"), "{error}");
}

#[test]
fn tap_partly_under_implant_is_refused() {
    let mut drawing = Drawing::default();
    drawing.add(TAP, Rect::new(0, 0, 430, 430));
    drawing.add(PSDM, Rect::new(-125, -125, 300, 555));
    let error = refused(&drawing);
    assert!(error.contains("TAP (0, 0)-(430, 430)"), "{error}");
}

#[test]
fn tap_under_both_implants_is_refused() {
    let mut drawing = Drawing::default();
    tap(&mut drawing, Rect::new(0, 0, 430, 430), NSDM);
    drawing.add(PSDM, Rect::new(-125, -125, 555, 555));
    let error = refused(&drawing);
    assert!(error.contains("TAP (0, 0)-(430, 430)") && error.contains("both"), "{error}");
}

#[test]
fn empty_drawing_is_refused() {
    refused(&Drawing::default());

    let mut drawing = Drawing::default();
    drawing.add(NWELL, Rect::new(0, 0, 2000, 2000));
    refused(&drawing);
}

#[test]
fn zero_size_rectangle_is_refused() {
    let mut drawing = Drawing::default();
    tap(&mut drawing, Rect::new(0, 0, 430, 430), PSDM);
    drawing.add(NWELL, Rect::new(1000, 0, 1000, 2000));
    let error = refused(&drawing);
    assert!(error.contains("NWELL (1000, 0)-(1000, 2000)"), "{error}");

    let mut drawing = Drawing::default();
    tap(&mut drawing, Rect::new(0, 0, 430, 430), PSDM);
    drawing.add(HVI, Rect { x0: 500, y0: 0, x1: 400, y1: 2000 });
    let error = refused(&drawing);
    assert!(error.contains("HVI"), "{error}");
}
