// ============================================================================
// bias.rs : VB of each setting of a chosen pair
// ============================================================================

use crate::sizing::*;

/// VB of one proved setting of a pair: the pair's own units, width and VB
/// rule at the overdrive that this setting takes, and the headroom, margin
/// and triode constraints that it misses there.
#[derive(Clone, Debug)]
pub struct Bias {
    pub ohms: f64,
    /// Index of the setting in the evaluations.
    pub setting: usize,
    pub entry: Considered,
    pub failures: Vec<Failure>,
}

impl Bias {
    fn new(entry: &Considered, setting: usize) -> Bias {
        let failures: Vec<Failure> =
            failures(&entry.evaluations, setting).into_iter().filter(Failure::is_headroom_or_triode).collect();
        Bias { ohms: entry.evaluations[0].settings[setting].ohms, setting, entry: entry.clone(), failures }
    }

    /// VA keeps its margin and MB stays in triode at every corner.
    pub fn holds(&self) -> bool {
        self.failures.is_empty()
    }

    /// VA keeps its margin at every corner.
    pub fn keeps_margin(&self) -> bool {
        !self.failures.iter().any(|failure| failure.kind() == FailureKind::Headroom)
    }

    pub fn overdrive(&self) -> f64 {
        self.entry.candidate.overdrive
    }

    pub fn replica_current(&self) -> Option<f64> {
        self.entry.replica_current
    }

    /// MB's worst vds/vdsat at the 100 uA peak over the corners, with its
    /// corner, or None where the peak lies beyond the sweep somewhere.
    pub fn worst_ratio(&self) -> Option<(usize, f64)> {
        worst_ratio(&self.entry, self.setting)
    }
}

fn worst_ratio(entry: &Considered, setting: usize) -> Option<(usize, f64)> {
    let ratios: Vec<f64> =
        entry.evaluations.iter().map(|evaluation| evaluation.settings[setting].peak.map_or(f64::MAX, |peak| peak.ratio())).collect();
    worst(&ratios).filter(|(_, ratio)| *ratio < f64::MAX)
}

/// The setting that a pair was chosen for keeps the chosen candidate.
pub fn own_bias(entry: &Considered, setting: usize) -> Bias {
    Bias::new(entry, setting)
}

/// The pair's candidate at every overdrive of `SETTING_OVERDRIVES`, from
/// the one-unit grids (corner major).
pub fn scan(grids: &[Vec<DeviceGrid>], candidate: &Candidate, settings: &[f64]) -> Result<Vec<Considered>, String> {
    let width = UNIT_WIDTHS
        .iter()
        .position(|w| *w == candidate.unit_width)
        .ok_or_else(|| format!("unit width {} is not on the grid", candidate.unit_width))?;
    let scaled: Vec<DeviceGrid> = grids.iter().map(|per_corner| per_corner[width].scaled(candidate.units)).collect();
    let corner_grids: Vec<&DeviceGrid> = scaled.iter().collect();
    SETTING_OVERDRIVES
        .iter()
        .map(|overdrive| considered_with(&corner_grids, Candidate { overdrive: *overdrive, ..*candidate }, settings))
        .collect()
}

/// VB of a further setting of a pair from its scan: the smallest overdrive
/// that keeps VA its margin under the limit and MB in triode at the 100 uA
/// peak at every corner. Where no overdrive holds MB, the one that leaves
/// the lowest worst vds/vdsat among those that keep the margin. None where
/// no overdrive keeps the margin, so that the setting needs a pair of its
/// own.
pub fn pick_bias(scan: &[Considered], setting: usize) -> Option<Bias> {
    let biases: Vec<Bias> = scan.iter().map(|entry| Bias::new(entry, setting)).collect();
    let smallest = biases
        .iter()
        .filter(|bias| bias.holds())
        .min_by(|a, b| a.overdrive().total_cmp(&b.overdrive()));
    if let Some(bias) = smallest {
        return Some(bias.clone());
    }
    biases
        .iter()
        .filter(|bias| bias.keeps_margin())
        .min_by(|a, b| {
            let ratio = |bias: &Bias| bias.worst_ratio().map_or(f64::MAX, |(_, ratio)| ratio);
            ratio(a).total_cmp(&ratio(b)).then(a.overdrive().total_cmp(&b.overdrive()))
        })
        .cloned()
}
