// ============================================================================
// assembly.rs : assembler placement, routing and refusals
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use taftile::assembly::block::Block;
use taftile::assembly::gaps::{allows, need, Edge, Kind};
use taftile::assembly::metal::{distance, MET2, VIA2, VIA3};
use taftile::tiler::geometry::Rect;

const CELLS: [&str; 12] = [
    "diode_quad", "mos_resistor", "otra_follow_p", "otra_follow_n", "mode_switch_n", "mode_switch_p",
    "nmirror_abba", "pmirror_abba", "otra_ndiode", "otra_pdiodes", "ring_nwell", "ring_substrate",
];

fn root() -> PathBuf {
    PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."))
}

/// The cells the tests place, built once into a folder of their own.
fn library() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let out = std::env::temp_dir().join(format!("taftile_assembly_cells_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&out);
        let files: Vec<PathBuf> = CELLS.iter().map(|cell| root().join(format!("cells/{cell}.toml"))).collect();
        taftile::tiler::build(&files, &out).unwrap_or_else(|error| panic!("{error}"));
        out
    })
}

/// A copy of the library in which one cell's files are changed by `edit`.
fn edited_library(test: &str, cell: &str, edit: impl Fn(&Path)) -> PathBuf {
    let out = std::env::temp_dir().join(format!("taftile_assembly_{test}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    std::fs::create_dir_all(&out).expect("library copy");
    for entry in std::fs::read_dir(library()).expect("library") {
        let path = entry.expect("entry").path();
        std::fs::copy(&path, out.join(path.file_name().expect("name"))).expect("copy");
    }
    edit(&out.join(cell));
    out
}

/// Ports of a built cell, in subcircuit order.
fn ports(cell: &str) -> Vec<String> {
    taftile::assembly::library::read(library(), cell).unwrap_or_else(|error| panic!("{error}")).ports
}

/// A floorplan whose every port gets a net of its own named INSTANCE_PORT,
/// and a block port, unless `nets` names it. Classes default to signal.
struct Plan {
    rows: Vec<Vec<(String, String, bool, f64)>>,
    nets: BTreeMap<(String, String), String>,
    classes: BTreeMap<String, String>,
    extra: String,
}

impl Plan {
    fn new() -> Plan {
        Plan { rows: Vec::new(), nets: BTreeMap::new(), classes: BTreeMap::new(), extra: String::new() }
    }

    fn row(mut self, instances: &[(&str, &str, bool, f64)]) -> Plan {
        self.rows.push(instances.iter().map(|(name, cell, mirror, gap)| (name.to_string(), cell.to_string(), *mirror, *gap)).collect());
        self
    }

    fn net(mut self, instance: &str, port: &str, net: &str) -> Plan {
        self.nets.insert((instance.to_string(), port.to_string()), net.to_string());
        self
    }

    fn class(mut self, net: &str, class: &str) -> Plan {
        self.classes.insert(net.to_string(), class.to_string());
        self
    }

    fn extra(mut self, text: &str) -> Plan {
        self.extra.push_str(text);
        self
    }

    fn text(&self) -> String {
        let mut rows = String::new();
        let mut nets = String::new();
        let mut pins: BTreeMap<String, usize> = BTreeMap::new();
        for row in &self.rows {
            let list: Vec<String> = row
                .iter()
                .map(|(name, cell, mirror, gap)| format!("{{ name = \"{name}\", cell = \"{cell}\", mirror = {mirror}, gap = {gap:?} }}"))
                .collect();
            rows.push_str(&format!("[[row]]\ninstances = [{}]\n\n", list.join(", ")));
            for (name, cell, _, _) in row {
                nets.push_str(&format!("[nets.{name}]\n"));
                for port in ports(cell) {
                    let net = self.nets.get(&(name.clone(), port.clone())).cloned().unwrap_or(format!("{name}_{port}"));
                    nets.push_str(&format!("{port} = \"{net}\"\n"));
                    if net != "open" {
                        *pins.entry(net).or_default() += 1;
                    }
                }
                nets.push('\n');
            }
        }
        let ports: Vec<String> = pins.keys().map(|net| format!("\"{net}\"")).collect();
        let mut classes: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for net in pins.keys() {
            let class = self.classes.get(net).cloned().unwrap_or("signal".to_string());
            classes.entry(class).or_default().push(format!("\"{net}\""));
        }
        let classes: String = classes.iter().map(|(class, list)| format!("{class} = [{}]\n", list.join(", "))).collect();
        format!("ports = [{}]\n\n{rows}{nets}[classes]\n{classes}\n{}", ports.join(", "), self.extra)
    }

    fn write(&self, test: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("taftile_plan_{}/{test}.toml", std::process::id()));
        std::fs::create_dir_all(path.parent().expect("folder")).expect("plan folder");
        std::fs::write(&path, self.text()).expect("plan");
        path
    }

    fn build(&self, test: &str) -> Result<Block, String> {
        self.build_with(test, library())
    }

    fn build_with(&self, test: &str, cells: &Path) -> Result<Block, String> {
        let path = self.write(test);
        taftile::assembly::plan(&path, cells).map(|(_, _, block)| block).map_err(|error| error.to_string())
    }
}

fn refused(result: Result<Block, String>, key: &str, fragment: &str) {
    match result {
        Ok(_) => panic!("the floorplan was built, `{key}` should be refused"),
        Err(message) => {
            assert!(message.contains(&format!("key `{key}`")), "{message}");
            assert!(message.contains(fragment), "{message}");
        }
    }
}

fn instance<'a>(block: &'a Block, name: &str) -> &'a taftile::assembly::block::Instance {
    block.instances.iter().find(|instance| instance.name == name).expect("instance")
}

// ----------------------------------------------------------------------------
// Gaps between cells in a row
// ----------------------------------------------------------------------------

/// mos_resistor's deep n-well lies 1.355 um inside its edge and
/// ring_nwell's n-well reaches its edge, so nwell.7 asks 4.5 - 1.355 um.
#[test]
fn deep_nwell_to_nwell_gap_in_both_orders() {
    for (first, second) in [("ring_nwell", "mos_resistor"), ("mos_resistor", "ring_nwell")] {
        let plan = |gap: f64| Plan::new().row(&[("XA", first, false, 0.0), ("XB", second, false, gap)]);
        let block = plan(3.145).build(&format!("dnw_ok_{first}")).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(instance(&block, "XB").x - instance(&block, "XA").x - instance(&block, "XA").width, 3145);
        refused(plan(3.14).build(&format!("dnw_short_{first}")), "row[0].XB.gap", "nwell.7");
    }
}

/// Two cells whose n-wells reach the facing edges abut or keep nwell.8.
#[test]
fn nwell_cells_abut_or_keep_two_um() {
    let plan = |gap: f64| Plan::new().row(&[("XA", "ring_nwell", false, 0.0), ("XB", "ring_nwell", false, gap)]);
    plan(0.0).build("nw_abut").unwrap_or_else(|error| panic!("{error}"));
    plan(2.0).build("nw_two").unwrap_or_else(|error| panic!("{error}"));
    refused(plan(1.995).build("nw_short"), "row[0].XB.gap", "nwell.8");
    refused(plan(0.005).build("nw_hair"), "row[0].XB.gap", "or 0 um");
}

/// Two isolated pairs keep the deep n-well spacing, 6.3 - 2 x 1.355 um.
#[test]
fn deep_nwell_cells_keep_dnwell_spacing() {
    let plan = |gap: f64| Plan::new().row(&[("XA", "mos_resistor", false, 0.0), ("XB", "mos_resistor", true, gap)]);
    plan(3.59).build("dnw3_ok").unwrap_or_else(|error| panic!("{error}"));
    refused(plan(3.585).build("dnw3_short"), "row[0].XB.gap", "dnwell.3");
    refused(plan(0.0).build("dnw3_abut"), "row[0].XB.gap", "dnwell.3");
}

/// The largest need wins whichever edge brings it.
#[test]
fn largest_need_wins_in_both_orders() {
    let edge = |pairs: &[(Kind, i64)]| Edge { depth: pairs.iter().copied().collect() };
    let deep = edge(&[(Kind::Dnwell, 1355), (Kind::Met1, 185), (Kind::NwellOrHvi, 0)]);
    let well = edge(&[(Kind::Nwell, 500), (Kind::Met1, 0), (Kind::NwellOrHvi, 0)]);
    for (first, second) in [(&deep, &well), (&well, &deep)] {
        let found = need(first, second);
        assert_eq!((found.rule, found.gap, found.abut), ("nwell.7", 2645, false));
        assert!(allows(&found, 2645) && !allows(&found, 2640) && !allows(&found, 0));
    }

    // hvi merges at 0 and needs 0.7 um otherwise; met1 needs 0.14 um
    let metal = edge(&[(Kind::Met1, 0), (Kind::NwellOrHvi, 0)]);
    let clear = edge(&[(Kind::Met1, 185), (Kind::NwellOrHvi, 0)]);
    for (first, second) in [(&metal, &clear), (&clear, &metal)] {
        let found = need(first, second);
        assert_eq!((found.rule, found.gap, found.abut), ("hvi.5", 700, true));
        assert!(allows(&found, 0) && allows(&found, 700) && !allows(&found, 695) && !allows(&found, 5));
    }
    let found = need(&metal, &metal);
    assert_eq!((found.rule, found.gap, found.abut), ("hvi.5", 700, false));
}

// ----------------------------------------------------------------------------
// Gaps between rows
// ----------------------------------------------------------------------------

/// A row over mos_resistor or under it clears nwell.7 to ring_nwell, even
/// where the channel alone would be lower; the largest need of any pair of
/// cells sets the row, whichever order the cells come in.
#[test]
fn rows_keep_the_largest_well_need() {
    let cases = [
        (vec![("XA", "ring_nwell")], vec![("XB", "mos_resistor")]),
        (vec![("XB", "mos_resistor")], vec![("XA", "ring_nwell")]),
        (vec![("XA", "ring_nwell"), ("XC", "ring_substrate")], vec![("XB", "mos_resistor")]),
        (vec![("XC", "ring_substrate"), ("XA", "ring_nwell")], vec![("XB", "mos_resistor")]),
    ];
    for (index, (lower, upper)) in cases.iter().enumerate() {
        fn row<'a>(list: &[(&'a str, &'a str)]) -> Vec<(&'a str, &'a str, bool, f64)> {
            list.iter().map(|(name, cell)| (*name, *cell, false, 0.7)).collect()
        }
        let plan = Plan::new().row(&row(lower)).row(&row(upper));
        let block = plan.build(&format!("rows_{index}")).unwrap_or_else(|error| panic!("{error}"));
        let below = lower.iter().map(|(name, _)| instance(&block, name)).map(|cell| cell.y + cell.height).max().expect("row");
        let above = instance(&block, upper[0].0).y;
        let well_cell = lower.iter().chain(upper).find(|(_, cell)| *cell == "ring_nwell").expect("ring").0;
        let ring_top = instance(&block, well_cell).y + instance(&block, well_cell).height;
        assert!(above - below >= 3145, "case {index}: rows {} um apart", above - below);
        if lower.iter().any(|(_, cell)| *cell == "ring_nwell") {
            assert_eq!(above - ring_top, 3145, "case {index}: the well rule, not the channel, sets this row");
        }
    }
}

// ----------------------------------------------------------------------------
// Columns and vias
// ----------------------------------------------------------------------------

/// Met2 pads: the met2 shapes that span a track's height at a via 2 array.
fn pads(block: &Block) -> Vec<&taftile::assembly::block::Wire> {
    let tracks: Vec<Rect> = block.wires.iter().filter(|wire| wire.layer == taftile::assembly::metal::MET3).map(|wire| wire.rect).collect();
    block
        .wires
        .iter()
        .filter(|wire| wire.layer == MET2 && tracks.iter().any(|track| track.y0 == wire.rect.y0 && track.y1 == wire.rect.y1))
        .collect()
}

/// mos_resistor's VA, VB and VREF pins sit at a 0.40 um pitch; each lands
/// on a 2 x 2 via 2 array whose pad keeps the met2 spacing to every pad and
/// wire of another net (design review finding 38).
#[test]
fn adjacent_pins_land_four_cut_arrays() {
    let block = Plan::new().row(&[("XR", "mos_resistor", false, 0.0)]).build("finding_38").unwrap_or_else(|error| panic!("{error}"));
    let pads = pads(&block);
    let cuts: Vec<Rect> = block.wires.iter().filter(|wire| wire.layer == VIA2).map(|wire| wire.rect).collect();
    for net in ["XR_VA", "XR_VB", "XR_VREF", "XR_VO", "XR_IP", "XR_IN"] {
        let own: Vec<_> = pads.iter().filter(|pad| pad.net == net).collect();
        assert_eq!(own.len(), 2, "{net}: one pad a lane");
        for pad in own {
            let inside = cuts.iter().filter(|cut| pad.rect.x0 <= cut.x0 && cut.x1 <= pad.rect.x1 && pad.rect.y0 <= cut.y0 && cut.y1 <= pad.rect.y1).count();
            assert!(inside >= 4, "{net}: {inside} cuts");
            assert!(pad.rect.width() >= 680, "{net}: pad {} nm", pad.rect.width());
        }
    }
    let met2: Vec<_> = block.wires.iter().filter(|wire| wire.layer == MET2).collect();
    for pad in &pads {
        for other in met2.iter().filter(|wire| wire.net != pad.net) {
            assert!(distance(&pad.rect, &other.rect) >= 140, "{} and {} closer than 0.14 um", pad.net, other.net);
        }
    }

    // Narrow neighbours spread to at least 0.82 um between column centres
    let mut centres: Vec<i64> = pads.iter().filter(|pad| pad.rect.x1 < 20_000).map(|pad| pad.rect.center_x()).collect();
    centres.sort();
    assert!(centres.windows(2).all(|pair| pair[1] - pair[0] >= 820), "{centres:?}");
}

/// Every change of layer on current, star and supply nets takes four cuts
/// or more, trunks included.
#[test]
fn current_nets_change_layer_on_four_cuts() {
    let plan = Plan::new()
        .row(&[("XN", "nmirror_abba", false, 0.0), ("XP", "pmirror_abba", true, 0.7)])
        .row(&[("XD", "otra_ndiode", false, 0.0)])
        .net("XN", "IN", "BIAS")
        .net("XD", "VCN", "BIAS")
        .net("XN", "OUT", "X1")
        .net("XP", "IN", "X1")
        .net("XN", "VSS", "VSS")
        .net("XD", "VSS", "VSS")
        .class("BIAS", "current")
        .class("X1", "current")
        .class("VSS", "supply");
    let block = plan.build("four_cuts").unwrap_or_else(|error| panic!("{error}"));
    let trunks: Vec<_> = block.wires.iter().filter(|wire| wire.layer.number == 71).collect();
    assert_eq!(trunks.len(), 2, "BIAS and VSS each join two channels");
    for net in ["BIAS", "X1", "VSS"] {
        for layer in [VIA2, VIA3] {
            let cuts: Vec<Rect> = block.wires.iter().filter(|wire| wire.layer == layer && wire.net == net).map(|wire| wire.rect).collect();
            if layer == VIA3 && net == "X1" {
                assert!(cuts.is_empty());
                continue;
            }
            // Cuts of one array lie 0.4 um apart, arrays further
            let mut groups: Vec<Vec<Rect>> = Vec::new();
            for cut in cuts {
                match groups.iter_mut().find(|group| group.iter().any(|other| distance(other, &cut) <= 200)) {
                    Some(group) => group.push(cut),
                    None => groups.push(vec![cut]),
                }
            }
            assert!(!groups.is_empty(), "{net}: no arrays on layer {}", layer.number);
            assert!(groups.iter().all(|group| group.len() >= 4), "{net}: arrays of {:?} cuts", groups.iter().map(Vec::len).collect::<Vec<_>>());
        }
    }
}

/// A mirrored cell's pins are routed where the mirror puts them.
#[test]
fn mirrored_cell_pins_follow_the_mirror() {
    let upright = Plan::new().row(&[("XP", "pmirror_abba", false, 0.0)]).build("upright").expect("upright");
    let mirrored = Plan::new().row(&[("XP", "pmirror_abba", true, 0.0)]).build("mirrored").expect("mirrored");
    let width = instance(&upright, "XP").width;
    let stubs = |block: &Block| {
        let mut found: Vec<(String, i64)> = block
            .wires
            .iter()
            .filter(|wire| wire.layer == MET2 && wire.rect.y0 < instance(block, "XP").height)
            .map(|wire| (wire.net.clone(), wire.rect.center_x()))
            .collect();
        found.sort();
        found
    };
    let expected: Vec<(String, i64)> = stubs(&upright).into_iter().map(|(net, x)| (net, width - x)).collect();
    let mut expected = expected;
    expected.sort();
    assert_eq!(stubs(&mirrored), expected);
}

// ----------------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------------

#[test]
fn unknown_cell_is_refused() {
    refused(Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).extra("").build_with("unknown_cell", Path::new("/nonexistent")), "row[0].XA.cell", "no cell `ring_nwell`");
}

#[test]
fn unknown_port_and_missing_net_are_refused() {
    let text = Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).text();
    let path = std::env::temp_dir().join(format!("taftile_plan_{}/unknown_port.toml", std::process::id()));
    std::fs::create_dir_all(path.parent().expect("folder")).expect("folder");
    std::fs::write(&path, text.replace("VDD = \"XA_VDD\"", "VDD = \"XA_VDD\"\nVSS = \"XA_VDD\"")).expect("plan");
    let error = taftile::assembly::plan(&path, library()).map(|_| ()).expect_err("unknown port").to_string();
    assert!(error.contains("key `nets.XA.VSS`") && error.contains("no port VSS"), "{error}");

    std::fs::write(&path, text.replace("VDD = \"XA_VDD\"\n", "").replace("ports = [\"XA_VDD\"]", "ports = []").replace("signal = [\"XA_VDD\"]\n", "")).expect("plan");
    let error = taftile::assembly::plan(&path, library()).map(|_| ()).expect_err("missing net").to_string();
    assert!(error.contains("key `nets.XA`") && error.contains("port VDD of cell ring_nwell has no net"), "{error}");
}

#[test]
fn net_with_one_pin_must_be_a_port() {
    let text = Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).text().replace("ports = [\"XA_VDD\"]", "ports = []");
    let path = std::env::temp_dir().join(format!("taftile_plan_{}/one_pin.toml", std::process::id()));
    std::fs::write(&path, text).expect("plan");
    let error = taftile::assembly::plan(&path, library()).map(|_| ()).expect_err("one pin").to_string();
    assert!(error.contains("key `nets.XA.VDD`") && error.contains("one pin and is no block port"), "{error}");
}

/// A LEF whose OUT pin lies over IN gives two pins of two nets that no
/// spread can part.
#[test]
fn pins_of_two_nets_in_one_column_are_refused() {
    let cells = edited_library("one_column", "nmirror_abba", |base| {
        let path = base.with_extension("lef");
        let text = std::fs::read_to_string(&path).expect("lef");
        std::fs::write(&path, text.replacen("RECT 1.240 1.355 2.140 9.895", "RECT 0.200 1.355 1.100 9.895", 1)).expect("lef");
    });
    refused(Plan::new().row(&[("XA", "nmirror_abba", false, 0.0)]).build_with("one_column", &cells), "row[0]", "need one column");
}

/// A library whose mos_resistor has its wide pin moved onto its left edge.
fn resistor_pin_at_left_edge(test: &str) -> PathBuf {
    edited_library(test, "mos_resistor", |base| {
        let path = base.with_extension("lef");
        let text = std::fs::read_to_string(&path).expect("lef");
        let old = "RECT 9.495 3.665 11.995 26.800";
        assert!(text.contains(old), "{}: no `{old}`", path.display());
        std::fs::write(&path, text.replacen(old, "RECT 0.000 3.665 2.500 26.800", 1)).expect("lef");
    })
}

/// A wide pin moved onto the left edge of mos_resistor, abutting
/// otra_follow_p, puts its column against the pad of follow_p's outer pin,
/// which no spread inside a cell can part.
#[test]
fn pads_under_the_met2_spacing_are_refused() {
    let cells = resistor_pin_at_left_edge("pad_spacing");
    // follow_p keeps its outer pad's track inside the block's left edge
    let plan = |gap: f64| Plan::new().row(&[("XF", "otra_follow_p", false, 0.5), ("XR", "mos_resistor", false, gap)]);
    refused(plan(0.0).build_with("pad_spacing", &cells), "row[0]", "under the met2 spacing");

    // The same pair 0.7 um apart keeps the spacing
    plan(0.7).build_with("pad_spacing_gap", &cells).unwrap_or_else(|error| panic!("{error}"));
}

/// A wide pin moved onto the left edge of mos_resistor puts its pad, and
/// the met3 track that reaches 0.1 um beyond the pad, at the block's left
/// edge (design review finding 50). The first cell's gap that brings the
/// leftmost wiring to x = 0 builds, one grid step less is refused.
#[test]
fn wiring_left_of_the_block_edge_is_refused() {
    let cells = resistor_pin_at_left_edge("left_edge");
    let plan = |gap: f64| Plan::new().row(&[("XR", "mos_resistor", false, gap)]);
    refused(plan(0.0).build_with("left_edge_abut", &cells), "row", "outside the block");

    // With a 1 um gap the leftmost pad's track begins TRACK_END left of the
    // pad; the ports' pins begin at x = 0 in every block
    let block = plan(1.0).build_with("left_edge_wide", &cells).unwrap_or_else(|error| panic!("{error}"));
    let pad = pads(&block).iter().map(|wire| wire.rect.x0).min().expect("pads");
    let track = pad - taftile::assembly::metal::TRACK_END;
    assert!(track > 0 && track < 1000, "the leftmost track begins at {track} nm, within the 1 um gap");
    assert_eq!(block.wires.iter().map(|wire| wire.rect.x0).min(), Some(0), "the ports begin at the edge");
    let limit = (1000 - track) as f64 / 1000.0;
    let block = plan(limit).build_with("left_edge_limit", &cells).unwrap_or_else(|error| panic!("{error}"));
    let pad = pads(&block).iter().map(|wire| wire.rect.x0).min().expect("pads");
    assert_eq!(pad, taftile::assembly::metal::TRACK_END, "at a gap of {limit} um the leftmost track begins at the edge");
    refused(plan(limit - 0.005).build_with("left_edge_short", &cells), "row", "outside the block");
}

#[test]
fn cell_drawing_above_met2_is_refused() {
    let cells = edited_library("above_met2", "ring_nwell", |base| {
        let path = base.with_extension("gds");
        let mut library = gds21::GdsLibrary::load(&path).expect("gds");
        library.structs[0].elems.push(taftile::tiler::gds::boundary(taftile::assembly::metal::MET3, &Rect::new(0, 0, 1000, 1000)));
        library.save(&path).expect("gds");
    });
    refused(Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).build_with("above_met2", &cells), "row[0].XA.cell", "draws above met2");
}

#[test]
fn pin_short_of_the_top_edge_is_refused() {
    let cells = edited_library("short_pin", "ring_nwell", |base| {
        let path = base.with_extension("lef");
        let text = std::fs::read_to_string(&path).expect("lef");
        std::fs::write(&path, text.replacen("11.340 11.130 12.000", "11.340 11.130 11.995", 1)).expect("lef");
    });
    refused(Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).build_with("short_pin", &cells), "row[0].XA.cell", "below the top edge");
}

#[test]
fn star_without_sense_pin_is_refused() {
    let plan = Plan::new()
        .row(&[("XA", "ring_nwell", false, 0.0), ("XB", "ring_nwell", false, 0.0)])
        .net("XA", "VDD", "VDD")
        .net("XB", "VDD", "VDD")
        .class("VDD", "star");
    refused(plan.extra("[stars.VDD]\npoint = \"XA.VDD\"\n").build("no_sense"), "stars.VDD.sense", "sense pin");
    refused(Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).class("XA_VDD", "star").build("no_star"), "stars.XA_VDD", "star point");
    let good = plan_star();
    good.build("star_ok").unwrap_or_else(|error| panic!("{error}"));
}

fn plan_star() -> Plan {
    Plan::new()
        .row(&[("XA", "ring_nwell", false, 0.0), ("XB", "ring_nwell", false, 0.0), ("XC", "ring_nwell", false, 0.0)])
        .net("XA", "VDD", "VDD")
        .net("XB", "VDD", "VDD")
        .net("XC", "VDD", "VDD")
        .class("VDD", "star")
        .extra("[stars.VDD]\npoint = \"XB.VDD\"\nsense = \"XC.VDD\"\n")
}

/// The sense pin reaches the star point on a track of its own, above the
/// main track, and the star column rises to both.
#[test]
fn sense_pin_has_a_track_of_its_own() {
    let block = plan_star().build("sense_track").unwrap_or_else(|error| panic!("{error}"));
    let tracks: Vec<Rect> = block.wires.iter().filter(|wire| wire.layer.number == 70 && wire.layer.datatype == 20).map(|wire| wire.rect).collect();
    assert_eq!(tracks.len(), 2, "a main and a sense track");
    let (main, sense) = if tracks[0].y0 < tracks[1].y0 { (tracks[0], tracks[1]) } else { (tracks[1], tracks[0]) };
    assert_eq!(main.height(), 1600);
    assert_eq!(sense.height(), 800);
    let star = &block.stars[0];
    assert_eq!(star.pin.to_string(), "XB.VDD");
    let columns = |track: &Rect| pads(&block).into_iter().filter(|pad| pad.rect.y0 == track.y0).map(|pad| pad.rect.center_x()).collect::<Vec<_>>();
    let xa = instance(&block, "XA").outline();
    let xc = instance(&block, "XC").outline();
    assert!(columns(&main).iter().all(|x| *x < xc.x0), "the sense pin never lands on the main track");
    assert!(columns(&main).iter().any(|x| *x < xa.x1), "XA lands on the main track");
    assert!(columns(&sense).contains(&star.x), "the star column lands on the sense track");
    assert!(columns(&sense).iter().any(|x| *x > xc.x0), "XC lands on the sense track");
}

/// A port that senses its star leaves the block on the sense track, which
/// takes the star column alone, and the main track keeps every pin.
#[test]
fn port_senses_its_star_on_the_sense_track() {
    let plan = plan_star().text().replace("sense = \"XC.VDD\"", "sense = \"port\"");
    let path = std::env::temp_dir().join(format!("taftile_plan_{}/port_sense.toml", std::process::id()));
    std::fs::create_dir_all(path.parent().expect("folder")).expect("folder");
    std::fs::write(&path, &plan).expect("plan");
    let (_, _, block) = taftile::assembly::plan(&path, library()).unwrap_or_else(|error| panic!("{error}"));
    let tracks: Vec<Rect> = block.wires.iter().filter(|wire| wire.layer.number == 70 && wire.layer.datatype == 20).map(|wire| wire.rect).collect();
    assert_eq!(tracks.len(), 2, "a main and a sense track");
    let (main, sense) = if tracks[0].y0 < tracks[1].y0 { (tracks[0], tracks[1]) } else { (tracks[1], tracks[0]) };
    assert_eq!(sense.height(), 800);
    let (_, pin) = block.ports.iter().find(|(name, _)| name == "VDD").expect("VDD port");
    assert_eq!((pin.y0, pin.y1), (sense.y0, sense.y1), "the port leaves on the sense track");
    assert_eq!(sense.x0, 0, "the sense track reaches the left edge");
    assert!(main.x0 > 0, "the main track stays inside the block");
    let star = &block.stars[0];
    let on = |track: &Rect| pads(&block).into_iter().filter(|pad| pad.rect.y0 == track.y0).map(|pad| pad.rect.center_x()).collect::<Vec<_>>();
    assert_eq!(on(&sense), vec![star.x], "only the star column lands on the sense track");
    assert_eq!(on(&main).len(), 3, "every pin lands on the main track");

    let inner = plan.replace("ports = [\"VDD\"]", "ports = []");
    assert!(inner != plan, "{plan}");
    std::fs::write(&path, inner).expect("plan");
    let error = taftile::assembly::plan(&path, library()).map(|_| ()).expect_err("no port").to_string();
    assert!(error.contains("key `stars.VDD.sense`") && error.contains("no block port"), "{error}");
}

#[test]
fn refused_set_writes_nothing() {
    let good = Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).write("good");
    let bad = Plan::new().row(&[("XA", "ring_nwell", false, 0.0), ("XB", "ring_nwell", false, 1.0)]).write("bad");
    let out = std::env::temp_dir().join(format!("taftile_assembly_out_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let error = taftile::assembly::assemble(&[good.clone(), bad], library(), &out).expect_err("one plan is bad");
    assert!(error.contains("bad.toml") && error.contains("nwell.8"), "{error}");
    assert!(!out.exists(), "nothing may be written");
    let assembled = taftile::assembly::assemble(&[good], library(), &out).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(assembled.files.len(), 4);
}

#[test]
fn garbled_and_missing_floorplans_are_refused() {
    let path = std::env::temp_dir().join(format!("taftile_plan_{}/garbled.toml", std::process::id()));
    std::fs::create_dir_all(path.parent().expect("folder")).expect("folder");
    std::fs::write(&path, "ports = [\n").expect("plan");
    let error = taftile::assembly::plan(&path, library()).map(|_| ()).expect_err("garbled").to_string();
    assert!(error.contains("garbled.toml") && error.contains("line"), "{error}");
    let error = taftile::assembly::plan(Path::new("/nonexistent/plan.toml"), library()).map(|_| ()).expect_err("missing").to_string();
    assert!(error.contains("cannot read the file"), "{error}");
    let text = Plan::new().row(&[("XA", "ring_nwell", false, 0.0)]).text().replace("gap = 0.0", "gap = 0.001");
    std::fs::write(&path, text).expect("plan");
    let error = taftile::assembly::plan(&path, library()).map(|_| ()).expect_err("off grid").to_string();
    assert!(error.contains("key `row[0].XA.gap`"), "{error}");
}

/// An open port is not routed and takes a net of its own in the netlist,
/// whose name no floorplan net may take.
#[test]
fn open_port_is_left_unrouted() {
    let plan = Plan::new().row(&[("XN", "nmirror_abba", false, 0.0)]).net("XN", "OUT", "open");
    let path = plan.write("open_port");
    let (floorplan, cells, block) = taftile::assembly::plan(&path, library()).unwrap_or_else(|error| panic!("{error}"));
    assert!(block.wires.iter().all(|wire| !wire.net.contains("OUT")), "the open pin is routed");
    let netlist = taftile::assembly::write::netlist(&block, &floorplan, &cells);
    assert!(netlist.contains("XN XN_IN XN_OUT_open XN_VSS nmirror_abba"), "{netlist}");

    let clash = plan.net("XN", "IN", "XN_OUT_open");
    refused(clash.build("open_clash"), "nets.XN.OUT", "the open port takes");
}

/// The floorplan's own rules, each broken once in a copy of a good plan.
#[test]
fn floorplan_rules_are_refused() {
    let base = plan_star().row(&[("XD", "ring_nwell", false, 0.0)]).text();
    assert!(base.contains("[stars.VDD]"), "{base}");
    let moved = [("[nets.XD]\nVDD = \"XD_VDD\"", "[nets.XD]\nVDD = \"VDD\""), ("signal = [\"XD_VDD\"]\n", ""), (", \"XD_VDD\"]", "]")];
    let cases: Vec<(Vec<(&str, &str)>, &str, &str)> = vec![
        (vec![("signal = [\"XD_VDD\"]", "wide = [\"XD_VDD\"]")], "classes.wide", "the classes are"),
        (vec![("signal = [\"XD_VDD\"]\n", "")], "classes", "net `XD_VDD` has no class"),
        (vec![("signal = [\"XD_VDD\"]", "signal = [\"XD_VDD\", \"GHOST\"]")], "classes", "has a class but no pin"),
        (vec![("star = [\"VDD\"]", "star = [\"VDD\", \"XD_VDD\"]")], "classes.star", "has two classes"),
        (vec![("name = \"XA\"", "name = \"A1\"")], "row[0].A1", "starts with X"),
        (vec![("name = \"XB\"", "name = \"XA\"")], "row[0].XA", "used twice"),
        (vec![("sense = \"XC.VDD\"", "sense = \"XB.VDD\"")], "stars.VDD.sense", "the star point itself"),
        (vec![("sense = \"XC.VDD\"", "sense = \"XD.VDD\"")], "stars.VDD.sense", "no pin of net"),
        (vec![("sense = \"XC.VDD\"", "sense = \"XCVDD\"")], "stars.VDD.sense", "INSTANCE.PORT"),
        (moved.to_vec(), "stars.VDD", "in one row"),
        (vec![("ports = [", "ports = [\"GHOST\", ")], "ports", "the net of no pin"),
        (vec![("[nets.XD]\n", "[nets.XE]\n")], "nets.XE", "no instance of that name"),
    ];
    for (edits, key, fragment) in cases {
        let mut text = base.clone();
        for (old, new) in edits {
            assert!(text.contains(old), "{key}: the plan holds no `{old}`");
            text = text.replacen(old, new, 1);
        }
        let path = std::env::temp_dir().join(format!("taftile_plan_{}/rules.toml", std::process::id()));
        std::fs::create_dir_all(path.parent().expect("folder")).expect("folder");
        std::fs::write(&path, &text).expect("plan");
        let error = taftile::assembly::plan(&path, library()).map(|_| ()).expect_err(key).to_string();
        assert!(error.contains(&format!("key `{key}`")) && error.contains(fragment), "{key}: {error}");
    }
}
