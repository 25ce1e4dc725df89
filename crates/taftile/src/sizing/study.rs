// ============================================================================
// study.rs : replica mismatch study read for the report
// ============================================================================

use std::path::Path;

use serde::Deserialize;

/// Output of sizing/replica_mismatch.py, relative to the top of the
/// repository.
pub const STUDY_FILE: &str = "sizing/replica_mismatch.toml";
pub const STUDY_RUN: &str = "python3 sizing/replica_mismatch.py";

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Settings {
    pub models: String,
    pub temp: f64,
    pub seed: u64,
    pub samples: usize,
}

/// Mean and sigma in mV of one replica's VB less MB's own gate-source
/// voltage, and the other figures of one pair.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StudyPair {
    pub cell: String,
    pub units: usize,
    pub unit_w: f64,
    pub replica_ua: f64,
    pub unit_sigma_mv: f64,
    pub one_unit_mv: [f64; 2],
    pub separate_mv: [f64; 2],
    pub whole_mv: [f64; 2],
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Study {
    pub study: Settings,
    pub pair: Vec<StudyPair>,
}

impl StudyPair {
    /// True when the study ran this pair: the same units, width and replica
    /// current as the table writes them.
    pub fn matches(&self, units: usize, unit_w: f64, replica_ua: f64) -> bool {
        self.units == units && (self.unit_w - unit_w).abs() < 0.005 && (self.replica_ua - replica_ua).abs() < 0.001
    }
}

pub fn parse(text: &str) -> Result<Study, String> {
    let study: Study = toml::from_str(text).map_err(|error| error.to_string())?;
    if study.study.samples < 2 {
        return Err(format!("{} samples give no sigma", study.study.samples));
    }
    for pair in &study.pair {
        let figures = [pair.unit_sigma_mv, pair.one_unit_mv[0], pair.one_unit_mv[1], pair.separate_mv[0], pair.separate_mv[1], pair.whole_mv[0], pair.whole_mv[1]];
        if figures.iter().any(|value| !value.is_finite()) || [pair.one_unit_mv[1], pair.separate_mv[1], pair.whole_mv[1]].iter().any(|sigma| *sigma <= 0.0) {
            return Err(format!("pair {}: a figure is not finite or a sigma is not positive", pair.cell));
        }
    }
    Ok(study)
}

pub fn read(path: &Path) -> Result<Study, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}, run {STUDY_RUN}", path.display()))?;
    parse(&text).map_err(|error| format!("{}: {error}", path.display()))
}
