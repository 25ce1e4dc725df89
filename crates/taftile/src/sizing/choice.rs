// ============================================================================
// choice.rs : failures of each candidate and the choice
// ============================================================================

use std::fmt;

use crate::sizing::*;
use crate::sizing::format::corner_index;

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

/// What a failure counts against in the choice.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum FailureKind {
    Unevaluated,
    Headroom,
    Triode,
    Supply,
    Noise,
}

/// One constraint that a candidate misses at one setting, with its figures
/// and its worst corner. Currents and noise are held in A, as evaluated.
#[derive(Clone, Debug, PartialEq)]
pub enum Failure {
    NotEvaluated,
    /// VA above its limit at `count` corners for the setting `ohms`, and R
    /// with VA at the limit at the worst of them.
    Headroom { ohms: f64, count: usize, ohms_at_limit: f64, corner: Corner },
    /// VA within its limit but closer to it than `VA_MARGIN` at `count`
    /// corners, with the room left at the worst of them (not a number where
    /// VA was not a number).
    Margin { ohms: f64, count: usize, room: f64, corner: Corner },
    /// The 100 uA peak lies beyond the drain sweep, so MB was not tested.
    PeakBeyondSweep { corner: Corner },
    /// MB's vds/vdsat at the 100 uA peak above the triode limit.
    Triode { ratio: f64, corner: Corner },
    /// VO leaves the drain sweep over the sine in mode 1 or 2.
    SineLeavesSweep { mode: usize, corner: Corner },
    /// Mean iA + iB above the supply share.
    Supply { mean: f64, mode: usize, corner: Corner },
    /// Channel and input node noise of the pair above its share.
    Noise { share: f64, corner: Corner },
}

impl Failure {
    pub fn kind(&self) -> FailureKind {
        match self {
            Failure::NotEvaluated => FailureKind::Unevaluated,
            Failure::Headroom { .. } | Failure::Margin { .. } => FailureKind::Headroom,
            Failure::PeakBeyondSweep { .. } | Failure::Triode { .. } => FailureKind::Triode,
            Failure::SineLeavesSweep { .. } | Failure::Supply { .. } => FailureKind::Supply,
            Failure::Noise { .. } => FailureKind::Noise,
        }
    }

    /// Headroom and triode bind at every setting. A candidate with no
    /// evaluated corner counts here as well, so that no choice takes it.
    pub fn is_headroom_or_triode(&self) -> bool {
        match self.kind() {
            FailureKind::Unevaluated | FailureKind::Headroom | FailureKind::Triode => true,
            FailureKind::Supply | FailureKind::Noise => false,
        }
    }
}

impl fmt::Display for Failure {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Failure::NotEvaluated => write!(formatter, "no corner was evaluated"),
            Failure::Headroom { ohms, count, ohms_at_limit, corner } => write!(
                formatter,
                "VA for {} above the limit at {count} {}, R = {ohms_at_limit:.0} Ohm at {:.2} V at {}",
                setting_text(*ohms),
                if *count == 1 { "corner" } else { "corners" },
                corner.va_limit(),
                corner.name
            ),
            Failure::Margin { ohms, count, room, corner } => write!(
                formatter,
                "VA for {} within {:.0} mV of the limit at {count} {}, {:.1} mV below {:.2} V at {}",
                setting_text(*ohms),
                VA_MARGIN * 1e3,
                if *count == 1 { "corner" } else { "corners" },
                room * 1e3,
                corner.va_limit(),
                corner.name
            ),
            Failure::PeakBeyondSweep { corner } => {
                write!(formatter, "MB not tested, the 100 uA peak lies beyond +{DRAIN_END_MV:.0} mV at {}", corner.name)
            }
            Failure::Triode { ratio, corner } => write!(formatter, "MB vds/vdsat {ratio:.3} at the 100 uA peak at {}", corner.name),
            Failure::SineLeavesSweep { mode, corner } => {
                write!(formatter, "VO leaves +-0.3 V over the sine in mode {mode} at {}", corner.name)
            }
            Failure::Supply { mean, mode, corner } => {
                write!(formatter, "mean iA + iB {:.1} uA in mode {mode} at {}", mean * 1e6, corner.name)
            }
            Failure::Noise { share, corner } => write!(
                formatter,
                "pair noise {:.1} nA at {}, above {:.1} nA",
                share * 1e9,
                corner.name,
                CHANNEL_NOISE_NA.hypot(NODE_NOISE_NA)
            ),
        }
    }
}

/// Failures of one candidate at one setting: VA within the limit and MB in
/// triode at the 100 uA peak at every corner, and at the binding setting the
/// supply and noise shares too. Each names its worst corner.
pub fn failures(evaluations: &[Evaluation], setting: usize) -> Vec<Failure> {
    let mut found = Vec::new();
    let Some(ohms) = evaluations.first().map(|evaluation| evaluation.settings[setting].ohms) else {
        return vec![Failure::NotEvaluated];
    };

    // Headroom
    let above: Vec<f64> = evaluations
        .iter()
        .map(|evaluation| if evaluation.settings[setting].va.is_none() { evaluation.ohms_at_limit } else { f64::MIN })
        .collect();
    let count = above.iter().filter(|value| **value > f64::MIN).count();
    if let Some((index, ohms_at_limit)) = worst(&above).filter(|(_, value)| *value > f64::MIN) {
        found.push(Failure::Headroom { ohms, count, ohms_at_limit, corner: CORNERS[index] });
    }

    // Margin under the limit, where VA is reached
    let short: Vec<(usize, f64)> = CORNERS
        .iter()
        .zip(evaluations)
        .enumerate()
        .filter_map(|(index, (corner, evaluation))| {
            let va = evaluation.settings[setting].va? + corner.vref();
            (!keeps_margin(va, corner)).then_some((index, corner.va_limit() - va))
        })
        .collect();
    let deficits: Vec<f64> = short.iter().map(|(_, room)| if room.is_nan() { f64::MAX } else { -room }).collect();
    if let Some((position, _)) = worst(&deficits) {
        let (index, room) = short[position];
        found.push(Failure::Margin { ohms, count: short.len(), room, corner: CORNERS[index] });
    }

    // Triode at the peak
    let mut ratios = Vec::new();
    for (corner, evaluation) in CORNERS.iter().zip(evaluations) {
        match evaluation.settings[setting].peak {
            Some(peak) => ratios.push(peak.ratio()),
            None => {
                found.push(Failure::PeakBeyondSweep { corner: *corner });
                ratios.push(f64::MIN);
            }
        }
    }
    if let Some((index, ratio)) = worst(&ratios) {
        if ratio > f64::MIN && !in_triode(ratio) {
            found.push(Failure::Triode { ratio, corner: CORNERS[index] });
        }
    }

    // Supply and noise shares
    if ohms == BINDING_SETTING {
        let mut sums = Vec::new();
        let mut places = Vec::new();
        for name in BUDGET_CORNERS {
            let number = corner_index(name);
            let corner = CORNERS[number];
            for (mode, sine) in evaluations[number].settings[setting].sine.iter().enumerate() {
                match sine {
                    Some((mean, _)) => {
                        sums.push(*mean);
                        places.push((mode + 1, corner));
                    }
                    None => found.push(Failure::SineLeavesSweep { mode: mode + 1, corner }),
                }
            }
        }
        if let Some((index, mean)) = worst(&sums).filter(|(_, mean)| mean * 1e6 > SUPPLY_SHARE_UA) {
            let (mode, corner) = places[index];
            found.push(Failure::Supply { mean, mode, corner });
        }
        let shares: Vec<f64> =
            BUDGET_CORNERS.iter().map(|name| evaluations[corner_index(name)].settings[setting].noise_share()).collect();
        let limit = CHANNEL_NOISE_NA.hypot(NODE_NOISE_NA);
        if let Some((index, share)) = worst(&shares).filter(|(_, share)| share * 1e9 > limit) {
            found.push(Failure::Noise { share, corner: CORNERS[corner_index(BUDGET_CORNERS[index])] });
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
            considered_with(&corner_grids, candidate, settings)
        })
        .collect()
}

/// One candidate at every corner and setting, from its own grids, one a
/// corner, already scaled to its units.
pub fn considered_with(corner_grids: &[&DeviceGrid], candidate: Candidate, settings: &[f64]) -> Result<Considered, String> {
    let (gates, replica_current) = gate_b(corner_grids, candidate.overdrive, candidate.way)?;
    let evaluations = CORNERS
        .iter()
        .zip(corner_grids)
        .zip(&gates)
        .map(|((corner, grid), vb)| evaluate(grid, corner, *vb, settings))
        .collect::<Result<Vec<_>, String>>()?;
    Ok(Considered { candidate, replica_current, evaluations })
}

/// The choice at one setting.
#[derive(Clone, Debug)]
pub struct Choice {
    pub ohms: f64,
    /// Index of the setting in the evaluations.
    pub setting: usize,
    /// Failures of every considered candidate.
    pub failures: Vec<Vec<Failure>>,
    pub chosen: usize,
    /// False when no candidate meets every binding constraint and the
    /// chosen one meets only the headroom and triode constraints.
    pub every_binding: bool,
}

fn headroom_and_triode(failures: &[Failure]) -> bool {
    !failures.iter().any(Failure::is_headroom_or_triode)
}

/// The candidate with the smallest NF that meets every binding constraint,
/// or failing that the smallest NF that meets the headroom and triode
/// constraints. Ties go to the smaller pair, then the smaller overdrive.
/// The refusal names the nearest candidate and how far it falls short.
pub fn choose(considered: &[Considered], setting: usize) -> Result<Choice, String> {
    let failures: Vec<Vec<Failure>> = considered.iter().map(|entry| self::failures(&entry.evaluations, setting)).collect();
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

/// The constraints that a pair's choice applied and met.
pub(crate) fn constraints_met(choice: &Choice) -> &'static str {
    match (choice.ohms == BINDING_SETTING, choice.every_binding) {
        (true, true) => "headroom, triode, supply and noise",
        (true, false) => "headroom and triode only",
        (false, _) => "headroom and triode",
    }
}

/// How a candidate falls short of a setting, in the order that the refusal
/// ranks them: a triode shortfall before a margin one before a headroom one.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Shortfall {
    Triode,
    Margin,
    Headroom,
}

/// How far a candidate falls short of a setting: R at the VA limit over the
/// setting at its worst corner, or where VA is reached everywhere, the
/// margin that VA lacks, or where the margin holds, the worst vds/vdsat of
/// MB over 0.8.
pub fn shortfall(entry: &Considered, setting: usize) -> (Shortfall, f64, String) {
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
        return (Shortfall::Headroom, value, text);
    }
    if let Some(Failure::Margin { room, corner, .. }) =
        failures(&entry.evaluations, setting).into_iter().find(|failure| matches!(failure, Failure::Margin { .. }))
    {
        let text = format!(
            "keeps VA only {:.1} mV below its {:.2} V limit at {}, against {:.0} mV",
            room * 1e3,
            corner.va_limit(),
            corner.name,
            VA_MARGIN * 1e3
        );
        let lack = if room.is_nan() { f64::MAX } else { VA_MARGIN - room };
        return (Shortfall::Margin, lack, text);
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
    (Shortfall::Triode, ratio - TRIODE_LIMIT, text)
}

/// The refusal of a setting that no candidate reaches, naming the nearest.
pub fn refusal(considered: &[Considered], setting: usize, ohms: f64) -> String {
    let nearest = considered
        .iter()
        .map(|entry| (entry, shortfall(entry, setting)))
        .min_by(|(_, a), (_, b)| a.0.cmp(&b.0).then(a.1.total_cmp(&b.1)));
    match nearest {
        Some((entry, (_, _, text))) => format!(
            "no candidate reaches {} with VA {:.0} mV under its limit and MB in triode at every corner. The nearest, {}, {text}.",
            setting_text(ohms),
            VA_MARGIN * 1e3,
            entry.candidate.label()
        ),
        None => "no candidate was evaluated".to_string(),
    }
}
