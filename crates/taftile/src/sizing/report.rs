// ============================================================================
// report.rs : sizing report, chosen pairs to candidates
// ============================================================================

use std::fmt::Write as _;

use crate::sizing::*;
use crate::sizing::figures::{noise_total, retiled_w_over_l};
use crate::sizing::format::{corner_index, rst_table, title, GENERATED};
use crate::sizing::report_budgets::budgets;
use crate::sizing::report_vb::vb_source;

fn binding_index(pair: &Pair) -> Option<usize> {
    pair.settings.iter().position(|(ohms, _)| *ohms == BINDING_SETTING)
}

fn sine_text(sine: Option<(f64, f64)>) -> (String, String) {
    match sine {
        Some((mean, peak)) => (format!("{:.1}", mean * 1e6), format!("{:.1}", peak * 1e6)),
        None => ("off range".to_string(), "off range".to_string()),
    }
}

fn peak_text(peak: Option<Peak>) -> (String, String) {
    match peak {
        Some(peak) => (format!("{:.1}", peak.drain * 1e3), format!("{:.3}", peak.ratio())),
        None => ("beyond the sweep".to_string(), "not tested".to_string()),
    }
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

/// A simple table of one line a row. The last column is as wide as its
/// heading and its text runs on past the border, which reStructuredText
/// allows.
fn simple_table(text: &mut String, header: &[&str], rows: &[Vec<String>]) {
    let last = header.len() - 1;
    let widths: Vec<usize> = (0..header.len())
        .map(|column| {
            let cells = rows.iter().map(|row| if column == last { 0 } else { row[column].chars().count() });
            cells.chain(std::iter::once(header[column].chars().count())).max().unwrap_or(1)
        })
        .collect();
    let border = widths.iter().map(|width| "=".repeat(*width)).collect::<Vec<_>>().join("  ");
    let line = |cells: &[String]| {
        let padded: Vec<String> = cells
            .iter()
            .zip(&widths)
            .enumerate()
            .map(|(column, (cell, width))| if column == last { cell.clone() } else { format!("{cell:<width$}") })
            .collect();
        padded.join("  ")
    };
    let _ = writeln!(text, "{border}");
    let _ = writeln!(text, "{}", line(&header.iter().map(|cell| cell.to_string()).collect::<Vec<_>>()));
    let _ = writeln!(text, "{border}");
    for row in rows {
        let _ = writeln!(text, "{}", line(row));
    }
    let _ = writeln!(text, "{border}\n");
}

/// Items joined by commas, the last by "or".
fn spoken_list(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} or {last}", rest.join(", ")),
    }
}

fn vb_rule(sizing: &Sizing, pair: &Pair) -> String {
    let entry = pair.considered(sizing);
    let candidate = &entry.candidate;
    match entry.replica_current {
        Some(current) => format!(
            "VREF plus the gate-source voltage of a diode-connected replica of MB ({} units of {:.2}/{LENGTH:.0}) at \
             {:.2} uA, which gives MB at least {:.3} V of overdrive at every corner at {}",
            candidate.units,
            candidate.unit_width,
            current * 1e6,
            candidate.overdrive,
            setting_text(pair.choice.ohms)
        ),
        None => format!(
            "VREF + {:.4} V at {}, {:.3} V above the highest threshold of MB over the corners",
            pair.proofs[0][pair.choice_index()].vb - CORNERS[0].vref(),
            setting_text(pair.choice.ohms),
            candidate.overdrive
        ),
    }
}

pub fn report(sizing: &Sizing) -> String {
    let first = &sizing.pairs[0];
    let mut text = String::new();
    let _ = writeln!(text, ".. {GENERATED}\n");
    let _ = writeln!(text, "{}\nMOS resistor sizing\n{}\n", "=".repeat(19), "=".repeat(19));

    // Chosen pairs
    title(&mut text, "1  Chosen pairs", '-');
    let _ = writeln!(
        text,
        "MA and MB of the rectifier are each {} units of {:.2}/{LENGTH:.0} um, W/L = {}/1, in the ABBA array of \
         cells/mos_resistor.toml. VB is {}. Every further setting has a VB of its own (Section 6). A setting at which \
         this pair cannot keep VA its margin under the limit at every corner with any overdrive has a pair of its \
         own, chosen by the same rule and proved by the same runs, for a user who re-tiles the resistor. \
         The figures come from ``make sizing``, which runs ``taftile size`` on ngspice with the kit's models, and \
         equation (4) is that of \"Full-Phase Operation Transresistance-Mode Precision Full-Wave Rectifier Designs \
         Using Single Operational Transresistance Amplifier\", Section 2, R = 1/(kn' (W/L) (VA - VB)). The pairs \
         are listed below.\n",
        first.candidate(sizing).units,
        first.candidate(sizing).unit_width,
        first.candidate(sizing).w_over_l(),
        vb_rule(sizing, first),
    );
    let mut rows = Vec::new();
    for pair in &sizing.pairs {
        let entry = pair.considered(sizing);
        let candidate = &entry.candidate;
        rows.push(vec![
            pair.cell(sizing.request),
            setting_text(pair.choice.ohms),
            format!("{}/1", candidate.w_over_l()),
            format!("{} x {:.2}/{LENGTH:.0}", candidate.units, candidate.unit_width),
            format!("{}, {:.3} V", candidate.way.name(), candidate.overdrive),
            entry.replica_current.map_or("none".to_string(), |current| format!("{:.2}", current * 1e6)),
            format!("{:.3}", entry.nf(pair.choice.setting)),
            constraints_met(&pair.choice).to_string(),
        ]);
    }
    rst_table(
        &mut text,
        &["Cell", "Chosen for", "W/L", "Units of W/L (um)", "VB, overdrive", "Replica current (uA)", "Largest NF", "Constraints met"],
        &rows,
    );
    let _ = writeln!(
        text,
        "The constraints are VA at least {:.0} mV below VDD - {VA_HEADROOM} V at every corner (headroom), and \
         vds/vdsat of MB at most {TRIODE_LIMIT} at the mode 1 peak of a 100 uA input with MB's gate {:.0} mV below VB, \
         the three sigma of the replica against MB (triode). The margin under the VA limit is kept because the \
         servo's output is limited there, so any offset of the servo or of the VB source that asks for more VA \
         would move R instead of VA. At 1 kOhm the pair's mean iA + iB of at most {SUPPLY_SHARE_UA:.0} uA in \
         either mode and its noise share of at most {:.1} nA, both at ff_cold and ss_hot, bind as well, because the \
         specification's supply and noise rows are written at 1 kOhm. At every other setting only headroom and \
         triode bind, and the supply and noise figures are printed beside them. The rule takes the smallest NF \
         (largest over the corners) among the candidates that meet every binding constraint, or failing that \
         among those that meet headroom and triode.\n",
        VA_MARGIN * 1e3,
        VB_ERROR * 1e3,
        CHANNEL_NOISE_NA.hypot(NODE_NOISE_NA)
    );

    // Corners
    let _ = writeln!(text, "The corners are listed below, with VREF at VDD/2.\n");
    let rows: Vec<Vec<String>> = CORNERS
        .iter()
        .map(|corner| {
            vec![
                corner.name.to_string(),
                corner.model.to_string(),
                format!("{:.0}", corner.temp),
                format!("{:.1}", corner.vdd),
                format!("{:.2}", corner.va_limit()),
            ]
        })
        .collect();
    rst_table(&mut text, &["Corner", "Models", "Temperature (C)", "VDD (V)", "VA limit (V)"], &rows);
    let _ = writeln!(
        text,
        "Every node of the pair is held against VREF, so at a 4.5 V corner the pair behaves as it would at 5 V \
         with the same models and temperature, and only the room left for VA differs. ss_hot_4v5 therefore \
         repeats the figures of ss_hot, with VA and VB 0.25 V lower.\n"
    );

    // Gate voltages of the first pair
    title(&mut text, &format!("2  Gate voltages of {}", first.cell(sizing.request)), '-');
    let _ = writeln!(
        text,
        "The pair was simulated alone with ideal virtual grounds at VREF and its body on VREF. VA was found \
         from the drains at VREF + 10 mV and VREF - 10 mV, averaged as the benches' servo does, and the proof \
         run then gives the R listed. A setting whose VA would exceed VDD - {VA_HEADROOM} V is marked unreachable, \
         with VA at that limit and the R that it gives. The kn' of each device comes from its operating point at \
         VO = VREF. The gate voltages are listed below.\n"
    );
    gate_table(&mut text, first);
    let retiled = retiled_w_over_l(sizing, first);
    let scaled: Vec<String> = first
        .settings
        .iter()
        .zip(&retiled)
        .map(|((ohms, _), size)| format!("{size:.1} for {}", setting_text(*ohms)))
        .collect();
    let _ = writeln!(
        text,
        "Scaled by equation (4) from this pair, a re-tiled pair would need W/L = {} to keep VA within the limit at \
         every corner. These are estimates, and Section 4 gives the proved pairs.\n",
        scaled.join(", ")
    );

    // Figures of the binding setting
    if let Some(binding) = binding_index(first) {
        title(&mut text, &format!("3  Figures of {} at 1 kOhm", first.cell(sizing.request)), '-');
        let _ = writeln!(
            text,
            "The table below gives the figures of the 1 kOhm setting. Nonlinearity is R at +-100 mV and +-250 mV \
             over R at +-10 mV on the same side. The triode margin is vdsat - vds of MB at +100 mV and +250 mV \
             with MB at VB. The peak is the drain above VREF at which iA - iB reaches 100 uA with MB's gate {:.0} mV \
             below VB, and vds/vdsat is that of MB there, which the rule holds at or below {TRIODE_LIMIT}. iA + iB is \
             taken over a 100 uA sine with iA - iB equal to its magnitude in mode 1 and to minus its magnitude in \
             mode 2.\n",
            VB_ERROR * 1e3
        );
        let mut rows = Vec::new();
        for (corner, proofs) in CORNERS.iter().zip(&first.proofs) {
            let proof = &proofs[binding];
            let (mean_1, peak_1) = sine_text(proof.sine[0]);
            let (mean_2, peak_2) = sine_text(proof.sine[1]);
            let (drain, ratio) = peak_text(proof.peak);
            rows.push(vec![
                corner.name.to_string(),
                format!("{:.3} / {:.3}", proof.ga_over_g, proof.gb_over_g),
                format!("{:.3}", proof.nf),
                format!("{:.3} / {:.3}", proof.nonlinearity[0], proof.nonlinearity[1]),
                format!("{:.3} / {:.3}", proof.nonlinearity[2], proof.nonlinearity[3]),
                format!("{:.1} / {:.1}", proof.triode_margin[0] * 1e3, proof.triode_margin[1] * 1e3),
                drain,
                ratio,
                format!("{mean_1} / {peak_1}"),
                format!("{mean_2} / {peak_2}"),
            ]);
        }
        rst_table(
            &mut text,
            &[
                "Corner",
                "gA/G / gB/G",
                "NF",
                "R ratio +100 / +250 mV",
                "R ratio -100 / -250 mV",
                "Triode margin +100 / +250 mV (mV)",
                "Peak (mV)",
                "vds/vdsat at the peak",
                "iA + iB mode 1, mean / peak (uA)",
                "iA + iB mode 2, mean / peak (uA)",
            ],
            &rows,
        );
        let others: Vec<String> = first
            .settings
            .iter()
            .enumerate()
            .filter(|(index, _)| *index != binding)
            .map(|(index, (ohms, _))| {
                let ratios: Vec<f64> =
                    first.proofs.iter().map(|proofs| proofs[index].peak.map_or(f64::MAX, |peak| peak.ratio())).collect();
                match worst(&ratios) {
                    Some((corner, ratio)) if ratio < f64::MAX => {
                        format!("{ratio:.3} at {} for {}", CORNERS[corner].name, setting_text(*ohms))
                    }
                    Some((corner, _)) => format!("beyond the sweep at {} for {}", CORNERS[corner].name, setting_text(*ohms)),
                    None => String::new(),
                }
            })
            .collect();
        let margins: Vec<f64> =
            CORNERS.iter().zip(&first.proofs).map(|(corner, proofs)| proofs[binding].va - corner.va_limit()).collect();
        if let Some((index, margin)) = worst(&margins) {
            let _ = writeln!(
                text,
                "At 1 kOhm VA comes closest to its limit at {}, {:.1} mV below it.\n",
                CORNERS[index].name,
                -margin * 1e3
            );
        }
        let _ = writeln!(
            text,
            "At the other settings, each with its own VB (Section 6), MB's worst vds/vdsat at the 100 uA peak is {}.\n",
            others.join(" and ")
        );
        for (index, bias) in first.biases.iter().enumerate() {
            if index == binding || !bias.keeps_margin() || bias.holds() {
                continue;
            }
            let outcome = match choose(&sizing.considered, bias.setting) {
                Ok(choice) => format!(
                    "The rule would choose {} for it, which is not drawn.",
                    sizing.considered[choice.chosen].candidate.label()
                ),
                Err(refusal) => format!("The rule finds no pair for it: {refusal}"),
            };
            let _ = writeln!(
                text,
                "The pair keeps VA its margin under the limit at {} at every corner, so no pair of its own is chosen, \
                 but no overdrive up to {:.3} V holds MB in triode at its 100 uA peak, and the {:.3} V taken leaves \
                 {}. {outcome}\n",
                setting_text(bias.ohms),
                SETTING_OVERDRIVES[SETTING_OVERDRIVES.len() - 1],
                bias.overdrive(),
                bias.failures.iter().map(ToString::to_string).collect::<Vec<_>>().join(" and ")
            );
        }
    }

    // Pairs of the other settings
    title(&mut text, "4  Pairs of the other settings", '-');
    if sizing.pairs.len() == 1 {
        let _ = writeln!(text, "The pair of Section 1 reaches every setting at every corner, so no other pair is chosen.\n");
    }
    for pair in sizing.pairs.iter().skip(1) {
        setting_pair(&mut text, sizing, pair);
    }

    // Candidates
    title(&mut text, "5  Candidates", '-');
    let _ = writeln!(
        text,
        "Every candidate was evaluated from one grid run a corner, in which one unit of each width had its gate and \
         drain swept with source and body at VREF, and a diode-connected unit its gate. A candidate of N units scales \
         these currents by N. The candidates are W/L from {}/1 to {}/1 in {} units of {:.2} to {:.2} um, overdrives \
         of MB from {:.3} to {:.3} V in steps of {:.0} mV, and VB fixed above the highest threshold or tracking it through a replica. NF \
         is the largest over the corners, and the peak ratio is MB's worst vds/vdsat at the 100 uA peak. The tables \
         below give the candidates at each chosen setting, and the winner is marked.\n",
        UNIT_COUNTS[0] as f64 * UNIT_WIDTHS[0],
        UNIT_COUNTS[UNIT_COUNTS.len() - 1] as f64 * UNIT_WIDTHS[UNIT_WIDTHS.len() - 1],
        spoken_list(&UNIT_COUNTS.iter().map(|units| units.to_string()).collect::<Vec<_>>()),
        UNIT_WIDTHS[0],
        UNIT_WIDTHS[UNIT_WIDTHS.len() - 1],
        OVERDRIVES[0],
        OVERDRIVES[OVERDRIVES.len() - 1],
        (OVERDRIVES[1] - OVERDRIVES[0]) * 1e3,
    );
    for (number, pair) in sizing.pairs.iter().enumerate() {
        title(&mut text, &format!("5.{}  Candidates at {}", number + 1, setting_text(pair.choice.ohms)), '~');
        candidate_table(&mut text, sizing, pair);
    }

    // VB source
    title(&mut text, "6  VB source", '-');
    vb_source(&mut text, sizing);

    // Budgets
    if let Some(binding) = binding_index(first) {
        title(&mut text, "7  Budget lines that depend on the pair", '-');
        budgets(&mut text, first, binding);
    }
    text
}

fn gate_table(text: &mut String, pair: &Pair) {
    let mut rows = Vec::new();
    for ((corner, proofs), vth) in CORNERS.iter().zip(&pair.proofs).zip(&pair.thresholds) {
        for proof in proofs {
            rows.push(vec![
                format!("{} ({:.0} C, {:.1} V)", corner.name, corner.temp, corner.vdd),
                format!("{:.0}", proof.ohms),
                format!("{vth:.4}"),
                format!("{:.4}", proof.vb),
                format!("{:.4}", proof.va),
                format!("{:.4}", proof.va - proof.vb),
                if proof.reachable { "yes".to_string() } else { "no".to_string() },
                format!("{:.1}", proof.ohms_servo),
                format!("{:.1} / {:.1}", proof.kn_a * 1e6, proof.kn_b * 1e6),
                format!("{:.1} ({:+.1} %)", proof.ohms_equation, (proof.ohms_equation / proof.ohms_servo - 1.0) * 100.0),
            ]);
        }
    }
    rst_table(
        text,
        &["Corner", "Setting (Ohm)", "Vth MB (V)", "VB (V)", "VA (V)", "VA - VB (V)", "Reachable", "R (Ohm)", "kn' MA / MB (uA/V2)", "R of equation (4) (Ohm)"],
        &rows,
    );
}

fn setting_pair(text: &mut String, sizing: &Sizing, pair: &Pair) {
    let candidate = pair.candidate(sizing);
    let ohms = setting_text(pair.choice.ohms);
    let cell = pair.cell(sizing.request);
    title(text, &format!("{cell}, {ohms}"), '~');
    let _ = writeln!(
        text,
        "The pair of Section 1 cannot keep VA {:.0} mV under its limit for {ohms} at every corner with any \
         overdrive. {cell} holds {} units of {:.2}/{LENGTH:.0} um \
         for each device, W/L = {}/1, in {} ABBA rows, and VB is {}. Only headroom and triode bind at this \
         setting. Its proof at every corner is listed below, with the supply and noise figures that would bind at \
         1 kOhm.\n",
        VA_MARGIN * 1e3,
        candidate.units,
        candidate.unit_width,
        candidate.w_over_l(),
        candidate.rows(),
        vb_rule(sizing, pair),
    );
    let mut rows = Vec::new();
    for (corner, proofs) in CORNERS.iter().zip(&pair.proofs) {
        let proof = &proofs[0];
        let (drain, ratio) = peak_text(proof.peak);
        let (mean_1, _) = sine_text(proof.sine[0]);
        let (mean_2, peak_2) = sine_text(proof.sine[1]);
        let (channel, node, _) = noise_total(proof, corner);
        rows.push(vec![
            corner.name.to_string(),
            format!("{:.4}", proof.vb),
            format!("{:.4} / {:.2}", proof.va, corner.va_limit()),
            format!("{:.4}", proof.va - proof.vb),
            format!("{:.1}", proof.ohms_servo),
            format!("{:.1} ({:+.1} %)", proof.ohms_equation, (proof.ohms_equation / proof.ohms_servo - 1.0) * 100.0),
            format!("{:.3}", proof.nf),
            drain,
            ratio,
            format!("{mean_1} / {mean_2} / {peak_2}"),
            format!("{:.1}", channel.hypot(node)),
        ]);
    }
    rst_table(
        text,
        &[
            "Corner",
            "VB (V)",
            "VA / limit (V)",
            "VA - VB (V)",
            "R (Ohm)",
            "R of equation (4) (Ohm)",
            "NF",
            "Peak (mV)",
            "vds/vdsat at the peak",
            "iA + iB mean mode 1 / mean mode 2 / peak mode 2 (uA)",
            "Noise share (nA)",
        ],
        &rows,
    );
    let margins: Vec<f64> = CORNERS.iter().zip(&pair.proofs).map(|(corner, proofs)| proofs[0].va - corner.va_limit()).collect();
    let errors: Vec<f64> = pair.proofs.iter().map(|proofs| (proofs[0].ohms_equation / proofs[0].ohms_servo - 1.0) * 100.0).collect();
    if let Some((index, margin)) = worst(&margins) {
        let _ = writeln!(
            text,
            "VA comes closest to its limit at {}, {:.1} mV below it. R of equation (4) with the mean kn' of the two \
             devices lies {:+.1} % to {:+.1} % from the simulated R.\n",
            CORNERS[index].name,
            -margin * 1e3,
            errors.iter().copied().fold(f64::MAX, f64::min),
            errors.iter().copied().fold(f64::MIN, f64::max),
        );
    }
}

fn candidate_table(text: &mut String, sizing: &Sizing, pair: &Pair) {
    let choice = &pair.choice;
    let setting = choice.setting;
    let winner_nf = sizing.considered[choice.chosen].nf(setting);
    let every = choice.ohms == BINDING_SETTING;
    let mut rows = Vec::new();
    for (index, entry) in sizing.considered.iter().enumerate() {
        if !every && !entry.reaches(setting) {
            continue;
        }
        let highest = entry
            .evaluations
            .iter()
            .zip(CORNERS.iter())
            .map(|(evaluation, corner)| match evaluation.settings[setting].va {
                Some(va) => (va + corner.vref(), format!("{:.3} ({})", va + corner.vref(), corner.name)),
                None => (f64::MAX, format!("above limit ({})", corner.name)),
            })
            .max_by(|a, b| a.0.total_cmp(&b.0))
            .map(|(_, shown)| shown)
            .unwrap_or_default();
        let ratios: Vec<f64> =
            entry.evaluations.iter().map(|evaluation| evaluation.settings[setting].peak.map_or(f64::MAX, |peak| peak.ratio())).collect();
        let ratio = match worst(&ratios) {
            Some((_, value)) if value < f64::MAX => format!("{value:.3}"),
            _ => "not tested".to_string(),
        };
        let cold = &entry.evaluations[corner_index("ff_cold")].settings[setting];
        let supply = cold.sine[1].map(|(mean, _)| format!("{:.1}", mean * 1e6)).unwrap_or_else(|| "off range".to_string());
        let failures = &choice.failures[index];
        let verdict = if index == choice.chosen {
            "chosen".to_string()
        } else if failures.is_empty() {
            format!("meets every binding constraint, NF {:.3} above {winner_nf:.3}", entry.nf(setting))
        } else {
            failures.iter().map(ToString::to_string).collect::<Vec<_>>().join("; ")
        };
        rows.push(vec![
            format!("{}/1", entry.candidate.w_over_l()),
            format!("{} x {:.2}", entry.candidate.units, entry.candidate.unit_width),
            entry.candidate.way.name().to_string(),
            format!("{:.3}", entry.candidate.overdrive),
            format!("{:.3}", entry.nf(setting)),
            highest,
            ratio,
            supply,
            format!("{:.1}", cold.noise_share() * 1e9),
            verdict,
        ]);
    }
    if every {
        let _ = writeln!(
            text,
            "The candidates at {} are listed below, with the supply and noise figures at ff_cold.\n",
            setting_text(choice.ohms)
        );
    } else {
        let _ = writeln!(
            text,
            "{} of the {} candidates keep VA within the limit for {} at every corner. They are listed below, with \
             the supply and noise figures at ff_cold, and the others fall short in headroom.\n",
            rows.len(),
            sizing.considered.len(),
            setting_text(choice.ohms)
        );
    }
    simple_table(
        text,
        &["W/L", "Units", "VB", "Vov (V)", "NF", "Highest VA (V)", "Peak ratio", "Mode 2 sum (uA)", "Noise (nA)", "Result"],
        &rows,
    );
}
