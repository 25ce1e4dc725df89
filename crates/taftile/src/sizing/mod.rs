// ============================================================================
// mod.rs : MA/MB pair sizing from the kit's operating points
// ============================================================================

pub mod bias;
pub mod choice;
pub mod evaluation;
pub mod figures;
pub mod files;
pub mod format;
pub mod grid;
pub mod proof;
pub mod report;
pub mod report_budgets;
pub mod report_vb;
pub mod run;
pub mod spice;
pub mod study;

pub use bias::*;
pub use choice::*;
pub use evaluation::*;
pub use grid::*;
pub use proof::*;
pub use run::*;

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
/// Room that every chosen setting keeps between VA and its limit, for the
/// offset of the limited servo and of the VB source.
pub const VA_MARGIN: f64 = 0.025;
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
/// Overdrives of MB tried for each further setting of a chosen pair, whose
/// own W/L and VB rule stay. The 2 kOhm peak needs more than the candidates
/// go up to.
pub const SETTING_OVERDRIVES: [f64; 24] = [
    0.025, 0.05, 0.075, 0.10, 0.125, 0.15, 0.175, 0.20, 0.225, 0.25, 0.275, 0.30,
    0.325, 0.35, 0.375, 0.40, 0.425, 0.45, 0.475, 0.50, 0.525, 0.55, 0.575, 0.60,
];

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

/// VA at least `VA_MARGIN` below its limit. A VA that is not a number
/// fails.
pub fn keeps_margin(va: f64, corner: &Corner) -> bool {
    va.is_finite() && va <= corner.va_limit() - VA_MARGIN + 1e-12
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
