// ============================================================================
// terminals.rs : strap figures of the source and drain columns
// ============================================================================

use crate::tiler::geometry::{Drawing, Rect};
use crate::tiler::measure::{Bound, Violation};
use crate::tiler::rules::{DIFF, LI, LICON, MCON, MET1};
use crate::tiler::unit::MCON_PITCH;

/// Farthest that a diffusion licon may lie from an mcon on its own local
/// interconnect, centre to centre in x or y, in nm. Mcons sit at their own
/// pitch over the licon array, so every licon lies within half a pitch of
/// one, and a missing mcon leaves a full pitch.
pub const LICON_TO_MCON_LIMIT: i64 = MCON_PITCH / 2;

/// Strap figures of one drawing. A source or drain column is the local
/// interconnect that holds diffusion licons.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TerminalFigures {
    /// Source and drain columns found.
    pub columns: usize,
    /// Worst distance in nm, the larger of x and y, from a diffusion
    /// licon's centre to the nearest mcon centre on the same column, or the
    /// column's length where it holds no mcon. None without any column.
    pub licon_to_mcon: Option<i64>,
    /// Longest length in nm of a column's licon array that its metal 1
    /// strap leaves uncovered, as a strap cut in one place does. Zero
    /// without any column.
    pub uncovered: i64,
}

pub fn measure(drawing: &Drawing) -> TerminalFigures {
    let diff: Vec<&Rect> = drawing.on(DIFF).collect();
    let li: Vec<&Rect> = drawing.on(LI).collect();
    let mcons: Vec<&Rect> = drawing.on(MCON).collect();
    let metal: Vec<&Rect> = drawing.on(MET1).collect();

    // Diffusion licons by the column that holds them
    let mut columns: Vec<(Rect, Vec<Rect>)> = Vec::new();
    for licon in drawing.on(LICON).filter(|licon| diff.iter().any(|shape| inside(licon, shape))) {
        let Some(strip) = li.iter().find(|shape| inside(licon, shape)) else {
            columns.push((*licon, vec![*licon]));
            continue;
        };
        match columns.iter_mut().find(|(column, _)| column == *strip) {
            Some((_, licons)) => licons.push(*licon),
            None => columns.push((**strip, vec![*licon])),
        }
    }

    let mut worst: Option<i64> = None;
    let mut uncovered = 0;
    for (strip, licons) in &columns {
        let on_strip: Vec<&&Rect> = mcons.iter().filter(|cut| inside(cut, strip)).collect();
        for licon in licons {
            let nearest = on_strip.iter().map(|cut| apart(cut, licon)).min().unwrap_or(strip.height());
            worst = Some(worst.map_or(nearest, |figure| figure.max(nearest)));
        }
        let array = licons.iter().copied().reduce(|a, b| a.union(&b)).expect("a column holds a licon");
        uncovered = uncovered.max(open_length(&metal, &array));
    }
    TerminalFigures { columns: columns.len(), licon_to_mcon: worst, uncovered }
}

/// Compare the figures with their limits.
pub fn check(figures: &TerminalFigures) -> Vec<Violation> {
    let mut violations = Vec::new();
    if let Some(figure) = figures.licon_to_mcon {
        if figure > LICON_TO_MCON_LIMIT {
            violations.push(Violation { rule: "terminal mcon", figure, limit: LICON_TO_MCON_LIMIT, bound: Bound::AtMost });
        }
    }
    if figures.uncovered > 0 {
        violations.push(Violation { rule: "terminal met1 gap", figure: figures.uncovered, limit: 0, bound: Bound::AtMost });
    }
    violations
}

/// Length of `array`, bottom to top, that no metal 1 rectangle spanning
/// it in x covers.
fn open_length(metal: &[&Rect], array: &Rect) -> i64 {
    let mut spans: Vec<(i64, i64)> = metal
        .iter()
        .filter(|shape| shape.x0 <= array.x0 && shape.x1 >= array.x1)
        .map(|shape| (shape.y0.max(array.y0), shape.y1.min(array.y1)))
        .filter(|(low, high)| low < high)
        .collect();
    spans.sort_unstable();
    let mut open = 0;
    let mut reached = array.y0;
    for (low, high) in spans {
        open += (low - reached).max(0);
        reached = reached.max(high);
    }
    open + (array.y1 - reached).max(0)
}

fn inside(inner: &Rect, outer: &Rect) -> bool {
    inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1
}

/// Distance between two centres, the larger of x and y.
fn apart(a: &Rect, b: &Rect) -> i64 {
    let dx = ((a.x0 + a.x1) - (b.x0 + b.x1)).abs();
    let dy = ((a.y0 + a.y1) - (b.y0 + b.y1)).abs();
    dx.max(dy) / 2
}
