// ============================================================================
// layout.rs : arrays with their tracks, strap lanes and rings
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use crate::tiler::cell::{Description, DeviceKind, GuardRing, RingDescription, RingKind, MIN_RING_WIDTH};
use crate::tiler::geometry::{cuts, Drawing, Rect};
use crate::tiler::pattern::{expand, Slot};
use crate::tiler::rules::*;
use crate::tiler::unit::{draw_unit, track_vias, Track, UnitFrame, LICON_PITCH, MCON_PITCH, TRACK_CLEARANCE, VIA1_PITCH};

// ----------------------------------------------------------------------------
// Derived dimensions
// ----------------------------------------------------------------------------

/// Metal 1 track width, set by via 1 with its enclosure.
const TRACK_WIDTH: i64 = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1;
const TRACK_PITCH: i64 = TRACK_WIDTH + MET1_SPACE;
/// Metal 2 strap width, set by via 1 with its enclosure.
const STRAP_WIDTH: i64 = VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1;
/// How far tracks run past the outermost strap.
const TRACK_OVERHANG: i64 = 200;

// Rules that the fixed dimensions above meet by construction
const _: () = {
    assert!(TRACK_OVERHANG >= MET1_ENCLOSE_VIA1_ONE);
    assert!(MV_NDIFF_TO_PTAP >= MV_DIFF_TO_TAP);
    assert!(TRACK_WIDTH >= MCON_SIZE + 2 * MET1_ENCLOSE_MCON && TRACK_WIDTH >= MET1_WIDTH);
    assert!(TRACK_PITCH - VIA1_SIZE >= VIA1_SPACE);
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

/// Width of metal that holds `vias` via 1 cuts side by side.
fn across(vias: usize, enclosure: i64) -> i64 {
    vias as i64 * VIA1_PITCH - VIA1_SPACE + 2 * enclosure
}

/// Nets on a source or drain of a device, which carry its current.
fn current_nets(description: &Description) -> BTreeSet<String> {
    description.devices.iter().flat_map(|device| [device.drain.clone(), device.source.clone()]).collect()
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
    let frame = UnitFrame::new(description.w, description.l, description.fingers, description.contacts);
    let no_strips = Strips::default();
    let strips = if description.guard_ring.is_some() { strips } else { &no_strips };
    let strip_width = description.guard_ring.as_ref().map_or(MIN_RING_WIDTH, |ring| ring.width);
    let has_dummies = rows.iter().flatten().any(|slot| *slot == Slot::Dummy);
    let (sd_nets, gate_nets) = track_nets(description, has_dummies);
    let current = current_nets(description);

    let mut drawing = Drawing::default();
    let mut gates = Vec::new();

    // Row frame: source/drain tracks below the diffusion, gate tracks above
    let mut sd_frame = Vec::new();
    let mut edge = -TRACK_CLEARANCE;
    for net in &sd_nets {
        let height = if current.contains(net) { across(description.track_vias, MET1_ENCLOSE_VIA1) } else { TRACK_WIDTH };
        sd_frame.push((edge - height / 2, height));
        edge -= height + MET1_SPACE;
    }
    let bar = frame.bar();
    let gate_track = |index: usize| -> i64 { bar.y1 + TRACK_CLEARANCE + TRACK_WIDTH / 2 + index as i64 * TRACK_PITCH };
    let (lowest_centre, lowest_height) = sd_frame[sd_frame.len() - 1];
    let row_bottom = lowest_centre - lowest_height / 2;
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

    // Strap lanes on both sides of the units, mirrored, with the ports that
    // carry current nearest the units
    let mut lane_ports: Vec<&String> = description.ports.iter().filter(|port| sd_nets.contains(port) || gate_nets.contains(port)).collect();
    lane_ports.sort_by_key(|port| current.contains(*port));
    let strap_width = |port: &String| if current.contains(port) { across(description.strap_vias, MET2_ENCLOSE_VIA1) } else { STRAP_WIDTH };
    let lane_width: i64 = lane_ports.iter().map(|port| strap_width(port) + MET2_SPACE).sum();
    let left_inner = snap_down(frame.drop_span(frame.columns[0]).0 - MET2_SPACE);
    let right_inner = snap_up(column_x(columns - 1) + frame.drop_span(frame.columns[frame.columns.len() - 1]).1 + MET2_SPACE);
    let mut lanes: Vec<(&String, i64)> = Vec::new();
    let mut left = left_inner - lane_width + MET2_SPACE;
    let mut right = right_inner + lane_width - MET2_SPACE;
    for port in &lane_ports {
        lanes.push((port, left));
        lanes.push((port, right - strap_width(port)));
        left += strap_width(port) + MET2_SPACE;
        right -= strap_width(port) + MET2_SPACE;
    }
    let track_x0 = left_inner - lane_width + MET2_SPACE - TRACK_OVERHANG;
    let track_x1 = right_inner + lane_width - MET2_SPACE + TRACK_OVERHANG;
    let sd_track = |index: usize, oy: i64| -> Track {
        let (y, height) = sd_frame[index];
        Track { y: oy + y, height, x0: track_x0, x1: track_x1 }
    };

    // The guard ring is placed around the units and the tracks between
    // them, and the tracks then cross its sides to the lanes, so that the
    // lanes do not push the ring away from the diffusion.
    let core_x0 = -TRACK_OVERHANG;
    let core_x1 = column_x(columns - 1) + frame.diff_width + TRACK_OVERHANG;

    // Tracks of every net, per row
    let mut net_tracks: BTreeMap<String, Vec<Track>> = BTreeMap::new();

    // Diffusion and poly extents of every unit, for the implants
    let mut unit_boxes: Vec<(usize, usize, Rect, Rect)> = Vec::new();

    for (row_index, row) in rows.iter().enumerate() {
        let oy = row_y(row_index);

        // Tracks
        for (index, net) in sd_nets.iter().enumerate() {
            net_tracks.entry(net.clone()).or_default().push(sd_track(index, oy));
        }
        for (index, net) in gate_nets.iter().enumerate() {
            let track = Track { y: oy + gate_track(index), height: TRACK_WIDTH, x0: track_x0, x1: track_x1 };
            net_tracks.entry(net.clone()).or_default().push(track);
        }

        // Units
        for (column, slot) in row.iter().enumerate() {
            let ox = column_x(column);
            let (nets, gate_net) = column_nets(description, *slot);
            let column_tracks: Vec<Track> = nets
                .iter()
                .map(|net| sd_track(sd_nets.iter().position(|n| n == net).expect("track per net"), oy))
                .collect();
            let gate_y = oy + gate_track(gate_nets.iter().position(|n| *n == gate_net).expect("track per net"));
            draw_unit(&mut drawing, &frame, ox, oy, &column_tracks, gate_y);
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

    // Row tracks, and the box of their part between the units
    let row_tracks: Vec<(String, Track)> =
        net_tracks.iter().flat_map(|(net, tracks)| tracks.iter().map(move |track| (net.clone(), *track))).collect();
    let lowest = row_tracks.iter().map(|(_, track)| track.y0()).min().expect("at least one track");
    let highest = row_tracks.iter().map(|(_, track)| track.y1()).max().expect("at least one track");
    let core_tracks = Rect::new(core_x0, lowest, core_x1, highest);
    for (_, track) in &row_tracks {
        drawing.add(MET1, Rect::new(track.x0, track.y0(), track.x1, track.y1()));
    }
    let lane_box = Rect::new(track_x0, lowest, track_x1, highest);

    // Guard ring, clear of the diffusion, poly, tracks and local interconnect
    let content = drawing.bounds().expect("at least one unit");
    let mut outer = content.grow(HVI_ENCLOSE);
    if let Some(ring) = &description.guard_ring {
        let li_box = drawing.bounds_on(LI).expect("at least one unit");
        let inner = diff_box
            .grow(MV_NDIFF_TO_PTAP)
            .union(&poly_box.grow(POLY_TO_TAP))
            .union(&li_box.grow(LI_SPACE))
            .union(&core_tracks.grow(MET1_SPACE));
        let inner = Rect::new(snap_down(inner.x0), snap_down(inner.y0), snap_up(inner.x1), snap_up(inner.y1));

        // Strips across the hole, each at its place between two rows or columns
        let row_strips: Vec<i64> = strips.rows.iter().map(|row| row_y(row - 1) + row_top + MET1_SPACE).collect();
        let column_strips: Vec<i64> =
            strips.columns.iter().map(|column| column_x(column - 1) + frame.diff_width + column_space).collect();
        let breaks: Vec<(i64, i64)> = row_strips.iter().map(|y| (*y, y + ring.width)).collect();
        let ring_outer = draw_ring_around(&mut drawing, inner, ring.width, ring_implant, &breaks, false);
        draw_strips(&mut drawing, inner, ring.width, ring_implant, &row_strips, &column_strips);

        // Bulk tracks tie to the ring's sides where they cross them
        for (_, track) in row_tracks.iter().filter(|(net, _)| *net == description.bulk) {
            for x in [snap_down(inner.x0 - ring.width / 2), snap_down(inner.x1 + ring.width / 2)] {
                drawing.add(MCON, Rect::centred(x, track.y, MCON_SIZE, MCON_SIZE));
            }
        }
        net_tracks.entry(description.bulk.clone()).or_default().push(top_side(inner, ring.width));

        outer = match ring.kind {
            RingKind::Substrate => ring_outer.grow(HVI_ENCLOSE).union(&lane_box),
            RingKind::Nwell => {
                let well = ring_outer.grow(NWELL_ENCLOSE_MV_NTAP.max(NWELL_ENCLOSE_MV_PDIFF));
                drawing.add(NWELL, well);
                well.union(&lane_box)
            }
            RingKind::Isolated => draw_isolation(&mut drawing, ring_outer.union(&lane_box), ring, &mut net_tracks),
        };
    }
    drawing.add(HVI, outer);
    drawing.add(PR_BOUNDARY, outer);

    // Metal 2 straps from the lowest track of each port to the top edge, one
    // in each lane, and over the middle for a port on the outer rings only
    let ring_ports: Vec<&String> = description.ports.iter().filter(|port| !lane_ports.contains(port)).collect();
    let middle_span = ring_ports.len() as i64 * (STRAP_WIDTH + MET2_SPACE) - MET2_SPACE;
    let middle_x0 = snap_down((track_x0 + track_x1 - middle_span) / 2);
    let middle = ring_ports.iter().enumerate().map(|(index, port)| (*port, middle_x0 + index as i64 * (STRAP_WIDTH + MET2_SPACE)));
    for (port, x) in lanes.into_iter().chain(middle) {
        let tracks = &net_tracks[port];
        let x1 = x + strap_width(port);
        let vias: Vec<Rect> = tracks.iter().flat_map(|track| track_vias(x, x1, *track)).collect();
        let lowest = vias.iter().map(|via| via.y0).min().expect("every port has a track");
        let strap = Rect::new(x, lowest - MET2_ENCLOSE_VIA1_ONE, x1, outer.y1);
        drawing.add(MET2, strap);
        for via in vias {
            drawing.add(VIA1, via);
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
        shape.rect = shape.rect.shift(dx, dy);
    }
    for pin in &mut drawing.pins {
        pin.rect = pin.rect.shift(dx, dy);
    }
    for (_, gate) in &mut gates {
        *gate = gate.shift(dx, dy);
    }
    Cell { name: name.to_string(), drawing, boundary: outer.shift(dx, dy), gates }
}

/// Top side of a ring drawn around `inner`, as a track.
fn top_side(inner: Rect, width: i64) -> Track {
    Track { y: snap_down(inner.y1 + width / 2), height: width, x0: inner.x0 - width, x1: inner.x1 + width }
}

/// Draw the n-well ring over the deep n-well edge and the outer substrate
/// ring around the p+ ring of an isolated array, whose outer edge is
/// `ptap_outer`. Returns the outer edge of the cell.
fn draw_isolation(
    drawing: &mut Drawing,
    ptap_outer: Rect,
    ring: &GuardRing,
    net_tracks: &mut BTreeMap<String, Vec<Track>>,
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
    let y = top_side(tap_inner, ring.width).y;
    let x = snap_down((opening.x0 + opening.x1 - STRAP_WIDTH) / 2);
    let strap = Rect::new(x, y - VIA1_SIZE / 2 - MET2_ENCLOSE_VIA1_ONE, x + STRAP_WIDTH, outer.y1);
    drawing.add(MET2, strap);
    drawing.add(VIA1, Rect::centred(x + STRAP_WIDTH / 2, y, VIA1_SIZE, VIA1_SIZE));
    drawing.pin(&ring.net, strap);
    placed(&ring.name, drawing, outer, Vec::new())
}

// ----------------------------------------------------------------------------
// Guard ring
// ----------------------------------------------------------------------------

/// Draw a closed tap ring of `width` around `inner`, contacted up to metal 1,
/// and return its outer edge.
pub fn draw_ring(drawing: &mut Drawing, inner: Rect, width: i64, implant: Layer) -> Rect {
    draw_ring_around(drawing, inner, width, implant, &[], true)
}

/// Draw a closed tap ring whose left and right sides are met by strips in
/// the y-bands `breaks`, which the contacts of those sides keep clear of.
/// Without `side_metal` the left and right sides carry no metal 1, so that
/// tracks can cross them.
fn draw_ring_around(
    drawing: &mut Drawing,
    inner: Rect,
    width: i64,
    implant: Layer,
    breaks: &[(i64, i64)],
    side_metal: bool,
) -> Rect {
    let outer = inner.grow(width);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for (index, side) in sides.into_iter().enumerate() {
        drawing.add(TAP, side);
        drawing.add(LI, side);
        if index < 2 || side_metal {
            drawing.add(MET1, side);
        }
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
            if !side_metal {
                continue;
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
