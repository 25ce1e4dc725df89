// ============================================================================
// report_vb.rs : sizing report section on the VB source
// ============================================================================

use std::fmt::Write as _;

use crate::sizing::*;
use crate::sizing::report::{rst_table, title};

/// Largest difference between the replicas' VB that counts as the same.
pub const REPLICA_AGREEMENT: f64 = 0.002;

pub(crate) fn vb_source(text: &mut String, sizing: &Sizing) {
    let tracking: Vec<&Pair> = sizing.pairs.iter().filter(|pair| pair.considered(sizing).replica_current.is_some()).collect();
    if tracking.is_empty() {
        let _ = writeln!(text, "No chosen pair takes VB from a replica, so VB is a fixed offset above VREF.\n");
        return;
    }
    let _ = writeln!(
        text,
        "A tracking VB is the gate-source voltage of a diode-connected replica of MB above VREF. The proof run \
         simulates, beside the replica of all of MB's units that sets VB, a replica of one unit at the current of \
         one unit and a replica of MB's units drawn as separate one-unit devices at the full current. Their \
         differences from VB are listed below against {:.0} mV. In the kit's nominal models the three are the same \
         device, so a difference would only show an error in the deck.\n",
        REPLICA_AGREEMENT * 1e3
    );
    let mut rows = Vec::new();
    for pair in &tracking {
        let entry = pair.considered(sizing);
        let current = entry.replica_current.expect("tracking pair");
        for (corner, replicas) in CORNERS.iter().zip(&pair.replicas) {
            let Some(replicas) = replicas else { continue };
            let one = replicas.one_unit - replicas.whole;
            let separate = replicas.separate - replicas.whole;
            let within = one.abs() <= REPLICA_AGREEMENT && separate.abs() <= REPLICA_AGREEMENT;
            rows.push(vec![
                pair.cell(sizing.request),
                corner.name.to_string(),
                format!("{:.2} / {:.2}", current * 1e6, current * 1e6 / entry.candidate.units as f64),
                format!("{:.4}", replicas.whole),
                format!("{:+.3}", one * 1e3),
                format!("{:+.3}", separate * 1e3),
                if within { "within".to_string() } else { format!("beyond {:.0} mV", REPLICA_AGREEMENT * 1e3) },
            ]);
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
         for every instance of one deck at {:.0} C, in {} samples of each pair, and writes {}. Each sample holds \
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
    let mut rows = Vec::new();
    let mut verdicts = Vec::new();
    for pair in &tracking {
        let entry = pair.considered(sizing);
        let cell = pair.cell(sizing.request);
        let current = entry.replica_current.expect("tracking pair") * 1e6;
        let found = study
            .pair
            .iter()
            .find(|ran| ran.cell == cell && ran.matches(entry.candidate.units, entry.candidate.unit_width, current));
        let Some(ran) = found else {
            verdicts.push((cell, None));
            continue;
        };
        let spread = |figures: [f64; 2]| format!("{:+.2} / {:.2}", figures[0], figures[1]);
        let three = |figures: [f64; 2]| figures[0].abs() + 3.0 * figures[1];
        rows.push(vec![
            cell.clone(),
            format!("{} x {:.2}/{LENGTH:.0}", ran.units, ran.unit_w),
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
                "Cell",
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
                "The study holds no run of the pair now chosen for {cell}, so its mismatch is not shown and the study \
                 must be run again."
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
    for pair in &tracking {
        let entry = pair.considered(sizing);
        let cell = pair.cell(sizing.request);
        let candidate = &entry.candidate;
        let current = entry.replica_current.expect("tracking pair") * 1e6;
        let one_unit_fits = verdicts.iter().any(|(name, verdict)| *name == cell && matches!(verdict, Some((one, _, _, _)) if *one <= limit));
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
    rst_table(text, &["Cell", "Replica", "Current (uA)", "Well", "Current returns into", "Accuracy"], &rows);
}
