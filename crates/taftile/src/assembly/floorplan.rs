// ============================================================================
// floorplan.rs : reader of block floorplan files
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

/// A refused floorplan, naming the file and the key at fault.
#[derive(Clone, Debug, PartialEq)]
pub struct FloorplanError {
    pub file: PathBuf,
    pub key: String,
    pub message: String,
}

impl fmt::Display for FloorplanError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(formatter, "{}: {}", self.file.display(), self.message)
        } else {
            write!(formatter, "{}: key `{}`: {}", self.file.display(), self.key, self.message)
        }
    }
}

impl std::error::Error for FloorplanError {}

// ----------------------------------------------------------------------------
// Checked floorplan
// ----------------------------------------------------------------------------

/// Width class of a net, which sets its track, trunk and via arrays.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum NetClass {
    Signal,
    Current,
    Star,
    Supply,
}

impl NetClass {
    pub fn name(&self) -> &'static str {
        match self {
            NetClass::Signal => "signal",
            NetClass::Current => "current",
            NetClass::Star => "star",
            NetClass::Supply => "supply",
        }
    }

    /// Every change of layer on such a net takes at least four cuts.
    pub fn carries_current(&self) -> bool {
        *self != NetClass::Signal
    }
}

/// One port of one placed instance.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct PinName {
    pub instance: String,
    pub port: String,
}

impl fmt::Display for PinName {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}.{}", self.instance, self.port)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub name: String,
    pub cell: String,
    /// Mirrored about the vertical axis, so pins stay on the top edge.
    pub mirror: bool,
    /// Gap before the instance, from the previous one or the block edge, in nm.
    pub gap: i64,
}

/// What senses a star net at its star point on a track of its own.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Sense {
    /// A pin of the net, such as a sense pair's gate.
    Pin(PinName),
    /// The block port of the net, written `port`: the port leaves the block
    /// on the sense track, so the figure at the port is the star point's.
    Port,
}

impl Sense {
    pub fn is(&self, pin: &PinName) -> bool {
        matches!(self, Sense::Pin(own) if own == pin)
    }
}

impl fmt::Display for Sense {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Sense::Pin(pin) => write!(formatter, "{pin}"),
            Sense::Port => write!(formatter, "port"),
        }
    }
}

/// The meeting point of a star net and what senses it.
#[derive(Clone, Debug, PartialEq)]
pub struct Star {
    pub point: PinName,
    pub sense: Sense,
}

/// What an instance port connects to.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Connection {
    Net(String),
    Open,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Floorplan {
    pub name: String,
    pub file: PathBuf,
    pub ports: Vec<String>,
    /// From the bottom up, each from the left.
    pub rows: Vec<Vec<Placement>>,
    /// For every instance, the connection of each cell port.
    pub nets: BTreeMap<String, BTreeMap<String, Connection>>,
    pub classes: BTreeMap<String, NetClass>,
    pub stars: BTreeMap<String, Star>,
}

impl Floorplan {
    pub fn fail(&self, key: &str, message: String) -> FloorplanError {
        FloorplanError { file: self.file.clone(), key: key.to_string(), message }
    }

    pub fn placements(&self) -> impl Iterator<Item = (usize, &Placement)> {
        self.rows.iter().enumerate().flat_map(|(row, list)| list.iter().map(move |placement| (row, placement)))
    }

    /// Net of a pin, None when it is open or not listed.
    pub fn net_of(&self, pin: &PinName) -> Option<&str> {
        match self.nets.get(&pin.instance)?.get(&pin.port)? {
            Connection::Net(net) => Some(net),
            Connection::Open => None,
        }
    }

    /// Every pin of every net, in instance and port order.
    pub fn pins_by_net(&self) -> BTreeMap<String, Vec<PinName>> {
        let mut pins: BTreeMap<String, Vec<PinName>> = BTreeMap::new();
        for (instance, ports) in &self.nets {
            for (port, connection) in ports {
                if let Connection::Net(net) = connection {
                    pins.entry(net.clone())
                        .or_default()
                        .push(PinName { instance: instance.clone(), port: port.clone() });
                }
            }
        }
        pins
    }
}

// ----------------------------------------------------------------------------
// File format
// ----------------------------------------------------------------------------

/// Connection keyword of a port that the schematic leaves open.
pub const OPEN: &str = "open";

/// Net of an open port in the block's netlist.
pub fn open_net(instance: &str, port: &str) -> String {
    format!("{instance}_{port}_open")
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFloorplan {
    ports: Vec<String>,
    row: Vec<RawRow>,
    nets: BTreeMap<String, BTreeMap<String, String>>,
    classes: BTreeMap<String, Vec<String>>,
    #[serde(default)]
    stars: BTreeMap<String, RawStar>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRow {
    instances: Vec<RawPlacement>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPlacement {
    name: String,
    cell: String,
    #[serde(default)]
    mirror: bool,
    #[serde(default)]
    gap: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawStar {
    point: Option<String>,
    sense: Option<String>,
}

/// The sense of a star net that its block port takes.
const PORT_SENSE: &str = "port";

fn is_identifier(text: &str) -> bool {
    let mut characters = text.chars();
    characters.next().is_some_and(|first| first.is_ascii_alphabetic())
        && characters.all(|character| character.is_ascii_alphanumeric() || character == '_')
}

/// Largest gap a floorplan may ask for, 1 mm.
const MAX_GAP_NM: i64 = 1_000_000;

/// A length in um as whole nm on the 5 nm grid.
fn grid_nm(value: f64) -> Option<i64> {
    let nm = value * 1000.0;
    let rounded = nm.round();
    if !value.is_finite() || (nm - rounded).abs() > 1e-6 || rounded as i64 % crate::tiler::rules::GRID != 0 {
        return None;
    }
    Some(rounded as i64)
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

pub fn load(path: &Path) -> Result<Floorplan, FloorplanError> {
    let text = std::fs::read_to_string(path).map_err(|error| FloorplanError {
        file: path.to_path_buf(),
        key: String::new(),
        message: format!("cannot read the file: {error}"),
    })?;
    parse(path, &text)
}

/// Check a floorplan held in memory, before any cell is read.
pub fn parse(path: &Path, text: &str) -> Result<Floorplan, FloorplanError> {
    let fail = |key: &str, message: String| FloorplanError { file: path.to_path_buf(), key: key.to_string(), message };
    let raw: RawFloorplan = toml::from_str(text).map_err(|error| {
        let line = error.span().map(|span| format!(" (line {})", text[..span.start].lines().count().max(1)));
        fail("", format!("{}{}", error.message(), line.unwrap_or_default()))
    })?;
    let name = path
        .file_stem()
        .and_then(|stem| stem.to_str())
        .filter(|stem| is_identifier(stem))
        .ok_or_else(|| fail("", "the file name is not a valid block name".to_string()))?
        .to_string();

    // Rows and instances
    if raw.row.is_empty() {
        return Err(fail("row", "a floorplan needs at least one row".to_string()));
    }
    let mut rows = Vec::new();
    let mut seen = BTreeSet::new();
    for (index, row) in raw.row.iter().enumerate() {
        if row.instances.is_empty() {
            return Err(fail(&format!("row[{index}].instances"), "a row needs at least one instance".to_string()));
        }
        let mut placements = Vec::new();
        for instance in &row.instances {
            let key = format!("row[{index}].{}", instance.name);
            if !instance.name.starts_with(['X', 'x']) || !is_identifier(&instance.name) {
                return Err(fail(&key, "an instance name starts with X and holds letters, digits and _".to_string()));
            }
            if !seen.insert(instance.name.clone()) {
                return Err(fail(&key, "the instance name is used twice".to_string()));
            }
            let gap = grid_nm(instance.gap)
                .filter(|gap| (0..=MAX_GAP_NM).contains(gap))
                .ok_or_else(|| fail(&format!("{key}.gap"), format!("{} um is no gap from 0 to 1000 um on the 5 nm grid", instance.gap)))?;
            placements.push(Placement { name: instance.name.clone(), cell: instance.cell.clone(), mirror: instance.mirror, gap });
        }
        rows.push(placements);
    }

    // Connections
    let mut nets = BTreeMap::new();
    for (instance, ports) in &raw.nets {
        if !seen.contains(instance) {
            return Err(fail(&format!("nets.{instance}"), "no instance of that name is placed".to_string()));
        }
        let mut connections = BTreeMap::new();
        for (port, net) in ports {
            let connection = if net == OPEN {
                Connection::Open
            } else if is_identifier(net) {
                Connection::Net(net.clone())
            } else {
                return Err(fail(&format!("nets.{instance}.{port}"), format!("`{net}` is no net name")));
            };
            connections.insert(port.clone(), connection);
        }
        nets.insert(instance.clone(), connections);
    }
    if let Some(missing) = seen.iter().find(|instance| !nets.contains_key(*instance)) {
        return Err(fail(&format!("nets.{missing}"), "the instance has no nets".to_string()));
    }

    // Classes
    let mut classes = BTreeMap::new();
    for (class_name, list) in &raw.classes {
        let class = match class_name.as_str() {
            "signal" => NetClass::Signal,
            "current" => NetClass::Current,
            "star" => NetClass::Star,
            "supply" => NetClass::Supply,
            other => return Err(fail(&format!("classes.{other}"), "the classes are signal, current, star and supply".to_string())),
        };
        for net in list {
            if classes.insert(net.clone(), class).is_some() {
                return Err(fail(&format!("classes.{class_name}"), format!("net `{net}` has two classes")));
            }
        }
    }

    // Ports
    let mut port_set = BTreeSet::new();
    for port in &raw.ports {
        if !is_identifier(port) || port == OPEN {
            return Err(fail("ports", format!("`{port}` is no net name")));
        }
        if !port_set.insert(port.clone()) {
            return Err(fail("ports", format!("port `{port}` is listed twice")));
        }
    }

    // Stars
    let pin = |key: &str, text: &Option<String>, what: &str| -> Result<PinName, FloorplanError> {
        let text = text.as_ref().ok_or_else(|| fail(key, format!("a star net needs its {what}")))?;
        match text.split_once('.') {
            Some((instance, port)) if !instance.is_empty() && !port.is_empty() => {
                Ok(PinName { instance: instance.to_string(), port: port.to_string() })
            }
            _ => Err(fail(key, format!("`{text}` is no pin, which is written INSTANCE.PORT"))),
        }
    };
    let mut stars = BTreeMap::new();
    for (net, star) in &raw.stars {
        let point = pin(&format!("stars.{net}.point"), &star.point, "star point")?;
        let sense = match star.sense.as_deref() {
            Some(PORT_SENSE) => Sense::Port,
            _ => Sense::Pin(pin(&format!("stars.{net}.sense"), &star.sense, "sense pin")?),
        };
        stars.insert(net.clone(), Star { point, sense });
    }

    let floorplan = Floorplan { name, file: path.to_path_buf(), ports: raw.ports, rows, nets, classes, stars };
    check_nets(&floorplan)?;
    Ok(floorplan)
}

/// Net rules that need no cell: classes, ports and stars.
fn check_nets(floorplan: &Floorplan) -> Result<(), FloorplanError> {
    let pins = floorplan.pins_by_net();
    for net in pins.keys() {
        if !floorplan.classes.contains_key(net) {
            return Err(floorplan.fail("classes", format!("net `{net}` has no class")));
        }
    }
    for net in floorplan.classes.keys() {
        if !pins.contains_key(net) {
            return Err(floorplan.fail("classes", format!("net `{net}` has a class but no pin")));
        }
    }
    for port in &floorplan.ports {
        if !pins.contains_key(port) {
            return Err(floorplan.fail("ports", format!("port `{port}` is the net of no pin")));
        }
    }
    for (net, list) in &pins {
        if list.len() == 1 && !floorplan.ports.contains(net) {
            return Err(floorplan.fail(
                &format!("nets.{}.{}", list[0].instance, list[0].port),
                format!("net `{net}` has one pin and is no block port"),
            ));
        }
    }

    // Every star net names its point and its sense pin, both on the net
    for (net, class) in &floorplan.classes {
        if *class == NetClass::Star && !floorplan.stars.contains_key(net) {
            return Err(floorplan.fail(&format!("stars.{net}"), "a star net needs its star point and its sense pin".to_string()));
        }
    }
    let row_of: BTreeMap<&str, usize> = floorplan.placements().map(|(row, placement)| (placement.name.as_str(), row)).collect();
    for (net, star) in &floorplan.stars {
        if floorplan.classes.get(net) != Some(&NetClass::Star) {
            return Err(floorplan.fail(&format!("stars.{net}"), "the net is not in the star class".to_string()));
        }
        let mut named = vec![("point", &star.point)];
        match &star.sense {
            Sense::Pin(pin) => named.push(("sense", pin)),
            Sense::Port if !floorplan.ports.contains(net) => {
                return Err(floorplan.fail(&format!("stars.{net}.sense"), format!("net `{net}` is no block port, so no port can sense it")));
            }
            Sense::Port => {}
        }
        for (key, pin) in named {
            if floorplan.net_of(pin) != Some(net.as_str()) {
                return Err(floorplan.fail(&format!("stars.{net}.{key}"), format!("{pin} is no pin of net `{net}`")));
            }
        }
        if star.sense.is(&star.point) {
            return Err(floorplan.fail(&format!("stars.{net}.sense"), "the sense pin is the star point itself".to_string()));
        }
        let rows: BTreeSet<usize> = pins[net].iter().map(|pin| row_of[pin.instance.as_str()]).collect();
        if rows.len() > 1 {
            return Err(floorplan.fail(&format!("stars.{net}"), "the pins of a star net lie in one row".to_string()));
        }
    }
    Ok(())
}
