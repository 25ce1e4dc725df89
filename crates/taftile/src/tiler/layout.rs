// ============================================================================
// layout.rs : unit devices, tiler, tracks, straps and guard rings
// ============================================================================

use std::collections::BTreeMap;

use crate::tiler::cell::{Description, DeviceKind, GuardRing, RingDescription, RingKind, MIN_RING_WIDTH};
use crate::tiler::geometry::{Drawing, Rect};
use crate::tiler::pattern::{expand, Slot};
use crate::tiler::rules::*;

// ----------------------------------------------------------------------------
// Derived dimensions
// ----------------------------------------------------------------------------

/// Source or drain strip at either end of a unit.
const OUTER_SD: i64 = LICON_TO_GATE + LICON_SIZE + DIFF_ENCLOSE_LICON_ONE;
/// Source or drain strip between two fingers.
const INNER_SD: i64 = 2 * LICON_TO_GATE + LICON_SIZE;
/// Gap from the diffusion to the poly bar that joins the fingers.
const BAR_GAP: i64 = POLY_LICON_TO_DIFF - POLY_ENCLOSE_LICON_ONE;
/// Height of the poly bar.
const BAR_HEIGHT: i64 = LICON_SIZE + 2 * POLY_ENCLOSE_LICON_ONE;
/// Metal 1 track width, set by via 1 with its enclosure.
const TRACK_WIDTH: i64 = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1;
const TRACK_PITCH: i64 = TRACK_WIDTH + MET1_SPACE;
/// Clearance from the diffusion or the poly bar to the first track.
const TRACK_CLEARANCE: i64 = 200;
/// Metal 2 strap width, set by via 1 with its enclosure.
const STRAP_WIDTH: i64 = VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1;
const STRAP_PITCH: i64 = STRAP_WIDTH + MET2_SPACE;
/// How far tracks run past the outermost diffusion.
const TRACK_OVERHANG: i64 = 200;
const LICON_PITCH: i64 = LICON_SIZE + LICON_SPACE;
const MCON_PITCH: i64 = MCON_SIZE + MCON_SPACE;

// Rules that the fixed dimensions above meet by construction
const _: () = {
    assert!(OUTER_SD >= DIFF_PAST_GATE);
    assert!(DIFF_ENCLOSE_LICON_ONE >= DIFF_ENCLOSE_LICON);
    assert!(TRACK_OVERHANG + DIFF_ENCLOSE_LICON_ONE >= MET1_ENCLOSE_MCON_ONE);
    assert!(INNER_SD >= POLY_SPACE);
    assert!(BAR_GAP >= POLY_TO_DIFF);
    assert!(BAR_GAP + POLY_ENCLOSE_LICON_ONE - NPC_ENCLOSE_LICON + DIFF_ENCLOSE_LICON_ONE >= DIFF_LICON_TO_NPC);
    assert!(LICON_SIZE + 2 * NPC_ENCLOSE_LICON >= NPC_WIDTH);
    assert!(MV_NDIFF_TO_PTAP >= MV_DIFF_TO_TAP);
    assert!(TRACK_WIDTH >= MCON_SIZE + 2 * MET1_ENCLOSE_MCON && TRACK_WIDTH >= MET1_WIDTH);
    assert!(TRACK_PITCH - VIA1_SIZE >= VIA1_SPACE && STRAP_PITCH - VIA1_SIZE >= VIA1_SPACE);
    assert!(STRAP_WIDTH >= MET2_WIDTH);
    assert!(G5V0D10V5_MIN_W + 2 * HVNTM_ENCLOSE >= HVNTM_WIDTH);
    assert!(MIN_RING_WIDTH + 2 * IMPLANT_ENCLOSE >= IMPLANT_WIDTH);
    assert!(MIN_RING_WIDTH >= MCON_SIZE + 2 * MET1_ENCLOSE_MCON);
    assert!(MIN_RING_WIDTH >= VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1);
    assert!(MV_DIFF_SPACE + 2 * DIFF_ENCLOSE_LICON_ONE >= MCON_SPACE);
    assert!(HVI_ENCLOSE >= HVI_ENCLOSE_DIFFTAP);
    assert!(HV_NWELL_TO_PTAP + NWELL_ENCLOSE_MV_NTAP >= MV_NTAP_TO_PTAP);
    assert!(HV_NWELL_TO_PTAP >= PTAP_TO_NWELL);
    assert!(DNWELL_ENCLOSE_NWELL_HOLE + NWELL_ENCLOSE_DNWELL >= NWELL_WIDTH);
    assert!(HV_NWELL_TO_PTAP + DNWELL_ENCLOSE_NWELL_HOLE > IMPLANT_ENCLOSE);
    assert!(MV_NDIFF_TO_PTAP + HV_NWELL_TO_PTAP >= HV_NDIFF_TO_NWELL);
    assert!(2 * (DNWELL_ENCLOSE_NWELL_HOLE + HV_NWELL_TO_PTAP + MIN_RING_WIDTH) >= DNWELL_WIDTH);
};

/// Positions of cuts of `size` at `pitch`, centred in the span [start, end].
fn cuts(start: i64, end: i64, size: i64, pitch: i64) -> Vec<i64> {
    let span = end - start;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let used = (count - 1) * pitch + size;
    let first = snap_down(start + (span - used) / 2);
    (0..count).map(|index| first + index * pitch).collect()
}

/// Geometry of one unit device, relative to the lower-left corner of its
/// diffusion.
#[derive(Clone, Debug)]
pub struct UnitFrame {
    pub diff_width: i64,
    pub w: i64,
    pub l: i64,
    /// Left edge of each gate finger.
    pub gates: Vec<i64>,
    /// Left edge of the contacts of each source or drain column.
    pub columns: Vec<i64>,
    /// Lower edge of each diffusion contact in a column.
    pub contact_rows: Vec<i64>,
    /// Left edge of each poly contact in the bar.
    pub bar_contacts: Vec<i64>,
}

impl UnitFrame {
    pub fn new(w: i64, l: i64, fingers: usize) -> UnitFrame {
        let fingers = fingers as i64;
        let diff_width = 2 * OUTER_SD + fingers * l + (fingers - 1) * INNER_SD;
        let gates = (0..fingers).map(|index| OUTER_SD + index * (l + INNER_SD)).collect::<Vec<_>>();
        let columns = (0..=fingers)
            .map(|index| DIFF_ENCLOSE_LICON_ONE + index * (l + INNER_SD))
            .collect();
        let contact_rows = cuts(DIFF_ENCLOSE_LICON_ONE, w - DIFF_ENCLOSE_LICON_ONE, LICON_SIZE, LICON_PITCH);
        let bar_start = gates[0] + POLY_ENCLOSE_LICON;
        let bar_end = gates[gates.len() - 1] + l - POLY_ENCLOSE_LICON;
        let bar_contacts = cuts(bar_start, bar_end, LICON_SIZE, LICON_PITCH);
        UnitFrame { diff_width, w, l, gates, columns, contact_rows, bar_contacts }
    }

    pub fn bar(&self) -> Rect {
        let x0 = self.gates[0];
        let x1 = self.gates[self.gates.len() - 1] + self.l;
        Rect::new(x0, self.w + BAR_GAP, x1, self.w + BAR_GAP + BAR_HEIGHT)
    }

    /// Lower edge of the poly contacts in the bar.
    fn bar_contact_y(&self) -> i64 {
        self.w + BAR_GAP + POLY_ENCLOSE_LICON_ONE
    }
}

// ----------------------------------------------------------------------------
// Rows and tracks
// ----------------------------------------------------------------------------

/// Nets of the source/drain tracks and of the gate tracks, the bulk net
/// outermost when dummies use it.
fn track_nets(description: &Description, has_dummies: bool) -> (Vec<String>, Vec<String>) {
    let order = |nets: Vec<&String>| -> Vec<String> {
        let mut list: Vec<String> = description
            .ports
            .iter()
            .filter(|port| nets.contains(port) && **port != description.bulk)
            .cloned()
            .collect();
        if has_dummies || nets.contains(&&description.bulk) {
            list.push(description.bulk.clone());
        }
        list
    };
    let diffusion: Vec<&String> = description
        .devices
        .iter()
        .flat_map(|device| [&device.drain, &device.source])
        .collect();
    let gates: Vec<&String> = description.devices.iter().map(|device| &device.gate).collect();
    (order(diffusion), order(gates))
}

/// Net on each source or drain column of a unit, from the left.
fn column_nets(description: &Description, slot: Slot) -> (Vec<String>, String) {
    let columns = description.fingers + 1;
    match slot {
        Slot::Dummy => (vec![description.bulk.clone(); columns], description.bulk.clone()),
        Slot::Unit(letter) => {
            let device = description.device(letter).expect("pattern letters are checked");
            let nets = (0..columns)
                .map(|index| if index % 2 == 0 { device.source.clone() } else { device.drain.clone() })
                .collect();
            (nets, device.gate.clone())
        }
    }
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

/// The finished cell: its drawing with the boundary's lower-left corner at
/// the origin.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub drawing: Drawing,
    pub boundary: Rect,
    /// Gate rectangle of every unit, with its slot, for centroid checks.
    pub gates: Vec<(Slot, Rect)>,
}

/// Tap strips on the bulk net inside the inner guard ring. A strip at row
/// g lies between rows g - 1 and g, counted from the bottom, and one at
/// column k between columns k - 1 and k, counted from the left, dummies
/// included.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Strips {
    pub rows: Vec<usize>,
    pub columns: Vec<usize>,
}

impl Strips {
    pub fn is_empty(&self) -> bool {
        self.rows.is_empty() && self.columns.is_empty()
    }

    pub fn count(&self) -> usize {
        self.rows.len() + self.columns.len()
    }
}

/// Diffusion to strip tap spacing of a column strip. The strip must sit at
/// least as far from the n-diffusion as the ring does (diff/tap.15b), and
/// for an n array the HVNTM of the columns on either side, grown 0.185 um
/// from the diffusion, must keep the HVNTM spacing across the strip
/// (hvntm.2).
pub fn column_strip_space(kind: DeviceKind, width: i64) -> i64 {
    match kind {
        DeviceKind::Nfet => MV_NDIFF_TO_PTAP.max(snap_up((HVNTM_SPACE + 2 * HVNTM_ENCLOSE - width + 1) / 2)),
        DeviceKind::Pfet => MV_NDIFF_TO_PTAP,
    }
}

/// The array with the given tap strips. Strips need a guard ring and are
/// left out without one.
pub fn draw_with(description: &Description, strips: &Strips) -> Cell {
    let rows = expand(description).expect("description was checked when it was read");
    let frame = UnitFrame::new(description.w, description.l, description.fingers);
    let no_strips = Strips::default();
    let strips = if description.guard_ring.is_some() { strips } else { &no_strips };
    let strip_width = description.guard_ring.as_ref().map_or(MIN_RING_WIDTH, |ring| ring.width);
    let has_dummies = rows.iter().flatten().any(|slot| *slot == Slot::Dummy);
    let (sd_nets, gate_nets) = track_nets(description, has_dummies);

    let mut drawing = Drawing::default();
    let mut gates = Vec::new();

    // Row frame: source/drain tracks below the diffusion, gate tracks above
    let sd_track = |index: usize| -> i64 { -TRACK_CLEARANCE - TRACK_WIDTH / 2 - index as i64 * TRACK_PITCH };
    let bar = frame.bar();
    let gate_track = |index: usize| -> i64 { bar.y1 + TRACK_CLEARANCE + TRACK_WIDTH / 2 + index as i64 * TRACK_PITCH };
    let row_bottom = sd_track(sd_nets.len() - 1) - TRACK_WIDTH / 2;
    let row_top = gate_track(gate_nets.len() - 1) + TRACK_WIDTH / 2;
    let row_pitch = row_top - row_bottom + MET1_SPACE;
    let unit_pitch = frame.diff_width + MV_DIFF_SPACE;
    let columns = rows[0].len();

    // Unit origins, opened up where a strip runs between two rows or columns
    let column_space = column_strip_space(description.kind, strip_width);
    let column_extra = 2 * column_space + strip_width - MV_DIFF_SPACE;
    let row_extra = strip_width + MET1_SPACE;
    let before = |list: &[usize], index: usize| list.iter().filter(|gap| **gap <= index).count() as i64;
    let column_x = |column: usize| column as i64 * unit_pitch + before(&strips.columns, column) * column_extra;
    let row_y = |row: usize| row as i64 * row_pitch + before(&strips.rows, row) * row_extra;

    let track_x0 = -TRACK_OVERHANG;
    let track_x1 = column_x(columns - 1) + frame.diff_width + TRACK_OVERHANG;

    // Track centres of every net, per row
    let mut net_tracks: BTreeMap<String, Vec<i64>> = BTreeMap::new();

    // Diffusion and poly extents of every unit, for the implants
    let mut unit_boxes: Vec<(usize, usize, Rect, Rect)> = Vec::new();

    for (row_index, row) in rows.iter().enumerate() {
        let oy = row_y(row_index);

        // Tracks
        for (index, net) in sd_nets.iter().enumerate() {
            let y = oy + sd_track(index);
            drawing.add(MET1, Rect::new(track_x0, y - TRACK_WIDTH / 2, track_x1, y + TRACK_WIDTH / 2));
            net_tracks.entry(net.clone()).or_default().push(y);
        }
        for (index, net) in gate_nets.iter().enumerate() {
            let y = oy + gate_track(index);
            drawing.add(MET1, Rect::new(track_x0, y - TRACK_WIDTH / 2, track_x1, y + TRACK_WIDTH / 2));
            net_tracks.entry(net.clone()).or_default().push(y);
        }

        // Units
        for (column, slot) in row.iter().enumerate() {
            let ox = column_x(column);
            let (nets, gate_net) = column_nets(description, *slot);
            let sd_y: Vec<i64> = nets
                .iter()
                .map(|net| oy + sd_track(sd_nets.iter().position(|n| n == net).expect("track per net")))
                .collect();
            let gate_y = oy + gate_track(gate_nets.iter().position(|n| *n == gate_net).expect("track per net"));
            draw_unit(&mut drawing, &frame, ox, oy, &sd_y, gate_y);
            for gate_x in &frame.gates {
                gates.push((*slot, Rect::new(ox + gate_x, oy, ox + gate_x + frame.l, oy + frame.w)));
            }
            let bar = frame.bar();
            unit_boxes.push((
                row_index,
                column,
                Rect::new(ox, oy, ox + frame.diff_width, oy + frame.w),
                Rect::new(ox + bar.x0, oy - POLY_ENDCAP, ox + bar.x1, oy + bar.y1),
            ));
        }
    }

    // Implant and HVNTM over each block of units between strips, so that no
    // strip lies under the device implant
    let diff_box = drawing.bounds_on(DIFF).expect("at least one unit");
    let poly_box = drawing.bounds_on(POLY).expect("at least one unit");
    let (device_implant, ring_implant) = match description.kind {
        DeviceKind::Nfet => (NSDM, PSDM),
        DeviceKind::Pfet => (PSDM, NSDM),
    };
    let mut blocks: BTreeMap<(i64, i64), (Rect, Rect)> = BTreeMap::new();
    for (row, column, diff, poly) in &unit_boxes {
        let block = (before(&strips.rows, *row), before(&strips.columns, *column));
        let entry = blocks.entry(block).or_insert((*diff, *poly));
        *entry = (entry.0.union(diff), entry.1.union(poly));
    }
    for (block_diff, block_poly) in blocks.values() {
        drawing.add(device_implant, block_diff.union(block_poly).grow(IMPLANT_ENCLOSE));
        if description.kind == DeviceKind::Nfet {
            drawing.add(HVNTM, block_diff.grow(HVNTM_ENCLOSE));
        }
    }

    // Guard ring, clear of the diffusion, poly, tracks and local interconnect
    let content = drawing.bounds().expect("at least one unit");
    let mut outer = content.grow(HVI_ENCLOSE);
    if let Some(ring) = &description.guard_ring {
        let li_box = drawing.bounds_on(LI).expect("at least one unit");
        let track_box = drawing.bounds_on(MET1).expect("at least one track");
        let inner = diff_box
            .grow(MV_NDIFF_TO_PTAP)
            .union(&poly_box.grow(POLY_TO_TAP))
            .union(&li_box.grow(LI_SPACE))
            .union(&track_box.grow(MET1_SPACE));
        let inner = Rect::new(snap_down(inner.x0), snap_down(inner.y0), snap_up(inner.x1), snap_up(inner.y1));

        // Strips across the hole, each at its place between two rows or columns
        let row_strips: Vec<i64> = strips.rows.iter().map(|row| row_y(row - 1) + row_top + MET1_SPACE).collect();
        let column_strips: Vec<i64> =
            strips.columns.iter().map(|column| column_x(column - 1) + frame.diff_width + column_space).collect();
        let breaks: Vec<(i64, i64)> = row_strips.iter().map(|y| (*y, y + ring.width)).collect();
        let ring_outer = draw_ring_around(&mut drawing, inner, ring.width, ring_implant, &breaks);
        draw_strips(&mut drawing, inner, ring.width, ring_implant, &row_strips, &column_strips);

        // Bulk tracks run into the ring
        if let Some(ys) = net_tracks.get(&description.bulk) {
            for y in ys {
                drawing.add(
                    MET1,
                    Rect::new(inner.x0 - ring.width / 2, y - TRACK_WIDTH / 2, inner.x1 + ring.width / 2, y + TRACK_WIDTH / 2),
                );
            }
        }
        net_tracks.entry(description.bulk.clone()).or_default().push(top_side(inner, ring.width));

        outer = match ring.kind {
            RingKind::Substrate => ring_outer.grow(HVI_ENCLOSE),
            RingKind::Nwell => {
                let well = ring_outer.grow(NWELL_ENCLOSE_MV_NTAP.max(NWELL_ENCLOSE_MV_PDIFF));
                drawing.add(NWELL, well);
                well
            }
            RingKind::Isolated => draw_isolation(&mut drawing, ring_outer, ring, &mut net_tracks),
        };
    }
    drawing.add(HVI, outer);
    drawing.add(PR_BOUNDARY, outer);

    // Metal 2 straps, one per port, from its lowest track to the top edge
    let straps = description.ports.len() as i64;
    let strap_span = straps * STRAP_PITCH - MET2_SPACE;
    let strap_x0 = snap_down((track_x0 + track_x1 - strap_span) / 2);
    for (index, port) in description.ports.iter().enumerate() {
        let x = strap_x0 + index as i64 * STRAP_PITCH;
        let ys = &net_tracks[port];
        let lowest = ys.iter().copied().min().expect("every port has a track");
        let strap = Rect::new(x, lowest - VIA1_SIZE / 2 - MET2_ENCLOSE_VIA1_ONE, x + STRAP_WIDTH, outer.y1);
        drawing.add(MET2, strap);
        for y in ys {
            drawing.add(VIA1, Rect::centred(x + STRAP_WIDTH / 2, *y, VIA1_SIZE, VIA1_SIZE));
        }
        drawing.pin(port, strap);
    }

    placed(&description.name, drawing, outer, gates)
}

/// The cell moved so that the lower-left corner of its boundary `outer` lies
/// at the origin.
fn placed(name: &str, mut drawing: Drawing, outer: Rect, mut gates: Vec<(Slot, Rect)>) -> Cell {
    let (dx, dy) = (-outer.x0, -outer.y0);
    for shape in &mut drawing.shapes {
        shape.rect = shift(shape.rect, dx, dy);
    }
    for pin in &mut drawing.pins {
        pin.rect = shift(pin.rect, dx, dy);
    }
    for (_, gate) in &mut gates {
        *gate = shift(*gate, dx, dy);
    }
    Cell { name: name.to_string(), drawing, boundary: shift(outer, dx, dy), gates }
}

/// Centre line of the top side of a ring drawn around `inner`.
fn top_side(inner: Rect, width: i64) -> i64 {
    snap_down(inner.y1 + width / 2)
}

/// Draw the n-well ring over the deep n-well edge and the outer substrate
/// ring around the p+ ring of an isolated array, whose outer edge is
/// `ptap_outer`. Returns the outer edge of the cell.
fn draw_isolation(
    drawing: &mut Drawing,
    ptap_outer: Rect,
    ring: &GuardRing,
    net_tracks: &mut BTreeMap<String, Vec<i64>>,
) -> Rect {
    let well = ring.well.as_ref().expect("isolated rings name their well net");
    let substrate = ring.substrate.as_ref().expect("isolated rings name their substrate net");

    // N-well ring with its n+ tap, reaching both sides of the deep n-well edge
    let well_inner = ptap_outer.grow(HV_NWELL_TO_PTAP);
    let ntap_inner = well_inner.grow(NWELL_ENCLOSE_MV_NTAP);
    let ntap_outer = draw_ring(drawing, ntap_inner, ring.width, NSDM);
    let dnwell = well_inner.grow(DNWELL_ENCLOSE_NWELL_HOLE);
    let well_outer = ntap_outer.grow(NWELL_ENCLOSE_MV_NTAP).union(&dnwell.grow(NWELL_ENCLOSE_DNWELL));
    draw_annulus(drawing, NWELL, well_inner, well_outer);
    drawing.add(DNWELL, dnwell);
    net_tracks.entry(well.clone()).or_default().push(top_side(ntap_inner, ring.width));

    // Outer substrate ring
    let outer_inner = well_outer.grow(HV_NWELL_TO_PTAP);
    let outer_ring = draw_ring(drawing, outer_inner, ring.width, PSDM);
    net_tracks.entry(substrate.clone()).or_default().push(top_side(outer_inner, ring.width));
    outer_ring.grow(HVI_ENCLOSE)
}

/// Four rectangles on `layer` covering `outer` but not `inner`.
fn draw_annulus(drawing: &mut Drawing, layer: Layer, inner: Rect, outer: Rect) {
    drawing.add(layer, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0));
    drawing.add(layer, Rect::new(outer.x0, inner.y1, outer.x1, outer.y1));
    drawing.add(layer, Rect::new(outer.x0, inner.y0, inner.x0, inner.y1));
    drawing.add(layer, Rect::new(inner.x1, inner.y0, outer.x1, inner.y1));
}

// ----------------------------------------------------------------------------
// Standalone ring
// ----------------------------------------------------------------------------

/// A closed ring around an empty opening with its lower-left corner at the
/// origin. HVI covers the whole cell, opening included, so that the cells
/// placed inside meet no hvi spacing.
pub fn draw_ring_cell(ring: &RingDescription) -> Cell {
    let mut drawing = Drawing::default();
    let (width, height) = ring.opening;
    let opening = Rect::new(0, 0, width, height);
    let (tap_inner, implant, margin) = match ring.kind {
        RingKind::Nwell => (opening.grow(NWELL_ENCLOSE_MV_NTAP), NSDM, NWELL_ENCLOSE_MV_NTAP),
        RingKind::Substrate | RingKind::Isolated => (opening.grow(IMPLANT_ENCLOSE), PSDM, HVI_ENCLOSE),
    };
    let outer = draw_ring(&mut drawing, tap_inner, ring.width, implant).grow(margin);
    if ring.kind == RingKind::Nwell {
        draw_annulus(&mut drawing, NWELL, opening, outer);
    }
    drawing.add(HVI, outer);
    drawing.add(PR_BOUNDARY, outer);

    // Metal 2 pin from the top side to the cell edge
    let y = top_side(tap_inner, ring.width);
    let x = snap_down((opening.x0 + opening.x1 - STRAP_WIDTH) / 2);
    let strap = Rect::new(x, y - VIA1_SIZE / 2 - MET2_ENCLOSE_VIA1_ONE, x + STRAP_WIDTH, outer.y1);
    drawing.add(MET2, strap);
    drawing.add(VIA1, Rect::centred(x + STRAP_WIDTH / 2, y, VIA1_SIZE, VIA1_SIZE));
    drawing.pin(&ring.net, strap);
    placed(&ring.name, drawing, outer, Vec::new())
}

fn shift(rect: Rect, dx: i64, dy: i64) -> Rect {
    Rect::new(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)
}

// ----------------------------------------------------------------------------
// Unit device
// ----------------------------------------------------------------------------

/// Draw one unit with its diffusion's lower-left corner at (ox, oy). Each
/// source or drain column drops on local interconnect to its track at
/// `sd_tracks`, and the gate rises to `gate_track`.
fn draw_unit(drawing: &mut Drawing, frame: &UnitFrame, ox: i64, oy: i64, sd_tracks: &[i64], gate_track: i64) {
    let at = |rect: Rect| shift(rect, ox, oy);

    // Diffusion and gates
    drawing.add(DIFF, at(Rect::new(0, 0, frame.diff_width, frame.w)));
    let bar = frame.bar();
    for gate_x in &frame.gates {
        drawing.add(POLY, at(Rect::new(*gate_x, -POLY_ENDCAP, gate_x + frame.l, bar.y1)));
    }
    drawing.add(POLY, at(bar));

    // Source and drain columns
    let top_contact = frame.contact_rows[frame.contact_rows.len() - 1] + LICON_SIZE;
    for (column, column_x) in frame.columns.iter().enumerate() {
        for row_y in &frame.contact_rows {
            drawing.add(LICON, at(Rect::new(*column_x, *row_y, column_x + LICON_SIZE, row_y + LICON_SIZE)));
        }
        let track = sd_tracks[column] - oy;
        drawing.add(
            LI,
            at(Rect::new(*column_x, track - MCON_SIZE / 2, column_x + LICON_SIZE, top_contact + LI_ENCLOSE_LICON_ONE)),
        );
        drawing.add(MCON, at(Rect::centred(column_x + LICON_SIZE / 2, track, MCON_SIZE, MCON_SIZE)));
    }

    // Gate contacts and the rise to the gate track
    let contact_y = frame.bar_contact_y();
    for contact_x in &frame.bar_contacts {
        drawing.add(LICON, at(Rect::new(*contact_x, contact_y, contact_x + LICON_SIZE, contact_y + LICON_SIZE)));
    }
    let first = frame.bar_contacts[0];
    let last = frame.bar_contacts[frame.bar_contacts.len() - 1] + LICON_SIZE;
    let npc = Rect::new(first, contact_y, last, contact_y + LICON_SIZE).grow(NPC_ENCLOSE_LICON);
    drawing.add(NPC, at(widen(npc, NPC_WIDTH)));
    drawing.add(
        LI,
        at(Rect::new(first - LI_ENCLOSE_LICON_ONE, contact_y, last + LI_ENCLOSE_LICON_ONE, contact_y + LICON_SIZE)),
    );
    let centre = snap_down(frame.diff_width / 2 - LI_WIDTH / 2);
    let track = gate_track - oy;
    drawing.add(LI, at(Rect::new(centre, contact_y, centre + LI_WIDTH, track + MCON_SIZE / 2)));
    drawing.add(MCON, at(Rect::new(centre, track - MCON_SIZE / 2, centre + MCON_SIZE, track + MCON_SIZE / 2)));
}

/// Grow a rectangle about its centre until it is at least `minimum` wide and high.
fn widen(rect: Rect, minimum: i64) -> Rect {
    let dx = snap_up((minimum - rect.width()).max(0) / 2);
    let dy = snap_up((minimum - rect.height()).max(0) / 2);
    rect.grow_xy(dx, dy)
}

// ----------------------------------------------------------------------------
// Guard ring
// ----------------------------------------------------------------------------

/// Draw a closed tap ring of `width` around `inner`, contacted up to metal 1,
/// and return its outer edge.
pub fn draw_ring(drawing: &mut Drawing, inner: Rect, width: i64, implant: Layer) -> Rect {
    draw_ring_around(drawing, inner, width, implant, &[])
}

/// Draw a closed tap ring whose left and right sides are met by strips in
/// the y-bands `breaks`, which the contacts of those sides keep clear of.
fn draw_ring_around(drawing: &mut Drawing, inner: Rect, width: i64, implant: Layer, breaks: &[(i64, i64)]) -> Rect {
    let outer = inner.grow(width);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in sides {
        drawing.add(TAP, side);
        drawing.add(LI, side);
        drawing.add(MET1, side);
        drawing.add(implant, side.grow(IMPLANT_ENCLOSE));
    }

    // Contacts on the centre line of each side; the side columns keep clear
    // of the corner rows.
    let across = |a: i64, b: i64, size: i64| snap_down((a + b - size) / 2);
    let clear = LICON_SPACE;
    for y in [across(outer.y0, inner.y0, 0), across(inner.y1, outer.y1, 0)] {
        for x in cuts(inner.x0, inner.x1, LICON_SIZE, LICON_PITCH) {
            drawing.add(LICON, Rect::new(x, y - LICON_SIZE / 2, x + LICON_SIZE, y - LICON_SIZE / 2 + LICON_SIZE));
        }
        for x in cuts(inner.x0, inner.x1, MCON_SIZE, MCON_PITCH) {
            drawing.add(MCON, Rect::new(x, y - MCON_SIZE / 2, x + MCON_SIZE, y - MCON_SIZE / 2 + MCON_SIZE));
        }
    }
    let segments = spans_between(inner.y0, inner.y1, breaks);
    for x in [across(outer.x0, inner.x0, 0), across(inner.x1, outer.x1, 0)] {
        for (start, end) in &segments {
            for y in cuts(start + clear, end - clear, LICON_SIZE, LICON_PITCH) {
                drawing.add(LICON, Rect::new(x - LICON_SIZE / 2, y, x - LICON_SIZE / 2 + LICON_SIZE, y + LICON_SIZE));
            }
            for y in cuts(start + clear, end - clear, MCON_SIZE, MCON_PITCH) {
                drawing.add(MCON, Rect::new(x - MCON_SIZE / 2, y, x - MCON_SIZE / 2 + MCON_SIZE, y + MCON_SIZE));
            }
        }
    }
    outer
}

/// The parts of start..end left between the bands.
fn spans_between(start: i64, end: i64, bands: &[(i64, i64)]) -> Vec<(i64, i64)> {
    let mut sorted = bands.to_vec();
    sorted.sort_unstable();
    let mut spans = Vec::new();
    let mut from = start;
    for (low, high) in sorted {
        spans.push((from, low));
        from = high;
    }
    spans.push((from, end));
    spans
}

// ----------------------------------------------------------------------------
// Tap strips
// ----------------------------------------------------------------------------

/// Draw tap strips of `width` across the hole `inner` of the inner ring,
/// running into the ring at both ends so that their tap, local interconnect
/// and implant merge with the ring's. A row strip starts at each y of
/// `row_strips` and carries metal 1 like the ring. A column strip starts at
/// each x of `column_strips`; it crosses the metal 1 tracks, so it carries
/// tap, contacts and local interconnect only, and its contacts keep clear
/// of the row strips.
fn draw_strips(drawing: &mut Drawing, inner: Rect, width: i64, implant: Layer, row_strips: &[i64], column_strips: &[i64]) {
    let outer = inner.grow(width);
    let clear = LICON_SPACE;
    for y in row_strips {
        let strip = Rect::new(outer.x0, *y, outer.x1, y + width);
        drawing.add(TAP, strip);
        drawing.add(LI, strip);
        drawing.add(MET1, strip);
        drawing.add(implant, strip.grow(IMPLANT_ENCLOSE));
        let centre = snap_down(y + width / 2);
        for x in cuts(inner.x0, inner.x1, LICON_SIZE, LICON_PITCH) {
            drawing.add(LICON, Rect::new(x, centre - LICON_SIZE / 2, x + LICON_SIZE, centre - LICON_SIZE / 2 + LICON_SIZE));
        }
        for x in cuts(inner.x0, inner.x1, MCON_SIZE, MCON_PITCH) {
            drawing.add(MCON, Rect::new(x, centre - MCON_SIZE / 2, x + MCON_SIZE, centre - MCON_SIZE / 2 + MCON_SIZE));
        }
    }

    let breaks: Vec<(i64, i64)> = row_strips.iter().map(|y| (*y, y + width)).collect();
    let segments = spans_between(inner.y0, inner.y1, &breaks);
    for x in column_strips {
        let strip = Rect::new(*x, outer.y0, x + width, outer.y1);
        drawing.add(TAP, strip);
        drawing.add(LI, strip);
        drawing.add(implant, strip.grow(IMPLANT_ENCLOSE));
        let centre = snap_down(x + width / 2);
        for (start, end) in &segments {
            for y in cuts(start + clear, end - clear, LICON_SIZE, LICON_PITCH) {
                drawing.add(LICON, Rect::new(centre - LICON_SIZE / 2, y, centre - LICON_SIZE / 2 + LICON_SIZE, y + LICON_SIZE));
            }
        }
    }
}
