// ============================================================================
// sizing.rs : ngspice logs and tables, sizing limits, committed table
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use taftile::sizing::{self, Candidate, Considered, Evaluation, Failure, FailureKind, Peak, SettingFigures, Way, CORNERS};
use taftile::sizing::spice;

fn case(name: &str) -> PathBuf {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/sizing")).join(name)
}

fn read_case(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap_or_else(|error| panic!("{name}: {error}"))
}

fn corner(name: &str) -> &'static sizing::Corner {
    CORNERS.iter().find(|corner| corner.name == name).unwrap_or_else(|| panic!("no corner {name}"))
}

// ----------------------------------------------------------------------------
// ngspice logs
// ----------------------------------------------------------------------------

#[test]
fn log_of_a_finished_run_passes() {
    spice::check_log(&read_case("run_complete.txt")).unwrap_or_else(|error| panic!("{error}"));
}

#[test]
fn log_cut_before_the_marker_fails() {
    let full = read_case("run_complete.txt");
    let cut = &full[..full.find(spice::DONE_MARKER).expect("the log ends with the marker")];
    let error = spice::check_log(cut).expect_err("a log without the marker must fail");
    assert!(error.contains("stops before the end"), "{error}");
}

#[test]
fn log_with_a_missing_vector_fails() {
    // The excerpt still ends with the marker, so only the error line can fail it
    let error = spice::check_log(&read_case("run_no_such_vector.txt")).expect_err("an error line must fail");
    assert!(error.contains("no such vector"), "{error}");
}

// ----------------------------------------------------------------------------
// wrdata tables
// ----------------------------------------------------------------------------

/// Fail a table case and return the message.
fn table_fails(name: &str) -> String {
    match spice::parse_table(&read_case(name), 2, 3) {
        Ok(table) => panic!("{name} parsed as {table:?}, but it must fail"),
        Err(error) => error,
    }
}

#[test]
fn table_of_three_rows_parses() {
    let table = spice::parse_table(&read_case("table_good.txt"), 2, 3).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(table.sweep, [-0.01, 0.0, 0.01]);
    assert_eq!(table.values, [[-12.34e-6, 0.789], [0.0, 0.7885], [12.18e-6, 0.788]]);
    assert_eq!(table.column(1).collect::<Vec<f64>>(), [0.789, 0.7885, 0.788]);
}

#[test]
fn table_with_a_garbled_field_fails() {
    let error = table_fails("table_garbled.txt");
    assert!(error.contains("line 2: not a row of numbers"), "{error}");
}

#[test]
fn table_with_a_row_missing_fails() {
    let error = table_fails("table_row_missing.txt");
    assert!(error.contains("2 rows, 3 expected"), "{error}");
}

#[test]
fn table_with_a_row_cut_in_half_fails() {
    let error = table_fails("table_row_cut.txt");
    assert!(error.contains("line 3: 2 fields, 4 expected"), "{error}");
}

#[test]
fn table_whose_sweep_columns_disagree_fails() {
    let error = table_fails("table_sweep_disagree.txt");
    assert!(error.contains("line 2: the sweep columns disagree"), "{error}");
}

#[test]
fn table_with_nan_fails() {
    let error = table_fails("table_nan.txt");
    assert!(error.contains("line 2: a value is not finite"), "{error}");
}

// ----------------------------------------------------------------------------
// Headroom and triode limits
// ----------------------------------------------------------------------------

#[test]
fn six_corners_with_ss_hot_at_4v5() {
    assert_eq!(CORNERS.len(), 6);
    let low = corner("ss_hot_4v5");
    assert_eq!((low.model, low.temp, low.vdd), ("ss", 125.0, 4.5));
    assert_eq!(low.vref(), 2.25);
}

#[test]
fn va_limit_at_5v() {
    let five = &CORNERS[0];
    assert_eq!(five.vdd, 5.0);
    assert!(!sizing::reachable(4.751, five));
    assert!(sizing::reachable(4.749, five));
}

#[test]
fn va_limit_at_4v5() {
    for name in ["ff_hot_4v5", "ss_hot_4v5"] {
        let low = corner(name);
        assert_eq!(low.vdd, 4.5);
        assert!(!sizing::reachable(4.251, low), "{name}");
        assert!(sizing::reachable(4.249, low), "{name}");
    }
}

#[test]
fn triode_limit() {
    assert!(!sizing::in_triode(0.801));
    assert!(sizing::in_triode(0.799));
}

#[test]
fn settings_are_written_as_the_documents_write_them() {
    assert_eq!(sizing::setting_text(500.0), "0.5 kOhm");
    assert_eq!(sizing::setting_text(1000.0), "1 kOhm");
    assert_eq!(sizing::setting_text(2000.0), "2 kOhm");
    assert_eq!(sizing::setting_text(750.0), "750 Ohm");
    assert_eq!(sizing::setting_text(100.0), "100 Ohm");
}

// ----------------------------------------------------------------------------
// Worst corner and failures
// ----------------------------------------------------------------------------

#[test]
fn worst_finds_the_greater_in_either_order() {
    assert_eq!(sizing::worst(&[1.0, 2.0]), Some((1, 2.0)));
    assert_eq!(sizing::worst(&[2.0, 1.0]), Some((0, 2.0)));
    assert_eq!(sizing::worst(&[]), None);
}

/// Figures at one setting that meet every binding constraint at any corner.
fn passing_at(ohms: f64) -> Evaluation {
    Evaluation {
        vb: 1.0,
        overdrive: 0.175,
        ohms_at_limit: 420.0,
        settings: vec![SettingFigures {
            ohms,
            va: Some(1.64),
            nf: 1.8,
            ga: 1.4e-3,
            gb: 0.4e-3,
            peak: Some(Peak { drain: 0.1, vdsat: 0.16 }),
            sine: [Some((105.0e-6, 160.0e-6)), Some((130.0e-6, 215.0e-6))],
            channel_noise: 5.1e-9,
            node_noise: 7.0e-9,
        }],
    }
}

fn passing() -> Evaluation {
    passing_at(1000.0)
}

fn index_of(name: &str) -> usize {
    CORNERS.iter().position(|corner| corner.name == name).expect("corner is listed")
}

/// Failures at the first setting as the report writes them.
fn failure_texts(evaluations: &[Evaluation]) -> Vec<String> {
    sizing::failures(evaluations, 0).iter().map(ToString::to_string).collect()
}

/// Failures with one figure set at `high` and a smaller one at `low`.
fn failures_with(high: &str, low: &str, set: impl Fn(&mut Evaluation, bool)) -> Vec<String> {
    let mut evaluations = vec![passing(); CORNERS.len()];
    set(&mut evaluations[index_of(high)], true);
    set(&mut evaluations[index_of(low)], false);
    failure_texts(&evaluations)
}

#[test]
fn passing_figures_give_no_failure() {
    assert_eq!(failure_texts(&vec![passing(); CORNERS.len()]), Vec::<String>::new());
}

#[test]
fn triode_failure_names_the_worst_corner_in_either_order() {
    for (high, low) in [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")] {
        let found = failures_with(high, low, |evaluation, high| {
            evaluation.settings[0].peak = Some(Peak { drain: if high { 0.136 } else { 0.1296 }, vdsat: 0.16 });
        });
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].starts_with("MB vds/vdsat 0.850 "), "{}", found[0]);
        assert!(found[0].ends_with(&format!(" at {high}")), "{}", found[0]);
    }
}

#[test]
fn triode_just_past_the_limit_at_the_peak_fails() {
    let mut evaluations = vec![passing(); CORNERS.len()];
    evaluations[index_of("ff_cold")].settings[0].peak = Some(Peak { drain: 0.1282, vdsat: 0.16 });
    let found = failure_texts(&evaluations);
    assert_eq!(found, ["MB vds/vdsat 0.801 at the 100 uA peak at ff_cold"]);
    evaluations[index_of("ff_cold")].settings[0].peak = Some(Peak { drain: 0.1278, vdsat: 0.16 });
    assert_eq!(failure_texts(&evaluations), Vec::<String>::new());
}

#[test]
fn a_peak_beyond_the_sweep_fails_the_triode_test() {
    let mut evaluations = vec![passing(); CORNERS.len()];
    evaluations[index_of("ss_cold")].settings[0].peak = None;
    let found = failure_texts(&evaluations);
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with("MB not tested") && found[0].ends_with("at ss_cold"), "{}", found[0]);
}

#[test]
fn headroom_failure_names_the_worst_corner_in_either_order() {
    for (high, low) in [("ss_hot_4v5", "ff_hot_4v5"), ("ff_hot_4v5", "ss_hot_4v5")] {
        let found = failures_with(high, low, |evaluation, high| {
            evaluation.settings[0].va = None;
            evaluation.ohms_at_limit = if high { 1063.0 } else { 1018.0 };
        });
        assert_eq!(found, [format!("VA for 1 kOhm above the limit at 2 corners, R = 1063 Ohm at 4.25 V at {high}")]);
    }
}

#[test]
fn supply_failure_names_the_worst_corner_in_either_order() {
    for (high, low) in [("ff_cold", "ss_hot"), ("ss_hot", "ff_cold")] {
        let found = failures_with(high, low, |evaluation, high| {
            evaluation.settings[0].sine[1] = Some((if high { 180.0e-6 } else { 178.0e-6 }, 290.0e-6));
        });
        assert_eq!(found, [format!("mean iA + iB 180.0 uA in mode 2 at {high}")]);
    }
}

#[test]
fn supply_just_past_its_share_fails() {
    for (mean, fails) in [(177.1e-6, true), (176.9e-6, false)] {
        let mut evaluations = vec![passing(); CORNERS.len()];
        evaluations[index_of("ff_cold")].settings[0].sine[1] = Some((mean, 290.0e-6));
        assert_eq!(!sizing::failures(&evaluations, 0).is_empty(), fails, "{mean}");
    }
}

#[test]
fn noise_failure_names_the_worst_corner_in_either_order() {
    for (high, low) in [("ff_cold", "ss_hot"), ("ss_hot", "ff_cold")] {
        let found = failures_with(high, low, |evaluation, high| {
            evaluation.settings[0].node_noise = if high { 10.0e-9 } else { 9.5e-9 };
        });
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].starts_with("pair noise 11.2 nA at ") && found[0].contains(high), "{}", found[0]);
    }
}

#[test]
fn supply_and_noise_bind_only_at_1_kohm() {
    let mut evaluation = passing_at(500.0);
    evaluation.settings[0].sine[1] = Some((250.0e-6, 400.0e-6));
    evaluation.settings[0].node_noise = 14.0e-9;
    assert_eq!(failure_texts(&vec![evaluation.clone(); CORNERS.len()]), Vec::<String>::new());
    evaluation.settings[0].ohms = 1000.0;
    assert_eq!(sizing::failures(&vec![evaluation; CORNERS.len()], 0).len(), 2);
}

// ----------------------------------------------------------------------------
// Choice and refusal
// ----------------------------------------------------------------------------

fn entry(unit_width: f64, nf: f64, set: impl Fn(&mut Evaluation)) -> Considered {
    let mut evaluation = passing();
    evaluation.settings[0].nf = nf;
    set(&mut evaluation);
    Considered {
        candidate: Candidate { units: 4, unit_width, overdrive: 0.175, way: Way::Tracking },
        replica_current: Some(49.2e-6),
        evaluations: vec![evaluation; CORNERS.len()],
    }
}

fn short_of_headroom(ohms_at_limit: f64) -> impl Fn(&mut Evaluation) {
    move |evaluation| {
        evaluation.settings[0].va = None;
        evaluation.ohms_at_limit = ohms_at_limit;
    }
}

#[test]
fn choice_takes_the_smallest_nf_that_meets_every_constraint_in_either_order() {
    let low = entry(3.75, 1.97, |_| {});
    let high = entry(4.0, 2.05, |_| {});
    let noisy = entry(3.5, 1.90, |evaluation| evaluation.settings[0].node_noise = 12.0e-9);
    for (list, winner) in [(vec![low.clone(), high.clone(), noisy.clone()], 0), (vec![noisy, high, low], 2)] {
        let choice = sizing::choose(&list, 0).expect("a candidate meets every constraint");
        assert_eq!(choice.chosen, winner);
        assert!(choice.every_binding);
    }
}

#[test]
fn choice_falls_back_to_headroom_and_triode() {
    let noisy = entry(3.75, 1.97, |evaluation| evaluation.settings[0].node_noise = 12.0e-9);
    let short = entry(3.5, 1.90, short_of_headroom(1050.0));
    let choice = sizing::choose(&[short, noisy], 0).expect("one candidate meets headroom and triode");
    assert_eq!(choice.chosen, 1);
    assert!(!choice.every_binding);
}

#[test]
fn refusal_names_the_nearest_candidate_in_either_order() {
    let near = entry(5.0, 1.9, short_of_headroom(1050.0));
    let far = entry(3.0, 1.9, short_of_headroom(1300.0));
    for list in [vec![near.clone(), far.clone()], vec![far, near]] {
        let refusal = sizing::choose(&list, 0).expect_err("no candidate reaches the setting");
        assert!(refusal.contains("The nearest, 20/1 (4 x 5.00)"), "{refusal}");
        assert!(refusal.contains("gives 1050.0 Ohm at tt with VA at its 4.75 V limit, 5.0 % above the setting"), "{refusal}");
    }
}

#[test]
fn refusal_prefers_a_triode_shortfall_to_a_headroom_one() {
    let short = entry(5.0, 1.9, short_of_headroom(1001.0));
    let saturated = entry(3.0, 1.9, |evaluation| evaluation.settings[0].peak = Some(Peak { drain: 0.1, vdsat: 0.1 }));
    for list in [vec![short.clone(), saturated.clone()], vec![saturated, short]] {
        let refusal = sizing::choose(&list, 0).expect_err("no candidate reaches the setting");
        assert!(refusal.contains("12/1 (4 x 3.00) tracking at 0.175 V, reaches it but leaves MB at vds/vdsat 1.000"), "{refusal}");
    }
}

// ----------------------------------------------------------------------------
// Margin under the VA limit
// ----------------------------------------------------------------------------

/// VA at one corner set `room` below its limit.
fn va_with_room(evaluation: &mut Evaluation, corner: &str, room: f64) {
    let at = sizing::CORNERS[index_of(corner)];
    evaluation.settings[0].va = Some(at.va_limit() - room - at.vref());
}

#[test]
fn margin_just_inside_and_just_past() {
    let five = corner("tt");
    let low = corner("ss_hot_4v5");
    assert!(sizing::keeps_margin(4.7249, five));
    assert!(!sizing::keeps_margin(4.7251, five));
    assert!(sizing::keeps_margin(4.2249, low));
    assert!(!sizing::keeps_margin(4.2251, low));
}

#[test]
fn margin_of_a_garbled_va_fails() {
    assert!(!sizing::keeps_margin(f64::NAN, corner("tt")));
    assert!(!sizing::keeps_margin(f64::INFINITY, corner("tt")));
}

#[test]
fn candidate_just_inside_the_margin_passes_and_just_past_fails() {
    let mut evaluations = vec![passing(); CORNERS.len()];
    va_with_room(&mut evaluations[index_of("ss_hot_4v5")], "ss_hot_4v5", 0.0251);
    assert_eq!(failure_texts(&evaluations), Vec::<String>::new());
    va_with_room(&mut evaluations[index_of("ss_hot_4v5")], "ss_hot_4v5", 0.0249);
    assert_eq!(
        failure_texts(&evaluations),
        ["VA for 1 kOhm within 25 mV of the limit at 1 corner, 24.9 mV below 4.25 V at ss_hot_4v5"]
    );
}

#[test]
fn margin_failure_names_the_least_room_in_either_order() {
    let texts = failures_with("ff_hot_4v5", "ss_cold", |evaluation, high| {
        let (name, room) = if high { ("ff_hot_4v5", 0.004) } else { ("ss_cold", 0.012) };
        va_with_room(evaluation, name, room);
    });
    assert_eq!(texts, ["VA for 1 kOhm within 25 mV of the limit at 2 corners, 4.0 mV below 4.25 V at ff_hot_4v5"]);
    let texts = failures_with("ss_cold", "ff_hot_4v5", |evaluation, high| {
        let (name, room) = if high { ("ss_cold", 0.004) } else { ("ff_hot_4v5", 0.012) };
        va_with_room(evaluation, name, room);
    });
    assert_eq!(texts, ["VA for 1 kOhm within 25 mV of the limit at 2 corners, 4.0 mV below 4.75 V at ss_cold"]);
}

#[test]
fn missing_va_fails_headroom_and_garbled_va_fails_the_margin() {
    let mut evaluations = vec![passing(); CORNERS.len()];
    evaluations[index_of("tt")].settings[0].va = None;
    let failures = sizing::failures(&evaluations, 0);
    assert!(matches!(failures.as_slice(), [Failure::Headroom { .. }]), "{failures:?}");

    let mut evaluations = vec![passing(); CORNERS.len()];
    evaluations[index_of("ss_cold")].settings[0].va = Some(f64::NAN);
    let failures = sizing::failures(&evaluations, 0);
    assert!(matches!(failures.as_slice(), [Failure::Margin { count: 1, .. }]), "{failures:?}");
    assert!(failures[0].is_headroom_or_triode());
}

/// A candidate whose VA at one corner lies `room` below its limit.
fn with_room(unit_width: f64, nf: f64, corner: &str, room: f64) -> Considered {
    let mut candidate = entry(unit_width, nf, |_| {});
    va_with_room(&mut candidate.evaluations[index_of(corner)], corner, room);
    candidate
}

#[test]
fn choice_never_takes_a_candidate_short_of_the_margin_in_either_order() {
    let short = with_room(3.5, 1.80, "tt", 0.020);
    let roomy = with_room(3.75, 1.97, "tt", 0.030);
    for (list, winner) in [(vec![short.clone(), roomy.clone()], 1), (vec![roomy, short.clone()], 0)] {
        let choice = sizing::choose(&list, 0).expect("one candidate keeps the margin");
        assert_eq!(choice.chosen, winner);
    }
    let refusal = sizing::choose(&[short], 0).expect_err("no candidate keeps the margin");
    assert!(refusal.contains("keeps VA only 20.0 mV below its 4.75 V limit at tt, against 25 mV"), "{refusal}");
}

#[test]
fn refusal_ranks_a_margin_shortfall_between_triode_and_headroom() {
    let short = entry(5.0, 1.9, short_of_headroom(1001.0));
    let tight = with_room(4.0, 1.9, "tt", 0.010);
    let saturated = entry(3.0, 1.9, |evaluation| evaluation.settings[0].peak = Some(Peak { drain: 0.1, vdsat: 0.1 }));
    for list in [vec![short.clone(), tight.clone()], vec![tight.clone(), short.clone()]] {
        let refusal = sizing::choose(&list, 0).expect_err("no candidate reaches the setting");
        assert!(refusal.contains("The nearest, 16/1 (4 x 4.00)"), "{refusal}");
    }
    for list in [vec![tight.clone(), saturated.clone()], vec![saturated, tight]] {
        let refusal = sizing::choose(&list, 0).expect_err("no candidate reaches the setting");
        assert!(refusal.contains("The nearest, 12/1 (4 x 3.00)"), "{refusal}");
    }
}

// ----------------------------------------------------------------------------
// VB of each setting
// ----------------------------------------------------------------------------

/// The 15/1 pair at one overdrive, evaluated at the listed settings, with
/// MB's vds/vdsat at the peak at ff_cold given for each and 0.5 elsewhere.
fn at_overdrive(overdrive: f64, settings: &[(f64, f64)]) -> Considered {
    let mut evaluation = passing();
    evaluation.overdrive = overdrive;
    evaluation.settings = settings
        .iter()
        .map(|(ohms, _)| SettingFigures { ohms: *ohms, peak: Some(Peak { drain: 0.05, vdsat: 0.1 }), ..passing().settings[0].clone() })
        .collect();
    let mut evaluations = vec![evaluation; CORNERS.len()];
    for (index, (_, ratio)) in settings.iter().enumerate() {
        evaluations[index_of("ff_cold")].settings[index].peak = Some(Peak { drain: ratio * 0.1, vdsat: 0.1 });
    }
    Considered {
        candidate: Candidate { units: 4, unit_width: 3.75, overdrive, way: Way::Tracking },
        replica_current: Some(49.2e-6 * (overdrive / 0.175).powi(2)),
        evaluations,
    }
}

fn picked(scan: &[Considered], setting: usize) -> f64 {
    sizing::pick_bias(scan, setting).expect("an overdrive keeps the margin").overdrive()
}

#[test]
fn setting_just_inside_the_triode_limit_at_its_own_peak_is_taken() {
    let scan = [at_overdrive(0.15, &[(2000.0, 0.8001)]), at_overdrive(0.175, &[(2000.0, 0.7999)])];
    let bias = sizing::pick_bias(&scan, 0).expect("an overdrive keeps the margin");
    assert_eq!(bias.overdrive(), 0.175);
    assert!(bias.holds());
    assert_eq!(bias.worst_ratio().map(|(corner, _)| CORNERS[corner].name), Some("ff_cold"));
}

#[test]
fn setting_just_past_the_triode_limit_takes_the_lowest_ratio_and_says_so() {
    let scan = [at_overdrive(0.15, &[(2000.0, 0.9)]), at_overdrive(0.175, &[(2000.0, 0.8001)]), at_overdrive(0.2, &[(2000.0, 0.85)])];
    let bias = sizing::pick_bias(&scan, 0).expect("an overdrive keeps the margin");
    assert_eq!(bias.overdrive(), 0.175);
    assert!(!bias.holds() && bias.keeps_margin());
    let texts: Vec<String> = bias.failures.iter().map(ToString::to_string).collect();
    assert_eq!(texts, ["MB vds/vdsat 0.800 at the 100 uA peak at ff_cold"]);
}

#[test]
fn two_settings_of_one_pair_take_their_own_overdrives_in_either_order() {
    // 1 kOhm holds from 0.175 V, 2 kOhm only from 0.375 V
    let ratios = [(0.15, 0.81, 1.6), (0.175, 0.72, 1.2), (0.35, 0.45, 0.82), (0.375, 0.42, 0.77), (0.4, 0.40, 0.72)];
    let forward: Vec<Considered> = ratios.iter().map(|(overdrive, one, two)| at_overdrive(*overdrive, &[(1000.0, *one), (2000.0, *two)])).collect();
    assert_eq!((picked(&forward, 0), picked(&forward, 1)), (0.175, 0.375));

    let backward: Vec<Considered> =
        ratios.iter().rev().map(|(overdrive, one, two)| at_overdrive(*overdrive, &[(2000.0, *two), (1000.0, *one)])).collect();
    assert_eq!((picked(&backward, 1), picked(&backward, 0)), (0.175, 0.375));
    let bias = sizing::pick_bias(&backward, 0).expect("an overdrive keeps the margin");
    assert_eq!(bias.ohms, 2000.0);
    assert!((bias.replica_current().expect("tracking") / 49.2e-6 - (0.375f64 / 0.175).powi(2)).abs() < 1e-9);
}

#[test]
fn setting_that_keeps_no_margin_at_any_overdrive_gets_no_bias() {
    let mut tight = at_overdrive(0.175, &[(500.0, 0.3)]);
    va_with_room(&mut tight.evaluations[index_of("tt")], "tt", 0.010);
    let mut above = at_overdrive(0.2, &[(500.0, 0.3)]);
    above.evaluations[index_of("ss_hot")].settings[0].va = None;
    assert!(sizing::pick_bias(&[tight.clone(), above.clone()], 0).is_none());

    // A margin failure outranks a better triode figure
    let roomy = at_overdrive(0.25, &[(500.0, 0.9)]);
    let bias = sizing::pick_bias(&[tight, roomy, above], 0).expect("one overdrive keeps the margin");
    assert_eq!(bias.overdrive(), 0.25);
}

#[test]
fn own_setting_keeps_the_chosen_overdrive() {
    let chosen = at_overdrive(0.175, &[(1000.0, 0.72)]);
    let bias = sizing::own_bias(&chosen, 0);
    assert_eq!((bias.ohms, bias.overdrive()), (1000.0, 0.175));
    assert!(bias.holds());
}

// ----------------------------------------------------------------------------
// Kinds of failure
// ----------------------------------------------------------------------------

fn over_supply(evaluation: &mut Evaluation) {
    evaluation.settings[0].sine[1] = Some((180.0e-6, 290.0e-6));
}

fn sine_off_the_sweep(evaluation: &mut Evaluation) {
    evaluation.settings[0].sine[1] = None;
}

fn over_noise(evaluation: &mut Evaluation) {
    evaluation.settings[0].node_noise = 10.0e-9;
}

fn out_of_triode(evaluation: &mut Evaluation) {
    evaluation.settings[0].peak = Some(Peak { drain: 0.136, vdsat: 0.16 });
}

fn peak_off_the_sweep(evaluation: &mut Evaluation) {
    evaluation.settings[0].peak = None;
}

#[test]
fn each_failure_has_its_kind() {
    let cases: [(&str, fn(&mut Evaluation), FailureKind, bool); 6] = [
        ("headroom", |evaluation| short_of_headroom(1050.0)(evaluation), FailureKind::Headroom, true),
        ("triode", out_of_triode, FailureKind::Triode, true),
        ("peak off the sweep", peak_off_the_sweep, FailureKind::Triode, true),
        ("supply", over_supply, FailureKind::Supply, false),
        ("sine off the sweep", sine_off_the_sweep, FailureKind::Supply, false),
        ("noise", over_noise, FailureKind::Noise, false),
    ];
    for (name, set, kind, headroom_or_triode) in cases {
        let mut evaluations = vec![passing(); CORNERS.len()];
        set(&mut evaluations[index_of("ff_cold")]);
        let found = sizing::failures(&evaluations, 0);
        assert_eq!(found.len(), 1, "{name}: {found:?}");
        assert_eq!(found[0].kind(), kind, "{name}");
        assert_eq!(found[0].is_headroom_or_triode(), headroom_or_triode, "{name}");
    }
    let unevaluated = sizing::failures(&[], 0);
    assert_eq!(unevaluated, [Failure::NotEvaluated]);
    assert!(unevaluated[0].is_headroom_or_triode());
}

#[test]
fn choice_takes_a_budget_failure_as_headroom_and_triode_clean_in_either_order() {
    for set in [over_supply, sine_off_the_sweep, over_noise] {
        let budget = entry(3.75, 1.97, set);
        let triode = entry(3.5, 1.90, out_of_triode);
        for (list, winner) in [(vec![budget.clone(), triode.clone()], 0), (vec![triode, budget.clone()], 1)] {
            let choice = sizing::choose(&list, 0).expect("the budget failure leaves headroom and triode met");
            assert_eq!(choice.chosen, winner);
            assert!(!choice.every_binding);
        }
        let alone = sizing::choose(&[budget], 0).expect("the budget failure leaves headroom and triode met");
        assert!(!alone.every_binding);
    }
}

#[test]
fn choice_never_takes_a_headroom_or_triode_failure_in_either_order() {
    for set in [out_of_triode, peak_off_the_sweep, |evaluation: &mut Evaluation| short_of_headroom(1050.0)(evaluation)] {
        let failing = entry(3.5, 1.90, set);
        let budget = entry(3.75, 1.97, over_supply);
        for (list, winner) in [(vec![failing.clone(), budget.clone()], 1), (vec![budget, failing.clone()], 0)] {
            let choice = sizing::choose(&list, 0).expect("the budget failure leaves headroom and triode met");
            assert_eq!(choice.chosen, winner);
        }
        assert!(sizing::choose(&[failing], 0).is_err());
    }
}

#[test]
fn choice_never_takes_an_unevaluated_candidate() {
    let budget = entry(3.75, 1.97, over_noise);
    let mut unevaluated = entry(3.5, 1.90, |_| {});
    unevaluated.evaluations.clear();
    let choice = sizing::choose(&[budget.clone(), unevaluated.clone()], 0).expect("the first candidate meets headroom and triode");
    assert_eq!(choice.chosen, 0);
    let error = sizing::choose(&[unevaluated, budget], 0).expect_err("the setting is read from the first candidate");
    assert!(error.contains("no candidate was evaluated"), "{error}");
}

#[test]
fn failure_texts_are_those_of_the_report() {
    let cases = [
        (
            Failure::Headroom { ohms: 1000.0, count: 1, ohms_at_limit: 1007.4, corner: *corner("ss_hot_4v5") },
            "VA for 1 kOhm above the limit at 1 corner, R = 1007 Ohm at 4.25 V at ss_hot_4v5",
        ),
        (
            Failure::Headroom { ohms: 500.0, count: 3, ohms_at_limit: 784.7, corner: *corner("ss_hot") },
            "VA for 0.5 kOhm above the limit at 3 corners, R = 785 Ohm at 4.75 V at ss_hot",
        ),
        (Failure::Triode { ratio: 0.9536, corner: *corner("ff_cold") }, "MB vds/vdsat 0.954 at the 100 uA peak at ff_cold"),
        (
            Failure::PeakBeyondSweep { corner: *corner("ss_cold") },
            "MB not tested, the 100 uA peak lies beyond +300 mV at ss_cold",
        ),
        (Failure::SineLeavesSweep { mode: 2, corner: *corner("ss_hot") }, "VO leaves +-0.3 V over the sine in mode 2 at ss_hot"),
        (Failure::Supply { mean: 177.46e-6, mode: 2, corner: *corner("ff_cold") }, "mean iA + iB 177.5 uA in mode 2 at ff_cold"),
        (Failure::Noise { share: 11.34e-9, corner: *corner("ff_cold") }, "pair noise 11.3 nA at ff_cold, above 10.9 nA"),
        (Failure::NotEvaluated, "no corner was evaluated"),
    ];
    for (failure, text) in cases {
        assert_eq!(failure.to_string(), text);
    }
}

// ----------------------------------------------------------------------------
// Pair currents over the sine
// ----------------------------------------------------------------------------

const GA: f64 = 1.3e-3;
const GB: f64 = 0.3e-3;

/// Drains from -0.3 V to 0.3 V in 1 mV steps.
fn drains() -> Vec<f64> {
    (0..=600).map(|step| (step as f64 - 300.0) * 1e-3).collect()
}

fn linear_pair(drains: &[f64]) -> Vec<(f64, f64)> {
    drains.iter().map(|vo| (GA * vo, GB * vo)).collect()
}

#[test]
fn sine_currents_of_a_linear_pair() {
    // iA - iB = v/1 kOhm and iA + iB = 1.6 v/1 kOhm, so the sum is NF = 1.6
    // times abs(IIN)
    let mean = 1.6 * 200.0e-6 / std::f64::consts::PI;
    let peak = 1.6 * sizing::SINE_PEAK;
    let drains = drains();
    let pair = linear_pair(&drains);
    for mode in [1, 2] {
        let (found_mean, found_peak) = sizing::sine_currents(&drains, &pair, mode).unwrap_or_else(|error| panic!("mode {mode}: {error}"));
        assert!((found_mean / mean - 1.0).abs() < 0.005, "mode {mode}: mean {:.2} uA, {:.2} uA expected", found_mean * 1e6, mean * 1e6);
        assert!((found_peak / peak - 1.0).abs() < 0.005, "mode {mode}: peak {:.2} uA, {:.2} uA expected", found_peak * 1e6, peak * 1e6);
    }
}

#[test]
fn sine_currents_need_vref_in_the_sweep() {
    let drains: Vec<f64> = drains().iter().map(|vo| vo + 0.5e-3).collect();
    let error = sizing::sine_currents(&drains, &linear_pair(&drains), 1).expect_err("a sweep without 0 V must fail");
    assert!(error.contains("misses VREF"), "{error}");
}

#[test]
fn sine_currents_need_a_wide_enough_sweep() {
    let drains: Vec<f64> = (0..=100).map(|step| (step as f64 - 50.0) * 1e-3).collect();
    for mode in [1, 2] {
        let error = sizing::sine_currents(&drains, &linear_pair(&drains), mode).expect_err("a +-50 mV sweep must fail");
        assert!(error.contains("too short"), "mode {mode}: {error}");
    }
}

// ----------------------------------------------------------------------------
// Committed sizing table against hand calculations
// ----------------------------------------------------------------------------

fn committed(relative: &str) -> toml::Table {
    let path = format!("{}/../../{relative}", env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
    text.parse().unwrap_or_else(|error| panic!("{path}: {error}"))
}

fn number(table: &toml::Table, key: &str) -> f64 {
    match table.get(key) {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        other => panic!("`{key}` is {other:?}, a number expected"),
    }
}

fn tables<'a>(table: &'a toml::Table, key: &str) -> Vec<&'a toml::Table> {
    table[key].as_array().unwrap_or_else(|| panic!("no [[{key}]] list")).iter().filter_map(toml::Value::as_table).collect()
}

/// A pair of the committed table by its cell, a corner of it and one of
/// its settings there.
fn committed_point(cell: &str, corner: &str, ohms: f64) -> (toml::Table, toml::Table, toml::Table) {
    let table = committed("sizing/mos_resistor.toml");
    let pair = tables(&table, "pair")
        .into_iter()
        .find(|pair| pair["cell"].as_str() == Some(cell))
        .unwrap_or_else(|| panic!("no pair {cell}"))
        .clone();
    let at = tables(&pair, "corner")
        .into_iter()
        .find(|entry| entry["name"].as_str() == Some(corner))
        .unwrap_or_else(|| panic!("no corner {corner} in {cell}"))
        .clone();
    let setting = tables(&at, "setting")
        .into_iter()
        .find(|setting| number(setting, "ohms") == ohms)
        .unwrap_or_else(|| panic!("no {ohms} Ohm setting at {corner} in {cell}"))
        .clone();
    (pair, at, setting)
}

/// R of equation (4) from the operating-point kn' of both devices.
fn equation_4(pair: &toml::Table, setting: &toml::Table) -> f64 {
    let kn = 0.5 * (number(setting, "kn_ma") + number(setting, "kn_mb")) * 1e-6;
    1.0 / (kn * number(pair, "w_over_l") * (number(setting, "va") - number(setting, "vb")))
}

#[test]
fn tt_1k_resistance_by_equation_4() {
    // kn' = (122.36 + 123.81)/2 = 123.09 uA/V2, W/L = 15 and
    // VA - VB = 4.0804 - 3.5313 = 0.5491 V give 1.0138 mS, or 986.4 Ohm,
    // against 1000.0 Ohm from the servo
    let (pair, _, setting) = committed_point("mos_resistor", "tt", 1000.0);
    let hand = equation_4(&pair, &setting);
    let simulated = number(&setting, "r_servo");
    assert!((hand / simulated - 1.0).abs() < 0.10, "hand calculation {hand:.1} Ohm, simulated {simulated:.1} Ohm");
}

#[test]
fn tt_1k_vdsat_of_mb_near_its_overdrive() {
    // Square law puts vdsat at the overdrive, 3.5313 - 2.500 - 0.8132 =
    // 0.2181 V. The table gives 0.1879 V, below the square-law figure, so
    // allow 20 %.
    let (_, at, setting) = committed_point("mos_resistor", "tt", 1000.0);
    let overdrive = number(&setting, "vb") - number(&at, "vref") - number(&at, "vth_mb");
    let vdsat = number(&setting, "vdsat_mb_100");
    assert!((vdsat / overdrive - 1.0).abs() < 0.20, "vdsat {vdsat:.4} V, overdrive {overdrive:.4} V");
}

#[test]
fn ff_cold_1k_triode_point_by_hand() {
    // With MB's gate 10 mV low its conductance falls by 10 mV over its
    // overdrive, so G rises by gB/G times that fraction and the peak moves
    // down from R(+100 mV) x 100 uA. vdsat falls by the same fraction. At
    // ff_cold the overdrive is 3.5357 - 2.500 - 0.8606 = 0.1751 V, gB/G =
    // 0.4849 and R(+100 mV)/R(10 mV) = 1.0443, so the peak is about
    // 1000.2 x 1.0443/(1 + 0.4849 x 0.0571) x 100 uA = 101.6 mV against
    // 101.7 mV in the table, and vdsat 0.1481 x (1 - 0.0571) = 0.1396 V
    // against 0.1419 V.
    let (_, at, setting) = committed_point("mos_resistor", "ff_cold", 1000.0);
    let overdrive = number(&setting, "vb") - number(&at, "vref") - number(&at, "vth_mb");
    let fraction = sizing::VB_ERROR / overdrive;
    let ratio_100 = setting["r_ratio"].as_array().expect("r_ratio")[0].as_float().expect("a number");
    let peak = number(&setting, "r_servo") * ratio_100 / (1.0 + number(&setting, "gb_over_g") * fraction) * sizing::SINE_PEAK;
    let vdsat = number(&setting, "vdsat_mb_100") * (1.0 - fraction);
    let (table_peak, table_vdsat) = (number(&setting, "peak_vo"), number(&setting, "vdsat_mb_peak"));
    assert!((peak / table_peak - 1.0).abs() < 0.03, "peak {:.1} mV by hand, {:.1} mV in the table", peak * 1e3, table_peak * 1e3);
    assert!((vdsat / table_vdsat - 1.0).abs() < 0.03, "vdsat {vdsat:.4} V by hand, {table_vdsat:.4} V in the table");
    assert!((number(&setting, "ratio_mb_peak") - table_peak / table_vdsat).abs() < 1e-3);
    assert!(sizing::in_triode(number(&setting, "ratio_mb_peak")));
}

#[test]
fn tt_500_pair_by_equation_4() {
    // MB has only 50 mV of overdrive, where gB over the overdrive
    // overstates its kn' (144.98 uA/V2), so MA's kn' is taken for both.
    // 123.16 uA/V2, W/L = 25.5 and VA - VB = 4.0211 - 3.3717 = 0.6494 V give
    // 2.0395 mS, or 490.3 Ohm, against 500.0 Ohm from the servo. Its
    // 100 uA peak then lies near 50 mV.
    let (pair, _, setting) = committed_point("mos_resistor_500", "tt", 500.0);
    let hand = 1.0 / (number(&setting, "kn_ma") * 1e-6 * number(&pair, "w_over_l") * (number(&setting, "va") - number(&setting, "vb")));
    let simulated = number(&setting, "r_servo");
    assert!((hand / simulated - 1.0).abs() < 0.05, "hand calculation {hand:.1} Ohm, simulated {simulated:.1} Ohm");
    let peak = number(&setting, "peak_vo");
    assert!((peak / (simulated * sizing::SINE_PEAK) - 1.0).abs() < 0.05, "peak {:.1} mV", peak * 1e3);
}

#[test]
fn committed_settings_keep_the_va_margin() {
    let table = committed("sizing/mos_resistor.toml");
    for pair in tables(&table, "pair") {
        let cell = pair["cell"].as_str().expect("a cell");
        let kept: Vec<f64> = tables(pair, "bias")
            .into_iter()
            .filter(|bias| bias["misses"].as_array().is_some_and(Vec::is_empty))
            .map(|bias| number(bias, "ohms"))
            .collect();
        assert!(!kept.is_empty(), "{cell} keeps no setting");
        for at in tables(pair, "corner") {
            for setting in tables(at, "setting").into_iter().filter(|setting| kept.contains(&number(setting, "ohms"))) {
                let room = number(setting, "va_margin");
                assert!((room - (number(at, "va_limit") - number(setting, "va"))).abs() < 2e-4, "{cell}: {setting:?}");
                assert!(room >= sizing::VA_MARGIN - 1e-4, "{cell} at {}: {room} V", at["name"]);
            }
        }
    }
}

#[test]
fn ff_cold_2k_overdrive_by_hand() {
    // Velocity saturation gives vdsat = Vov EL/(Vov + EL). At ff_cold the
    // 1 kOhm point (vdsat 0.1419 V at 0.1651 V of overdrive with VB 10 mV
    // low) gives EL = 1.01 V, and the 2 kOhm VB (0.3649 V) then gives
    // vdsat 0.268 V against 0.260 V in the table. The 2 kOhm peak lies
    // near 2 kOhm x 100 uA = 200 mV, so vds/vdsat is about 0.75. The
    // replica current scales as Vov^2/(1 + Vov/EL) from the 1 kOhm replica:
    // 49.2 uA x 3.93 = 193 uA against 185.1 uA.
    let (pair, at, one) = committed_point("mos_resistor", "ff_cold", 1000.0);
    let (_, _, two) = committed_point("mos_resistor", "ff_cold", 2000.0);
    let overdrive = |setting: &toml::Table| number(setting, "vb") - number(&at, "vref") - number(&at, "vth_mb") - sizing::VB_ERROR;
    let share = number(&one, "vdsat_mb_peak") / overdrive(&one);
    let field = share * overdrive(&one) / (1.0 - share);
    let vdsat = overdrive(&two) * field / (overdrive(&two) + field);
    assert!((vdsat / number(&two, "vdsat_mb_peak") - 1.0).abs() < 0.05, "vdsat {vdsat:.4} V by hand");
    let peak = number(&two, "peak_vo");
    assert!((peak / (2000.0 * sizing::SINE_PEAK) - 1.0).abs() < 0.05, "peak {:.1} mV", peak * 1e3);
    assert!(peak / vdsat <= 0.8, "ratio {:.3} by hand", peak / vdsat);

    let biases = tables(&pair, "bias");
    let bias = |ohms: f64| *biases.iter().find(|bias| number(bias, "ohms") == ohms).expect("a bias");
    let law = |ohms: f64| {
        let overdrive = number(bias(ohms), "vb_overdrive");
        overdrive * overdrive / (1.0 + overdrive / field)
    };
    let hand = number(bias(1000.0), "replica_ua") * law(2000.0) / law(1000.0);
    let table = number(bias(2000.0), "replica_ua");
    assert!((table / hand - 1.0).abs() < 0.10, "replica {table:.1} uA against {hand:.1} uA by hand");
}

#[test]
fn committed_500_cell_is_the_table_pair() {
    let (pair, _, _) = committed_point("mos_resistor_500", "tt", 500.0);
    let cell = committed("cells/mos_resistor_500.toml");
    assert_eq!(number(&cell, "w"), number(&pair, "unit_w"));
    assert_eq!(number(&cell, "rows"), number(&pair, "rows"));
    for device in ["A", "B"] {
        assert_eq!(number(cell["devices"][device].as_table().expect("device"), "units"), number(&pair, "units"));
    }
}

// ----------------------------------------------------------------------------
// taftile size without its tools
// ----------------------------------------------------------------------------

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("taftile_{test}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {error}", folder.display()));
    folder
}

/// taftile size from the top of the repository, where it finds the replica
/// study, writing into `folder`.
fn size_command(folder: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_taftile"));
    command.current_dir(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."));
    command.arg("size").arg("--out").arg(folder).arg("--runs").arg(folder.join("runs"));
    command
}

#[test]
fn size_fails_without_ngspice() {
    let folder = scratch("size_no_ngspice");
    let empty = folder.join("empty_path");
    std::fs::create_dir_all(&empty).unwrap_or_else(|error| panic!("{}: {error}", empty.display()));

    let output = size_command(&folder).env("PATH", &empty).output().expect("taftile starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "taftile size passed without ngspice: {stderr}");
    assert!(stderr.contains("ngspice"), "{stderr}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn size_fails_without_pdk_root() {
    let folder = scratch("size_no_pdk_root");

    let output = size_command(&folder).env_remove("PDK_ROOT").output().expect("taftile starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "taftile size passed without PDK_ROOT: {stderr}");
    assert!(stderr.contains("PDK_ROOT"), "{stderr}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn size_fails_without_the_replica_study() {
    let folder = scratch("size_no_study");

    let output = size_command(&folder).current_dir(&folder).output().expect("taftile starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "taftile size passed without the study: {stderr}");
    assert!(stderr.contains("replica_mismatch.toml") && stderr.contains("python3 sizing/replica_mismatch.py"), "{stderr}");
    assert!(!folder.join("runs").exists(), "a run started without the study");
    let _ = std::fs::remove_dir_all(&folder);
}

// ----------------------------------------------------------------------------
// Replica study
// ----------------------------------------------------------------------------

fn study_fails(name: &str) -> String {
    match sizing::study::parse(&read_case(name)) {
        Ok(study) => panic!("{name} parsed as {study:?}, but it must fail"),
        Err(error) => error,
    }
}

#[test]
fn study_of_two_pairs_parses() {
    let study = sizing::study::parse(&read_case("study_good.toml")).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!((study.study.samples, study.study.seed, study.study.models.as_str()), (400, 1, "tt_mm"));
    assert_eq!(study.pair.len(), 2);
    assert_eq!(study.pair[1].cell, "mos_resistor_500");
    assert_eq!(study.pair[0].separate_mv, [-0.013, 3.078]);
}

#[test]
fn study_with_a_missing_sigma_fails() {
    let error = study_fails("study_sigma_missing.toml");
    assert!(error.contains("separate_mv"), "{error}");
}

#[test]
fn study_with_a_garbled_count_fails() {
    let error = study_fails("study_garbled.toml");
    assert!(error.contains("samples"), "{error}");
}

#[test]
fn study_with_nan_fails() {
    let error = study_fails("study_nan.toml");
    assert!(error.contains("mos_resistor_500: a figure is not finite"), "{error}");
}

#[test]
fn study_with_a_zero_sigma_fails() {
    let error = study_fails("study_zero_sigma.toml");
    assert!(error.contains("mos_resistor: a figure is not finite or a sigma is not positive"), "{error}");
}

#[test]
fn study_of_one_sample_fails() {
    let error = study_fails("study_one_sample.toml");
    assert!(error.contains("1 samples give no sigma"), "{error}");
}

#[test]
fn study_with_an_unknown_key_fails() {
    let error = study_fails("study_unknown_key.toml");
    assert!(error.contains("threads"), "{error}");
}

#[test]
fn study_matches_only_the_pair_that_it_ran() {
    let study = sizing::study::parse(&read_case("study_good.toml")).unwrap_or_else(|error| panic!("{error}"));
    let pair = &study.pair[0];
    assert!(pair.matches(4, 3.75, 49.204));
    assert!(pair.matches(4, 3.75, 49.2049));
    assert!(!pair.matches(4, 3.75, 49.2055));
    assert!(!pair.matches(4, 3.50, 49.204));
    assert!(!pair.matches(8, 3.75, 49.204));
}

#[test]
fn committed_study_ran_the_committed_pairs() {
    let table = committed("sizing/mos_resistor.toml");
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../sizing/replica_mismatch.toml");
    let study = sizing::study::read(Path::new(path)).unwrap_or_else(|error| panic!("{error}"));
    for pair in tables(&table, "pair") {
        let cell = pair["cell"].as_str().expect("a cell");
        for bias in tables(pair, "bias") {
            let current = number(bias, "replica_ua");
            let ran = study
                .pair
                .iter()
                .any(|ran| ran.cell == cell && ran.matches(number(pair, "units") as usize, number(pair, "unit_w"), current));
            assert!(ran, "the study did not run {cell} at {current} uA");
        }
    }
}

#[test]
fn committed_study_sigma_against_the_kit_figure() {
    // One 3.75/1 unit has 8.2/sqrt(3.75) = 4.23 mV of threshold sigma and
    // MB's four units 2.12 mV, so a one-unit replica lies sqrt(4.23^2 +
    // 2.12^2) = 4.73 mV from MB at one sigma and four separate units
    // sqrt(2) x 2.12 = 3.00 mV. 400 samples give a sigma within about 4 %.
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../sizing/replica_mismatch.toml");
    let study = sizing::study::read(Path::new(path)).unwrap_or_else(|error| panic!("{error}"));
    let pair = study.pair.iter().find(|ran| ran.cell == "mos_resistor").expect("mos_resistor ran");
    let unit = 8.2 / (pair.unit_w * sizing::LENGTH).sqrt();
    let whole = unit / (pair.units as f64).sqrt();
    let one = unit.hypot(whole);
    let separate = whole * 2f64.sqrt();
    assert!((pair.one_unit_mv[1] / one - 1.0).abs() < 0.10, "one unit {:.2} mV against {one:.2} mV", pair.one_unit_mv[1]);
    assert!((pair.separate_mv[1] / separate - 1.0).abs() < 0.10, "separate {:.2} mV against {separate:.2} mV", pair.separate_mv[1]);
}

// ----------------------------------------------------------------------------
// Synthetic grids
// ----------------------------------------------------------------------------

/// A device whose drain current is exactly k (vgs - vth) vds, whose vdsat
/// is vgs - vth and whose replica carries k/2 (vgs - vth)^2, so that a pair
/// of them follows equation (4) with no error.
fn linear_grid(k: f64, vth: f64) -> sizing::DeviceGrid {
    let mut current = Vec::new();
    for drain in 0..sizing::DRAIN_POINTS {
        for gate in 0..sizing::GATE_POINTS {
            current.push(k * (sizing::gate_of(gate) - vth).max(0.0) * sizing::drain_of(drain));
        }
    }
    let mut vdsat = Vec::new();
    for _ in 0..sizing::DRAIN_POINTS {
        vdsat.extend((0..sizing::GATE_POINTS).map(|gate| (sizing::gate_of(gate) - vth).max(0.0)));
    }
    let diode = (0..sizing::GATE_POINTS).map(|gate| 0.5 * k * (sizing::gate_of(gate) - vth).max(0.0).powi(2)).collect();
    sizing::DeviceGrid::new(current, vdsat, vth, diode).expect("grid has the swept size")
}

#[test]
fn grid_of_the_wrong_size_is_refused() {
    assert!(sizing::DeviceGrid::new(vec![0.0; 3], vec![0.0; 3], 0.8, vec![0.0; 3]).is_err());
}

#[test]
fn va_of_a_linear_pair_follows_equation_4() {
    // k = 2 mA/V2, so 1 kOhm needs VA - VB = 1/(k R) = 0.5 V
    let grid = linear_grid(2e-3, 0.8);
    let va = sizing::solve_va(&grid, 1.0, 1000.0, 2.25).expect("inside the grid").expect("below the ceiling");
    assert!((va - 1.5).abs() < 1e-9, "{va}");
    let ohms = sizing::servo_ohms(&grid, va, 1.0).expect("inside the grid");
    assert!((ohms - 1000.0).abs() < 1e-6, "{ohms}");
}

#[test]
fn va_above_the_ceiling_is_unreachable() {
    let grid = linear_grid(2e-3, 0.8);
    assert_eq!(sizing::solve_va(&grid, 1.0, 1000.0, 1.499).expect("inside the grid"), None);
    assert!(sizing::solve_va(&grid, 1.0, 1000.0, 1.501).expect("inside the grid").is_some());
}

#[test]
fn fixed_vb_takes_the_highest_threshold_in_either_order() {
    let low = linear_grid(2e-3, 0.70);
    let high = linear_grid(2e-3, 0.90);
    for grids in [[&low, &high], [&high, &low]] {
        let (gates, replica) = sizing::gate_b(&grids, 0.15, sizing::Way::Fixed).expect("inside the grid");
        assert_eq!(replica, None);
        for gate in gates {
            assert!((gate - 1.05).abs() < 1e-12, "{gate}");
        }
    }
}

#[test]
fn tracking_vb_gives_the_overdrive_where_k_is_highest_in_either_order() {
    // The replica current is k/2 Vov^2 at the larger k, 22.5 uA, which
    // gives the smaller k sqrt(2) times the overdrive
    let strong = linear_grid(2e-3, 0.80);
    let weak = linear_grid(1e-3, 0.80);
    for (grids, strong_index) in [([&strong, &weak], 0), ([&weak, &strong], 1)] {
        let (gates, replica) = sizing::gate_b(&grids, 0.15, sizing::Way::Tracking).expect("inside the grid");
        let current = replica.expect("tracking has a replica");
        assert!((current - 22.5e-6).abs() < 0.3e-6, "{current}");
        let overdrive = |index: usize| gates[index] - 0.80;
        assert!((overdrive(strong_index) - 0.15).abs() < 2e-3, "{}", overdrive(strong_index));
        assert!((overdrive(1 - strong_index) - 0.15 * 2f64.sqrt()).abs() < 3e-3, "{}", overdrive(1 - strong_index));
    }
}

#[test]
fn scaled_grid_carries_units_times_the_current() {
    let one = linear_grid(2e-3, 0.8);
    let four = one.scaled(4);
    let drain = sizing::DRAIN_POINTS - 1;
    let (single, whole) = (one.current(1.2, drain).expect("inside"), four.current(1.2, drain).expect("inside"));
    assert!((whole - 4.0 * single).abs() < 1e-15, "{whole} against {single}");
    assert_eq!(four.vdsat(1.2, drain).expect("inside"), one.vdsat(1.2, drain).expect("inside"));
}

/// VA above VREF that puts the 100 uA peak of a linear pair (k = 2 mA/V2,
/// vth = 0.8 V, VB = 1.0 V) at `ratio` of MB's vdsat with its gate 10 mV low.
fn va_for_ratio(ratio: f64) -> f64 {
    let vdsat = 1.0 - sizing::VB_ERROR - 0.8;
    1.0 - sizing::VB_ERROR + sizing::SINE_PEAK / (2e-3 * ratio * vdsat)
}

#[test]
fn triode_at_the_peak_takes_mb_10_mv_low() {
    // The peak lies at 100 uA/(k (VA - VB + 10 mV)) and MB's vdsat is
    // 1.0 - 0.01 - 0.8 = 0.19 V, not the 0.20 V of the table VB
    let grid = linear_grid(2e-3, 0.8);
    let va = va_for_ratio(0.75);
    let peak = sizing::triode_at_peak(&grid, va, 1.0).expect("inside the grid").expect("peak in the sweep");
    let drain = sizing::SINE_PEAK / (2e-3 * (va - 0.99));
    assert!((peak.drain - drain).abs() < 1e-9, "{} against {drain}", peak.drain);
    assert!((peak.vdsat - 0.19).abs() < 1e-9, "{}", peak.vdsat);
    assert!((peak.ratio() - 0.75).abs() < 1e-9, "{}", peak.ratio());
}

#[test]
fn triode_just_inside_and_just_past_the_limit_at_the_peak() {
    let grid = linear_grid(2e-3, 0.8);
    for (ratio, inside) in [(0.799, true), (0.801, false)] {
        let peak = sizing::triode_at_peak(&grid, va_for_ratio(ratio), 1.0).expect("inside the grid").expect("peak in the sweep");
        assert!((peak.ratio() - ratio).abs() < 1e-6, "{}", peak.ratio());
        assert_eq!(sizing::in_triode(peak.ratio()), inside, "{ratio}");
    }
}

#[test]
fn triode_peak_beyond_the_sweep_is_none() {
    // 20 mV between VA and MB's lowered gate gives 25 kOhm, which puts the
    // 100 uA peak at 2.5 V
    let grid = linear_grid(2e-3, 0.8);
    assert_eq!(sizing::triode_at_peak(&grid, 1.01, 1.0).expect("inside the grid"), None);
}

#[test]
fn peak_point_refuses_garbled_columns() {
    let drains: Vec<f64> = (0..=10).map(|step| (step as f64 - 5.0) * 0.05).collect();
    let difference: Vec<f64> = drains.iter().map(|vo| vo * 1e-3).collect();
    let vdsat = vec![0.2; drains.len()];
    let peak = sizing::peak_point(&drains, &difference, &vdsat).expect("columns agree").expect("peak in the sweep");
    assert!((peak.drain - 0.1).abs() < 1e-12, "{}", peak.drain);

    let error = sizing::peak_point(&drains, &difference[1..], &vdsat).expect_err("a short column must fail");
    assert!(error.contains("one current and one vdsat"), "{error}");
    let shifted: Vec<f64> = drains.iter().map(|vo| vo + 0.001).collect();
    let error = sizing::peak_point(&shifted, &difference, &vdsat).expect_err("a sweep without VREF must fail");
    assert!(error.contains("misses VREF"), "{error}");
}

// ----------------------------------------------------------------------------
// taftile size --setting
// ----------------------------------------------------------------------------

fn size_setting(test: &str, value: Option<&str>) -> (PathBuf, std::process::Output) {
    let folder = scratch(test);
    let mut command = size_command(&folder);
    command.arg("--jobs").arg("2").arg("--setting");
    if let Some(value) = value {
        command.arg(value);
    }
    let output = command.output().expect("taftile starts");
    (folder, output)
}

#[test]
fn size_refuses_a_garbled_setting() {
    for (index, value) in [Some("0"), Some("-500"), Some("750.5"), Some("abc"), Some(""), None].into_iter().enumerate() {
        let (folder, output) = size_setting(&format!("size_garbled_{index}"), value);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{value:?} passed: {stderr}");
        assert!(stderr.contains("--setting") || stderr.contains("usage"), "{value:?}: {stderr}");
        assert!(!folder.join("runs").exists(), "{value:?} started a run");
        let _ = std::fs::remove_dir_all(&folder);
    }
}

#[test]
fn size_answers_750_ohm() {
    let (folder, output) = size_setting("size_750", Some("750"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "750 Ohm refused: {stderr}");

    let description = std::fs::read_to_string(folder.join("cells/mos_resistor_750.toml")).expect("description written");
    assert!(description.contains("mos_resistor_750.toml : MA/MB pair for 750 Ohm"), "{description}");
    let table: toml::Table = std::fs::read_to_string(folder.join("sizing/mos_resistor_750.toml"))
        .expect("table written")
        .parse()
        .expect("table parses");
    let pair = tables(&table, "pair")[0];
    assert_eq!(number(pair, "chosen_for"), 750.0);
    let corners = tables(pair, "corner");
    assert_eq!(corners.len(), CORNERS.len());
    for at in corners {
        let setting = tables(at, "setting")[0];
        assert!(setting["reachable"].as_bool().expect("a flag"), "{at:?}");
        assert!((number(setting, "r_servo") / 750.0 - 1.0).abs() < 0.005, "{setting:?}");
        assert!(number(setting, "va") <= number(at, "va_limit"));
        assert!(sizing::in_triode(number(setting, "ratio_mb_peak")));
    }
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn size_refuses_100_ohm_naming_the_nearest_candidate() {
    let (folder, output) = size_setting("size_100", Some("100"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "100 Ohm accepted");
    assert!(stderr.contains("no candidate reaches 100 Ohm"), "{stderr}");
    assert!(stderr.contains("The nearest, 40/1 (8 x 5.00)") && stderr.contains("above the setting"), "{stderr}");
    assert!(!folder.join("cells").exists(), "a refused setting wrote a description");
    let _ = std::fs::remove_dir_all(&folder);
}
