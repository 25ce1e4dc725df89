// ============================================================================
// mod.rs : MA/MB pair sizing from the kit's operating points
// ============================================================================

pub mod output;
pub mod spice;
pub mod study;

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

// ----------------------------------------------------------------------------
// Corners, candidates and limits
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub model: &'static str,
    pub temp: f64,
    pub vdd: f64,
}

impl Corner {
    pub fn vref(&self) -> f64 {
        self.vdd / 2.0
    }

    /// Highest gate voltage that the chip can give MA.
    pub fn va_limit(&self) -> f64 {
        self.vdd - VA_HEADROOM
    }

    fn kelvin(&self) -> f64 {
        self.temp + 273.15
    }
}

pub const CORNERS: [Corner; 6] = [
    Corner { name: "tt",         model: "tt", temp: 27.0,  vdd: 5.0 },
    Corner { name: "ss_hot",     model: "ss", temp: 125.0, vdd: 5.0 },
    Corner { name: "ff_cold",    model: "ff", temp: -40.0, vdd: 5.0 },
    Corner { name: "ss_cold",    model: "ss", temp: -40.0, vdd: 5.0 },
    Corner { name: "ff_hot_4v5", model: "ff", temp: 125.0, vdd: 4.5 },
    Corner { name: "ss_hot_4v5", model: "ss", temp: 125.0, vdd: 4.5 },
];

/// Corners at which the supply and noise shares must hold.
pub const BUDGET_CORNERS: [&str; 2] = ["ff_cold", "ss_hot"];

pub const VA_HEADROOM: f64 = 0.25;
/// MB's vds over its vdsat at the 100 uA peak.
pub const TRIODE_LIMIT: f64 = 0.8;
/// MB's gate below the table VB in the triode test, 3 sigma of the replica
/// against MB.
pub const VB_ERROR: f64 = 0.010;
pub const SETTINGS: [f64; 3] = [500.0, 1000.0, 2000.0];
/// The setting of the specification's binding rows, and the only one at
/// which the supply and noise shares bind.
pub const BINDING_SETTING: f64 = 1000.0;
/// Drain offset of the servo's two points.
pub const SERVO_STEP: f64 = 0.01;

pub const LENGTH: f64 = 1.0;
/// Units of MA and of MB. The array has one ABBA row for every four units.
pub const UNIT_COUNTS: [usize; 3] = [4, 6, 8];
pub const UNIT_WIDTHS: [f64; 9] = [3.0, 3.25, 3.5, 3.75, 4.0, 4.25, 4.5, 4.75, 5.0];
pub const OVERDRIVES: [f64; 12] = [0.025, 0.05, 0.075, 0.10, 0.125, 0.15, 0.175, 0.20, 0.225, 0.25, 0.275, 0.30];

// Pair's share of the budgets of the architecture, Section 1.5
pub const SUPPLY_SHARE_UA: f64 = 177.0;
pub const CHANNEL_NOISE_NA: f64 = 5.6;
pub const NODE_NOISE_NA: f64 = 9.4;
pub const NODE_NOISE_UV: f64 = 5.0;
pub const BAND_HZ: f64 = 1.0e6 - 1.0e3;
pub const SINE_PEAK: f64 = 100.0e-6;
const SINE_SAMPLES: usize = 400;
const BOLTZMANN: f64 = 1.380649e-23;

const MODEL: &str = "sky130_fd_pr__nfet_g5v0d10v5";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Way {
    /// VB - VREF fixed from the highest threshold over the corners.
    Fixed,
    /// VB - VREF is the gate-source voltage of a diode-connected replica of
    /// MB at a fixed current.
    Tracking,
}

impl Way {
    pub fn name(&self) -> &'static str {
        match self {
            Way::Fixed => "fixed",
            Way::Tracking => "tracking",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Candidate {
    pub units: usize,
    pub unit_width: f64,
    pub overdrive: f64,
    pub way: Way,
}

impl Candidate {
    pub fn w_over_l(&self) -> f64 {
        self.units as f64 * self.unit_width / LENGTH
    }

    /// ABBA rows of the array, two units of each device a row.
    pub fn rows(&self) -> usize {
        self.units / 2
    }

    pub fn label(&self) -> String {
        format!(
            "{}/1 ({} x {:.2}) {} at {:.3} V",
            self.w_over_l(),
            self.units,
            self.unit_width,
            self.way.name(),
            self.overdrive
        )
    }
}

/// A setting as the documents write it, 0.5 kOhm or 750 Ohm.
pub fn setting_text(ohms: f64) -> String {
    let tenths = ohms / 100.0;
    if ohms >= 500.0 && (tenths - tenths.round()).abs() < 1e-9 && tenths.round() as i64 % 5 == 0 {
        format!("{} kOhm", ohms / 1000.0)
    } else {
        format!("{ohms} Ohm")
    }
}

// ----------------------------------------------------------------------------
// Limit tests
// ----------------------------------------------------------------------------

/// VA within what the chip can supply at this corner.
pub fn reachable(va: f64, corner: &Corner) -> bool {
    va <= corner.va_limit() + 1e-12
}

/// MB in triode at the 100 uA peak.
pub fn in_triode(vds_over_vdsat: f64) -> bool {
    vds_over_vdsat <= TRIODE_LIMIT + 1e-12
}

/// Index and value of the greatest figure, the first on a tie.
pub fn worst(values: &[f64]) -> Option<(usize, f64)> {
    values.iter().copied().enumerate().fold(None, |best, (index, value)| match best {
        Some((_, top)) if top >= value => best,
        _ => Some((index, value)),
    })
}

// ----------------------------------------------------------------------------
// Grid run: one unit of each width, gate and drain swept
// ----------------------------------------------------------------------------

pub const GATE_START: f64 = 0.40;
pub const GATE_STEP: f64 = 0.01;
pub const GATE_POINTS: usize = 211;
pub const DRAIN_START: f64 = -0.30;
pub const DRAIN_STEP: f64 = 0.005;
pub const DRAIN_POINTS: usize = 121;
const GRID_COLUMNS: usize = 4;
const DRAIN_END_MV: f64 = (DRAIN_START + DRAIN_STEP * (DRAIN_POINTS - 1) as f64) * 1e3;

fn header(title: &str, corner: &Corner, library: &Path) -> String {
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
fn sensed_device(deck: &mut String, name: &str, drain: &str, gate: &str, sense: &str, width: f64, units: usize) {
    let _ = writeln!(deck, "x{name} {drain} {gate} {sense} ref {MODEL} w={width} l={LENGTH} m={units}");
    let _ = writeln!(deck, "v{sense} {sense} ref 0");
}

/// Save the listed vectors, run the analysis and write them to the table.
fn control(deck: &mut String, saved: &[String], analysis: &str) {
    let list = saved.join(" ");
    let _ = write!(
        deck,
        "\n.control\nsave {list}\n{analysis}\nwrdata {table} {list}\necho {done}\n.endc\n.end\n",
        table = spice::TABLE_FILE,
        done = spice::DONE_MARKER,
    );
}

fn parameter(instance: &str, name: &str) -> String {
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

fn drain_index(vo: f64) -> usize {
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
    fn servo(&self, gate: f64) -> Result<f64, String> {
        let centre = drain_index(0.0);
        let offset = (SERVO_STEP / DRAIN_STEP).round() as usize;
        Ok(self.current(gate, centre + offset)? - self.current(gate, centre - offset)?)
    }

    /// Gate voltage above VREF at which the replica carries `current`.
    fn diode_gate(&self, current: f64) -> Result<f64, String> {
        let index = self
            .diode
            .windows(2)
            .position(|pair| pair[0] <= current && current <= pair[1])
            .ok_or_else(|| format!("replica current {:.2} uA lies off the swept range", current * 1e6))?;
        let fraction = (current - self.diode[index]) / (self.diode[index + 1] - self.diode[index]);
        Ok(gate_of(index) + fraction * GATE_STEP)
    }

    fn diode_current(&self, gate: f64) -> Result<f64, String> {
        interpolate(&self.diode, (gate - GATE_START) / GATE_STEP)
    }
}

// ----------------------------------------------------------------------------
// Evaluation of one candidate at one corner, from the grid
// ----------------------------------------------------------------------------

/// Gate voltage above VREF at which MA gives the pair resistance `ohms`
/// with MB at `vb`, or None when it lies above `ceiling`.
pub fn solve_va(grid: &DeviceGrid, vb: f64, ohms: f64, ceiling: f64) -> Result<Option<f64>, String> {
    let target = grid.servo(vb)? + 2.0 * SERVO_STEP / ohms;
    let first = ((vb - GATE_START) / GATE_STEP).ceil() as usize;
    let mut previous = (vb, grid.servo(vb)?);
    for index in first..GATE_POINTS {
        let gate = gate_of(index);
        let value = grid.servo(gate)?;
        if value >= target {
            let va = previous.0 + (target - previous.1) / (value - previous.1) * (gate - previous.0);
            return Ok((va <= ceiling + 1e-12).then_some(va));
        }
        previous = (gate, value);
    }
    Ok(None)
}

/// The pair's R by the servo's definition with MA at `va` and MB at `vb`.
pub fn servo_ohms(grid: &DeviceGrid, va: f64, vb: f64) -> Result<f64, String> {
    Ok(2.0 * SERVO_STEP / (grid.servo(va)? - grid.servo(vb)?))
}

/// MB at the mode 1 peak of a 100 uA input: the drain above VREF and MB's
/// vdsat there.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peak {
    pub drain: f64,
    pub vdsat: f64,
}

impl Peak {
    pub fn ratio(&self) -> f64 {
        self.drain / self.vdsat
    }
}

/// The first point above VREF at which iA - iB reaches `SINE_PEAK`, from
/// iA - iB and vdsat of MB at each drain of `drains`, or None when the sweep
/// ends first.
pub fn peak_point(drains: &[f64], difference: &[f64], vdsat: &[f64]) -> Result<Option<Peak>, String> {
    if difference.len() != drains.len() || vdsat.len() != drains.len() {
        return Err("the peak needs one current and one vdsat for every drain point".to_string());
    }
    let centre = drains.iter().position(|vo| vo.abs() < 1e-9).ok_or("the drain sweep misses VREF")?;
    for index in centre + 1..drains.len() {
        if difference[index] >= SINE_PEAK {
            let fraction = (SINE_PEAK - difference[index - 1]) / (difference[index] - difference[index - 1]);
            let along = |values: &[f64]| values[index - 1] + fraction * (values[index] - values[index - 1]);
            return Ok(Some(Peak { drain: along(drains), vdsat: along(vdsat) }));
        }
    }
    Ok(None)
}

/// MB's triode point with MA at `va` and MB's gate `VB_ERROR` below `vb`.
/// MA keeps its VA, because the servo's replica does not share MB's
/// mismatch.
pub fn triode_at_peak(grid: &DeviceGrid, va: f64, vb: f64) -> Result<Option<Peak>, String> {
    let low = vb - VB_ERROR;
    let drains: Vec<f64> = (0..DRAIN_POINTS).map(drain_of).collect();
    let difference = (0..DRAIN_POINTS)
        .map(|index| Ok(grid.current(va, index)? - grid.current(low, index)?))
        .collect::<Result<Vec<f64>, String>>()?;
    let vdsat = (0..DRAIN_POINTS).map(|index| grid.vdsat(low, index)).collect::<Result<Vec<f64>, String>>()?;
    peak_point(&drains, &difference, &vdsat)
}

/// Mean and peak of iA + iB over a sine of `SINE_PEAK`, with iA - iB equal to
/// its magnitude in mode 1 and to minus its magnitude in mode 2. `pair`
/// gives (iA, iB) at each drain voltage of `drains`.
pub fn sine_currents(drains: &[f64], pair: &[(f64, f64)], mode: u8) -> Result<(f64, f64), String> {
    let sign = if mode == 1 { 1.0 } else { -1.0 };
    let difference: Vec<f64> = pair.iter().map(|(a, b)| sign * (a - b)).collect();
    let centre = drains.iter().position(|vo| vo.abs() < 1e-9).ok_or("the drain sweep misses VREF")?;
    let mut total = 0.0;
    let mut peak: f64 = 0.0;
    for sample in 0..SINE_SAMPLES {
        let phase = 2.0 * std::f64::consts::PI * (sample as f64 + 0.5) / SINE_SAMPLES as f64;
        let wanted = SINE_PEAK * phase.sin().abs();

        // Walk away from VREF in the mode's direction until iA - iB is reached
        let mut index = centre;
        loop {
            let next = if mode == 1 { index + 1 } else { index.checked_sub(1).ok_or("the drain sweep is too short")? };
            if next >= drains.len() {
                return Err("the drain sweep is too short".to_string());
            }
            if difference[next] >= wanted {
                let fraction = (wanted - difference[index]) / (difference[next] - difference[index]);
                let sum = |at: usize| (pair[at].0 + pair[at].1).abs();
                let value = sum(index) + fraction * (sum(next) - sum(index));
                total += value;
                peak = peak.max(value);
                break;
            }
            index = next;
        }
    }
    Ok((total / SINE_SAMPLES as f64, peak))
}

/// Channel noise of the pair and the input node noise through it, in A rms
/// over the band.
pub fn noise_lines(ga: f64, gb: f64, kelvin: f64) -> (f64, f64) {
    let channel = (4.0 * BOLTZMANN * kelvin * (ga + gb) * BAND_HZ).sqrt();
    let node = NODE_NOISE_UV * 1e-6 * (ga * ga + gb * gb).sqrt();
    (channel, node)
}

/// Figures of one candidate at one corner and setting. Where VA lies above
/// the limit they are taken with VA at the limit.
#[derive(Clone, Debug)]
pub struct SettingFigures {
    pub ohms: f64,
    /// VA above VREF, None where it lies above the limit.
    pub va: Option<f64>,
    pub nf: f64,
    pub ga: f64,
    pub gb: f64,
    /// MB at the 100 uA peak with VB 10 mV low, None when the peak lies
    /// beyond the drain sweep.
    pub peak: Option<Peak>,
    /// Mean and peak iA + iB for mode 1 and mode 2, None when the drain
    /// leaves the swept range.
    pub sine: [Option<(f64, f64)>; 2],
    pub channel_noise: f64,
    pub node_noise: f64,
}

impl SettingFigures {
    pub fn noise_share(&self) -> f64 {
        self.channel_noise.hypot(self.node_noise)
    }
}

/// Every figure of one candidate at one corner that the choice needs.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub vb: f64,
    pub overdrive: f64,
    /// R with VA at the limit.
    pub ohms_at_limit: f64,
    /// One entry for each evaluated setting.
    pub settings: Vec<SettingFigures>,
}

fn conductances(grid: &DeviceGrid, va: f64, vb: f64) -> Result<(f64, f64), String> {
    let centre = drain_index(0.0);
    let slope = |gate: f64| -> Result<f64, String> {
        Ok((grid.current(gate, centre + 1)? - grid.current(gate, centre - 1)?) / (2.0 * DRAIN_STEP))
    };
    Ok((slope(va)?, slope(vb)?))
}

pub fn evaluate(grid: &DeviceGrid, corner: &Corner, vb: f64, settings: &[f64]) -> Result<Evaluation, String> {
    let ceiling = corner.va_limit() - corner.vref();
    let ohms_at_limit = servo_ohms(grid, ceiling, vb)?;
    let drains: Vec<f64> = (0..DRAIN_POINTS).map(drain_of).collect();
    let figures = settings
        .iter()
        .map(|ohms| {
            let va = solve_va(grid, vb, *ohms, ceiling)?;
            let gate = va.unwrap_or(ceiling);
            let (ga, gb) = conductances(grid, gate, vb)?;
            let pair = (0..DRAIN_POINTS)
                .map(|index| Ok((grid.current(gate, index)?, grid.current(vb, index)?)))
                .collect::<Result<Vec<_>, String>>()?;
            let (channel_noise, node_noise) = noise_lines(ga, gb, corner.kelvin());
            Ok(SettingFigures {
                ohms: *ohms,
                va,
                nf: (ga + gb) / (ga - gb),
                ga,
                gb,
                peak: triode_at_peak(grid, gate, vb)?,
                sine: [sine_currents(&drains, &pair, 1).ok(), sine_currents(&drains, &pair, 2).ok()],
                channel_noise,
                node_noise,
            })
        })
        .collect::<Result<Vec<_>, String>>()?;
    Ok(Evaluation { vb, overdrive: vb - grid.vth, ohms_at_limit, settings: figures })
}

// ----------------------------------------------------------------------------
// VB of each way
// ----------------------------------------------------------------------------

/// VB above VREF at every corner, and the replica current of the tracking way.
pub fn gate_b(grids: &[&DeviceGrid], overdrive: f64, way: Way) -> Result<(Vec<f64>, Option<f64>), String> {
    match way {
        Way::Fixed => {
            let highest = grids.iter().map(|grid| grid.vth).fold(f64::MIN, f64::max);
            Ok((vec![highest + overdrive; grids.len()], None))
        }
        Way::Tracking => {
            // The current that gives the overdrive at the corner that needs most
            let needed = grids
                .iter()
                .map(|grid| grid.diode_current(grid.vth + overdrive))
                .collect::<Result<Vec<f64>, String>>()?;
            let current = needed.iter().copied().fold(f64::MIN, f64::max);
            let gates = grids.iter().map(|grid| grid.diode_gate(current)).collect::<Result<Vec<f64>, String>>()?;
            Ok((gates, Some(current)))
        }
    }
}

// ----------------------------------------------------------------------------
// Choice
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Considered {
    pub candidate: Candidate,
    /// Current of the replica of all of MB's units.
    pub replica_current: Option<f64>,
    pub evaluations: Vec<Evaluation>,
}

impl Considered {
    /// Largest NF over the corners at one setting, the figure that the
    /// choice minimises.
    pub fn nf(&self, setting: usize) -> f64 {
        self.evaluations.iter().map(|evaluation| evaluation.settings[setting].nf).fold(f64::MIN, f64::max)
    }

    /// VA within the limit at every corner.
    pub fn reaches(&self, setting: usize) -> bool {
        self.evaluations.iter().all(|evaluation| evaluation.settings[setting].va.is_some())
    }
}

fn corner_index(name: &str) -> usize {
    CORNERS.iter().position(|corner| corner.name == name).expect("corner is listed")
}

/// Failures of one candidate at one setting: VA within the limit and MB in
/// triode at the 100 uA peak at every corner, and at the binding setting the
/// supply and noise shares too. Each names its worst corner. Headroom and
/// triode failures start with "VA" and "MB".
pub fn failures(evaluations: &[Evaluation], setting: usize) -> Vec<String> {
    let mut found = Vec::new();
    let Some(ohms) = evaluations.first().map(|evaluation| evaluation.settings[setting].ohms) else {
        return vec!["no corner was evaluated".to_string()];
    };

    // Headroom
    let above: Vec<f64> = evaluations
        .iter()
        .map(|evaluation| if evaluation.settings[setting].va.is_none() { evaluation.ohms_at_limit } else { f64::MIN })
        .collect();
    let count = above.iter().filter(|value| **value > f64::MIN).count();
    if let Some((index, ohms_at_limit)) = worst(&above).filter(|(_, value)| *value > f64::MIN) {
        found.push(format!(
            "VA for {} above the limit at {count} {}, R = {ohms_at_limit:.0} Ohm at {:.2} V at {}",
            setting_text(ohms),
            if count == 1 { "corner" } else { "corners" },
            CORNERS[index].va_limit(),
            CORNERS[index].name
        ));
    }

    // Triode at the peak
    let mut ratios = Vec::new();
    for (corner, evaluation) in CORNERS.iter().zip(evaluations) {
        match evaluation.settings[setting].peak {
            Some(peak) => ratios.push(peak.ratio()),
            None => {
                found.push(format!("MB not tested, the 100 uA peak lies beyond +{DRAIN_END_MV:.0} mV at {}", corner.name));
                ratios.push(f64::MIN);
            }
        }
    }
    if let Some((index, ratio)) = worst(&ratios) {
        if ratio > f64::MIN && !in_triode(ratio) {
            found.push(format!("MB vds/vdsat {ratio:.3} at the 100 uA peak at {}", CORNERS[index].name));
        }
    }

    // Supply and noise shares
    if ohms == BINDING_SETTING {
        let mut sums = Vec::new();
        let mut places = Vec::new();
        for name in BUDGET_CORNERS {
            for (mode, sine) in evaluations[corner_index(name)].settings[setting].sine.iter().enumerate() {
                match sine {
                    Some((mean, _)) => {
                        sums.push(*mean);
                        places.push(format!("mode {} at {name}", mode + 1));
                    }
                    None => found.push(format!("VO leaves +-0.3 V over the sine in mode {} at {name}", mode + 1)),
                }
            }
        }
        if let Some((index, mean)) = worst(&sums).filter(|(_, mean)| mean * 1e6 > SUPPLY_SHARE_UA) {
            found.push(format!("mean iA + iB {:.1} uA in {}", mean * 1e6, places[index]));
        }
        let shares: Vec<f64> =
            BUDGET_CORNERS.iter().map(|name| evaluations[corner_index(name)].settings[setting].noise_share()).collect();
        let limit = CHANNEL_NOISE_NA.hypot(NODE_NOISE_NA);
        if let Some((index, share)) = worst(&shares).filter(|(_, share)| share * 1e9 > limit) {
            found.push(format!("pair noise {:.1} nA at {}, above {limit:.1} nA", share * 1e9, BUDGET_CORNERS[index]));
        }
    }
    found
}

pub fn candidates() -> Vec<Candidate> {
    let mut list = Vec::new();
    for way in [Way::Fixed, Way::Tracking] {
        for overdrive in OVERDRIVES {
            for units in UNIT_COUNTS {
                for unit_width in UNIT_WIDTHS {
                    list.push(Candidate { units, unit_width, overdrive, way });
                }
            }
        }
    }
    list.sort_by(|a, b| {
        (a.way as u8)
            .cmp(&(b.way as u8))
            .then(a.overdrive.total_cmp(&b.overdrive))
            .then(a.w_over_l().total_cmp(&b.w_over_l()))
            .then(a.units.cmp(&b.units))
    });
    list
}

/// Evaluate every candidate at every corner and setting from the one-unit
/// grids (corner major).
pub fn consider(grids: &[Vec<DeviceGrid>], settings: &[f64]) -> Result<Vec<Considered>, String> {
    let scaled: Vec<Vec<Vec<DeviceGrid>>> = UNIT_COUNTS
        .iter()
        .map(|units| grids.iter().map(|per_corner| per_corner.iter().map(|grid| grid.scaled(*units)).collect()).collect())
        .collect();
    candidates()
        .into_iter()
        .map(|candidate| {
            let count = UNIT_COUNTS.iter().position(|units| *units == candidate.units).expect("unit count is listed");
            let width = UNIT_WIDTHS.iter().position(|w| *w == candidate.unit_width).expect("width is listed");
            let corner_grids: Vec<&DeviceGrid> = scaled[count].iter().map(|per_corner| &per_corner[width]).collect();
            let (gates, replica_current) = gate_b(&corner_grids, candidate.overdrive, candidate.way)?;
            let evaluations = CORNERS
                .iter()
                .zip(&corner_grids)
                .zip(&gates)
                .map(|((corner, grid), vb)| evaluate(grid, corner, *vb, settings))
                .collect::<Result<Vec<_>, String>>()?;
            Ok(Considered { candidate, replica_current, evaluations })
        })
        .collect()
}

/// The choice at one setting.
#[derive(Clone, Debug)]
pub struct Choice {
    pub ohms: f64,
    /// Index of the setting in the evaluations.
    pub setting: usize,
    /// Failures of every considered candidate.
    pub failures: Vec<Vec<String>>,
    pub chosen: usize,
    /// False when no candidate meets every binding constraint and the
    /// chosen one meets only the headroom and triode constraints.
    pub every_binding: bool,
}

fn headroom_and_triode(failures: &[String]) -> bool {
    !failures.iter().any(|failure| failure.starts_with("VA") || failure.starts_with("MB"))
}

/// The candidate with the smallest NF that meets every binding constraint,
/// or failing that the smallest NF that meets the headroom and triode
/// constraints. Ties go to the smaller pair, then the smaller overdrive.
/// The refusal names the nearest candidate and how far it falls short.
pub fn choose(considered: &[Considered], setting: usize) -> Result<Choice, String> {
    let failures: Vec<Vec<String>> = considered.iter().map(|entry| self::failures(&entry.evaluations, setting)).collect();
    let pick = |accept: &dyn Fn(usize) -> bool| {
        (0..considered.len()).filter(|index| accept(*index)).min_by(|a, b| {
            let (a, b) = (&considered[*a], &considered[*b]);
            a.nf(setting)
                .total_cmp(&b.nf(setting))
                .then(a.candidate.w_over_l().total_cmp(&b.candidate.w_over_l()))
                .then(a.candidate.overdrive.total_cmp(&b.candidate.overdrive))
        })
    };
    let ohms = considered
        .first()
        .and_then(|entry| entry.evaluations.first())
        .map(|evaluation| evaluation.settings[setting].ohms)
        .ok_or("no candidate was evaluated")?;
    if let Some(chosen) = pick(&|index| failures[index].is_empty()) {
        return Ok(Choice { ohms, setting, failures, chosen, every_binding: true });
    }
    if let Some(chosen) = pick(&|index| headroom_and_triode(&failures[index])) {
        return Ok(Choice { ohms, setting, failures, chosen, every_binding: false });
    }
    Err(refusal(considered, setting, ohms))
}

/// How far a candidate falls short of a setting: R at the VA limit over the
/// setting at its worst corner, or where VA is reached everywhere, the worst
/// vds/vdsat of MB over 0.8. The flag is set for a headroom shortfall, which
/// ranks after every triode one.
pub fn shortfall(entry: &Considered, setting: usize) -> (bool, f64, String) {
    let ohms = entry.evaluations[0].settings[setting].ohms;
    let excess: Vec<f64> = entry
        .evaluations
        .iter()
        .map(|evaluation| if evaluation.settings[setting].va.is_none() { evaluation.ohms_at_limit / ohms - 1.0 } else { f64::MIN })
        .collect();
    if let Some((index, value)) = worst(&excess).filter(|(_, value)| *value > f64::MIN) {
        let corner = &CORNERS[index];
        let text = format!(
            "gives {:.1} Ohm at {} with VA at its {:.2} V limit, {:.1} % above the setting",
            entry.evaluations[index].ohms_at_limit,
            corner.name,
            corner.va_limit(),
            value * 100.0
        );
        return (true, value, text);
    }
    let ratios: Vec<f64> = entry
        .evaluations
        .iter()
        .map(|evaluation| evaluation.settings[setting].peak.map_or(f64::MAX, |peak| peak.ratio()))
        .collect();
    let (index, ratio) = worst(&ratios).unwrap_or((0, f64::MAX));
    let text = if ratio == f64::MAX {
        format!("has its 100 uA peak beyond +{DRAIN_END_MV:.0} mV at {}", CORNERS[index].name)
    } else {
        format!("reaches it but leaves MB at vds/vdsat {ratio:.3} at {}, above {TRIODE_LIMIT}", CORNERS[index].name)
    };
    (false, ratio - TRIODE_LIMIT, text)
}

/// The refusal of a setting that no candidate reaches, naming the nearest.
pub fn refusal(considered: &[Considered], setting: usize, ohms: f64) -> String {
    let nearest = considered
        .iter()
        .map(|entry| (entry, shortfall(entry, setting)))
        .min_by(|(_, a), (_, b)| a.0.cmp(&b.0).then(a.1.total_cmp(&b.1)));
    match nearest {
        Some((entry, (_, _, text))) => format!(
            "no candidate reaches {} with VA within its limit and MB in triode at every corner. The nearest, {}, {text}.",
            setting_text(ohms),
            entry.candidate.label()
        ),
        None => "no candidate was evaluated".to_string(),
    }
}

// ----------------------------------------------------------------------------
// Proof run: the chosen pairs at their settings
// ----------------------------------------------------------------------------

const PROOF_START: f64 = -0.30;
const PROOF_STEP: f64 = 0.001;
const PROOF_POINTS: usize = 601;

/// One pair of a proof deck: its candidate, VB above VREF and the replica
/// current of a tracking VB, and VA above VREF for each proved setting.
#[derive(Clone, Debug)]
pub struct ProofPair {
    pub candidate: Candidate,
    pub vb: f64,
    pub replica: Option<f64>,
    pub settings: Vec<f64>,
    pub va: Vec<f64>,
}

/// Deck of the proof run at one corner. Each pair gets its own VB node, from
/// a source or from a replica of MB of all its units. A tracking pair also
/// gets a one-unit replica at the current of one unit and a replica of
/// separate one-unit devices at the full current, to size the VB source.
/// Each setting gets MA at its VA, MB at VB and a copy of MB with its gate
/// `VB_ERROR` lower, all drains swept together. Returns the deck and the
/// saved vectors in table order.
pub fn proof_deck(corner: &Corner, library: &Path, pairs: &[ProofPair]) -> (String, Vec<String>) {
    let mut deck = header("MA/MB pair proof", corner, library);
    deck.push_str("vo o ref 0\n");
    let mut saved = Vec::new();
    for (number, pair) in pairs.iter().enumerate() {
        let width = pair.candidate.unit_width;
        let units = pair.candidate.units;
        let vb = format!("vb{number}");
        let _ = writeln!(deck, "\n* Pair {number}, {}", pair.candidate.label());
        match pair.replica {
            Some(current) => {
                let _ = writeln!(deck, "irep{number} 0 {vb} {current:.6e}");
                let _ = writeln!(deck, "xr{number} {vb} {vb} ref ref {MODEL} w={width} l={LENGTH} m={units}");
                let _ = writeln!(deck, "ione{number} 0 one{number} {:.6e}", current / units as f64);
                let _ = writeln!(deck, "xone{number} one{number} one{number} ref ref {MODEL} w={width} l={LENGTH} m=1");
                let _ = writeln!(deck, "isep{number} 0 sep{number} {current:.6e}");
                for unit in 0..units {
                    let _ = writeln!(deck, "xsep{number}_{unit} sep{number} sep{number} ref ref {MODEL} w={width} l={LENGTH} m=1");
                }
            }
            None => {
                let _ = writeln!(deck, "vvb{number} {vb} ref {:.6}", pair.vb);
            }
        }
        let _ = writeln!(deck, "vlow{number} low{number} {vb} {:.3}", -VB_ERROR);
        for (index, gate) in pair.va.iter().enumerate() {
            let tag = format!("{number}_{index}");
            let _ = writeln!(deck, "vva{tag} va{tag} ref {gate:.6}");
            sensed_device(&mut deck, &format!("a{tag}"), "o", &format!("va{tag}"), &format!("sa{tag}"), width, units);
            sensed_device(&mut deck, &format!("b{tag}"), "o", &vb, &format!("sb{tag}"), width, units);
            sensed_device(&mut deck, &format!("l{tag}"), "o", &format!("low{number}"), &format!("sl{tag}"), width, units);
            saved.push(format!("i(vsa{tag})"));
            saved.push(format!("i(vsb{tag})"));
            saved.push(parameter(&format!("xa{tag}"), "vth"));
            saved.push(parameter(&format!("xb{tag}"), "vth"));
            saved.push(parameter(&format!("xb{tag}"), "vdsat"));
            saved.push(format!("i(vsl{tag})"));
            saved.push(parameter(&format!("xl{tag}"), "vdsat"));
        }
        saved.push(format!("v({vb})"));
        if pair.replica.is_some() {
            saved.push(format!("v(one{number})"));
            saved.push(format!("v(sep{number})"));
        }
    }
    let end = PROOF_START + PROOF_STEP * (PROOF_POINTS - 1) as f64;
    control(&mut deck, &saved, &format!("dc vo {PROOF_START} {end:.3} {PROOF_STEP}"));
    (deck, saved)
}

/// Figures of a chosen pair at one corner and setting.
#[derive(Clone, Debug)]
pub struct Proof {
    pub ohms: f64,
    pub reachable: bool,
    pub va: f64,
    pub vb: f64,
    pub ohms_servo: f64,
    /// R at +-100 mV and +-250 mV over R at +-10 mV, positive side first.
    pub nonlinearity: [f64; 4],
    /// vdsat - vds of MB at +100 mV and +250 mV.
    pub triode_margin: [f64; 2],
    /// MB at the 100 uA peak with its gate 10 mV low.
    pub peak: Option<Peak>,
    pub ga_over_g: f64,
    pub gb_over_g: f64,
    pub nf: f64,
    pub sine: [Option<(f64, f64)>; 2],
    pub vth_a: f64,
    pub vth_b: f64,
    pub kn_a: f64,
    pub kn_b: f64,
    pub ohms_equation: f64,
}

/// VB of the replicas of a tracking pair at one corner, against VSS.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Replicas {
    /// All of MB's units as one instance at the replica current.
    pub whole: f64,
    /// One unit at the current of one unit.
    pub one_unit: f64,
    /// MB's units as separate one-unit instances at the replica current.
    pub separate: f64,
}

fn column_of(saved: &[String], name: &str) -> Result<usize, String> {
    saved.iter().position(|entry| entry == name).ok_or_else(|| format!("the proof saves no `{name}`"))
}

/// Figures of pair `number` of a proof table, with the reachability of each
/// of its settings. Absolute voltages are returned.
pub fn proofs(
    table: &spice::Table,
    saved: &[String],
    corner: &Corner,
    number: usize,
    pair: &ProofPair,
    reachable: &[bool],
) -> Result<(Vec<Proof>, Option<Replicas>), String> {
    for (row, vo) in table.sweep.iter().enumerate() {
        if (vo - (PROOF_START + PROOF_STEP * row as f64)).abs() > 1e-9 {
            return Err(format!("row {}: drain {vo} V is off the sweep", row + 1));
        }
    }
    let drains = &table.sweep;
    let at = |vo: f64| ((vo - PROOF_START) / PROOF_STEP).round() as usize;
    let centre = at(0.0);
    let size = pair.candidate.w_over_l();
    let vb_column = column_of(saved, &format!("v(vb{number})"))?;
    let vb = table.values[centre][vb_column] - corner.vref();
    let replicas = match pair.replica {
        Some(_) => Some(Replicas {
            whole: table.values[centre][vb_column],
            one_unit: table.values[centre][column_of(saved, &format!("v(one{number})"))?],
            separate: table.values[centre][column_of(saved, &format!("v(sep{number})"))?],
        }),
        None => None,
    };

    let figures = pair
        .settings
        .iter()
        .zip(&pair.va)
        .zip(reachable)
        .enumerate()
        .map(|(index, ((ohms, gate), reachable))| {
            let tag = format!("{number}_{index}");
            let column = |name: String| -> Result<Vec<f64>, String> {
                let found = column_of(saved, &name)?;
                Ok(table.column(found).collect())
            };
            let ia = column(format!("i(vsa{tag})"))?;
            let ib = column(format!("i(vsb{tag})"))?;
            let vth_a = column(parameter(&format!("xa{tag}"), "vth"))?;
            let vth_b = column(parameter(&format!("xb{tag}"), "vth"))?;
            let vdsat_b = column(parameter(&format!("xb{tag}"), "vdsat"))?;
            let ib_low = column(format!("i(vsl{tag})"))?;
            let vdsat_low = column(parameter(&format!("xl{tag}"), "vdsat"))?;
            let difference = |vo: f64| ia[at(vo)] - ib[at(vo)];

            let ohms_servo = 2.0 * SERVO_STEP / (difference(SERVO_STEP) - difference(-SERVO_STEP));
            let side = |vo: f64| vo / difference(vo);
            let nonlinearity = [
                side(0.1) / side(0.01),
                side(0.25) / side(0.01),
                side(-0.1) / side(-0.01),
                side(-0.25) / side(-0.01),
            ];
            let triode_margin = [vdsat_b[at(0.1)] - 0.1, vdsat_b[at(0.25)] - 0.25];
            let low_difference: Vec<f64> = ia.iter().zip(&ib_low).map(|(a, b)| a - b).collect();
            let peak = peak_point(drains, &low_difference, &vdsat_low)?;

            let slope = |values: &[f64]| (values[centre + 1] - values[centre - 1]) / (2.0 * PROOF_STEP);
            let (ga, gb) = (slope(&ia), slope(&ib));
            let g = ga - gb;
            let kn_a = ga / (size * (gate - vth_a[centre]));
            let kn_b = gb / (size * (vb - vth_b[centre]));
            let ohms_equation = 1.0 / (0.5 * (kn_a + kn_b) * size * (gate - vb));

            let currents: Vec<(f64, f64)> = ia.iter().copied().zip(ib.iter().copied()).collect();
            let sine = [sine_currents(drains, &currents, 1).ok(), sine_currents(drains, &currents, 2).ok()];

            Ok(Proof {
                ohms: *ohms,
                reachable: *reachable,
                va: corner.vref() + gate,
                vb: corner.vref() + vb,
                ohms_servo,
                nonlinearity,
                triode_margin,
                peak,
                ga_over_g: ga / g,
                gb_over_g: gb / g,
                nf: (ga + gb) / g,
                sine,
                vth_a: vth_a[centre],
                vth_b: vth_b[centre],
                kn_a,
                kn_b,
                ohms_equation,
            })
        })
        .collect::<Result<Vec<_>, String>>()?;
    Ok((figures, replicas))
}

/// The proof must give the grid's R within 0.5 % at every reachable setting
/// and MB's ratio at the peak within 0.01.
pub fn agree(figures: &[Proof], evaluation: &Evaluation, indices: &[usize]) -> Result<(), String> {
    for (proof, index) in figures.iter().zip(indices) {
        if proof.reachable && (proof.ohms_servo / proof.ohms - 1.0).abs() > 0.005 {
            return Err(format!(
                "the proof gives {:.1} Ohm for the {:.0} Ohm setting, the grid run and the proof disagree",
                proof.ohms_servo, proof.ohms
            ));
        }
        match (proof.peak, evaluation.settings[*index].peak) {
            (Some(proved), Some(grid)) if (proved.ratio() - grid.ratio()).abs() > 0.01 => {
                return Err(format!(
                    "the proof gives MB vds/vdsat {:.3} at the 100 uA peak of {:.0} Ohm against {:.3} from the grid",
                    proved.ratio(),
                    proof.ohms,
                    grid.ratio()
                ));
            }
            (Some(_), None) | (None, Some(_)) => {
                return Err(format!("the proof and the grid disagree on whether the 100 uA peak of {:.0} Ohm lies in the sweep", proof.ohms));
            }
            _ => {}
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Whole flow
// ----------------------------------------------------------------------------

/// What `taftile size` is asked for.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Request {
    /// The 1 kOhm pair at every setting, and a pair for each setting whose
    /// VA it cannot keep within the limit.
    Standard,
    /// One pair for one setting.
    Setting(f64),
}

/// A chosen and proved pair.
#[derive(Clone, Debug)]
pub struct Pair {
    pub choice: Choice,
    /// Settings proved, with their index in the evaluations.
    pub settings: Vec<(f64, usize)>,
    /// Proof of each corner, one entry a proved setting.
    pub proofs: Vec<Vec<Proof>>,
    /// Replica voltages at each corner, for a tracking VB.
    pub replicas: Vec<Option<Replicas>>,
    /// Threshold of MB at vds = 0 at each corner.
    pub thresholds: Vec<f64>,
}

impl Pair {
    pub fn candidate<'a>(&self, sizing: &'a Sizing) -> &'a Candidate {
        &sizing.considered[self.choice.chosen].candidate
    }

    pub fn considered<'a>(&self, sizing: &'a Sizing) -> &'a Considered {
        &sizing.considered[self.choice.chosen]
    }

    /// Name of its cell: mos_resistor for the binding setting's pair of a
    /// standard run, mos_resistor_OHMS otherwise.
    pub fn cell(&self, request: Request) -> String {
        if request == Request::Standard && self.choice.ohms == BINDING_SETTING {
            "mos_resistor".to_string()
        } else {
            format!("mos_resistor_{}", self.choice.ohms)
        }
    }
}

pub struct Sizing {
    pub request: Request,
    /// Settings evaluated for every candidate.
    pub settings: Vec<f64>,
    pub considered: Vec<Considered>,
    /// The chosen pairs, the one of the binding setting first in a standard
    /// run.
    pub pairs: Vec<Pair>,
    /// The replica mismatch study that a standard run's report quotes.
    pub study: Option<study::Study>,
}

/// Run `job` on every corner, at most `jobs` at a time.
fn each_corner<T: Send>(jobs: usize, job: impl Fn(&Corner) -> Result<T, String> + Sync) -> Result<Vec<T>, String> {
    let mut results: Vec<Option<Result<T, String>>> = (0..CORNERS.len()).map(|_| None).collect();
    for (chunk_index, chunk) in CORNERS.chunks(jobs.max(1)).enumerate() {
        let finished: Vec<Result<T, String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = chunk.iter().map(|corner| scope.spawn(|| job(corner))).collect();
            handles
                .into_iter()
                .map(|handle| handle.join().unwrap_or_else(|_| Err("a corner's run panicked".to_string())))
                .collect()
        });
        for (offset, result) in finished.into_iter().enumerate() {
            results[chunk_index * jobs.max(1) + offset] = Some(result);
        }
    }
    results.into_iter().map(|result| result.expect("every corner ran")).collect()
}

/// The settings that a request evaluates.
fn plan(request: Request) -> Result<Vec<f64>, String> {
    match request {
        Request::Standard => Ok(SETTINGS.to_vec()),
        Request::Setting(ohms) if ohms.is_finite() && ohms > 0.0 => Ok(vec![ohms]),
        Request::Setting(ohms) => Err(format!("a setting must be a positive resistance in Ohm, not {ohms}")),
    }
}

/// Choices of a request, each with the settings that its proof runs: the
/// binding setting first and then every setting whose VA its pair cannot
/// keep within the limit, or the one setting asked for.
pub fn choices(considered: &[Considered], settings: &[f64], request: Request) -> Result<Vec<(Choice, Vec<usize>)>, String> {
    match request {
        Request::Setting(_) => Ok(vec![(choose(considered, 0)?, vec![0])]),
        Request::Standard => {
            let binding = settings.iter().position(|ohms| *ohms == BINDING_SETTING).ok_or("the binding setting is not evaluated")?;
            let first = choose(considered, binding)?;
            let winner = &considered[first.chosen];
            let mut list = vec![(first.clone(), (0..settings.len()).collect())];
            for index in (0..settings.len()).filter(|index| *index != binding) {
                if !winner.reaches(index) {
                    list.push((choose(considered, index)?, vec![index]));
                }
            }
            Ok(list)
        }
    }
}

pub fn run(runs: &Path, jobs: usize, request: Request) -> Result<Sizing, String> {
    let settings = plan(request)?;
    let study = match request {
        Request::Standard => Some(study::read(Path::new(study::STUDY_FILE))?),
        Request::Setting(_) => None,
    };
    let library = spice::model_library()?;
    let folder = |stage: &str, corner: &Corner| -> PathBuf { runs.join(stage).join(corner.name) };

    // Grids of every width at every corner
    let grids = each_corner(jobs, |corner| {
        let place = folder("grid", corner);
        let log = spice::run(&place, &grid_deck(corner, &library))?;
        let table = spice::read_table(&place, &log, GRID_COLUMNS * UNIT_WIDTHS.len(), GATE_POINTS * DRAIN_POINTS)?;
        device_grids(&table).map_err(|error| format!("{}: {error}", place.display()))
    })?;

    let considered = consider(&grids, &settings)?;
    let chosen = choices(&considered, &settings, request)?;

    // Proof of every chosen pair at its settings, one deck a corner
    let proof_pairs = |number: usize| -> Vec<(ProofPair, Vec<bool>)> {
        let corner = &CORNERS[number];
        let ceiling = corner.va_limit() - corner.vref();
        chosen
            .iter()
            .map(|(choice, indices)| {
                let entry = &considered[choice.chosen];
                let evaluation = &entry.evaluations[number];
                let va: Vec<Option<f64>> = indices.iter().map(|index| evaluation.settings[*index].va).collect();
                let pair = ProofPair {
                    candidate: entry.candidate,
                    vb: evaluation.vb,
                    replica: entry.replica_current,
                    settings: indices.iter().map(|index| settings[*index]).collect(),
                    va: va.iter().map(|gate| gate.unwrap_or(ceiling)).collect(),
                };
                (pair, va.iter().map(Option::is_some).collect())
            })
            .collect()
    };
    let proved = each_corner(jobs, |corner| {
        let number = corner_index(corner.name);
        let pairs = proof_pairs(number);
        let place = folder("proof", corner);
        let list: Vec<ProofPair> = pairs.iter().map(|(pair, _)| pair.clone()).collect();
        let (deck, saved) = proof_deck(corner, &library, &list);
        let log = spice::run(&place, &deck)?;
        let table = spice::read_table(&place, &log, saved.len(), PROOF_POINTS)?;
        let mut results = Vec::new();
        for (index, (pair, reachable)) in pairs.iter().enumerate() {
            let (figures, replicas) =
                proofs(&table, &saved, corner, index, pair, reachable).map_err(|error| format!("{}: {error}", place.display()))?;
            agree(&figures, &considered[chosen[index].0.chosen].evaluations[number], &chosen[index].1)
                .map_err(|error| format!("{}: {error}", place.display()))?;
            results.push((figures, replicas));
        }
        Ok(results)
    })?;

    let pairs = chosen
        .into_iter()
        .enumerate()
        .map(|(index, (choice, indices))| {
            let candidate = considered[choice.chosen].candidate;
            let width = UNIT_WIDTHS.iter().position(|w| *w == candidate.unit_width).expect("width is listed");
            Pair {
                settings: indices.iter().map(|setting| (settings[*setting], *setting)).collect(),
                proofs: proved.iter().map(|per_corner| per_corner[index].0.clone()).collect(),
                replicas: proved.iter().map(|per_corner| per_corner[index].1).collect(),
                thresholds: grids.iter().map(|per_corner| per_corner[width].vth).collect(),
                choice,
            }
        })
        .collect();
    Ok(Sizing { request, settings, considered, pairs, study })
}
