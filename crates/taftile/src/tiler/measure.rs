// ============================================================================
// measure.rs : well, tap, HVI and latch-up figures of a drawing
// ============================================================================
//
// Neither the sign-off deck nor Magic runs hvdifftap.20 and hvdifftap.22, so
// these figures are taken from the generated geometry and compared here. The
// latch-up figures repeat Magic's LU checks, so that the tiler can place tap
// strips before sign-off sees the cell.

use std::fmt;

use crate::tiler::geometry::{Drawing, Rect};
use crate::tiler::rules::{
    Layer, DIFF, DNWELL, DNWELL_ENCLOSE_NWELL_HOLE, HVI, HVI_ENCLOSE_DIFFTAP, HV_NWELL_TO_PTAP, LATCHUP_REACH, LI, LICON,
    MV_NTAP_TO_PTAP, NSDM, NTAP_REACH_STEP, NWELL, NWELL_ENCLOSE_DNWELL, PSDM, PTAP_REACH_STEP, TAP,
};

/// Margin around the measured layers, so the grid always has open cells.
const FRAME_MARGIN: i64 = 5000;

// ----------------------------------------------------------------------------
// Figures and violations
// ----------------------------------------------------------------------------

/// Measured figures of one drawing in nm. Each is the Euclidean distance
/// rounded down to a whole nanometre, which keeps the comparison with a
/// whole-nanometre limit exact. A figure is None when the drawing holds no
/// pair of shapes for its rule.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct WellFigures {
    /// N-well reach outside the deep n-well edge (nwell.5).
    pub nwell_outside_dnwell: Option<i64>,
    /// N-well reach inside the deep n-well edge (nwell.6).
    pub nwell_inside_dnwell: Option<i64>,
    /// N+ tap to p+ tap spacing (diff/tap.20).
    pub ntap_to_ptap: Option<i64>,
    /// N-well to p+ tap spacing (hvdifftap.20).
    pub nwell_to_ptap: Option<i64>,
    /// HVI enclosure of diffusion and tap (hvdifftap.22).
    pub hvi_around_difftap: Option<i64>,
}

/// Worst distance in nm from a diffusion to the tap contacts that must reach
/// it: the least square grow of the contact cuts, kept in the wells that
/// Magic's deck keeps it in, that covers every such diffusion. Gate areas
/// count as diffusion, which Magic leaves out, so each figure is at least
/// Magic's. A figure is None when the drawing holds no such diffusion.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct LatchUpFigures {
    /// N-diffusion outside deep n-well to p-tap contact (LU.2).
    pub ndiff_to_ptap: Option<i64>,
    /// N-diffusion in deep n-well to p-tap contact in it (LU.2.1).
    pub ndiff_to_dnwell_ptap: Option<i64>,
    /// P-diffusion to n-tap contact (LU.3).
    pub pdiff_to_ntap: Option<i64>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Bound {
    AtLeast,
    AtMost,
}

/// A figure on the wrong side of its limit, both in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Violation {
    pub rule: &'static str,
    pub figure: i64,
    pub limit: i64,
    pub bound: Bound,
}

impl fmt::Display for Violation {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let bound = match self.bound {
            Bound::AtLeast => "at least",
            Bound::AtMost => "at most",
        };
        write!(formatter, "{}: {} nm, {bound} {} nm", self.rule, self.figure, self.limit)
    }
}

/// Compare every figure with its rule value.
pub fn check(figures: &WellFigures) -> Vec<Violation> {
    let rules = [
        ("nwell.5",      figures.nwell_outside_dnwell, NWELL_ENCLOSE_DNWELL),
        ("nwell.6",      figures.nwell_inside_dnwell,  DNWELL_ENCLOSE_NWELL_HOLE),
        ("diff/tap.20",  figures.ntap_to_ptap,         MV_NTAP_TO_PTAP),
        ("hvdifftap.20", figures.nwell_to_ptap,        HV_NWELL_TO_PTAP),
        ("hvdifftap.22", figures.hvi_around_difftap,   HVI_ENCLOSE_DIFFTAP),
    ];
    rules
        .into_iter()
        .filter_map(|(rule, figure, limit)| {
            let figure = figure?;
            (figure < limit).then_some(Violation { rule, figure, limit, bound: Bound::AtLeast })
        })
        .collect()
}

/// Compare every latch-up figure with the tap reach.
pub fn check_latch_up(figures: &LatchUpFigures) -> Vec<Violation> {
    let rules = [
        ("LU.2",   figures.ndiff_to_ptap),
        ("LU.2.1", figures.ndiff_to_dnwell_ptap),
        ("LU.3",   figures.pdiff_to_ntap),
    ];
    rules
        .into_iter()
        .filter_map(|(rule, figure)| {
            let figure = figure?;
            (figure > LATCHUP_REACH).then_some(Violation { rule, figure, limit: LATCHUP_REACH, bound: Bound::AtMost })
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Measurement
// ----------------------------------------------------------------------------

/// The front-end layers that both measurements read, each shape with area.
struct FrontEnd {
    dnwell: Vec<Rect>,
    nwell: Vec<Rect>,
    diff: Vec<Rect>,
    tap: Vec<Rect>,
    nsdm: Vec<Rect>,
    psdm: Vec<Rect>,
}

impl FrontEnd {
    fn read(drawing: &Drawing) -> Result<FrontEnd, String> {
        Ok(FrontEnd {
            dnwell: shapes(drawing, DNWELL, "DNWELL")?,
            nwell: shapes(drawing, NWELL, "NWELL")?,
            diff: shapes(drawing, DIFF, "DIFF")?,
            tap: shapes(drawing, TAP, "TAP")?,
            nsdm: shapes(drawing, NSDM, "NSDM")?,
            psdm: shapes(drawing, PSDM, "PSDM")?,
        })
    }
}

pub fn measure(drawing: &Drawing) -> Result<WellFigures, String> {
    let FrontEnd { dnwell, nwell, diff, tap, nsdm, psdm } = FrontEnd::read(drawing)?;
    let hvi = shapes(drawing, HVI, "HVI")?;
    if diff.is_empty() && tap.is_empty() {
        return Err("drawing holds no diffusion or tap".to_string());
    }

    let (ntaps, ptaps) = by_implant(&tap, "TAP", &nsdm, &psdm)?;

    // Deep n-well edge
    let (nwell_outside_dnwell, nwell_inside_dnwell) = if dnwell.is_empty() {
        (None, None)
    } else {
        let grid = Grid::new(frame(&[&dnwell, &nwell]), &[&dnwell, &nwell]);
        let in_dnwell = grid.cover(&dnwell);
        let in_nwell = grid.cover(&nwell);
        let open = grid.cells(|cell| !in_dnwell[cell] && !in_nwell[cell]);
        let outside = grid.cells(|cell| !in_dnwell[cell]);
        let hole = grid.cells(|cell| in_dnwell[cell] && !in_nwell[cell]);
        (distance(&dnwell, &open), distance(&outside, &hole))
    };

    // HVI enclosure
    let difftap: Vec<Rect> = diff.iter().chain(&tap).copied().collect();
    let grid = Grid::new(frame(&[&hvi, &difftap]), &[&hvi]);
    let in_hvi = grid.cover(&hvi);
    let outside_hvi = grid.cells(|cell| !in_hvi[cell]);

    Ok(WellFigures {
        nwell_outside_dnwell,
        nwell_inside_dnwell,
        ntap_to_ptap: distance(&ntaps, &ptaps),
        nwell_to_ptap: distance(&nwell, &ptaps),
        hvi_around_difftap: distance(&difftap, &outside_hvi),
    })
}

/// Split rectangles into those under NSDM and those under PSDM, refusing
/// any under both or wholly under neither.
fn by_implant(rects: &[Rect], name: &str, nsdm: &[Rect], psdm: &[Rect]) -> Result<(Vec<Rect>, Vec<Rect>), String> {
    let mut under_nsdm = Vec::new();
    let mut under_psdm = Vec::new();
    for rect in rects {
        if overlaps(nsdm, rect) && overlaps(psdm, rect) {
            return Err(format!("{name} {} lies under both NSDM and PSDM", describe(rect)));
        } else if covers(nsdm, rect) {
            under_nsdm.push(*rect);
        } else if covers(psdm, rect) {
            under_psdm.push(*rect);
        } else {
            return Err(format!("{name} {} is not wholly under NSDM or PSDM", describe(rect)));
        }
    }
    Ok((under_nsdm, under_psdm))
}

// ----------------------------------------------------------------------------
// Latch-up reach
// ----------------------------------------------------------------------------

/// Latch-up figures of a drawing. Tap contacts are the LICON parts on tap
/// under local interconnect, as Magic reads them, p-tap contacts outside
/// n-well and n-tap contacts inside it. A diffusion that no contact reaches
/// at all is an error, never a pass.
pub fn latch_up(drawing: &Drawing) -> Result<LatchUpFigures, String> {
    let FrontEnd { dnwell, nwell, diff, tap, nsdm, psdm } = FrontEnd::read(drawing)?;
    let licon = shapes(drawing, LICON, "LICON")?;
    let li = shapes(drawing, LI, "LI")?;
    let (ndiff, pdiff) = by_implant(&diff, "DIFF", &nsdm, &psdm)?;
    let (ntaps, ptaps) = by_implant(&tap, "TAP", &nsdm, &psdm)?;
    let Some(bounds) = drawing.bounds() else {
        return Ok(LatchUpFigures { ndiff_to_ptap: None, ndiff_to_dnwell_ptap: None, pdiff_to_ntap: None });
    };

    // Contacts, each cut clipped to its tap, its local interconnect and its well
    let contacts = |taps: &[Rect], inside: &[&[Rect]], outside: &[&[Rect]]| -> Vec<Rect> {
        let mut all_inside: Vec<&[Rect]> = vec![taps, &li];
        all_inside.extend_from_slice(inside);
        licon
            .iter()
            .filter(|cut| overlaps(taps, cut))
            .flat_map(|cut| clip(cut, &all_inside, outside))
            .collect()
    };
    let pieces = |rects: &[Rect], inside: &[&[Rect]], outside: &[&[Rect]]| -> Vec<Rect> {
        rects.iter().flat_map(|rect| clip(rect, inside, outside)).collect()
    };

    // Room for the longest reach that is tried
    let cap = 2 * (bounds.width() + bounds.height()) + LATCHUP_REACH;
    let frame = bounds.grow(cap + FRAME_MARGIN);
    let region = |inside: &[&[Rect]], outside: &[&[Rect]]| Some(clip(&frame, inside, outside));

    let lu2 = Reach {
        rule: "LU.2",
        what: "n-diffusion",
        tap: "p-tap",
        contacts: contacts(&ptaps, &[], &[&nwell, &dnwell]),
        allowed: if nwell.is_empty() && dnwell.is_empty() { None } else { region(&[], &[&nwell, &dnwell]) },
        step: PTAP_REACH_STEP,
        targets: pieces(&ndiff, &[], &[&dnwell]),
    };
    let lu2_1 = Reach {
        rule: "LU.2.1",
        what: "n-diffusion in deep n-well",
        tap: "p-tap in deep n-well",
        contacts: contacts(&ptaps, &[&dnwell], &[&nwell]),
        allowed: region(&[&dnwell], &[&nwell]),
        step: PTAP_REACH_STEP,
        targets: pieces(&ndiff, &[&dnwell], &[]),
    };
    let mut pdiff_targets = pieces(&pdiff, &[], &[&dnwell]);
    pdiff_targets.extend(pieces(&pdiff, &[&dnwell, &nwell], &[]));
    let lu3 = Reach {
        rule: "LU.3",
        what: "p-diffusion",
        tap: "n-tap",
        contacts: contacts(&ntaps, &[&nwell], &[]),
        allowed: region(&[&nwell], &[]),
        step: NTAP_REACH_STEP,
        targets: pdiff_targets,
    };
    Ok(LatchUpFigures {
        ndiff_to_ptap: lu2.figure(cap)?,
        ndiff_to_dnwell_ptap: lu2_1.figure(cap)?,
        pdiff_to_ntap: lu3.figure(cap)?,
    })
}

/// Contacts grown in steps, each step clipped to the allowed region, as
/// Magic's deck builds ptap_reach, dptap_reach and ntap_reach.
struct Reach {
    rule: &'static str,
    what: &'static str,
    tap: &'static str,
    contacts: Vec<Rect>,
    /// None where nothing stops the reach.
    allowed: Option<Vec<Rect>>,
    step: i64,
    targets: Vec<Rect>,
}

impl Reach {
    /// Least whole-nanometre reach that covers every target, found by
    /// bisection on either side of the rule's reach, so that the figure
    /// exceeds the rule's reach exactly when that reach leaves a target
    /// uncovered.
    fn figure(&self, cap: i64) -> Result<Option<i64>, String> {
        let Some(first) = self.targets.first() else {
            return Ok(None);
        };
        if self.contacts.is_empty() {
            return Err(format!("{}: {} {} and no {} contact", self.rule, self.what, describe(first), self.tap));
        }
        let (mut low, mut high) = if self.covers_at(LATCHUP_REACH) {
            (-1, LATCHUP_REACH)
        } else if self.covers_at(cap) {
            (LATCHUP_REACH, cap)
        } else {
            let left = self.uncovered(cap).unwrap_or(*first);
            return Err(format!(
                "{}: {} {} lies beyond the reach of every {} contact",
                self.rule,
                self.what,
                describe(&left),
                self.tap
            ));
        };
        while high - low > 1 {
            let middle = low + (high - low) / 2;
            if self.covers_at(middle) {
                high = middle;
            } else {
                low = middle;
            }
        }
        Ok(Some(high))
    }

    fn covers_at(&self, distance: i64) -> bool {
        self.uncovered(distance).is_none()
    }

    /// First target that the reach of `distance` leaves partly uncovered.
    fn uncovered(&self, distance: i64) -> Option<Rect> {
        let reach = self.reach(distance);
        self.targets.iter().find(|target| !covers(&reach, target)).copied()
    }

    fn reach(&self, distance: i64) -> Vec<Rect> {
        let Some(allowed) = &self.allowed else {
            return joined_cuts(&self.contacts, 2 * distance).iter().map(|rect| rect.grow(distance)).collect();
        };
        let steps = steps(distance, self.step);
        let mut reach = joined_cuts(&self.contacts, 2 * steps.first().copied().unwrap_or(0));
        for step in steps {
            reach = reach
                .iter()
                .map(|rect| rect.grow(step))
                .flat_map(|grown| allowed.iter().filter_map(move |part| intersection(&grown, part)))
                .collect();
            if allowed.len() > 1 {
                reach = union(&reach);
            }
        }
        reach
    }
}

/// Grow steps for a reach of `distance`: whole steps, then the rest, as
/// 17 x 0.84 um + 0.635 um for the p-tap reach of Magic's deck.
fn steps(distance: i64, step: i64) -> Vec<i64> {
    if distance <= 0 {
        return Vec::new();
    }
    let whole = (distance - 1) / step;
    let mut list = vec![step; whole as usize];
    list.push(distance - whole * step);
    list
}

/// Cuts in one row or column with gaps of at most `gap` joined into bars.
/// The union of the bars grown by at least gap / 2 equals the union of the
/// cuts grown by the same, so the reach is unchanged and far fewer
/// rectangles are carried.
fn joined_cuts(cuts: &[Rect], gap: i64) -> Vec<Rect> {
    let along = |rects: Vec<Rect>, horizontal: bool| -> Vec<Rect> {
        let key = |rect: &Rect| if horizontal { (rect.y0, rect.y1, rect.x0) } else { (rect.x0, rect.x1, rect.y0) };
        let mut sorted = rects;
        sorted.sort_by_key(key);
        let mut bars: Vec<Rect> = Vec::new();
        for rect in sorted {
            if let Some(last) = bars.last_mut() {
                let same_line = if horizontal { (last.y0, last.y1) == (rect.y0, rect.y1) } else { (last.x0, last.x1) == (rect.x0, rect.x1) };
                let space = if horizontal { rect.x0 - last.x1 } else { rect.y0 - last.y1 };
                if same_line && space <= gap {
                    *last = last.union(&rect);
                    continue;
                }
            }
            bars.push(rect);
        }
        bars
    };
    along(along(cuts.to_vec(), true), false)
}

/// The union of rectangles as disjoint rectangles.
fn union(rects: &[Rect]) -> Vec<Rect> {
    let Some(bounds) = rects.iter().copied().reduce(|a, b| a.union(&b)) else {
        return Vec::new();
    };
    let grid = Grid::new(bounds, &[rects]);
    let inside = grid.cover(rects);
    joined(grid.cells(|cell| inside[cell]))
}

/// The parts of `rect` inside every layer of `inside` and outside every
/// layer of `outside`, as disjoint rectangles.
fn clip(rect: &Rect, inside: &[&[Rect]], outside: &[&[Rect]]) -> Vec<Rect> {
    let local = |layer: &&[Rect]| -> Vec<Rect> { layer.iter().filter_map(|other| intersection(other, rect)).collect() };
    let inside: Vec<Vec<Rect>> = inside.iter().map(local).collect();
    let outside: Vec<Vec<Rect>> = outside.iter().map(local).collect();
    let layers: Vec<&[Rect]> = inside.iter().chain(&outside).map(Vec::as_slice).collect();
    let grid = Grid::new(*rect, &layers);
    let covered_inside: Vec<Vec<bool>> = inside.iter().map(|layer| grid.cover(layer)).collect();
    let covered_outside: Vec<Vec<bool>> = outside.iter().map(|layer| grid.cover(layer)).collect();
    joined(grid.cells(|cell| {
        covered_inside.iter().all(|layer| layer[cell]) && !covered_outside.iter().any(|layer| layer[cell])
    }))
}

/// Runs of equal span in touching grid rows joined into one rectangle.
fn joined(runs: Vec<Rect>) -> Vec<Rect> {
    let mut sorted = runs;
    sorted.sort_by_key(|rect| (rect.x0, rect.x1, rect.y0));
    let mut merged: Vec<Rect> = Vec::new();
    for rect in sorted {
        match merged.last_mut() {
            Some(last) if (last.x0, last.x1, last.y1) == (rect.x0, rect.x1, rect.y0) => last.y1 = rect.y1,
            _ => merged.push(rect),
        }
    }
    merged
}

/// Rectangles on one layer, refusing any without area.
fn shapes(drawing: &Drawing, layer: Layer, name: &str) -> Result<Vec<Rect>, String> {
    let rects: Vec<Rect> = drawing.on(layer).copied().collect();
    match rects.iter().find(|rect| rect.width() <= 0 || rect.height() <= 0) {
        Some(rect) => Err(format!("{name} {} has no area", describe(rect))),
        None => Ok(rects),
    }
}

fn describe(rect: &Rect) -> String {
    format!("({}, {})-({}, {})", rect.x0, rect.y0, rect.x1, rect.y1)
}

// ----------------------------------------------------------------------------
// Distances
// ----------------------------------------------------------------------------

/// Least distance between two sets of closed rectangles, rounded down.
fn distance(first: &[Rect], second: &[Rect]) -> Option<i64> {
    let mut least: Option<i64> = None;
    for a in first {
        for b in second {
            let squared = squared_distance(a, b);
            if least.is_none_or(|value| squared < value) {
                least = Some(squared);
                if squared == 0 {
                    return Some(0);
                }
            }
        }
    }
    least.map(i64::isqrt)
}

fn squared_distance(a: &Rect, b: &Rect) -> i64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    dx * dx + dy * dy
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let x0 = a.x0.max(b.x0);
    let y0 = a.y0.max(b.y0);
    let x1 = a.x1.min(b.x1);
    let y1 = a.y1.min(b.y1);
    (x0 < x1 && y0 < y1).then_some(Rect { x0, y0, x1, y1 })
}

/// True when the rectangles share area with `rect`.
fn overlaps(rects: &[Rect], rect: &Rect) -> bool {
    rects.iter().any(|other| intersection(other, rect).is_some())
}

/// True when the union of the rectangles holds all of `rect`.
fn covers(rects: &[Rect], rect: &Rect) -> bool {
    let pieces: Vec<Rect> = rects.iter().filter_map(|other| intersection(other, rect)).collect();
    let grid = Grid::new(*rect, &[&pieces]);
    grid.cover(&pieces).iter().all(|&inside| inside)
}

/// Bounding box of the rectangles grown by the frame margin.
fn frame(layers: &[&[Rect]]) -> Rect {
    layers
        .iter()
        .flat_map(|rects| rects.iter())
        .copied()
        .reduce(|a, b| a.union(&b))
        .expect("frame holds at least one rectangle")
        .grow(FRAME_MARGIN)
}

// ----------------------------------------------------------------------------
// Compressed grid
// ----------------------------------------------------------------------------

/// Cells between consecutive rectangle edges inside a frame. Cell
/// `row * columns + column` spans xs[column]..xs[column + 1] and
/// ys[row]..ys[row + 1].
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    /// Every rectangle must lie inside the frame.
    fn new(frame: Rect, layers: &[&[Rect]]) -> Grid {
        let mut xs = vec![frame.x0, frame.x1];
        let mut ys = vec![frame.y0, frame.y1];
        for rect in layers.iter().flat_map(|rects| rects.iter()) {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Grid { xs, ys }
    }

    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    /// Which cells the union of the rectangles covers.
    fn cover(&self, rects: &[Rect]) -> Vec<bool> {
        let mut inside = vec![false; self.columns() * self.rows()];
        let index = |edges: &[i64], value: i64| edges.binary_search(&value).expect("edge is on the grid");
        for rect in rects {
            let (column0, column1) = (index(&self.xs, rect.x0), index(&self.xs, rect.x1));
            for row in index(&self.ys, rect.y0)..index(&self.ys, rect.y1) {
                inside[row * self.columns() + column0..row * self.columns() + column1].fill(true);
            }
        }
        inside
    }

    /// The chosen cells, joined into runs along each row.
    fn cells(&self, chosen: impl Fn(usize) -> bool) -> Vec<Rect> {
        let mut runs = Vec::new();
        for row in 0..self.rows() {
            let mut start: Option<usize> = None;
            for column in 0..=self.columns() {
                let taken = column < self.columns() && chosen(row * self.columns() + column);
                match (start, taken) {
                    (None, true) => start = Some(column),
                    (Some(first), false) => {
                        runs.push(Rect {
                            x0: self.xs[first],
                            y0: self.ys[row],
                            x1: self.xs[column],
                            y1: self.ys[row + 1],
                        });
                        start = None;
                    }
                    _ => {}
                }
            }
        }
        runs
    }
}
