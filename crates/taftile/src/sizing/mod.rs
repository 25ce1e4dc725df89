// ============================================================================
// mod.rs : MA/MB pair sizing from the kit's operating points
// ============================================================================

pub mod output;
pub mod spice;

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

pub const CORNERS: [Corner; 5] = [
    Corner { name: "tt", model: "tt", temp: 27.0, vdd: 5.0 },
    Corner { name: "ss_hot", model: "ss", temp: 125.0, vdd: 5.0 },
    Corner { name: "ff_cold", model: "ff", temp: -40.0, vdd: 5.0 },
    Corner { name: "ss_cold", model: "ss", temp: -40.0, vdd: 5.0 },
    Corner { name: "ff_hot_4v5", model: "ff", temp: 125.0, vdd: 4.5 },
];

/// Corners at which the supply and noise shares must hold.
pub const BUDGET_CORNERS: [&str; 2] = ["ff_cold", "ss_hot"];

pub const VA_HEADROOM: f64 = 0.25;
/// MB's vds over its vdsat at +100 mV.
pub const TRIODE_LIMIT: f64 = 0.8;
pub const TRIODE_SWING: f64 = 0.1;
pub const SETTINGS: [f64; 3] = [500.0, 1000.0, 2000.0];
pub const BINDING_SETTING: f64 = 1000.0;
/// Drain offset of the servo's two points.
pub const SERVO_STEP: f64 = 0.01;

pub const UNITS: usize = 4;
pub const LENGTH: f64 = 1.0;
pub const UNIT_WIDTHS: [f64; 9] = [3.0, 3.25, 3.5, 3.75, 4.0, 4.25, 4.5, 4.75, 5.0];
pub const OVERDRIVES: [f64; 5] = [0.10, 0.15, 0.20, 0.25, 0.30];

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
    /// VB - VREF fixed from the highest threshold of the five corners.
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
    pub unit_width: f64,
    pub overdrive: f64,
    pub way: Way,
}

impl Candidate {
    pub fn w_over_l(&self) -> f64 {
        UNITS as f64 * self.unit_width / LENGTH
    }
}

// ----------------------------------------------------------------------------
// Limit tests
// ----------------------------------------------------------------------------

/// VA within what the chip can supply at this corner.
pub fn reachable(va: f64, corner: &Corner) -> bool {
    va <= corner.va_limit() + 1e-12
}

/// MB in triode at the binding swing.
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
// Grid run: one device of each width, gate and drain swept
// ----------------------------------------------------------------------------

pub const GATE_START: f64 = 0.40;
pub const GATE_STEP: f64 = 0.01;
pub const GATE_POINTS: usize = 211;
pub const DRAIN_START: f64 = -0.30;
pub const DRAIN_STEP: f64 = 0.005;
pub const DRAIN_POINTS: usize = 121;
const GRID_COLUMNS: usize = 4;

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
fn sensed_device(deck: &mut String, name: &str, drain: &str, gate: &str, sense: &str, width: f64) {
    let _ = writeln!(deck, "x{name} {drain} {gate} {sense} ref {MODEL} w={width} l={LENGTH} m={UNITS}");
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
/// its drain at VREF + vo, device d is a diode-connected replica. Gate
/// voltages are given above VREF.
pub fn grid_deck(corner: &Corner, library: &Path) -> String {
    let mut deck = header("MA/MB sizing grid", corner, library);
    deck.push_str("vg g ref 1\nvo o ref 0\n\n");
    let mut saved = Vec::new();
    for (index, width) in UNIT_WIDTHS.iter().enumerate() {
        sensed_device(&mut deck, &format!("t{index}"), "o", "g", &format!("s{index}"), *width);
        sensed_device(&mut deck, &format!("d{index}"), "g", "g", &format!("d{index}"), *width);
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

/// Every figure of one candidate at one corner that the choice needs.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub vb: f64,
    pub overdrive: f64,
    /// VA above VREF for each setting, None where it lies above the limit.
    pub va: Vec<Option<f64>>,
    /// R with VA at the limit.
    pub ohms_at_limit: f64,
    pub nf: f64,
    pub ga: f64,
    pub gb: f64,
    pub triode_ratio: f64,
    /// Mean and peak iA + iB for mode 1 and mode 2, None when the drain
    /// leaves the swept range.
    pub sine: [Option<(f64, f64)>; 2],
    pub channel_noise: f64,
    pub node_noise: f64,
}

impl Evaluation {
    pub fn noise_share(&self) -> f64 {
        self.channel_noise.hypot(self.node_noise)
    }
}

fn conductances(grid: &DeviceGrid, va: f64, vb: f64) -> Result<(f64, f64), String> {
    let centre = drain_index(0.0);
    let slope = |gate: f64| -> Result<f64, String> {
        Ok((grid.current(gate, centre + 1)? - grid.current(gate, centre - 1)?) / (2.0 * DRAIN_STEP))
    };
    Ok((slope(va)?, slope(vb)?))
}

pub fn evaluate(grid: &DeviceGrid, corner: &Corner, vb: f64) -> Result<Evaluation, String> {
    let ceiling = corner.va_limit() - corner.vref();
    let va = SETTINGS
        .iter()
        .map(|ohms| solve_va(grid, vb, *ohms, ceiling))
        .collect::<Result<Vec<_>, String>>()?;
    let ohms_at_limit = servo_ohms(grid, ceiling, vb)?;
    let binding = SETTINGS.iter().position(|ohms| *ohms == BINDING_SETTING).expect("binding setting is listed");
    let gate = va[binding].unwrap_or(ceiling);

    let (ga, gb) = conductances(grid, gate, vb)?;
    let nf = (ga + gb) / (ga - gb);
    let triode_ratio = TRIODE_SWING / grid.vdsat(vb, drain_index(TRIODE_SWING))?;

    let drains: Vec<f64> = (0..DRAIN_POINTS).map(drain_of).collect();
    let pair = (0..DRAIN_POINTS)
        .map(|index| Ok((grid.current(gate, index)?, grid.current(vb, index)?)))
        .collect::<Result<Vec<_>, String>>()?;
    let sine = [sine_currents(&drains, &pair, 1).ok(), sine_currents(&drains, &pair, 2).ok()];
    let (channel_noise, node_noise) = noise_lines(ga, gb, corner.kelvin());
    Ok(Evaluation {
        vb,
        overdrive: vb - grid.vth,
        va,
        ohms_at_limit,
        nf,
        ga,
        gb,
        triode_ratio,
        sine,
        channel_noise,
        node_noise,
    })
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
    pub replica_current: Option<f64>,
    pub evaluations: Vec<Evaluation>,
    pub failures: Vec<String>,
}

impl Considered {
    /// Largest NF over the corners, the figure that the choice minimises.
    pub fn nf(&self) -> f64 {
        self.evaluations.iter().map(|evaluation| evaluation.nf).fold(f64::MIN, f64::max)
    }

    fn meets_headroom_and_triode(&self) -> bool {
        !self.failures.iter().any(|failure| failure.starts_with("VA") || failure.starts_with("MB"))
    }
}

fn corner_index(name: &str) -> usize {
    CORNERS.iter().position(|corner| corner.name == name).expect("corner is listed")
}

/// Failures of one candidate against the binding constraints.
pub fn failures(evaluations: &[Evaluation]) -> Vec<String> {
    let binding = SETTINGS.iter().position(|ohms| *ohms == BINDING_SETTING).expect("binding setting is listed");
    let mut found = Vec::new();
    for (corner, evaluation) in CORNERS.iter().zip(evaluations) {
        if evaluation.va[binding].is_none() {
            found.push(format!(
                "VA for 1 kOhm above {:.2} V at {} (R = {:.0} Ohm at the limit)",
                corner.va_limit(),
                corner.name,
                evaluation.ohms_at_limit
            ));
        }
    }
    let ratios: Vec<f64> = evaluations.iter().map(|evaluation| evaluation.triode_ratio).collect();
    if let Some((index, ratio)) = worst(&ratios) {
        if !in_triode(ratio) {
            found.push(format!("MB vds/vdsat {ratio:.3} at +100 mV at {}", CORNERS[index].name));
        }
    }
    for name in BUDGET_CORNERS {
        let evaluation = &evaluations[corner_index(name)];
        for (mode, sine) in evaluation.sine.iter().enumerate() {
            match sine {
                Some((mean, _)) if mean * 1e6 > SUPPLY_SHARE_UA => {
                    found.push(format!("mean iA + iB {:.1} uA in mode {} at {name}", mean * 1e6, mode + 1))
                }
                Some(_) => {}
                None => found.push(format!("VO leaves +-0.3 V over the sine in mode {} at {name}", mode + 1)),
            }
        }
        let share = CHANNEL_NOISE_NA.hypot(NODE_NOISE_NA);
        if evaluation.noise_share() * 1e9 > share {
            found.push(format!("pair noise {:.1} nA at {name}, above {share:.1} nA", evaluation.noise_share() * 1e9));
        }
    }
    found
}

pub fn candidates() -> Vec<Candidate> {
    let mut list = Vec::new();
    for way in [Way::Fixed, Way::Tracking] {
        for overdrive in OVERDRIVES {
            for unit_width in UNIT_WIDTHS {
                list.push(Candidate { unit_width, overdrive, way });
            }
        }
    }
    list
}

/// Evaluate every candidate at every corner from the grids (corner major).
pub fn consider(grids: &[Vec<DeviceGrid>]) -> Result<Vec<Considered>, String> {
    candidates()
        .into_iter()
        .map(|candidate| {
            let width = UNIT_WIDTHS.iter().position(|w| *w == candidate.unit_width).expect("width is listed");
            let corner_grids: Vec<&DeviceGrid> = grids.iter().map(|per_corner| &per_corner[width]).collect();
            let (gates, replica_current) = gate_b(&corner_grids, candidate.overdrive, candidate.way)?;
            let evaluations = CORNERS
                .iter()
                .zip(&corner_grids)
                .zip(&gates)
                .map(|((corner, grid), vb)| evaluate(grid, corner, *vb))
                .collect::<Result<Vec<_>, String>>()?;
            let failures = failures(&evaluations);
            Ok(Considered { candidate, replica_current, evaluations, failures })
        })
        .collect()
}

/// The candidate with the smallest NF that meets every binding constraint,
/// or failing that the smallest NF that meets the headroom and triode
/// constraints. Ties go to the smaller pair, then the smaller overdrive.
pub fn choose(considered: &[Considered]) -> Result<usize, String> {
    let pick = |accept: &dyn Fn(&Considered) -> bool| {
        considered
            .iter()
            .enumerate()
            .filter(|(_, entry)| accept(entry))
            .min_by(|(_, a), (_, b)| {
                a.nf()
                    .total_cmp(&b.nf())
                    .then(a.candidate.w_over_l().total_cmp(&b.candidate.w_over_l()))
                    .then(a.candidate.overdrive.total_cmp(&b.candidate.overdrive))
            })
            .map(|(index, _)| index)
    };
    pick(&|entry| entry.failures.is_empty())
        .or_else(|| pick(&|entry| entry.meets_headroom_and_triode()))
        .ok_or_else(|| "no candidate keeps VA within the limit and MB in triode at every corner".to_string())
}

// ----------------------------------------------------------------------------
// Proof run: the chosen pair at every setting
// ----------------------------------------------------------------------------

const PROOF_START: f64 = -0.30;
const PROOF_STEP: f64 = 0.001;
const PROOF_POINTS: usize = 601;
const PROOF_COLUMNS: usize = 5;

/// Deck of the proof run: one pair per setting with its drains swept
/// together, MA at the setting's VA, MB at VB from a source or a replica.
pub fn proof_deck(corner: &Corner, library: &Path, candidate: &Candidate, vb: f64, replica: Option<f64>, va: &[f64]) -> String {
    let mut deck = header("MA/MB pair proof", corner, library);
    let width = candidate.unit_width;
    deck.push_str("vo o ref 0\n");
    match replica {
        Some(current) => {
            let _ = writeln!(deck, "irep 0 vb {current:.6e}");
            let _ = writeln!(deck, "xr vb vb ref ref {MODEL} w={width} l={LENGTH} m={UNITS}");
        }
        None => {
            let _ = writeln!(deck, "vvb vb ref {vb:.6}");
        }
    }
    let mut saved = Vec::new();
    for (index, gate) in va.iter().enumerate() {
        let _ = writeln!(deck, "\nvva{index} va{index} ref {gate:.6}");
        sensed_device(&mut deck, &format!("a{index}"), "o", &format!("va{index}"), &format!("sa{index}"), width);
        sensed_device(&mut deck, &format!("b{index}"), "o", "vb", &format!("sb{index}"), width);
        saved.push(format!("i(vsa{index})"));
        saved.push(format!("i(vsb{index})"));
        saved.push(parameter(&format!("xa{index}"), "vth"));
        saved.push(parameter(&format!("xb{index}"), "vth"));
        saved.push(parameter(&format!("xb{index}"), "vdsat"));
    }
    saved.push("v(vb)".to_string());
    let end = PROOF_START + PROOF_STEP * (PROOF_POINTS - 1) as f64;
    control(&mut deck, &saved, &format!("dc vo {PROOF_START} {end:.3} {PROOF_STEP}"));
    deck
}

pub fn proof_columns() -> usize {
    PROOF_COLUMNS * SETTINGS.len() + 1
}

/// Figures of the chosen pair at one corner and setting.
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
    pub vdsat_100: f64,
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

/// Figures of every setting of one proof table. `va` are the gates above
/// VREF, absolute voltages are returned.
pub fn proofs(table: &spice::Table, corner: &Corner, candidate: &Candidate, va: &[(f64, bool)]) -> Result<Vec<Proof>, String> {
    for (row, vo) in table.sweep.iter().enumerate() {
        if (vo - (PROOF_START + PROOF_STEP * row as f64)).abs() > 1e-9 {
            return Err(format!("row {}: drain {vo} V is off the sweep", row + 1));
        }
    }
    let drains = &table.sweep;
    let at = |vo: f64| ((vo - PROOF_START) / PROOF_STEP).round() as usize;
    let centre = at(0.0);
    let size = candidate.w_over_l();
    let vb_column = PROOF_COLUMNS * SETTINGS.len();
    let vb = table.values[centre][vb_column] - corner.vref();

    SETTINGS
        .iter()
        .zip(va)
        .enumerate()
        .map(|(index, (ohms, (gate, reachable)))| {
            let column = |offset: usize| table.column(PROOF_COLUMNS * index + offset).collect::<Vec<f64>>();
            let (ia, ib, vth_a, vth_b, vdsat_b) = (column(0), column(1), column(2), column(3), column(4));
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

            let slope = |values: &[f64]| (values[centre + 1] - values[centre - 1]) / (2.0 * PROOF_STEP);
            let (ga, gb) = (slope(&ia), slope(&ib));
            let g = ga - gb;
            let kn_a = ga / (size * (gate - vth_a[centre]));
            let kn_b = gb / (size * (vb - vth_b[centre]));
            let ohms_equation = 1.0 / (0.5 * (kn_a + kn_b) * size * (gate - vb));

            let pair: Vec<(f64, f64)> = ia.iter().copied().zip(ib.iter().copied()).collect();
            let sine = [sine_currents(drains, &pair, 1).ok(), sine_currents(drains, &pair, 2).ok()];

            Ok(Proof {
                ohms: *ohms,
                reachable: *reachable,
                va: corner.vref() + gate,
                vb: corner.vref() + vb,
                ohms_servo,
                nonlinearity,
                triode_margin,
                vdsat_100: vdsat_b[at(0.1)],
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
        .collect()
}

// ----------------------------------------------------------------------------
// Whole flow
// ----------------------------------------------------------------------------

pub struct Sizing {
    pub considered: Vec<Considered>,
    pub chosen: usize,
    /// Proof of each corner, one entry a setting.
    pub proofs: Vec<Vec<Proof>>,
    /// Threshold of MB at vds = 0 at each corner, for the chosen width.
    pub thresholds: Vec<f64>,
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

pub fn run(runs: &Path, jobs: usize) -> Result<Sizing, String> {
    let library = spice::model_library()?;
    let folder = |stage: &str, corner: &Corner| -> PathBuf { runs.join(stage).join(corner.name) };

    // Grids of every width at every corner
    let grids = each_corner(jobs, |corner| {
        let place = folder("grid", corner);
        let log = spice::run(&place, &grid_deck(corner, &library))?;
        let table = spice::read_table(&place, &log, GRID_COLUMNS * UNIT_WIDTHS.len(), GATE_POINTS * DRAIN_POINTS)?;
        device_grids(&table).map_err(|error| format!("{}: {error}", place.display()))
    })?;

    let considered = consider(&grids)?;
    let chosen = choose(&considered)?;
    let winner = &considered[chosen];
    let width = UNIT_WIDTHS.iter().position(|w| *w == winner.candidate.unit_width).expect("width is listed");

    // Proof of the chosen pair at every setting
    let proofs = each_corner(jobs, |corner| {
        let index = corner_index(corner.name);
        let evaluation = &winner.evaluations[index];
        let ceiling = corner.va_limit() - corner.vref();
        let gates: Vec<(f64, bool)> = evaluation.va.iter().map(|va| (va.unwrap_or(ceiling), va.is_some())).collect();
        let vas: Vec<f64> = gates.iter().map(|(gate, _)| *gate).collect();
        let place = folder("proof", corner);
        let deck = proof_deck(corner, &library, &winner.candidate, evaluation.vb, winner.replica_current, &vas);
        let log = spice::run(&place, &deck)?;
        let table = spice::read_table(&place, &log, proof_columns(), PROOF_POINTS)?;
        let proofs = proofs(&table, corner, &winner.candidate, &gates).map_err(|error| format!("{}: {error}", place.display()))?;
        for proof in proofs.iter().filter(|proof| proof.reachable) {
            if (proof.ohms_servo / proof.ohms - 1.0).abs() > 0.005 {
                return Err(format!(
                    "{}: the proof gives {:.1} Ohm for the {:.0} Ohm setting, the grid run and the proof disagree",
                    place.display(),
                    proof.ohms_servo,
                    proof.ohms
                ));
            }
        }
        Ok(proofs)
    })?;

    let thresholds = grids.iter().map(|per_corner| per_corner[width].vth).collect();
    Ok(Sizing { considered, chosen, proofs, thresholds })
}
