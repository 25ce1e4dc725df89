// ============================================================================
// grid.rs : operating-point grid deck and its interpolation
// ============================================================================

use std::fmt::Write as _;
use std::path::Path;

use crate::sizing::*;

// ----------------------------------------------------------------------------
// Grid run: one unit of each width, gate and drain swept
// ----------------------------------------------------------------------------

pub const GATE_START: f64 = 0.40;
pub const GATE_STEP: f64 = 0.01;
pub const GATE_POINTS: usize = 211;
pub const DRAIN_START: f64 = -0.30;
pub const DRAIN_STEP: f64 = 0.005;
pub const DRAIN_POINTS: usize = 121;
pub(crate) const GRID_COLUMNS: usize = 4;
pub(crate) const DRAIN_END_MV: f64 = (DRAIN_START + DRAIN_STEP * (DRAIN_POINTS - 1) as f64) * 1e3;

pub(crate) fn header(title: &str, corner: &Corner, library: &Path) -> String {
    format!(
        "{title} at {name}\n.lib \"{library}\" {model}\n.temp {temp}\n.option gmin=1e-15\n\nvref ref 0 {vref}\n",
        name = corner.name,
        library = library.display(),
        model = corner.model,
        temp = corner.temp,
        vref = corner.vref(),
    )
}

/// One device of the kit with its source returned to VREF through a 0 V
/// source `v{sense}` that measures its current.
pub(crate) fn sensed_device(deck: &mut String, name: &str, drain: &str, gate: &str, sense: &str, width: f64, units: usize) {
    let _ = writeln!(deck, "x{name} {drain} {gate} {sense} ref {MODEL} w={width} l={LENGTH} m={units}");
    let _ = writeln!(deck, "v{sense} {sense} ref 0");
}

/// Save the listed vectors, run the analysis and write them to the table.
pub(crate) fn control(deck: &mut String, saved: &[String], analysis: &str) {
    let list = saved.join(" ");
    let _ = write!(
        deck,
        "\n.control\nsave {list}\n{analysis}\nwrdata {table} {list}\necho {done}\n.endc\n.end\n",
        table = spice::TABLE_FILE,
        done = spice::DONE_MARKER,
    );
}

pub(crate) fn parameter(instance: &str, name: &str) -> String {
    format!("@m.{instance}.m{MODEL}[{name}]")
}

/// Deck of the grid run. Device t sits with its source and body at VREF and
/// its drain at VREF + vo, device d is a diode-connected replica. Both are
/// one unit, and the candidates scale their currents by their units, which
/// is exact for m in the kit's nominal models. Gate voltages are given above
/// VREF.
pub fn grid_deck(corner: &Corner, library: &Path) -> String {
    let mut deck = header("MA/MB sizing grid", corner, library);
    deck.push_str("vg g ref 1\nvo o ref 0\n\n");
    let mut saved = Vec::new();
    for (index, width) in UNIT_WIDTHS.iter().enumerate() {
        sensed_device(&mut deck, &format!("t{index}"), "o", "g", &format!("s{index}"), *width, 1);
        sensed_device(&mut deck, &format!("d{index}"), "g", "g", &format!("d{index}"), *width, 1);
        saved.push(format!("i(vs{index})"));
        saved.push(parameter(&format!("xt{index}"), "vth"));
        saved.push(parameter(&format!("xt{index}"), "vdsat"));
        saved.push(format!("i(vd{index})"));
    }
    let gate_end = GATE_START + GATE_STEP * (GATE_POINTS - 1) as f64;
    let drain_end = DRAIN_START + DRAIN_STEP * (DRAIN_POINTS - 1) as f64;
    let analysis = format!("dc vg {GATE_START} {gate_end:.3} {GATE_STEP} vo {DRAIN_START} {drain_end:.3} {DRAIN_STEP}");
    control(&mut deck, &saved, &analysis);
    deck
}

/// One device of one width at one corner over the swept gate and drain.
#[derive(Clone, Debug)]
pub struct DeviceGrid {
    /// Drain current, drain step major.
    current: Vec<f64>,
    vdsat: Vec<f64>,
    /// Threshold at vds = 0.
    pub vth: f64,
    /// Current of the diode-connected replica against its gate voltage.
    diode: Vec<f64>,
}

impl DeviceGrid {
    /// A grid from its columns: drain current and vdsat over the gate and
    /// drain sweeps (drain step major), the threshold at vds = 0 and the
    /// replica current over the gate sweep.
    pub fn new(current: Vec<f64>, vdsat: Vec<f64>, vth: f64, diode: Vec<f64>) -> Result<DeviceGrid, String> {
        let points = GATE_POINTS * DRAIN_POINTS;
        if current.len() != points || vdsat.len() != points || diode.len() != GATE_POINTS {
            return Err(format!("a grid holds {points} points and {GATE_POINTS} replica points"));
        }
        Ok(DeviceGrid { current, vdsat, vth, diode })
    }

    /// The same device with `units` units in parallel.
    pub fn scaled(&self, units: usize) -> DeviceGrid {
        let factor = units as f64;
        DeviceGrid {
            current: self.current.iter().map(|value| value * factor).collect(),
            vdsat: self.vdsat.clone(),
            vth: self.vth,
            diode: self.diode.iter().map(|value| value * factor).collect(),
        }
    }
}

pub fn gate_of(index: usize) -> f64 {
    GATE_START + GATE_STEP * index as f64
}

pub fn drain_of(index: usize) -> f64 {
    DRAIN_START + DRAIN_STEP * index as f64
}

pub(crate) fn drain_index(vo: f64) -> usize {
    ((vo - DRAIN_START) / DRAIN_STEP).round() as usize
}

/// Split a grid table into one grid per width.
pub fn device_grids(table: &spice::Table) -> Result<Vec<DeviceGrid>, String> {
    for (row, gate) in table.sweep.iter().enumerate() {
        if (gate - gate_of(row % GATE_POINTS)).abs() > 1e-9 {
            return Err(format!("row {}: gate {gate} V is off the sweep", row + 1));
        }
    }
    let zero = drain_index(0.0) * GATE_POINTS;
    (0..UNIT_WIDTHS.len())
        .map(|index| {
            let column = |offset: usize| table.column(GRID_COLUMNS * index + offset).collect::<Vec<f64>>();
            let vth = table.values[zero][GRID_COLUMNS * index + 1];
            let diode = column(3)[..GATE_POINTS].to_vec();
            DeviceGrid::new(column(0), column(2), vth, diode)
        })
        .collect()
}

fn interpolate(values: &[f64], position: f64) -> Result<f64, String> {
    let last = values.len() - 1;
    if !(0.0..=last as f64).contains(&position) {
        return Err(format!("point {position:.3} lies off a table of {} points", values.len()));
    }
    let index = (position.floor() as usize).min(last - 1);
    let fraction = position - index as f64;
    Ok(values[index] + fraction * (values[index + 1] - values[index]))
}

impl DeviceGrid {
    fn along_gate(&self, values: &[f64], gate: f64, drain: usize) -> Result<f64, String> {
        let row = &values[drain * GATE_POINTS..(drain + 1) * GATE_POINTS];
        interpolate(row, (gate - GATE_START) / GATE_STEP)
    }

    pub fn current(&self, gate: f64, drain: usize) -> Result<f64, String> {
        self.along_gate(&self.current, gate, drain)
    }

    pub fn vdsat(&self, gate: f64, drain: usize) -> Result<f64, String> {
        self.along_gate(&self.vdsat, gate, drain)
    }

    /// The servo's figure: current at VREF + 10 mV less current at VREF - 10 mV.
    pub(crate) fn servo(&self, gate: f64) -> Result<f64, String> {
        let centre = drain_index(0.0);
        let offset = (SERVO_STEP / DRAIN_STEP).round() as usize;
        Ok(self.current(gate, centre + offset)? - self.current(gate, centre - offset)?)
    }

    /// Gate voltage above VREF at which the replica carries `current`.
    pub(crate) fn diode_gate(&self, current: f64) -> Result<f64, String> {
        let index = self
            .diode
            .windows(2)
            .position(|pair| pair[0] <= current && current <= pair[1])
            .ok_or_else(|| format!("replica current {:.2} uA lies off the swept range", current * 1e6))?;
        let fraction = (current - self.diode[index]) / (self.diode[index + 1] - self.diode[index]);
        Ok(gate_of(index) + fraction * GATE_STEP)
    }

    pub(crate) fn diode_current(&self, gate: f64) -> Result<f64, String> {
        interpolate(&self.diode, (gate - GATE_START) / GATE_STEP)
    }
}
