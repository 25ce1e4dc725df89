// ============================================================================
// sizing.rs : ngspice logs and tables, sizing limits, committed table
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use taftile::sizing::{self, Evaluation, CORNERS};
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
fn va_limit_at_5v() {
    let five = &CORNERS[0];
    assert_eq!(five.vdd, 5.0);
    assert!(!sizing::reachable(4.751, five));
    assert!(sizing::reachable(4.749, five));
}

#[test]
fn va_limit_at_4v5() {
    let low = corner("ff_hot_4v5");
    assert_eq!(low.vdd, 4.5);
    assert!(!sizing::reachable(4.251, low));
    assert!(sizing::reachable(4.249, low));
}

#[test]
fn triode_limit() {
    assert!(!sizing::in_triode(0.801));
    assert!(sizing::in_triode(0.799));
}

// ----------------------------------------------------------------------------
// Worst corner
// ----------------------------------------------------------------------------

#[test]
fn worst_finds_the_greater_in_either_order() {
    assert_eq!(sizing::worst(&[1.0, 2.0]), Some((1, 2.0)));
    assert_eq!(sizing::worst(&[2.0, 1.0]), Some((0, 2.0)));
}

/// Figures that meet every binding constraint at any corner.
fn passing() -> Evaluation {
    Evaluation {
        vb: 1.0,
        overdrive: 0.15,
        va: vec![Some(2.1), Some(1.64), Some(1.31)],
        ohms_at_limit: 420.0,
        nf: 1.6,
        ga: 1.3e-3,
        gb: 0.3e-3,
        triode_ratio: 0.6,
        sine: [Some((93.0e-6, 143.0e-6)), Some((117.0e-6, 190.0e-6))],
        channel_noise: 5.1e-9,
        node_noise: 6.7e-9,
    }
}

/// Failures with MB's ratio at 0.85 at `high` and 0.81 at `low`.
fn triode_failures(high: &str, low: &str) -> Vec<String> {
    let mut evaluations = vec![passing(); CORNERS.len()];
    for (name, ratio) in [(high, 0.85), (low, 0.81)] {
        let index = CORNERS.iter().position(|corner| corner.name == name).expect("corner is listed");
        evaluations[index].triode_ratio = ratio;
    }
    sizing::failures(&evaluations)
}

#[test]
fn passing_figures_give_no_failure() {
    assert_eq!(sizing::failures(&vec![passing(); CORNERS.len()]), Vec::<String>::new());
}

#[test]
fn triode_failure_names_the_worst_corner_in_either_order() {
    for (high, low) in [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")] {
        let found = triode_failures(high, low);
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].starts_with("MB vds/vdsat 0.850 "), "{}", found[0]);
        assert!(found[0].ends_with(&format!(" at {high}")), "{}", found[0]);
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

fn committed_table() -> toml::Table {
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../sizing/mos_resistor.toml");
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{path}: {error}"));
    text.parse().unwrap_or_else(|error| panic!("{path}: {error}"))
}

fn number(table: &toml::Table, key: &str) -> f64 {
    match table.get(key) {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        other => panic!("`{key}` is {other:?}, a number expected"),
    }
}

/// The tt corner and its 1 kOhm setting.
fn tt_at_1k(committed: &toml::Table) -> (toml::Table, toml::Table) {
    let corners = committed["corner"].as_array().expect("[[corner]] list");
    let tt = corners
        .iter()
        .filter_map(toml::Value::as_table)
        .find(|corner| corner["name"].as_str() == Some("tt"))
        .expect("tt corner")
        .clone();
    let setting = tt["setting"]
        .as_array()
        .expect("[[corner.setting]] list")
        .iter()
        .filter_map(toml::Value::as_table)
        .find(|setting| number(setting, "ohms") == 1000.0)
        .expect("1000 Ohm setting at tt")
        .clone();
    (tt, setting)
}

#[test]
fn tt_1k_resistance_by_equation_4() {
    let committed = committed_table();
    let (tt, setting) = tt_at_1k(&committed);

    // kn' = (121.51 + 123.06)/2 = 122.29 uA/V2, W/L = 13 and
    // VA - VB = 4.1413 - 3.5039 = 0.6374 V give 1.0133 mS, or 986.9 Ohm,
    // against 1000.1 Ohm from the servo
    let kn = 0.5 * (number(&setting, "kn_ma") + number(&setting, "kn_mb")) * 1e-6;
    let w_over_l = number(committed["pair"].as_table().expect("[pair]"), "w_over_l");
    let gate_difference = number(&setting, "va") - number(&tt, "vb");
    let hand = 1.0 / (kn * w_over_l * gate_difference);
    let simulated = number(&setting, "r_servo");
    assert!((hand / simulated - 1.0).abs() < 0.10, "hand calculation {hand:.1} Ohm, simulated {simulated:.1} Ohm");
}

#[test]
fn tt_1k_vdsat_of_mb_near_its_overdrive() {
    let committed = committed_table();
    let (tt, setting) = tt_at_1k(&committed);

    // Square law puts vdsat at the overdrive, 3.5039 - 2.500 - 0.8164 =
    // 0.1875 V. The committed table gives 0.1680 V, below the square-law
    // figure, so allow 20 %.
    let overdrive = number(&tt, "vb") - number(&tt, "vref") - number(&tt, "vth_mb");
    let vdsat = number(&setting, "vdsat_mb_100");
    assert!((vdsat / overdrive - 1.0).abs() < 0.20, "vdsat {vdsat:.4} V, overdrive {overdrive:.4} V");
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

fn size_command(folder: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_taftile"));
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

// ----------------------------------------------------------------------------
// Synthetic grids
// ----------------------------------------------------------------------------

/// A device whose drain current is exactly k (vgs - vth) vds and whose
/// replica carries k/2 (vgs - vth)^2, so that a pair of them follows
/// equation (4) with no error.
fn linear_grid(k: f64, vth: f64) -> sizing::DeviceGrid {
    let mut current = Vec::new();
    for drain in 0..sizing::DRAIN_POINTS {
        for gate in 0..sizing::GATE_POINTS {
            current.push(k * (sizing::gate_of(gate) - vth).max(0.0) * sizing::drain_of(drain));
        }
    }
    let vdsat = current.iter().map(|_| 0.2).collect();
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
