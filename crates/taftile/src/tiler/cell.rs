// ============================================================================
// cell.rs : checked cell descriptions
// ============================================================================

use std::path::{Path, PathBuf};

use crate::tiler::rules;

// ----------------------------------------------------------------------------
// Checked description
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nfet,
    Pfet,
}

impl DeviceKind {
    pub fn name(&self) -> &'static str {
        match self {
            DeviceKind::Nfet => "nfet_g5v0d10v5",
            DeviceKind::Pfet => "pfet_g5v0d10v5",
        }
    }

    /// Subcircuit name of the device in the kit's models.
    pub fn model(&self) -> &'static str {
        match self {
            DeviceKind::Nfet => "sky130_fd_pr__nfet_g5v0d10v5",
            DeviceKind::Pfet => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }

    pub fn min_l(&self) -> i64 {
        rules::G5V0D10V5_MIN_L
    }

    pub fn min_w(&self) -> i64 {
        rules::G5V0D10V5_MIN_W
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub letter: char,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub units: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Pattern {
    Rows(Vec<String>),
    Abba,
    Interdigitated,
    CommonCentroid,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Substrate,
    Nwell,
    /// p+ tap ring on the bulk net in deep n-well, inside an n-well ring and
    /// an outer substrate ring.
    Isolated,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: RingKind,
    /// Tap width in nm.
    pub width: i64,
    /// Net of the n-well ring of an isolated array.
    pub well: Option<String>,
    /// Net of the outer substrate ring of an isolated array.
    pub substrate: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Description {
    pub name: String,
    pub file: PathBuf,
    pub kind: DeviceKind,
    /// Width of one finger, in nm.
    pub w: i64,
    /// Gate length, in nm.
    pub l: i64,
    pub fingers: usize,
    /// Licons side by side in every source or drain column.
    pub contacts: usize,
    /// Via 1 columns across the strap, and rows across the source and
    /// drain track, of a net that carries device current.
    pub strap_vias: usize,
    pub track_vias: usize,
    pub bulk: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub pattern: Pattern,
    /// Rows of a keyword pattern; explicit rows give their own count.
    pub rows: usize,
    pub dummy_ends: usize,
    pub dummy_rows: usize,
    pub guard_ring: Option<GuardRing>,
}

impl Description {
    pub fn device(&self, letter: char) -> Option<&Device> {
        self.devices.iter().find(|device| device.letter == letter)
    }
}

/// A standalone guard ring around an empty opening, for enclosing placed
/// cells.
#[derive(Clone, Debug, PartialEq)]
pub struct RingDescription {
    pub name: String,
    pub file: PathBuf,
    /// Substrate or Nwell.
    pub kind: RingKind,
    pub net: String,
    /// Tap width in nm.
    pub width: i64,
    /// Opening inside every ring layer but hvi, width and height in nm.
    pub opening: (i64, i64),
}

/// What one file under cells/ describes.
#[derive(Clone, Debug, PartialEq)]
pub enum CellDescription {
    Array(Description),
    Ring(RingDescription),
}

impl CellDescription {
    pub fn name(&self) -> &str {
        match self {
            CellDescription::Array(description) => &description.name,
            CellDescription::Ring(ring) => &ring.name,
        }
    }

    pub fn file(&self) -> &Path {
        match self {
            CellDescription::Array(description) => &description.file,
            CellDescription::Ring(ring) => &ring.file,
        }
    }

    /// Subcircuit port order.
    pub fn ports(&self) -> Vec<String> {
        match self {
            CellDescription::Array(description) => description.ports.clone(),
            CellDescription::Ring(ring) => vec![ring.net.clone()],
        }
    }
}

/// Smallest tap width that holds a contact with its enclosure (licon.5c).
pub const MIN_RING_WIDTH: i64 = rules::LICON_SIZE + 2 * rules::DIFF_ENCLOSE_LICON_ONE;

/// Least opening of a standalone ring, the n-well spacing (nwell.2a), which
/// also clears the implant and tap spacings of a substrate ring.
pub const MIN_RING_OPENING: i64 = rules::NWELL_SPACE;

// ----------------------------------------------------------------------------
// Names and lengths
// ----------------------------------------------------------------------------

pub fn ring_kind_name(kind: RingKind) -> &'static str {
    match kind {
        RingKind::Substrate => "substrate",
        RingKind::Nwell => "nwell",
        RingKind::Isolated => "isolated",
    }
}

/// A length in nm written in um, without trailing zeros.
pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
