// ============================================================================
// figures.rs : budget lines and figures derived from the proofs
// ============================================================================

use crate::sizing::*;

/// Mean of abs(IIN) over a 100 uA sine.
pub(crate) const MEAN_INPUT_UA: f64 = 200.0 / std::f64::consts::PI;

// Supply budget lines of the architecture, Section 1.5, that do not depend
// on the pair, in uA
pub(crate) const SUPPLY_FIXED_UA: [(&str, f64); 4] = [
    ("Bias mirrors from IBIAS, IBIAS included", 20.0),
    ("Two input amplifiers", 80.0),
    ("Class-AB input pairs and output buffer", 60.0),
    ("Gain node cascodes", 20.0),
];
pub(crate) const COPY_QUIESCENT_UA: f64 = 20.0;
pub(crate) const COPY_FACTOR: f64 = 0.3;
pub(crate) const SUPPLY_LIMIT_UA: f64 = 500.0;

// Noise lines that do not depend on the pair's conductances, in nA rms
pub(crate) const FLICKER_NA: f64 = 2.4;
pub(crate) const CORE_NOISE_NA: f64 = 12.0;
pub(crate) const NOISE_LIMIT_NA: f64 = 20.0;

pub(crate) const CELL_OFFSET_MV: f64 = 0.4;
pub(crate) const INPUT_RESISTANCE_OHM: f64 = 6.0;

// ----------------------------------------------------------------------------
// Derived figures
// ----------------------------------------------------------------------------

/// W/L that a re-tiled pair would need to reach each proved setting at every
/// corner, scaled from the pair by equation (4): at a reachable corner by
/// (VA - VB)/(limit - VB), at an unreachable one by R at the limit over the
/// setting.
pub fn retiled_w_over_l(sizing: &Sizing, pair: &Pair) -> Vec<f64> {
    let size = pair.candidate(sizing).w_over_l();
    (0..pair.settings.len())
        .map(|setting| {
            CORNERS
                .iter()
                .zip(&pair.proofs)
                .map(|(corner, proofs)| {
                    let proof = &proofs[setting];
                    if proof.reachable {
                        size * (proof.va - proof.vb) / (corner.va_limit() - proof.vb)
                    } else {
                        size * proof.ohms_servo / proof.ohms
                    }
                })
                .fold(f64::MIN, f64::max)
        })
        .collect()
}

/// Supply lines for one proof: the pair's mean iA + iB, the copies into Z
/// and the total, in uA.
pub fn supply_lines(proof: &Proof, mode: usize) -> Option<(f64, f64, f64)> {
    let (mean, _) = proof.sine[mode]?;
    let pair = mean * 1e6;
    let copies = COPY_QUIESCENT_UA + COPY_FACTOR * (pair + MEAN_INPUT_UA);
    let fixed: f64 = SUPPLY_FIXED_UA.iter().map(|(_, value)| value).sum();
    Some((pair, copies, fixed + pair + copies))
}

/// Noise lines for one proof, in nA rms: channel, input node, total.
pub fn noise_total(proof: &Proof, corner: &Corner) -> (f64, f64, f64) {
    let g = 1.0 / proof.ohms_servo;
    let (channel, node) = noise_lines(proof.ga_over_g * g, proof.gb_over_g * g, corner.temp + 273.15);
    let (channel, node) = (channel * 1e9, node * 1e9);
    let total = (channel * channel + node * node + FLICKER_NA * FLICKER_NA + CORE_NOISE_NA * CORE_NOISE_NA).sqrt();
    (channel, node, total)
}
