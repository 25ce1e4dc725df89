// ============================================================================
// measure.rs : well, tap and HVI figures on synthetic drawings
// ============================================================================

use taftile::tiler::geometry::{Drawing, Rect};
use taftile::tiler::measure::{check, check_latch_up, latch_up, measure, LatchUpFigures, WellFigures};
use taftile::tiler::rules::{DIFF, DNWELL, HVI, LI, LICON, NSDM, NWELL, PSDM, TAP};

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

// ----------------------------------------------------------------------------
// Latch-up reach
// ----------------------------------------------------------------------------

const REACH: i64 = taftile::tiler::rules::LATCHUP_REACH;

/// A contacted tap with its cut at (x, y)-(x + 170, y + 170).
fn contacted_tap(drawing: &mut Drawing, x: i64, y: i64, implant: taftile::tiler::rules::Layer) {
    let cut = Rect::new(x, y, x + 170, y + 170);
    tap(drawing, cut.grow(120), implant);
    drawing.add(LICON, cut);
    drawing.add(LI, cut.grow(80));
}

fn diffusion(drawing: &mut Drawing, rect: Rect, implant: taftile::tiler::rules::Layer) {
    drawing.add(DIFF, rect);
    drawing.add(implant, rect.grow(125));
}

/// One p-tap contact at the origin and one n-diffusion whose far edge lies
/// `dx` right of the cut and whose top edge lies `dy` above it.
fn reach_cell(dx: i64, dy: i64) -> Drawing {
    let mut drawing = Drawing::default();
    contacted_tap(&mut drawing, 0, 0, PSDM);
    diffusion(&mut drawing, Rect::new(170 + dx - 2000, 170 + dy - 2000, 170 + dx, 170 + dy), NSDM);
    drawing
}

fn latch_up_figures(drawing: &Drawing) -> LatchUpFigures {
    latch_up(drawing).unwrap_or_else(|error| panic!("{error}"))
}

fn latch_up_failing(drawing: &Drawing) -> Vec<(&'static str, i64)> {
    check_latch_up(&latch_up_figures(drawing)).iter().map(|violation| (violation.rule, violation.figure)).collect()
}

#[test]
fn ptap_reach_just_inside_and_just_past_in_x() {
    let inside = reach_cell(REACH, 0);
    assert_eq!(latch_up_figures(&inside).ndiff_to_ptap, Some(REACH));
    assert!(latch_up_failing(&inside).is_empty());

    let past = reach_cell(REACH + 5, 0);
    assert_eq!(latch_up_failing(&past), [("LU.2", REACH + 5)]);
}

#[test]
fn ptap_reach_just_inside_and_just_past_in_y() {
    let inside = reach_cell(0, REACH);
    assert_eq!(latch_up_figures(&inside).ndiff_to_ptap, Some(REACH));
    assert!(latch_up_failing(&inside).is_empty());

    let past = reach_cell(0, REACH + 5);
    assert_eq!(latch_up_failing(&past), [("LU.2", REACH + 5)]);
}

/// Magic grows the reach in squares, so a corner as far in x as in y is
/// still reached.
#[test]
fn ptap_reach_is_square() {
    assert_eq!(latch_up_figures(&reach_cell(REACH, REACH)).ndiff_to_ptap, Some(REACH));
    assert_eq!(latch_up_failing(&reach_cell(REACH, REACH + 5)), [("LU.2", REACH + 5)]);
}

#[test]
fn farther_diffusion_sets_the_figure_in_either_order() {
    let near = Rect::new(2000, 0, 9170, 170);
    let far = Rect::new(0, 4000, 170, 12170);
    for order in [[near, far], [far, near]] {
        let mut drawing = Drawing::default();
        contacted_tap(&mut drawing, 0, 0, PSDM);
        for rect in order {
            diffusion(&mut drawing, rect, NSDM);
        }
        assert_eq!(latch_up_figures(&drawing).ndiff_to_ptap, Some(12000));
    }
}

#[test]
fn nearer_contact_sets_the_figure_in_either_order() {
    for order in [[(0, 0), (20000, 0)], [(20000, 0), (0, 0)]] {
        let mut drawing = Drawing::default();
        for (x, y) in order {
            contacted_tap(&mut drawing, x, y, PSDM);
        }
        diffusion(&mut drawing, Rect::new(6000, 0, 7000, 170), NSDM);
        assert_eq!(latch_up_figures(&drawing).ndiff_to_ptap, Some(6830));
    }
}

/// A diffusion between two contacts is covered from both sides, so its
/// figure is set by the point midway between the cuts.
#[test]
fn diffusion_between_two_contacts() {
    let mut drawing = Drawing::default();
    contacted_tap(&mut drawing, 0, 0, PSDM);
    contacted_tap(&mut drawing, 20000, 0, PSDM);
    diffusion(&mut drawing, Rect::new(1000, 0, 19000, 170), NSDM);
    assert_eq!(latch_up_figures(&drawing).ndiff_to_ptap, Some(9915));
}

#[test]
fn ntap_reach_just_inside_and_just_past() {
    let cell = |dx: i64| {
        let mut drawing = Drawing::default();
        contacted_tap(&mut drawing, 0, 0, NSDM);
        diffusion(&mut drawing, Rect::new(170 + dx - 2000, 0, 170 + dx, 170), PSDM);
        drawing.add(NWELL, Rect::new(-2000, -2000, 20000, 2000));
        drawing
    };
    assert_eq!(latch_up_figures(&cell(REACH)).pdiff_to_ntap, Some(REACH));
    assert!(latch_up_failing(&cell(REACH)).is_empty());
    assert_eq!(latch_up_failing(&cell(REACH + 5)), [("LU.3", REACH + 5)]);
}

/// The n-tap reach stays in its n-well: p-diffusion in a second well is not
/// reached, however near.
#[test]
fn ntap_reach_stops_at_its_well() {
    let mut drawing = Drawing::default();
    contacted_tap(&mut drawing, 0, 0, NSDM);
    drawing.add(NWELL, Rect::new(-1000, -1000, 1500, 1500));
    drawing.add(NWELL, Rect::new(2800, -1000, 6000, 1500));
    diffusion(&mut drawing, Rect::new(3500, 0, 4500, 170), PSDM);
    let error = latch_up(&drawing).expect_err("a diffusion in another well must not pass");
    assert!(error.contains("LU.3") && error.contains("beyond the reach"), "{error}");
}

/// A closed n-well ring at least as wide as a grow step keeps the p-tap
/// reach out of the diffusion inside it, while a wall with an end only makes
/// the way longer. A ring narrower than the step is leapt, as in Magic's
/// deck.
#[test]
fn nwell_ring_stops_the_ptap_reach() {
    let base = |wall: &[Rect]| {
        let mut drawing = Drawing::default();
        contacted_tap(&mut drawing, 0, 0, PSDM);
        diffusion(&mut drawing, Rect::new(4000, 0, 5000, 170), NSDM);
        for rect in wall {
            drawing.add(NWELL, *rect);
        }
        drawing
    };
    let straight = latch_up_figures(&base(&[])).ndiff_to_ptap.expect("reached");
    assert_eq!(straight, 4830);

    let wall = [Rect::new(2000, -3000, 3000, 3000)];
    let around = latch_up_figures(&base(&wall)).ndiff_to_ptap.expect("reached around the wall");
    assert!(around > straight, "{around} nm around the wall, {straight} nm straight");

    let ring = |width: i64| {
        let hole = Rect::new(3500, -500, 5500, 700);
        let outer = hole.grow(width);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, hole.y0),
            Rect::new(outer.x0, hole.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, hole.y0, hole.x0, hole.y1),
            Rect::new(hole.x1, hole.y0, outer.x1, hole.y1),
        ]
    };
    let error = latch_up(&base(&ring(840))).expect_err("the ring must keep the reach out");
    assert!(error.contains("LU.2") && error.contains("(4000, 0)-(5000, 170)"), "{error}");
    assert!(latch_up_figures(&base(&ring(835))).ndiff_to_ptap.is_some());
}

/// LU.2.1 takes only p-tap contacts in the deep n-well, and LU.2 only
/// diffusion outside it.
#[test]
fn deep_nwell_diffusion_needs_a_tap_in_the_deep_nwell() {
    let mut drawing = Drawing::default();
    drawing.add(DNWELL, Rect::new(-3000, -3000, 30000, 3000));
    contacted_tap(&mut drawing, 0, 0, PSDM);
    diffusion(&mut drawing, Rect::new(2000, 0, 170 + REACH, 170), NSDM);
    let found = latch_up_figures(&drawing);
    assert_eq!((found.ndiff_to_ptap, found.ndiff_to_dnwell_ptap), (None, Some(REACH)));

    let mut outside = Drawing::default();
    outside.add(DNWELL, Rect::new(-3000, -3000, 1000, 3000));
    contacted_tap(&mut outside, -1000, 0, PSDM);
    diffusion(&mut outside, Rect::new(8000, 0, 9000, 170), NSDM);
    let error = latch_up(&outside).expect_err("the only tap lies in the deep n-well");
    assert!(error.contains("LU.2:") && error.contains("no p-tap contact"), "{error}");
}

#[test]
fn diffusion_without_tap_contact_is_refused() {
    let mut drawing = Drawing::default();
    diffusion(&mut drawing, Rect::new(0, 0, 1000, 1000), NSDM);
    let error = latch_up(&drawing).expect_err("no tap at all");
    assert!(error.contains("LU.2") && error.contains("no p-tap contact"), "{error}");

    // A tap without a cut, and a cut without local interconnect
    let mut drawing = Drawing::default();
    tap(&mut drawing, Rect::new(-500, -500, 0, 0), PSDM);
    diffusion(&mut drawing, Rect::new(1000, 0, 2000, 1000), NSDM);
    assert!(latch_up(&drawing).is_err());
    drawing.add(LICON, Rect::new(-335, -335, -165, -165));
    assert!(latch_up(&drawing).is_err());
    drawing.add(LI, Rect::new(-415, -335, -85, -165));
    assert_eq!(latch_up_figures(&drawing).ndiff_to_ptap, Some(2165));
}

#[test]
fn diffusion_without_implant_is_refused() {
    let mut drawing = Drawing::default();
    contacted_tap(&mut drawing, 0, 0, PSDM);
    drawing.add(DIFF, Rect::new(1000, 0, 2000, 1000));
    let error = latch_up(&drawing).expect_err("diffusion of no type");
    assert!(error.contains("DIFF (1000, 0)-(2000, 1000)"), "{error}");
}

#[test]
fn drawing_without_diffusion_has_no_latch_up_figure() {
    let mut drawing = Drawing::default();
    contacted_tap(&mut drawing, 0, 0, PSDM);
    let found = latch_up_figures(&drawing);
    assert_eq!(found, LatchUpFigures { ndiff_to_ptap: None, ndiff_to_dnwell_ptap: None, pdiff_to_ntap: None });
    assert!(check_latch_up(&found).is_empty());
}
