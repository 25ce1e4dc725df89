// ============================================================================
// choice.rs : failures of each candidate and the choice
// ============================================================================

use crate::sizing::*;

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

pub(crate) fn corner_index(name: &str) -> usize {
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
