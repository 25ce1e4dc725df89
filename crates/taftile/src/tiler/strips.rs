// ============================================================================
// strips.rs : tap strips that hold the latch-up rules
// ============================================================================

use std::collections::BTreeMap;

use crate::tiler::cell::{um, Description, DeviceKind, Pattern};
use crate::tiler::layout::{draw_with, Cell, Strips};
use crate::tiler::measure::{check_latch_up, latch_up, Violation};
use crate::tiler::pattern::{expand, Slot};
use crate::tiler::rules::LATCHUP_REACH;

/// Spread of the gate centroids that the layout check allows, in nm.
const CENTROID_LIMIT: f64 = 5.0;

/// A description whose array no set of strips can hold.
#[derive(Clone, Debug, PartialEq)]
pub struct StripError {
    pub key: String,
    pub message: String,
}

fn refuse(key: &str, message: String) -> StripError {
    StripError { key: key.to_string(), message }
}

// ----------------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------------

/// The array with the tap strips that the latch-up rules need, or the
/// reason why no set of strips can hold it.
pub fn draw(description: &Description) -> Result<Cell, StripError> {
    let strips = plan(description)?;
    Ok(draw_with(description, &strips))
}

/// The fewest tap strips that bring every diffusion of the array within the
/// reach of a tap contact. Strips lie symmetrically about the centre of the
/// array, in y between rows and in x between columns. Where the gate
/// centroids meet within the layout check's limit without strips, a set of
/// strips is taken only when they still do; a pattern whose centroids are
/// apart already is left for the layout check to fail. Among sets of one
/// size the smallest cell wins, then the one with fewer column strips.
pub fn plan(description: &Description) -> Result<Strips, StripError> {
    let plain = Strips::default();
    let base = draw_with(description, &plain);
    let base_spread = centroid_spread(description, &base);
    if description.guard_ring.is_none() {
        return match latch_up(&base.drawing) {
            Ok(figures) if check_latch_up(&figures).is_empty() => Ok(plain),
            _ => Err(refuse(
                "guard_ring",
                format!(
                    "an array without a guard ring has no tap, so its {} cannot meet the latch-up rule ({})",
                    diffusion_name(description.kind),
                    rule_name(description)
                ),
            )),
        };
    }
    if holds(&base) {
        return Ok(plain);
    }

    // Strips between every row and every column must hold, or nothing will
    let rows = expand(description).expect("description was checked when it was read");
    let (row_count, column_count) = (rows.len(), rows[0].len());
    let every = Strips { rows: (1..row_count).collect(), columns: (1..column_count).collect() };
    let densest = draw_with(description, &every);
    if let Some(problem) = breaks(&densest) {
        return Err(refuse(
            "w",
            format!(
                "a unit diffusion {} um wide and {} um high is too large: even with a tap strip between every row and column, {problem}",
                um(densest_unit_width(&densest)),
                um(description.w),
            ),
        ));
    }

    // Fewest strips first
    let allowed = if base_spread <= CENTROID_LIMIT { CENTROID_LIMIT } else { f64::INFINITY };
    for count in 1..=every.count() {
        let mut best: Option<(i64, usize, Strips)> = None;
        for row_strips in 0..=count {
            let column_strips = count - row_strips;
            let (Some(rows), Some(columns)) = (symmetric(row_count, row_strips), symmetric(column_count, column_strips)) else {
                continue;
            };
            let strips = Strips { rows, columns };
            let cell = draw_with(description, &strips);
            if !holds(&cell) || centroid_spread(description, &cell) > allowed + 1e-6 {
                continue;
            }
            let area = cell.boundary.width() * cell.boundary.height();
            if best.as_ref().is_none_or(|(least, columns, _)| (area, column_strips) < (*least, *columns)) {
                best = Some((area, column_strips, strips));
            }
        }
        if let Some((_, _, strips)) = best {
            return Ok(strips);
        }
    }
    Err(refuse(
        "pattern",
        format!(
            "every set of tap strips that holds the latch-up rule ({}) moves the gate centroids of these rows apart",
            rule_name(description)
        ),
    ))
}

/// True when the cell's latch-up figures are measured and within the reach.
fn holds(cell: &Cell) -> bool {
    breaks(cell).is_none()
}

/// What keeps a cell from the latch-up rules, if anything.
fn breaks(cell: &Cell) -> Option<String> {
    match latch_up(&cell.drawing) {
        Err(error) => Some(error),
        Ok(figures) => {
            let violations: Vec<Violation> = check_latch_up(&figures);
            let worst = violations.iter().max_by_key(|violation| violation.figure)?;
            Some(format!(
                "part of the diffusion lies {} um from the nearest tap contact, {} allows at most {} um",
                um(worst.figure),
                worst.rule,
                um(LATCHUP_REACH)
            ))
        }
    }
}

fn densest_unit_width(cell: &Cell) -> i64 {
    cell.drawing.on(crate::tiler::rules::DIFF).map(|rect| rect.width()).max().unwrap_or(0)
}

fn diffusion_name(kind: DeviceKind) -> &'static str {
    match kind {
        DeviceKind::Nfet => "n-diffusion",
        DeviceKind::Pfet => "p-diffusion",
    }
}

fn rule_name(description: &Description) -> &'static str {
    let isolated = description
        .guard_ring
        .as_ref()
        .is_some_and(|ring| ring.kind == crate::tiler::cell::RingKind::Isolated);
    match (description.kind, isolated) {
        (DeviceKind::Pfet, _) => "LU.3",
        (DeviceKind::Nfet, true) => "LU.2.1",
        (DeviceKind::Nfet, false) => "LU.2",
    }
}

// ----------------------------------------------------------------------------
// Places
// ----------------------------------------------------------------------------

/// `strips` gaps out of the count - 1 between `count` rows or columns,
/// spread evenly and mirrored about the centre, or None when no such set
/// exists (an odd number of strips needs a centre gap, so an even count).
pub fn symmetric(count: usize, strips: usize) -> Option<Vec<usize>> {
    if strips == 0 {
        return Some(Vec::new());
    }
    if strips >= count || (strips % 2 == 1 && count % 2 == 1) {
        return None;
    }
    let mut gaps = Vec::new();
    for index in 1..=strips / 2 {
        let gap = (2 * index * count + strips + 1) / (2 * (strips + 1));
        gaps.push(gap);
        gaps.push(count - gap);
    }
    if strips % 2 == 1 {
        gaps.push(count / 2);
    }
    gaps.sort_unstable();
    gaps.dedup();
    let valid = gaps.len() == strips && gaps.iter().all(|gap| (1..count).contains(gap));
    valid.then_some(gaps)
}

// ----------------------------------------------------------------------------
// Centroids
// ----------------------------------------------------------------------------

/// Greatest distance in nm between the gate centroids of two devices, in
/// any row for abba and interdigitated, over the whole array otherwise, as
/// the layout check groups them.
pub fn centroid_spread(description: &Description, cell: &Cell) -> f64 {
    let by_row = matches!(description.pattern, Pattern::Abba | Pattern::Interdigitated);
    let mut groups: BTreeMap<i64, BTreeMap<char, (f64, f64, f64)>> = BTreeMap::new();
    for (slot, gate) in &cell.gates {
        let Slot::Unit(letter) = slot else { continue };
        let group = if by_row { gate.y0 } else { 0 };
        let area = (gate.width() * gate.height()) as f64;
        let entry = groups.entry(group).or_default().entry(*letter).or_default();
        entry.0 += area * (gate.x0 + gate.x1) as f64 / 2.0;
        entry.1 += area * (gate.y0 + gate.y1) as f64 / 2.0;
        entry.2 += area;
    }
    let mut worst: f64 = 0.0;
    for devices in groups.values() {
        let centres: Vec<(f64, f64)> = devices.values().map(|(x, y, area)| (x / area, y / area)).collect();
        for first in &centres {
            for second in &centres {
                worst = worst.max((first.0 - second.0).hypot(first.1 - second.1));
            }
        }
    }
    worst
}
