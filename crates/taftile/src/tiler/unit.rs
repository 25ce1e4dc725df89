// ============================================================================
// unit.rs : unit device with strapped source and drain columns
// ============================================================================

use crate::tiler::geometry::{cuts, Drawing, Rect};
use crate::tiler::rules::*;

// ----------------------------------------------------------------------------
// Dimensions
// ----------------------------------------------------------------------------

/// Gap from the diffusion to the poly bar that joins the fingers.
pub const BAR_GAP: i64 = POLY_LICON_TO_DIFF - POLY_ENCLOSE_LICON_ONE;
/// Height of the poly bar.
pub const BAR_HEIGHT: i64 = LICON_SIZE + 2 * POLY_ENCLOSE_LICON_ONE;
/// Clearance from the diffusion or the poly bar to the first track.
pub const TRACK_CLEARANCE: i64 = 200;
pub const LICON_PITCH: i64 = LICON_SIZE + LICON_SPACE;
pub const MCON_PITCH: i64 = MCON_SIZE + MCON_SPACE;
pub const VIA1_PITCH: i64 = VIA1_SIZE + VIA1_SPACE;
/// Reach of an mcon array past the licon array it sits on, so that two
/// licons at their pitch carry two mcons at theirs.
const MCON_OVERHANG: i64 = (MCON_PITCH - LICON_PITCH) / 2;
/// The column strap runs below the diffusion to one metal 1 space from the
/// nearest track, so that a short unit still holds a via.
pub const COLUMN_STRAP_BOTTOM: i64 = -(TRACK_CLEARANCE - MET1_SPACE);
/// Farthest that a column's strap and drop reach past its licon array in x:
/// the mcon overhang with metal 1 around it, or half of what a via needs
/// beyond a single licon.
const STRAP_OVERHANG: i64 = 45;

const _: () = {
    assert!(LICON_TO_GATE + LICON_SIZE + DIFF_ENCLOSE_LICON_ONE >= DIFF_PAST_GATE);
    assert!(DIFF_ENCLOSE_LICON_ONE >= DIFF_ENCLOSE_LICON);
    assert!(2 * LICON_TO_GATE + LICON_SIZE >= POLY_SPACE);
    assert!(MCON_OVERHANG < LICON_TO_GATE);
    assert!(BAR_GAP >= POLY_TO_DIFF);
    assert!(BAR_GAP + POLY_ENCLOSE_LICON_ONE - NPC_ENCLOSE_LICON + DIFF_ENCLOSE_LICON_ONE >= DIFF_LICON_TO_NPC);
    assert!(LICON_SIZE + 2 * NPC_ENCLOSE_LICON >= NPC_WIDTH);
    assert!(MCON_SIZE == LICON_SIZE);
    assert!(COLUMN_STRAP_BOTTOM + 2 * MET1_ENCLOSE_VIA1_ONE + VIA1_SIZE
        <= (G5V0D10V5_MIN_W + LICON_SIZE) / 2 + MET1_ENCLOSE_MCON_ONE);
    assert!(STRAP_OVERHANG >= MCON_OVERHANG + MET1_ENCLOSE_MCON);
    assert!(2 * STRAP_OVERHANG + LICON_SIZE >= VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1);
    assert!(2 * STRAP_OVERHANG + LICON_SIZE >= VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1);
    // Straps and drops of two columns of a unit, and of two neighbours
    assert!(G5V0D10V5_MIN_L + 2 * LICON_TO_GATE - 2 * STRAP_OVERHANG >= MET1_SPACE);
    assert!(G5V0D10V5_MIN_L + 2 * LICON_TO_GATE - 2 * STRAP_OVERHANG >= MET2_SPACE);
    assert!(MV_DIFF_SPACE + 2 * DIFF_ENCLOSE_LICON_ONE - 2 * STRAP_OVERHANG >= MET1_SPACE);
    assert!(MV_DIFF_SPACE + 2 * DIFF_ENCLOSE_LICON_ONE - 2 * STRAP_OVERHANG >= MET2_SPACE);
};

/// Geometry of one unit device, relative to the lower-left corner of its
/// diffusion.
#[derive(Clone, Debug)]
pub struct UnitFrame {
    pub diff_width: i64,
    pub w: i64,
    pub l: i64,
    /// Left edge of each gate finger.
    pub gates: Vec<i64>,
    /// Left edge of the contact array of each source or drain column.
    pub columns: Vec<i64>,
    /// Left edge of each licon in a column, from the column's left edge.
    pub contact_columns: Vec<i64>,
    /// Lower edge of each licon in a column.
    pub contact_rows: Vec<i64>,
    /// Left edge of each poly contact in the bar.
    pub bar_contacts: Vec<i64>,
}

impl UnitFrame {
    /// A unit of `fingers` gates of w by l whose every source or drain
    /// column holds `contacts` licons side by side.
    pub fn new(w: i64, l: i64, fingers: usize, contacts: usize) -> UnitFrame {
        let fingers = fingers as i64;
        let array = contacts as i64 * LICON_PITCH - LICON_SPACE;
        let outer = LICON_TO_GATE + array + DIFF_ENCLOSE_LICON_ONE;
        let inner = 2 * LICON_TO_GATE + array;
        let diff_width = 2 * outer + fingers * l + (fingers - 1) * inner;
        let gates = (0..fingers).map(|index| outer + index * (l + inner)).collect::<Vec<_>>();
        let columns = (0..=fingers).map(|index| DIFF_ENCLOSE_LICON_ONE + index * (l + inner)).collect();
        let contact_columns = (0..contacts as i64).map(|index| index * LICON_PITCH).collect();
        let contact_rows = cuts(DIFF_ENCLOSE_LICON_ONE, w - DIFF_ENCLOSE_LICON_ONE, LICON_SIZE, LICON_PITCH);
        let bar_start = gates[0] + POLY_ENCLOSE_LICON;
        let bar_end = gates[gates.len() - 1] + l - POLY_ENCLOSE_LICON;
        let bar_contacts = cuts(bar_start, bar_end, LICON_SIZE, LICON_PITCH);
        UnitFrame { diff_width, w, l, gates, columns, contact_columns, contact_rows, bar_contacts }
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

    /// Licon array of the column whose contacts start at `column_x`.
    pub fn contact_array(&self, column_x: i64) -> Rect {
        let last_column = self.contact_columns[self.contact_columns.len() - 1];
        let last_row = self.contact_rows[self.contact_rows.len() - 1];
        Rect::new(column_x, self.contact_rows[0], column_x + last_column + LICON_SIZE, last_row + LICON_SIZE)
    }

    /// Mcon cuts on the licon array of a column: at their own pitch, which
    /// is wider, over the same span grown by MCON_OVERHANG on each side.
    pub fn mcons(&self, column_x: i64) -> Vec<Rect> {
        let array = self.contact_array(column_x);
        let xs = cuts(array.x0 - MCON_OVERHANG, array.x1 + MCON_OVERHANG, MCON_SIZE, MCON_PITCH);
        let ys = cuts(array.y0, array.y1, MCON_SIZE, MCON_PITCH);
        ys.iter().flat_map(|y| xs.iter().map(move |x| Rect::new(*x, *y, x + MCON_SIZE, y + MCON_SIZE))).collect()
    }

    /// Metal 1 strap of a column, over its mcons and licons and down to
    /// COLUMN_STRAP_BOTTOM, at least wide enough for one via.
    pub fn column_strap(&self, column_x: i64) -> Rect {
        let mcons = self.mcons(column_x);
        let array = self.contact_array(column_x);
        let x0 = (mcons.iter().map(|cut| cut.x0).min().expect("a column holds an mcon") - MET1_ENCLOSE_MCON).min(array.x0);
        let x1 = (mcons.iter().map(|cut| cut.x1).max().expect("a column holds an mcon") + MET1_ENCLOSE_MCON).max(array.x1);
        let top = (mcons.iter().map(|cut| cut.y1).max().expect("a column holds an mcon") + MET1_ENCLOSE_MCON_ONE)
            .max(array.y1);
        let least = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1;
        let grow = snap_up((least - (x1 - x0)).max(0) / 2);
        Rect::new(x0 - grow, COLUMN_STRAP_BOTTOM, x1 + grow, top)
    }

    /// Metal 2 drop of a column, as wide as its strap.
    pub fn drop_span(&self, column_x: i64) -> (i64, i64) {
        let strap = self.column_strap(column_x);
        (strap.x0, strap.x1)
    }
}

// ----------------------------------------------------------------------------
// Track and via arrays
// ----------------------------------------------------------------------------

/// A horizontal metal 1 track: centre line, height and horizontal extent.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Track {
    pub y: i64,
    pub height: i64,
    pub x0: i64,
    pub x1: i64,
}

impl Track {
    pub fn y0(&self) -> i64 {
        self.y - self.height / 2
    }

    pub fn y1(&self) -> i64 {
        self.y0() + self.height
    }
}

/// Via 1 cuts where a vertical metal 2 shape spanning `x0..x1` crosses a
/// metal 1 track, each enclosed on its sides by both metals, and by the
/// track's end as via.5a asks. None where the two miss.
pub fn track_vias(x0: i64, x1: i64, track: Track) -> Vec<Rect> {
    let start = (x0 + MET2_ENCLOSE_VIA1).max(track.x0 + MET1_ENCLOSE_VIA1_ONE);
    let end = (x1 - MET2_ENCLOSE_VIA1).min(track.x1 - MET1_ENCLOSE_VIA1_ONE);
    let xs = cuts(start, end, VIA1_SIZE, VIA1_PITCH);
    let ys = cuts(track.y0() + MET1_ENCLOSE_VIA1, track.y1() - MET1_ENCLOSE_VIA1, VIA1_SIZE, VIA1_PITCH);
    let mut vias = Vec::new();
    for y in &ys {
        for x in &xs {
            vias.push(Rect::new(*x, *y, x + VIA1_SIZE, y + VIA1_SIZE));
        }
    }
    vias
}

// ----------------------------------------------------------------------------
// Unit device
// ----------------------------------------------------------------------------

/// Draw one unit with its diffusion's lower-left corner at (ox, oy). Each
/// source or drain column is strapped on local interconnect and metal 1
/// over its whole length, with mcons at their own pitch over its licons,
/// and drops on metal 2 to its track in `column_tracks`. The gate rises to
/// `gate_track`.
pub fn draw_unit(drawing: &mut Drawing, frame: &UnitFrame, ox: i64, oy: i64, column_tracks: &[Track], gate_track: i64) {
    let at = |rect: Rect| rect.shift(ox, oy);

    // Diffusion and gates
    drawing.add(DIFF, at(Rect::new(0, 0, frame.diff_width, frame.w)));
    let bar = frame.bar();
    for gate_x in &frame.gates {
        drawing.add(POLY, at(Rect::new(*gate_x, -POLY_ENDCAP, gate_x + frame.l, bar.y1)));
    }
    drawing.add(POLY, at(bar));

    // Source and drain columns
    for (column, column_x) in frame.columns.iter().enumerate() {
        for row_y in &frame.contact_rows {
            for offset in &frame.contact_columns {
                let x = column_x + offset;
                drawing.add(LICON, at(Rect::new(x, *row_y, x + LICON_SIZE, row_y + LICON_SIZE)));
            }
        }
        let mcons = frame.mcons(*column_x);
        let array = frame.contact_array(*column_x);
        let li_x0 = array.x0.min(mcons.iter().map(|cut| cut.x0).min().expect("a column holds an mcon"));
        let li_x1 = array.x1.max(mcons.iter().map(|cut| cut.x1).max().expect("a column holds an mcon"));
        drawing.add(LI, at(Rect::new(li_x0, array.y0 - LI_ENCLOSE_LICON_ONE, li_x1, array.y1 + LI_ENCLOSE_LICON_ONE)));
        for cut in mcons {
            drawing.add(MCON, at(cut));
        }
        let strap = at(frame.column_strap(*column_x));
        drawing.add(MET1, strap);

        // Metal 2 drop, tied to the strap along its length and to the track
        let (x0, x1) = frame.drop_span(*column_x);
        let (x0, x1) = (x0 + ox, x1 + ox);
        let landing = track_vias(x0, x1, column_tracks[column]);
        let lowest = landing.iter().map(|via| via.y0).min().expect("a track holds a via");
        drawing.add(MET2, Rect::new(x0, lowest - MET2_ENCLOSE_VIA1_ONE, x1, strap.y1));
        for via in landing {
            drawing.add(VIA1, via);
        }
        let xs = cuts(x0 + MET1_ENCLOSE_VIA1, x1 - MET1_ENCLOSE_VIA1, VIA1_SIZE, VIA1_PITCH);
        for y in cuts(strap.y0 + MET1_ENCLOSE_VIA1_ONE, strap.y1 - MET1_ENCLOSE_VIA1_ONE, VIA1_SIZE, VIA1_PITCH) {
            for x in &xs {
                drawing.add(VIA1, Rect::new(*x, y, x + VIA1_SIZE, y + VIA1_SIZE));
            }
        }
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
