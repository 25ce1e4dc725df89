// ============================================================================
// measure.rs : well, tap and HVI spacings of a drawing
// ============================================================================
//
// Neither the sign-off deck nor Magic runs hvdifftap.20 and hvdifftap.22, so
// these figures are taken from the generated geometry and compared here.

use std::fmt;

use crate::tiler::geometry::{Drawing, Rect};
use crate::tiler::rules::{
    Layer, DIFF, DNWELL, DNWELL_ENCLOSE_NWELL_HOLE, HVI, HVI_ENCLOSE_DIFFTAP, HV_NWELL_TO_PTAP, MV_NTAP_TO_PTAP, NSDM,
    NWELL, NWELL_ENCLOSE_DNWELL, PSDM, TAP,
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

/// A figure below its limit, both in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Violation {
    pub rule: &'static str,
    pub figure: i64,
    pub limit: i64,
}

impl fmt::Display for Violation {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}: {} nm, at least {} nm", self.rule, self.figure, self.limit)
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
            (figure < limit).then_some(Violation { rule, figure, limit })
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Measurement
// ----------------------------------------------------------------------------

pub fn measure(drawing: &Drawing) -> Result<WellFigures, String> {
    let dnwell = shapes(drawing, DNWELL, "DNWELL")?;
    let nwell = shapes(drawing, NWELL, "NWELL")?;
    let diff = shapes(drawing, DIFF, "DIFF")?;
    let tap = shapes(drawing, TAP, "TAP")?;
    let nsdm = shapes(drawing, NSDM, "NSDM")?;
    let psdm = shapes(drawing, PSDM, "PSDM")?;
    let hvi = shapes(drawing, HVI, "HVI")?;
    if diff.is_empty() && tap.is_empty() {
        return Err("drawing holds no diffusion or tap".to_string());
    }

    // Tap types
    let mut ntaps = Vec::new();
    let mut ptaps = Vec::new();
    for rect in &tap {
        if overlaps(&nsdm, rect) && overlaps(&psdm, rect) {
            return Err(format!("TAP {} lies under both NSDM and PSDM", describe(rect)));
        } else if covers(&nsdm, rect) {
            ntaps.push(*rect);
        } else if covers(&psdm, rect) {
            ptaps.push(*rect);
        } else {
            return Err(format!("TAP {} is not wholly under NSDM or PSDM", describe(rect)));
        }
    }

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
