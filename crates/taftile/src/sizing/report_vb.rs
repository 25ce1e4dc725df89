// ============================================================================
// report_vb.rs : sizing report section on the VB source
// ============================================================================

use std::fmt::Write as _;

use crate::sizing::*;
use crate::sizing::format::{rst_table, title};

/// Largest difference between the replicas' VB that counts as the same.
pub const REPLICA_AGREEMENT: f64 = 0.002;

/// The distinct replicas of a tracking pair at the settings that it keeps:
/// current, the settings that it sets VB for and the index of the first of
/// them.
fn replicas_of(pair: &Pair) -> Vec<(f64, Vec<f64>, usize)> {
    let mut found: Vec<(f64, Vec<f64>, usize)> = Vec::new();
    for (index, bias) in pair.biases.iter().enumerate() {
        let Some(current) = bias.replica_current().filter(|_| bias.keeps_margin()) else { continue };
        match found.iter_mut().find(|(known, _, _)| *known == current) {
            Some((_, settings, _)) => settings.push(bias.ohms),
            None => found.push((current, vec![bias.ohms], index)),
        }
    }
    found
}

fn settings_text(settings: &[f64]) -> String {
    settings.iter().map(|ohms| setting_text(*ohms)).collect::<Vec<_>>().join(", ")
}

pub(crate) fn vb_source(text: &mut String, sizing: &Sizing) {
    // VB of each setting, figures from the proof run
    let _ = writeln!(
        text,
        "Each setting of a pair has a VB of its own, because MB's overdrive must grow with the swing at the 100 uA \
         peak, which grows with R. The setting that a pair was chosen for keeps the chosen overdrive. Every further \
         setting takes the smallest overdrive from {:.3} to {:.3} V in steps of {:.0} mV, with the pair's own units \
         and VB rule, that keeps VA {:.0} mV under its limit and MB's vds/vdsat at most {TRIODE_LIMIT} at that \
         setting's own 100 uA peak with VB {:.0} mV low, at every corner. Where no overdrive keeps the margin, the \
         setting gets a pair of its own (Section 4) and is listed here with the pair's own VB. Where none also holds \
         MB in triode, the overdrive with the lowest worst vds/vdsat is taken and its shortfall is listed. A \
         tracking VB is set by the replica's current. The VB of each setting is listed below.\n",
        SETTING_OVERDRIVES[0],
        SETTING_OVERDRIVES[SETTING_OVERDRIVES.len() - 1],
        (SETTING_OVERDRIVES[1] - SETTING_OVERDRIVES[0]) * 1e3,
        VA_MARGIN * 1e3,
        VB_ERROR * 1e3,
    );
    let mut rows = Vec::new();
    for pair in &sizing.pairs {
        for (index, bias) in pair.biases.iter().enumerate() {
            let units = bias.entry.candidate.units as f64;
            let ratios: Vec<f64> =
                pair.proofs.iter().map(|proofs| proofs[index].peak.map_or(f64::MAX, |peak| peak.ratio())).collect();
            let ratio = match worst(&ratios) {
                Some((corner, ratio)) if ratio < f64::MAX => format!("{ratio:.3} ({})", CORNERS[corner].name),
                _ => "not tested".to_string(),
            };
            let rooms: Vec<f64> = CORNERS.iter().zip(&pair.proofs).map(|(corner, proofs)| proofs[index].va - corner.va_limit()).collect();
            let room = match worst(&rooms) {
                Some((corner, _)) => {
                    let room = CORNERS[corner].va_limit() - pair.proofs[corner][index].va;
                    format!("{:.1} ({})", room.max(0.0) * 1e3, CORNERS[corner].name)
                }
                None => String::new(),
            };
            let result = if bias.holds() {
                "holds".to_string()
            } else {
                bias.failures.iter().map(ToString::to_string).collect::<Vec<_>>().join("; ")
            };
            rows.push(vec![
                pair.cell(sizing.request),
                setting_text(bias.ohms),
                format!("{:.3}", bias.overdrive()),
                bias.replica_current()
                    .map_or("none".to_string(), |current| format!("{:.2} / {:.2}", current * 1e6, current * 1e6 / units)),
                ratio,
                room,
                result,
            ]);
        }
    }
    rst_table(
        text,
        &[
            "Cell",
            "Setting",
            "Overdrive (V)",
            "Replica current, whole / one unit (uA)",
            "Worst vds/vdsat at the peak",
            "Least room under the VA limit (mV)",
            "Result",
        ],
        &rows,
    );

    // Replicas against each other
    let tracking: Vec<&Pair> = sizing.pairs.iter().filter(|pair| !replicas_of(pair).is_empty()).collect();
    if tracking.is_empty() {
        let _ = writeln!(text, "No chosen pair takes VB from a replica, so VB is a fixed offset above VREF.\n");
        return;
    }
    let _ = writeln!(
        text,
        "A tracking VB is the gate-source voltage of a diode-connected replica of MB above VREF. The proof run \
         simulates, beside the replica of all of MB's units that sets VB, a replica of one unit at the current of \
         one unit and a replica of MB's units drawn as separate one-unit devices at the full current. Their \
         differences from VB are listed below against {:.0} mV for each replica current. In the kit's nominal \
         models the three are the same device, so a difference would only show an error in the deck.\n",
        REPLICA_AGREEMENT * 1e3
    );
    let mut rows = Vec::new();
    for pair in &tracking {
        let units = pair.candidate(sizing).units as f64;
        for (current, _, index) in replicas_of(pair) {
            for (corner, replicas) in CORNERS.iter().zip(&pair.replicas) {
                let Some(replicas) = replicas[index] else { continue };
                let one = replicas.one_unit - replicas.whole;
                let separate = replicas.separate - replicas.whole;
                let within = one.abs() <= REPLICA_AGREEMENT && separate.abs() <= REPLICA_AGREEMENT;
                rows.push(vec![
                    pair.cell(sizing.request),
                    corner.name.to_string(),
                    format!("{:.2} / {:.2}", current * 1e6, current * 1e6 / units),
                    format!("{:.4}", replicas.whole),
                    format!("{:+.3}", one * 1e3),
                    format!("{:+.3}", separate * 1e3),
                    if within { "within".to_string() } else { format!("beyond {:.0} mV", REPLICA_AGREEMENT * 1e3) },
                ]);
            }
        }
    }
    rst_table(
        text,
        &["Cell", "Corner", "Current, whole / one unit (uA)", "VB (V)", "One unit less VB (mV)", "Separate units less VB (mV)", "Against 2 mV"],
        &rows,
    );

    // Mismatch study
    title(text, "6.1  Mismatch of the replica", '~');
    let Some(study) = &sizing.study else {
        let _ = writeln!(text, "The mismatch study of the replica was not read for this run.\n");
        return;
    };
    let settings = &study.study;
    let _ = writeln!(
        text,
        "The mismatch study ``{}`` runs outside CI. It draws the kit's threshold mismatch ({} models, seed {}) \
         for every instance of one deck at {:.0} C, in {} samples of each replica current, and writes {}. Each sample holds \
         MB as its own separate units at the replica current, and beside it a one-unit replica at the current of \
         one unit, a replica of separate units at the full current and a replica drawn as one instance with m set \
         to the units, each diode-connected. The mean and sigma of each replica's VB less MB's own gate-source \
         voltage are listed below, with the sigma of one unit from the kit's 8.2 mV um over the root of its area \
         for comparison. The triode test allows {:.0} mV at three sigma.\n",
        study::STUDY_RUN,
        settings.models,
        settings.seed,
        settings.temp,
        settings.samples,
        study::STUDY_FILE,
        VB_ERROR * 1e3,
    );
    let sources: Vec<(String, String, f64, Candidate)> = tracking
        .iter()
        .flat_map(|pair| {
            let cell = pair.cell(sizing.request);
            let candidate = *pair.candidate(sizing);
            replicas_of(pair)
                .into_iter()
                .map(move |(current, settings, _)| (cell.clone(), format!("{cell} at {}", settings_text(&settings)), current * 1e6, candidate))
        })
        .collect();
    let mut rows = Vec::new();
    let mut verdicts = Vec::new();
    for (name, cell, current, candidate) in &sources {
        let (cell, current) = (cell.clone(), *current);
        let found = study.pair.iter().find(|ran| ran.cell == *name && ran.matches(candidate.units, candidate.unit_width, current));
        let Some(ran) = found else {
            verdicts.push((cell, None));
            continue;
        };
        let spread = |figures: [f64; 2]| format!("{:+.2} / {:.2}", figures[0], figures[1]);
        let three = |figures: [f64; 2]| figures[0].abs() + 3.0 * figures[1];
        rows.push(vec![
            cell.clone(),
            format!("{} x {:.2}/{LENGTH:.0} at {current:.2} uA", ran.units, ran.unit_w),
            format!("{:.2}", ran.unit_sigma_mv),
            spread(ran.one_unit_mv),
            spread(ran.separate_mv),
            spread(ran.whole_mv),
            format!("{:.1} / {:.1}", three(ran.one_unit_mv), three(ran.separate_mv)),
        ]);
        verdicts.push((cell, Some((three(ran.one_unit_mv), three(ran.separate_mv), ran.whole_mv[1], ran.one_unit_mv[1]))));
    }
    if !rows.is_empty() {
        rst_table(
            text,
            &[
                "Cell and settings",
                "MB",
                "Unit sigma, hand (mV)",
                "One unit, mean / sigma (mV)",
                "Separate units, mean / sigma (mV)",
                "One instance with m, mean / sigma (mV)",
                "Mean plus 3 sigma, one unit / separate (mV)",
            ],
            &rows,
        );
    }
    let limit = VB_ERROR * 1e3;
    for (cell, verdict) in &verdicts {
        let sentence = match verdict {
            None => format!(
                "The study holds no run of the replica now chosen for {cell}, so its mismatch is not shown and the \
                 study must be run again."
            ),
            Some((one, separate, whole, unit)) => {
                let fits = |value: f64| if value <= limit { "within" } else { "beyond" };
                format!(
                    "For {cell} a replica of separate units lies {separate:.1} mV from MB at three sigma, {} the \
                     {limit:.0} mV, and a one-unit replica {one:.1} mV, {} it.{}",
                    fits(*separate),
                    fits(*one),
                    if (whole / unit - 1.0).abs() < 0.15 {
                        " A replica drawn as one instance with m set to the units carries the mismatch of one unit, \
                         so a mismatch bench must repeat the instances instead."
                    } else {
                        ""
                    }
                )
            }
        };
        let _ = writeln!(text, "{sentence}\n");
    }

    // Requirements
    title(text, "6.2  Requirements on the VB source", '~');
    let _ = writeln!(
        text,
        "The VB source of each pair must meet the requirements below. Its replica sits in an isolated p-well with \
         its body and source on VREF, as MB does, so that its threshold follows MB's, and its current returns into \
         VREF, which must sink it. The replica current is not in the supply lines of Section 7, and the benches \
         must print it beside the supply figure.\n"
    );
    let mut rows = Vec::new();
    for (_, cell, current, candidate) in &sources {
        let (cell, current) = (cell.clone(), *current);
        let one_unit_fits =
            verdicts.iter().any(|(name, verdict)| *name == cell && matches!(verdict, Some((one, _, _, _)) if *one <= limit));
        let replica = if one_unit_fits {
            format!("nfet_g5v0d10v5, one unit of {:.2}/{LENGTH:.0} um, or {} such units", candidate.unit_width, candidate.units)
        } else {
            format!("nfet_g5v0d10v5, {} separate units of {:.2}/{LENGTH:.0} um, matched to MB", candidate.units, candidate.unit_width)
        };
        let supplied = if one_unit_fits {
            format!("{:.2} (one unit) or {current:.2}", current / candidate.units as f64)
        } else {
            format!("{current:.2}")
        };
        rows.push(vec![
            cell,
            replica,
            supplied,
            "isolated p-well, body and source on VREF".to_string(),
            "VREF".to_string(),
            format!("{limit:.0} mV from MB's own gate-source voltage at three sigma"),
        ]);
    }
    rst_table(text, &["Cell and settings", "Replica", "Current (uA)", "Well", "Current returns into", "Accuracy"], &rows);
}
