// ============================================================================
// description.rs : cell description reader and checks
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::rules;

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

/// A fault in one description, naming the file and the key at fault.
#[derive(Clone, Debug, PartialEq)]
pub struct DescriptionError {
    pub file: PathBuf,
    pub key: String,
    pub message: String,
}

impl fmt::Display for DescriptionError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(formatter, "{}: {}", self.file.display(), self.message)
        } else {
            write!(formatter, "{}: key `{}`: {}", self.file.display(), self.key, self.message)
        }
    }
}

impl std::error::Error for DescriptionError {}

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
// File format
// ----------------------------------------------------------------------------

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDescription {
    kind: String,
    w: f64,
    l: f64,
    #[serde(default = "one")]
    fingers: i64,
    bulk: String,
    ports: Vec<String>,
    devices: BTreeMap<String, RawDevice>,
    pattern: RawPattern,
    rows: Option<i64>,
    #[serde(default)]
    dummies: RawDummies,
    guard_ring: Option<RawRing>,
}

fn one() -> i64 {
    1
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    d: String,
    g: String,
    s: String,
    units: i64,
}

#[derive(Deserialize)]
#[serde(untagged)]
enum RawPattern {
    Keyword(String),
    Rows(Vec<String>),
}

#[derive(Deserialize, Default)]
#[serde(deny_unknown_fields)]
struct RawDummies {
    #[serde(default)]
    ends: i64,
    #[serde(default)]
    rows: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRing {
    #[serde(rename = "type")]
    kind: String,
    width: f64,
    well: Option<String>,
    substrate: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRingCell {
    ring: String,
    net: String,
    width: f64,
    opening: Vec<f64>,
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

/// Read and check one array description file.
pub fn load(path: &Path) -> Result<Description, DescriptionError> {
    match load_cell(path)? {
        CellDescription::Array(description) => Ok(description),
        CellDescription::Ring(_) => Err(DescriptionError {
            file: path.to_path_buf(),
            key: "ring".to_string(),
            message: "the file describes a standalone ring, not an array".to_string(),
        }),
    }
}

/// Read and check one description file of either kind. A file with a
/// top-level `ring` key describes a standalone ring.
pub fn load_cell(path: &Path) -> Result<CellDescription, DescriptionError> {
    let text = std::fs::read_to_string(path).map_err(|error| DescriptionError {
        file: path.to_path_buf(),
        key: String::new(),
        message: format!("cannot read the file: {error}"),
    })?;
    parse_cell(path, &text)
}

/// Check a description of either kind held in memory.
pub fn parse_cell(path: &Path, text: &str) -> Result<CellDescription, DescriptionError> {
    let is_ring = text
        .parse::<toml::Table>()
        .map(|table| table.contains_key("ring"))
        .unwrap_or(false);
    if is_ring {
        parse_ring(path, text).map(CellDescription::Ring)
    } else {
        parse(path, text).map(CellDescription::Array)
    }
}

/// Turn a TOML error into a description error naming the key and line.
fn toml_error(path: &Path, text: &str, error: toml::de::Error) -> DescriptionError {
    let message = error.message().to_string();
    let table = error.span().and_then(|span| table_at(text, span.start));
    let named = quoted_key(&message).or_else(|| error.span().and_then(|span| key_at(text, span.start)));
    let key = match (named, table) {
        (Some(key), Some(table)) => format!("{table}.{key}"),
        (key, _) => key.unwrap_or_default(),
    };
    let place = error
        .span()
        .map(|span| format!(" (line {})", line_of(text, span.start)))
        .unwrap_or_default();
    DescriptionError { file: path.to_path_buf(), key, message: format!("{message}{place}") }
}

fn cell_name(path: &Path) -> Result<String, DescriptionError> {
    path.file_stem()
        .and_then(|stem| stem.to_str())
        .filter(|stem| is_identifier(stem))
        .map(str::to_string)
        .ok_or_else(|| DescriptionError {
            file: path.to_path_buf(),
            key: String::new(),
            message: "the file name is not a valid cell name".to_string(),
        })
}

/// Check a standalone ring description held in memory.
pub fn parse_ring(path: &Path, text: &str) -> Result<RingDescription, DescriptionError> {
    let fail = |key: &str, message: String| DescriptionError {
        file: path.to_path_buf(),
        key: key.to_string(),
        message,
    };
    let raw: RawRingCell = toml::from_str(text).map_err(|error| toml_error(path, text, error))?;
    let name = cell_name(path)?;

    let kind = match raw.ring.as_str() {
        "substrate" => RingKind::Substrate,
        "nwell" => RingKind::Nwell,
        other => {
            return Err(fail("ring", format!("unknown standalone ring `{other}`, expected substrate or nwell")))
        }
    };
    if !is_identifier(&raw.net) {
        return Err(fail("net", format!("`{}` is not a valid net name", raw.net)));
    }
    let width = ring_width(raw.width).map_err(|message| fail("width", message))?;
    let [opening_width, opening_height] = raw.opening[..] else {
        return Err(fail("opening", format!("{} values given, expected width and height", raw.opening.len())));
    };
    let opening_width = length_nm(opening_width).map_err(|message| fail("opening", message))?;
    let opening_height = length_nm(opening_height).map_err(|message| fail("opening", message))?;
    if opening_width.min(opening_height) < MIN_RING_OPENING {
        return Err(fail(
            "opening",
            format!(
                "{} um by {} um is below the least opening {} um",
                um(opening_width),
                um(opening_height),
                um(MIN_RING_OPENING)
            ),
        ));
    }
    Ok(RingDescription { name, file: path.to_path_buf(), kind, net: raw.net, width, opening: (opening_width, opening_height) })
}

/// Check a description held in memory; `path` names it in errors and gives
/// the cell its name.
pub fn parse(path: &Path, text: &str) -> Result<Description, DescriptionError> {
    let fail = |key: &str, message: String| DescriptionError {
        file: path.to_path_buf(),
        key: key.to_string(),
        message,
    };

    let raw: RawDescription = toml::from_str(text).map_err(|error| toml_error(path, text, error))?;
    let name = cell_name(path)?;

    // Unit device
    let kind = match raw.kind.as_str() {
        "nfet_g5v0d10v5" => DeviceKind::Nfet,
        "pfet_g5v0d10v5" => DeviceKind::Pfet,
        other => {
            return Err(fail(
                "kind",
                format!("unknown device kind `{other}`, expected nfet_g5v0d10v5 or pfet_g5v0d10v5"),
            ))
        }
    };
    let w = length_nm(raw.w).map_err(|message| fail("w", message))?;
    let l = length_nm(raw.l).map_err(|message| fail("l", message))?;
    if w < kind.min_w() {
        return Err(fail(
            "w",
            format!("{} um is below the least finger width {} um of {}", um(w), um(kind.min_w()), kind.name()),
        ));
    }
    if l < kind.min_l() {
        return Err(fail(
            "l",
            format!("{} um is below the least gate length {} um of {}", um(l), um(kind.min_l()), kind.name()),
        ));
    }
    if raw.fingers < 1 {
        return Err(fail("fingers", format!("{} fingers, at least 1 is needed", raw.fingers)));
    }

    // Nets
    if !is_identifier(&raw.bulk) {
        return Err(fail("bulk", format!("`{}` is not a valid net name", raw.bulk)));
    }
    let mut seen = BTreeSet::new();
    for port in &raw.ports {
        if !is_identifier(port) {
            return Err(fail("ports", format!("`{port}` is not a valid net name")));
        }
        if !seen.insert(port.clone()) {
            return Err(fail("ports", format!("port `{port}` is listed twice")));
        }
    }

    // Devices
    if raw.devices.is_empty() {
        return Err(fail("devices", "no device is described".to_string()));
    }
    let mut devices = Vec::new();
    for (letter, device) in &raw.devices {
        let key = format!("devices.{letter}");
        let mut chars = letter.chars();
        let letter_char = match (chars.next(), chars.next()) {
            (Some(c), None) if c.is_ascii_uppercase() => c,
            _ => return Err(fail(&key, "a device is named by one capital letter".to_string())),
        };
        if device.units < 1 {
            return Err(fail(&format!("{key}.units"), format!("{} units, at least 1 is needed", device.units)));
        }
        for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s)] {
            if !is_identifier(net) {
                return Err(fail(&format!("{key}.{terminal}"), format!("`{net}` is not a valid net name")));
            }
        }
        devices.push(Device {
            letter: letter_char,
            drain: device.d.clone(),
            gate: device.g.clone(),
            source: device.s.clone(),
            units: device.units as usize,
        });
    }

    // Guard ring
    let guard_ring = match &raw.guard_ring {
        None => None,
        Some(ring) => {
            let ring_kind = match ring.kind.as_str() {
                "substrate" => RingKind::Substrate,
                "nwell" => RingKind::Nwell,
                "isolated" => RingKind::Isolated,
                other => {
                    return Err(fail(
                        "guard_ring.type",
                        format!("unknown guard ring `{other}`, expected substrate, nwell or isolated"),
                    ))
                }
            };
            let fits = matches!(
                (kind, ring_kind),
                (DeviceKind::Nfet, RingKind::Substrate) | (DeviceKind::Nfet, RingKind::Isolated) | (DeviceKind::Pfet, RingKind::Nwell)
            );
            if !fits {
                let expected = match kind {
                    DeviceKind::Nfet => "substrate or isolated",
                    DeviceKind::Pfet => "nwell",
                };
                return Err(fail(
                    "guard_ring.type",
                    format!("{} arrays take {expected} rings, not {}", kind.name(), ring_kind_name(ring_kind)),
                ));
            }
            let width = ring_width(ring.width).map_err(|message| fail("guard_ring.width", message))?;

            // Nets of the two outer rings of an isolated array
            let mut ring_nets = Vec::new();
            for (key, net) in [("well", &ring.well), ("substrate", &ring.substrate)] {
                let key = format!("guard_ring.{key}");
                match (ring_kind, net) {
                    (RingKind::Isolated, None) => {
                        return Err(fail(&key, "an isolated ring needs the net of this ring".to_string()))
                    }
                    (RingKind::Isolated, Some(net)) => {
                        if !is_identifier(net) {
                            return Err(fail(&key, format!("`{net}` is not a valid net name")));
                        }
                        if *net == raw.bulk || ring_nets.contains(net) {
                            return Err(fail(&key, format!("`{net}` is already the net of another ring")));
                        }
                        ring_nets.push(net.clone());
                    }
                    (_, Some(_)) => {
                        return Err(fail(&key, format!("only an isolated ring takes this key, not a {} ring", ring.kind)))
                    }
                    (_, None) => {}
                }
            }
            Some(GuardRing { kind: ring_kind, width, well: ring.well.clone(), substrate: ring.substrate.clone() })
        }
    };
    if kind == DeviceKind::Pfet && guard_ring.is_none() {
        return Err(fail("guard_ring", "a pfet_g5v0d10v5 array needs an nwell ring to hold its well".to_string()));
    }

    // Every net must be a port, and every port a net
    let mut nets = BTreeSet::new();
    nets.insert(raw.bulk.clone());
    if let Some(ring) = &guard_ring {
        nets.extend(ring.well.iter().chain(ring.substrate.iter()).cloned());
    }
    for device in &devices {
        nets.insert(device.drain.clone());
        nets.insert(device.gate.clone());
        nets.insert(device.source.clone());
    }
    for net in &nets {
        if !seen.contains(net) {
            return Err(fail("ports", format!("net `{net}` is not listed as a port")));
        }
    }
    for port in &raw.ports {
        if !nets.contains(port) {
            return Err(fail("ports", format!("port `{port}` is on no device and on no ring")));
        }
    }

    // Dummies
    if raw.dummies.ends < 0 {
        return Err(fail("dummies.ends", format!("{} dummy units, the count cannot be negative", raw.dummies.ends)));
    }
    if raw.dummies.rows < 0 {
        return Err(fail("dummies.rows", format!("{} dummy rows, the count cannot be negative", raw.dummies.rows)));
    }

    // Pattern
    let (pattern, rows) = match raw.pattern {
        RawPattern::Keyword(keyword) => {
            let pattern = match keyword.as_str() {
                "abba" => Pattern::Abba,
                "interdigitated" => Pattern::Interdigitated,
                "common_centroid" => Pattern::CommonCentroid,
                other => {
                    return Err(fail(
                        "pattern",
                        format!(
                            "unknown pattern `{other}`, expected abba, interdigitated, common_centroid or a list of rows"
                        ),
                    ))
                }
            };
            let least = if pattern == Pattern::CommonCentroid { 2 } else { 1 };
            let rows = raw.rows.unwrap_or(least);
            if rows < least {
                return Err(fail("rows", format!("{rows} rows, at least {least} are needed for this pattern")));
            }
            (pattern, rows as usize)
        }
        RawPattern::Rows(rows) => {
            if raw.rows.is_some() {
                return Err(fail("rows", "explicit pattern rows give their own count".to_string()));
            }
            if rows.is_empty() {
                return Err(fail("pattern", "the pattern has no row".to_string()));
            }
            let count = rows.len();
            (Pattern::Rows(rows), count)
        }
    };

    let description = Description {
        name,
        file: path.to_path_buf(),
        kind,
        w,
        l,
        fingers: raw.fingers as usize,
        bulk: raw.bulk,
        ports: raw.ports,
        devices,
        pattern,
        rows,
        dummy_ends: raw.dummies.ends as usize,
        dummy_rows: raw.dummies.rows as usize,
        guard_ring,
    };

    // The pattern must expand cleanly before anything is drawn
    crate::pattern::expand(&description).map_err(|error| fail(&error.key, error.message))?;
    Ok(description)
}

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

pub fn ring_kind_name(kind: RingKind) -> &'static str {
    match kind {
        RingKind::Substrate => "substrate",
        RingKind::Nwell => "nwell",
        RingKind::Isolated => "isolated",
    }
}

/// Tap width of a ring in nm, at least the width that holds a contact.
fn ring_width(value: f64) -> Result<i64, String> {
    let width = length_nm(value)?;
    if width < MIN_RING_WIDTH {
        return Err(format!("{} um is below the least ring width {} um", um(width), um(MIN_RING_WIDTH)));
    }
    Ok(width)
}

/// Convert a length in um to nm on the manufacturing grid.
fn length_nm(value: f64) -> Result<i64, String> {
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("{value} um is not a positive length"));
    }
    let nm = value * 1000.0;
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || rounded as i64 % rules::GRID != 0 {
        return Err(format!("{value} um is off the {} nm grid", rules::GRID));
    }
    Ok(rounded as i64)
}

pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn is_identifier(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn quoted_key(message: &str) -> Option<String> {
    if !(message.starts_with("unknown field") || message.starts_with("missing field")) {
        return None;
    }
    let start = message.find('`')? + 1;
    let end = start + message[start..].find('`')?;
    Some(message[start..end].to_string())
}

/// Name of the [table] whose body holds the byte offset, if any.
fn table_at(text: &str, offset: usize) -> Option<String> {
    text[..offset.min(text.len())]
        .lines()
        .rev()
        .map(str::trim)
        .find(|line| line.starts_with('[') && !line.starts_with("[["))
        .map(|line| line.trim_start_matches('[').split(']').next().unwrap_or("").trim().to_string())
        .filter(|name| !name.is_empty())
}

/// Key of the `key = value` line that holds the byte offset, if any.
fn key_at(text: &str, offset: usize) -> Option<String> {
    let offset = offset.min(text.len());
    let start = text[..offset].rfind('\n').map_or(0, |index| index + 1);
    let end = text[offset..].find('\n').map_or(text.len(), |index| offset + index);
    let (key, _) = text[start..end].split_once('=')?;
    let key = key.trim();
    is_identifier(key).then(|| key.to_string())
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}
