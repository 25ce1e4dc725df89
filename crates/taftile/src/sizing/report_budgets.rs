// ============================================================================
// report_budgets.rs : sizing report section on the pair's budget lines
// ============================================================================

use std::fmt::Write as _;

use crate::sizing::*;
use crate::sizing::figures::*;
use crate::sizing::format::{corner_index, rst_table};

pub(crate) fn budgets(text: &mut String, pair: &Pair, binding: usize) {
    let _ = writeln!(
        text,
        "The supply lines of the architecture, Section 1.5, are recomputed below from the 1 kOhm figures. \
         The lines that do not depend on the pair are taken as written there ({:.0} uA in all), and the \
         copies into Z are {COPY_QUIESCENT_UA:.0} uA plus {COPY_FACTOR} of iA + iB and of the {MEAN_INPUT_UA:.1} uA \
         mean input. The row limit is {SUPPLY_LIMIT_UA:.0} uA. The replica current of Section 6 is not in these \
         lines, because the VB source lies outside the block.\n",
        SUPPLY_FIXED_UA.iter().map(|(_, value)| value).sum::<f64>(),
    );
    let mut rows = Vec::new();
    for name in BUDGET_CORNERS {
        let proof = &pair.proofs[corner_index(name)][binding];
        for mode in 0..2 {
            let row = match supply_lines(proof, mode) {
                Some((sum, copies, total)) => vec![
                    format!("{name}, mode {}", mode + 1),
                    format!("{sum:.1}"),
                    format!("{copies:.1}"),
                    format!("{total:.1}"),
                    if total <= SUPPLY_LIMIT_UA { "within".to_string() } else { format!("breaks the {SUPPLY_LIMIT_UA:.0} uA row") },
                ],
                None => vec![format!("{name}, mode {}", mode + 1), "off range".into(), "".into(), "".into(), "not computed".into()],
            };
            rows.push(row);
        }
    }
    rst_table(text, &["Corner and mode", "iA + iB (uA)", "Copies into Z (uA)", "Total mean (uA)", "Against the row"], &rows);

    let _ = writeln!(
        text,
        "The noise lines follow at the same two corners. The channel noise is 4kT(gA + gB) over 1 kHz to \
         1 MHz, and the input node line is {NODE_NOISE_UV:.0} uV rms through sqrt(gA^2 + gB^2), both at \
         VO = VREF. The flicker line of the pair ({FLICKER_NA} nA) and the line of the input pairs and core \
         mirrors ({CORE_NOISE_NA} nA) are not recomputed here and are carried from the architecture. The row \
         limit is {NOISE_LIMIT_NA:.0} nA.\n"
    );
    let mut rows = Vec::new();
    for name in BUDGET_CORNERS {
        let corner = &CORNERS[corner_index(name)];
        let proof = &pair.proofs[corner_index(name)][binding];
        let (channel, node, total) = noise_total(proof, corner);
        let g = 1.0 / proof.ohms_servo;
        rows.push(vec![
            name.to_string(),
            format!("{:.3}", (proof.ga_over_g * proof.ga_over_g + proof.gb_over_g * proof.gb_over_g).sqrt() * g * 1e3),
            format!("{channel:.1}"),
            format!("{node:.1}"),
            format!("{total:.1}"),
            if total <= NOISE_LIMIT_NA { "within".to_string() } else { format!("breaks the {NOISE_LIMIT_NA:.0} nA row") },
        ]);
    }
    rst_table(
        text,
        &["Corner", "sqrt(gA^2 + gB^2) (mS)", "Channel (nA)", "Input node (nA)", "Total with the carried lines (nA)", "Against the row"],
        &rows,
    );

    let _ = writeln!(
        text,
        "The offset and gain lines that scale with the pair follow. The output offset sigma is \
         sqrt((gA/G)^2 + (gB/G)^2) times the sigma of one input cell, here taken as {CELL_OFFSET_MV} mV, and \
         an input resistance Rx of {INPUT_RESISTANCE_OHM:.0} Ohm gives gA Rx and gB Rx of gain error on the two \
         half-waves.\n"
    );
    let mut rows = Vec::new();
    for (corner, proofs) in CORNERS.iter().zip(&pair.proofs) {
        let proof = &proofs[binding];
        let scale = proof.ga_over_g.hypot(proof.gb_over_g);
        let g = 1.0 / proof.ohms_servo;
        rows.push(vec![
            corner.name.to_string(),
            format!("{scale:.3}"),
            format!("{:.2}", 3.0 * scale * CELL_OFFSET_MV),
            format!("{:.2} / {:.2}", proof.ga_over_g * g * INPUT_RESISTANCE_OHM * 100.0, proof.gb_over_g * g * INPUT_RESISTANCE_OHM * 100.0),
        ]);
    }
    rst_table(text, &["Corner", "Offset gain", "3 sigma offset (mV)", "gA Rx / gB Rx (%)"], &rows);
}
