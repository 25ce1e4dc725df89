// ============================================================================
// description.rs : reader of cell description files
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::tiler::cell::{
    ring_kind_name, um, CellDescription, Description, Device, DeviceKind, GuardRing, Pattern, RingDescription, RingKind,
    MIN_RING_OPENING, MIN_RING_WIDTH,
};
use crate::tiler::{pattern, rules};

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
    #[serde(default = "two")]
    contacts: i64,
    #[serde(default = "three")]
    strap_vias: i64,
    #[serde(default = "two")]
    track_vias: i64,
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

fn two() -> i64 {
    2
}

fn three() -> i64 {
    3
}

/// Most licons side by side in one source or drain column.
const MAX_CONTACTS: i64 = 8;
/// Most vias across a current strap or track.
const MAX_VIAS: i64 = 12;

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

    let (kind, w, l, fingers) = read_unit(&raw).map_err(|(key, message)| fail(key, message))?;
    let contacts = read_count(raw.contacts, MAX_CONTACTS, "licons side by side").map_err(|message| fail("contacts", message))?;
    let strap_vias = read_count(raw.strap_vias, MAX_VIAS, "vias across a strap").map_err(|message| fail("strap_vias", message))?;
    let track_vias = read_count(raw.track_vias, MAX_VIAS, "vias across a track").map_err(|message| fail("track_vias", message))?;
    let ports = read_ports(&raw).map_err(|(key, message)| fail(key, message))?;
    let devices = read_devices(&raw.devices).map_err(|(key, message)| fail(&key, message))?;
    let guard_ring = read_guard_ring(&raw, kind).map_err(|(key, message)| fail(&key, message))?;
    check_nets(&raw, &ports, &devices, guard_ring.as_ref()).map_err(|message| fail("ports", message))?;
    let (dummy_ends, dummy_rows) = read_dummies(&raw.dummies).map_err(|(key, message)| fail(key, message))?;
    let (pattern, rows) = read_pattern(raw.pattern, raw.rows).map_err(|(key, message)| fail(key, message))?;

    let description = Description {
        name,
        file: path.to_path_buf(),
        kind,
        w,
        l,
        fingers,
        contacts,
        strap_vias,
        track_vias,
        bulk: raw.bulk,
        ports: raw.ports,
        devices,
        pattern,
        rows,
        dummy_ends,
        dummy_rows,
        guard_ring,
    };

    // The pattern must expand cleanly before anything is drawn
    pattern::expand(&description).map_err(|error| fail(&error.key, error.message))?;
    Ok(description)
}

/// A fault found by one reader: the key and the message.
type KeyError<K> = (K, String);

/// Device kind, finger width, gate length and finger count.
fn read_unit(raw: &RawDescription) -> Result<(DeviceKind, i64, i64, usize), KeyError<&'static str>> {
    let kind = match raw.kind.as_str() {
        "nfet_g5v0d10v5" => DeviceKind::Nfet,
        "pfet_g5v0d10v5" => DeviceKind::Pfet,
        other => {
            return Err((
                "kind",
                format!("unknown device kind `{other}`, expected nfet_g5v0d10v5 or pfet_g5v0d10v5"),
            ))
        }
    };
    let w = length_nm(raw.w).map_err(|message| ("w", message))?;
    let l = length_nm(raw.l).map_err(|message| ("l", message))?;
    if w < kind.min_w() {
        return Err((
            "w",
            format!("{} um is below the least finger width {} um of {}", um(w), um(kind.min_w()), kind.name()),
        ));
    }
    if l < kind.min_l() {
        return Err((
            "l",
            format!("{} um is below the least gate length {} um of {}", um(l), um(kind.min_l()), kind.name()),
        ));
    }
    if raw.fingers < 1 {
        return Err(("fingers", format!("{} fingers, at least 1 is needed", raw.fingers)));
    }
    Ok((kind, w, l, raw.fingers as usize))
}

/// A count of cuts, from 1 to `most`.
fn read_count(count: i64, most: i64, what: &str) -> Result<usize, String> {
    if !(1..=most).contains(&count) {
        return Err(format!("{count} {what}, from 1 to {most} are allowed"));
    }
    Ok(count as usize)
}

/// The bulk net and the ports, each a valid name and no port twice.
fn read_ports(raw: &RawDescription) -> Result<BTreeSet<String>, KeyError<&'static str>> {
    if !is_identifier(&raw.bulk) {
        return Err(("bulk", format!("`{}` is not a valid net name", raw.bulk)));
    }
    let mut seen = BTreeSet::new();
    for port in &raw.ports {
        if !is_identifier(port) {
            return Err(("ports", format!("`{port}` is not a valid net name")));
        }
        if !seen.insert(port.clone()) {
            return Err(("ports", format!("port `{port}` is listed twice")));
        }
    }
    Ok(seen)
}

fn read_devices(raw: &BTreeMap<String, RawDevice>) -> Result<Vec<Device>, KeyError<String>> {
    if raw.is_empty() {
        return Err(("devices".to_string(), "no device is described".to_string()));
    }
    let mut devices = Vec::new();
    for (letter, device) in raw {
        let key = format!("devices.{letter}");
        let mut chars = letter.chars();
        let letter_char = match (chars.next(), chars.next()) {
            (Some(c), None) if c.is_ascii_uppercase() => c,
            _ => return Err((key, "a device is named by one capital letter".to_string())),
        };
        if device.units < 1 {
            return Err((format!("{key}.units"), format!("{} units, at least 1 is needed", device.units)));
        }
        for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s)] {
            if !is_identifier(net) {
                return Err((format!("{key}.{terminal}"), format!("`{net}` is not a valid net name")));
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
    Ok(devices)
}

fn read_guard_ring(raw: &RawDescription, kind: DeviceKind) -> Result<Option<GuardRing>, KeyError<String>> {
    let fail = |key: &str, message: String| Err((key.to_string(), message));
    let Some(ring) = &raw.guard_ring else {
        if kind == DeviceKind::Pfet {
            return fail("guard_ring", "a pfet_g5v0d10v5 array needs an nwell ring to hold its well".to_string());
        }
        return Ok(None);
    };
    let ring_kind = match ring.kind.as_str() {
        "substrate" => RingKind::Substrate,
        "nwell" => RingKind::Nwell,
        "isolated" => RingKind::Isolated,
        other => {
            return fail(
                "guard_ring.type",
                format!("unknown guard ring `{other}`, expected substrate, nwell or isolated"),
            )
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
        return fail(
            "guard_ring.type",
            format!("{} arrays take {expected} rings, not {}", kind.name(), ring_kind_name(ring_kind)),
        );
    }
    let width = ring_width(ring.width).map_err(|message| ("guard_ring.width".to_string(), message))?;

    // Nets of the two outer rings of an isolated array
    let mut ring_nets = Vec::new();
    for (key, net) in [("well", &ring.well), ("substrate", &ring.substrate)] {
        let key = format!("guard_ring.{key}");
        match (ring_kind, net) {
            (RingKind::Isolated, None) => return fail(&key, "an isolated ring needs the net of this ring".to_string()),
            (RingKind::Isolated, Some(net)) => {
                if !is_identifier(net) {
                    return fail(&key, format!("`{net}` is not a valid net name"));
                }
                if *net == raw.bulk || ring_nets.contains(net) {
                    return fail(&key, format!("`{net}` is already the net of another ring"));
                }
                ring_nets.push(net.clone());
            }
            (_, Some(_)) => return fail(&key, format!("only an isolated ring takes this key, not a {} ring", ring.kind)),
            (_, None) => {}
        }
    }
    Ok(Some(GuardRing { kind: ring_kind, width, well: ring.well.clone(), substrate: ring.substrate.clone() }))
}

/// Every net must be a port, and every port a net.
fn check_nets(
    raw: &RawDescription,
    ports: &BTreeSet<String>,
    devices: &[Device],
    guard_ring: Option<&GuardRing>,
) -> Result<(), String> {
    let mut nets = BTreeSet::new();
    nets.insert(raw.bulk.clone());
    if let Some(ring) = guard_ring {
        nets.extend(ring.well.iter().chain(ring.substrate.iter()).cloned());
    }
    for device in devices {
        nets.insert(device.drain.clone());
        nets.insert(device.gate.clone());
        nets.insert(device.source.clone());
    }
    if let Some(net) = nets.iter().find(|net| !ports.contains(*net)) {
        return Err(format!("net `{net}` is not listed as a port"));
    }
    if let Some(port) = raw.ports.iter().find(|port| !nets.contains(*port)) {
        return Err(format!("port `{port}` is on no device and on no ring"));
    }
    Ok(())
}

fn read_dummies(raw: &RawDummies) -> Result<(usize, usize), KeyError<&'static str>> {
    if raw.ends < 0 {
        return Err(("dummies.ends", format!("{} dummy units, the count cannot be negative", raw.ends)));
    }
    if raw.rows < 0 {
        return Err(("dummies.rows", format!("{} dummy rows, the count cannot be negative", raw.rows)));
    }
    Ok((raw.ends as usize, raw.rows as usize))
}

/// The pattern and its row count.
fn read_pattern(raw: RawPattern, rows: Option<i64>) -> Result<(Pattern, usize), KeyError<&'static str>> {
    match raw {
        RawPattern::Keyword(keyword) => {
            let pattern = match keyword.as_str() {
                "abba" => Pattern::Abba,
                "interdigitated" => Pattern::Interdigitated,
                "common_centroid" => Pattern::CommonCentroid,
                other => {
                    return Err((
                        "pattern",
                        format!(
                            "unknown pattern `{other}`, expected abba, interdigitated, common_centroid or a list of rows"
                        ),
                    ))
                }
            };
            let least = if pattern == Pattern::CommonCentroid { 2 } else { 1 };
            let rows = rows.unwrap_or(least);
            if rows < least {
                return Err(("rows", format!("{rows} rows, at least {least} are needed for this pattern")));
            }
            Ok((pattern, rows as usize))
        }
        RawPattern::Rows(list) => {
            if rows.is_some() {
                return Err(("rows", "explicit pattern rows give their own count".to_string()));
            }
            if list.is_empty() {
                return Err(("pattern", "the pattern has no row".to_string()));
            }
            let count = list.len();
            Ok((Pattern::Rows(list), count))
        }
    }
}

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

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
