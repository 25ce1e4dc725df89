// ============================================================================
// files.rs : sizing table, bench parameters, cells and file writer
// ============================================================================

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::sizing::*;
use crate::sizing::figures::{noise_total, retiled_w_over_l};
use crate::sizing::format::GENERATED;
use crate::sizing::report::report;

/// Short name of a setting in parameter names: 500, 1k, 2k or the Ohms.
fn setting_name(ohms: f64) -> String {
    if ohms >= 1000.0 && (ohms / 1000.0).fract() == 0.0 {
        format!("{}k", ohms / 1000.0)
    } else {
        format!("{ohms}")
    }
}

/// The project's ruled banner and the generated-file notice, in the comment
/// syntax of the file.
fn banner(comment: &str, file: &str, description: &str) -> String {
    let rule = "=".repeat(76);
    format!("{comment} {rule}\n{comment} {file} : {description}\n{comment} {rule}\n{comment} {GENERATED}\n")
}

// ----------------------------------------------------------------------------
// Sizing table
// ----------------------------------------------------------------------------

pub fn table(sizing: &Sizing, file: &str) -> String {
    let mut text = banner("#", file, "MA/MB sizing at every corner and setting");
    let _ = writeln!(text, "# Voltages in V against VSS, currents in uA, R in Ohm, kn' in uA/V2.");
    for pair in &sizing.pairs {
        pair_table(&mut text, sizing, pair);
    }
    text
}

fn pair_table(text: &mut String, sizing: &Sizing, pair: &Pair) {
    let entry = pair.considered(sizing);
    let candidate = &entry.candidate;
    let settings: Vec<String> = pair.settings.iter().map(|(ohms, _)| format!("{ohms}")).collect();
    let _ = writeln!(text, "\n[[pair]]");
    let _ = writeln!(text, "cell         = \"{}\"", pair.cell(sizing.request));
    let _ = writeln!(text, "chosen_for   = {}", pair.choice.ohms);
    let _ = writeln!(text, "meets        = \"{}\"", constraints_met(&pair.choice));
    let _ = writeln!(text, "settings     = [{}]", settings.join(", "));
    let _ = writeln!(text, "device       = \"nfet_g5v0d10v5\"");
    let _ = writeln!(text, "units        = {}", candidate.units);
    let _ = writeln!(text, "unit_w       = {:.2}", candidate.unit_width);
    let _ = writeln!(text, "l            = {LENGTH:.2}");
    let _ = writeln!(text, "w_over_l     = {:.2}", candidate.w_over_l());
    let _ = writeln!(text, "rows         = {}", candidate.rows());
    let _ = writeln!(text, "vb_way       = \"{}\"", candidate.way.name());
    if pair.settings.len() > 1 {
        for ((ohms, _), size) in pair.settings.iter().zip(retiled_w_over_l(sizing, pair)) {
            let _ = writeln!(text, "{:<20} = {size:.1}", format!("retiled_w_over_l_{}", setting_name(*ohms)));
        }
    }

    for bias in &pair.biases {
        let misses: Vec<String> = bias.failures.iter().map(|failure| format!("\"{failure}\"")).collect();
        let _ = writeln!(text, "\n[[pair.bias]]");
        let _ = writeln!(text, "ohms         = {:.0}", bias.ohms);
        let _ = writeln!(text, "vb_overdrive = {:.3}", bias.overdrive());
        if let Some(current) = bias.replica_current() {
            let _ = writeln!(text, "replica_ua   = {:.3}", current * 1e6);
            let _ = writeln!(text, "unit_ua      = {:.3}  # one-unit replica", current * 1e6 / candidate.units as f64);
        }
        let _ = writeln!(text, "misses       = [{}]", misses.join(", "));
    }

    for (((corner, proofs), vth), replicas) in CORNERS.iter().zip(&pair.proofs).zip(&pair.thresholds).zip(&pair.replicas) {
        let _ = writeln!(text, "\n[[pair.corner]]");
        let _ = writeln!(text, "name     = \"{}\"", corner.name);
        let _ = writeln!(text, "model    = \"{}\"", corner.model);
        let _ = writeln!(text, "temp     = {:.0}", corner.temp);
        let _ = writeln!(text, "vdd      = {:.2}", corner.vdd);
        let _ = writeln!(text, "vref     = {:.3}", corner.vref());
        let _ = writeln!(text, "va_limit = {:.3}", corner.va_limit());
        let _ = writeln!(text, "vth_mb   = {vth:.4}");
        for (proof, replicas) in proofs.iter().zip(replicas) {
            let _ = writeln!(text, "\n[[pair.corner.setting]]");
            let _ = writeln!(text, "ohms          = {:.0}", proof.ohms);
            let _ = writeln!(text, "reachable     = {}", proof.reachable);
            let _ = writeln!(text, "vb            = {:.4}", proof.vb);
            if let Some(replicas) = replicas {
                let _ = writeln!(text, "vb_one_unit   = {:.3}  # mV, one-unit replica less VB", (replicas.one_unit - replicas.whole) * 1e3);
                let _ = writeln!(text, "vb_separate   = {:.3}  # mV, separate units less VB", (replicas.separate - replicas.whole) * 1e3);
            }
            let _ = writeln!(text, "va            = {:.4}", proof.va);
            let _ = writeln!(text, "va_margin     = {:.4}  # below the VA limit", corner.va_limit() - proof.va);
            let _ = writeln!(text, "va_minus_vb   = {:.4}", proof.va - proof.vb);
            let _ = writeln!(text, "r_servo       = {:.1}", proof.ohms_servo);
            let _ = writeln!(text, "r_equation_4  = {:.1}", proof.ohms_equation);
            let _ = writeln!(text, "kn_ma         = {:.2}", proof.kn_a * 1e6);
            let _ = writeln!(text, "kn_mb         = {:.2}", proof.kn_b * 1e6);
            let _ = writeln!(text, "vth_ma        = {:.4}", proof.vth_a);
            let _ = writeln!(text, "vth_mb        = {:.4}", proof.vth_b);
            let _ = writeln!(text, "ga_over_g     = {:.4}", proof.ga_over_g);
            let _ = writeln!(text, "gb_over_g     = {:.4}", proof.gb_over_g);
            let _ = writeln!(text, "nf            = {:.4}", proof.nf);
            let _ = writeln!(text, "vdsat_mb_100  = {:.4}", proof.triode_margin[0] + 0.1);
            let _ = writeln!(text, "margin_mb_100 = {:.4}", proof.triode_margin[0]);
            let _ = writeln!(text, "margin_mb_250 = {:.4}", proof.triode_margin[1]);
            match proof.peak {
                Some(peak) => {
                    let _ = writeln!(text, "peak_vo       = {:.4}  # above VREF, 100 uA, VB 10 mV low", peak.drain);
                    let _ = writeln!(text, "vdsat_mb_peak = {:.4}", peak.vdsat);
                    let _ = writeln!(text, "ratio_mb_peak = {:.4}", peak.ratio());
                }
                None => {
                    let _ = writeln!(text, "peak_vo       = []  # beyond +0.3 V");
                }
            }
            let _ = writeln!(
                text,
                "r_ratio       = [{:.4}, {:.4}, {:.4}, {:.4}]  # +100, +250, -100, -250 mV over +-10 mV",
                proof.nonlinearity[0], proof.nonlinearity[1], proof.nonlinearity[2], proof.nonlinearity[3]
            );
            for (mode, sine) in proof.sine.iter().enumerate() {
                match sine {
                    Some((mean, peak)) => {
                        let _ = writeln!(text, "sum_mode{}      = [{:.2}, {:.2}]  # mean, peak", mode + 1, mean * 1e6, peak * 1e6);
                    }
                    None => {
                        let _ = writeln!(text, "sum_mode{}      = []  # VO leaves +-0.3 V", mode + 1);
                    }
                }
            }
            let (channel, node, _) = noise_total(proof, corner);
            let _ = writeln!(text, "noise_share   = {:.2}  # nA, channel and input node", channel.hypot(node));
        }
    }
}

// ----------------------------------------------------------------------------
// Bench parameters
// ----------------------------------------------------------------------------

pub fn bench_parameters(sizing: &Sizing) -> String {
    let mut text = banner("*", "sizing.spice", "MA/MB sizes, VB rules and start values of VA");
    for (number, pair) in sizing.pairs.iter().enumerate() {
        let candidate = pair.candidate(sizing);
        let prefix = if number == 0 { String::new() } else { setting_name(pair.choice.ohms) };

        // The rectifier's pair names every figure by its setting, a pair of
        // one setting by its cell
        let name = |figure: &str, ohms: f64| {
            if number == 0 {
                format!("{figure}_{}", setting_name(ohms))
            } else {
                match figure.split_once('_') {
                    Some((head, tail)) => format!("{head}{prefix}_{tail}"),
                    None => format!("{figure}{prefix}"),
                }
            }
        };
        let _ = writeln!(
            text,
            "\n* {} ({}/1, {} x {:.2}, {} VB)",
            pair.cell(sizing.request),
            candidate.w_over_l(),
            candidate.units,
            candidate.unit_width,
            candidate.way.name()
        );
        let _ = writeln!(
            text,
            ".param mr{prefix}_units={} mr{prefix}_unit_w={:.2} mr{prefix}_l={LENGTH:.2}",
            candidate.units, candidate.unit_width
        );
        let mut rule = format!(".param vb{prefix}_tracking={}", u8::from(candidate.way == Way::Tracking));
        for (index, bias) in pair.biases.iter().enumerate() {
            match bias.replica_current() {
                Some(current) => {
                    let _ = write!(rule, " {}={current:.4e}", name("vb_replica_current", bias.ohms));
                }
                None => {
                    let vb = pair.proofs[0][index].vb - CORNERS[0].vref();
                    let _ = write!(rule, " {}={vb:.4}", name("vb_offset", bias.ohms));
                }
            }
        }
        let _ = writeln!(text, "{rule}");
        for (corner, proofs) in CORNERS.iter().zip(&pair.proofs) {
            let values: Vec<String> = proofs
                .iter()
                .map(|proof| {
                    format!(
                        "{}_{corner}={:.4} {}_{corner}={:.4}",
                        name("vb", proof.ohms),
                        proof.vb,
                        name("va", proof.ohms),
                        proof.va,
                        corner = corner.name
                    )
                })
                .collect();
            let _ = writeln!(text, ".param {}", values.join(" "));
        }
    }
    text
}

// ----------------------------------------------------------------------------
// Cell description
// ----------------------------------------------------------------------------

pub fn cell_description(sizing: &Sizing, pair: &Pair) -> String {
    let candidate = pair.candidate(sizing);
    let cell = pair.cell(sizing.request);
    let description = if cell == "mos_resistor" {
        "MA/MB resistor pair, ABBA, isolated p-well".to_string()
    } else {
        format!("MA/MB pair for {}, ABBA, isolated p-well", setting_text(pair.choice.ohms))
    };
    let mut text = banner("#", &format!("{cell}.toml"), &description);
    let _ = writeln!(text, "# MA (A) joins VO to IN with its gate on VA, MB (B) joins VO to IP with its");
    let _ = writeln!(text, "# gate on VB. The current straps and tracks are wider than the tiler's");
    let _ = writeln!(text, "# default, because every Ohm in them raises R by NF Ohm.\n");
    let _ = write!(
        text,
        "kind       = \"nfet_g5v0d10v5\"\nw          = {:.2}\nl          = {LENGTH:.1}\nfingers    = 1\n\
         strap_vias = 8\ntrack_vias = 4\nbulk       = \"VREF\"\n\
         ports      = [\"VO\", \"IN\", \"IP\", \"VA\", \"VB\", \"VREF\", \"VDD\", \"VSS\"]\npattern    = \"abba\"\nrows       = {rows}\n\n\
         [devices.A]\nd     = \"VO\"\ng     = \"VA\"\ns     = \"IN\"\nunits = {units}\n\n\
         [devices.B]\nd     = \"VO\"\ng     = \"VB\"\ns     = \"IP\"\nunits = {units}\n\n\
         [dummies]\nends = 1\n\n\
         [guard_ring]\ntype      = \"isolated\"\nwidth     = 0.34\nwell      = \"VDD\"\nsubstrate = \"VSS\"\n",
        candidate.unit_width,
        rows = candidate.rows(),
        units = candidate.units,
    );
    text
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

/// The generated files and their text, paths relative to the top of the
/// repository. A standard run writes the table, the bench parameters, the
/// report and one description a pair. A run for one setting writes its
/// description and its table.
pub fn outputs(sizing: &Sizing) -> Vec<(String, String)> {
    let mut files = Vec::new();
    match sizing.request {
        Request::Standard => {
            files.push(("sizing/mos_resistor.toml".to_string(), table(sizing, "mos_resistor.toml")));
            files.push(("benches/include/sizing.spice".to_string(), bench_parameters(sizing)));
            for pair in &sizing.pairs {
                let cell = pair.cell(sizing.request);
                files.push((format!("cells/{cell}.toml"), cell_description(sizing, pair)));
            }
            files.push(("doc/sizing.rst".to_string(), report(sizing)));
        }
        Request::Setting(_) => {
            for pair in &sizing.pairs {
                let cell = pair.cell(sizing.request);
                files.push((format!("cells/{cell}.toml"), cell_description(sizing, pair)));
                files.push((format!("sizing/{cell}.toml"), table(sizing, &format!("{cell}.toml"))));
            }
        }
    }
    files
}

pub fn write_all(sizing: &Sizing, out: &Path) -> Result<Vec<PathBuf>, String> {
    let mut written = Vec::new();
    for (relative, text) in outputs(sizing) {
        let path = out.join(relative);
        if let Some(parent) = path.parent() {
            fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
        }
        fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}

/// One line a chosen pair, for the terminal.
pub fn pair_lines(sizing: &Sizing) -> Vec<String> {
    sizing
        .pairs
        .iter()
        .map(|pair| {
            let entry = pair.considered(sizing);
            format!(
                "{}: {} for {}, NF {:.3}, meets {}",
                pair.cell(sizing.request),
                entry.candidate.label(),
                setting_text(pair.choice.ohms),
                entry.nf(pair.choice.setting),
                constraints_met(&pair.choice)
            )
        })
        .collect()
}
