// ============================================================================
// proof.rs : proof run of the chosen pairs
// ============================================================================

use std::fmt::Write as _;
use std::path::Path;

use crate::sizing::*;

// ----------------------------------------------------------------------------
// Proof run: the chosen pairs at their settings
// ----------------------------------------------------------------------------

const PROOF_START: f64 = -0.30;
const PROOF_STEP: f64 = 0.001;
pub(crate) const PROOF_POINTS: usize = 601;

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
