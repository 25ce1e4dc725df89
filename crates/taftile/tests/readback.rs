// ============================================================================
// readback.rs : built GDS and LEF read back through gds21 and lef21
// ============================================================================

use std::path::PathBuf;

use gds21::{GdsElement, GdsLibrary, GdsPoint};
use lef21::{LefDecimal, LefGeometry, LefLibrary, LefMacroClass, LefShape};
use taftile::tiler::cell::{CellDescription, DeviceKind, RingKind};
use taftile::tiler::description;

/// Every cell described under cells/.
fn cells() -> Vec<String> {
    let folder = concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells");
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .expect("cells folder")
        .map(|entry| entry.expect("folder entry").path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .map(|path| path.file_stem().and_then(|stem| stem.to_str()).expect("cell name").to_string())
        .collect();
    names.sort();
    assert!(names.len() >= 12, "only {} cells under cells/", names.len());
    names
}

/// Rectangle in nm as (x0, y0, x1, y1).
type Extent = (i64, i64, i64, i64);

struct Built {
    description: CellDescription,
    gds: GdsLibrary,
    lef: LefLibrary,
}

/// Build one cell from cells/ into a fresh folder named after the test.
fn build_into(cell: &str, test: &str) -> (CellDescription, PathBuf) {
    let file = PathBuf::from(format!("{}/../../cells/{cell}.toml", env!("CARGO_MANIFEST_DIR")));
    let description = description::load_cell(&file).unwrap_or_else(|error| panic!("{error}"));
    let out = std::env::temp_dir().join(format!("taftile_{test}_{cell}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    taftile::tiler::build(&[file], &out).unwrap_or_else(|error| panic!("{error}"));
    (description, out)
}

/// Build one cell and read both views back.
fn build(cell: &str, test: &str) -> Built {
    let (description, out) = build_into(cell, test);

    let gds = GdsLibrary::load(out.join(format!("{cell}.gds")));
    let lef = LefLibrary::open(out.join(format!("{cell}.lef")));
    let _ = std::fs::remove_dir_all(&out);

    Built {
        description,
        gds: gds.unwrap_or_else(|error| panic!("{cell}.gds: {error:?}")),
        lef: lef.unwrap_or_else(|error| panic!("{cell}.lef: {error:?}")),
    }
}

fn extents(gds: &GdsLibrary, layer: (i16, i16)) -> Vec<Extent> {
    gds.structs
        .iter()
        .flat_map(|structure| &structure.elems)
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(shape) if (shape.layer, shape.datatype) == layer => Some(extent(&shape.xy)),
            _ => None,
        })
        .collect()
}

fn extent(points: &[GdsPoint]) -> Extent {
    let xs = points.iter().map(|point| point.x as i64);
    let ys = points.iter().map(|point| point.y as i64);
    (xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

/// Every label on met2, with its point.
fn labels(gds: &GdsLibrary) -> Vec<(String, i64, i64)> {
    gds.structs
        .iter()
        .flat_map(|structure| &structure.elems)
        .filter_map(|element| match element {
            GdsElement::GdsTextElem(text) if (text.layer, text.texttype) == (69, 5) => {
                Some((text.string.clone(), text.xy.x as i64, text.xy.y as i64))
            }
            _ => None,
        })
        .collect()
}

fn nm(value: &LefDecimal) -> i64 {
    let scaled = *value * LefDecimal::new(1000, 0);
    assert_eq!(scaled, scaled.round(), "{value} um is not a whole number of nm");
    scaled.round().to_string().parse().expect("whole nm")
}

fn lef_box(geometry: &LefGeometry) -> Extent {
    match geometry {
        LefGeometry::Shape(LefShape::Rect(low, high)) => (nm(&low.x), nm(&low.y), nm(&high.x), nm(&high.y)),
        other => panic!("pin shape is not a rectangle: {other:?}"),
    }
}

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

#[test]
fn gds_holds_one_struct_in_nm() {
    for cell in cells() {
        let cell = cell.as_str();
        let built = build(cell, "gds_struct");
        assert_eq!(built.gds.structs.len(), 1, "{cell}");
        assert_eq!(built.gds.structs[0].name, cell);
        let units = &built.gds.units;
        assert!((units.db_unit() - 1e-9).abs() < 1e-15, "{cell}: database unit {} m", units.db_unit());
        assert!((units.user_unit() * units.db_unit() - 1e-3).abs() < 1e-12, "{cell}: {units:?}");
    }
}

#[test]
fn gds_layers() {
    let every = [
        ("tap",   (65, 44)),
        ("licon", (66, 44)),
        ("li",    (67, 20)),
        ("mcon",  (67, 44)),
        ("met1",  (68, 20)),
        ("via1",  (68, 44)),
        ("met2",  (69, 20)),
        ("hvi",   (75, 20)),
    ];
    let devices = [("diff", (65, 20)), ("poly", (66, 20)), ("npc", (95, 20))];
    for cell in cells() {
        let cell = cell.as_str();
        let built = build(cell, "gds_layers");
        let has = |layer: (i16, i16)| !extents(&built.gds, layer).is_empty();
        for (name, layer) in every {
            assert!(has(layer), "{cell}: nothing on {name} {}/{}", layer.0, layer.1);
        }
        let (array, nwell, hvntm, dnwell) = match &built.description {
            CellDescription::Array(array) => {
                let isolated = array.guard_ring.as_ref().is_some_and(|ring| ring.kind == RingKind::Isolated);
                let pfet = array.kind == DeviceKind::Pfet;
                (true, pfet || isolated, !pfet, isolated)
            }
            CellDescription::Ring(ring) => (false, ring.kind == RingKind::Nwell, false, false),
        };
        for (name, layer) in devices {
            assert_eq!(has(layer), array, "{cell}: {name} {}/{}", layer.0, layer.1);
        }
        assert_eq!(has((64, 20)), nwell, "{cell}: nwell 64/20");
        assert_eq!(has((125, 20)), hvntm, "{cell}: hvntm 125/20");
        assert_eq!(has((64, 18)), dnwell, "{cell}: dnwell 64/18");
    }
}

#[test]
fn gds_labels_every_port() {
    for cell in cells() {
        let cell = cell.as_str();
        let built = build(cell, "gds_labels");
        let found = labels(&built.gds);
        for port in &built.description.ports() {
            assert!(found.iter().any(|(name, _, _)| name == port), "{cell}: no 69/5 label for {port}");
        }
    }
}

#[test]
fn gds_on_grid() {
    for cell in cells() {
        let cell = cell.as_str();
        let built = build(cell, "gds_grid");
        let mut points = Vec::new();
        for element in &built.gds.structs[0].elems {
            match element {
                GdsElement::GdsBoundary(shape) => points.extend(shape.xy.iter().cloned()),
                GdsElement::GdsTextElem(text) => points.push(text.xy.clone()),
                other => panic!("{cell}: unexpected element {other:?}"),
            }
        }
        assert!(!points.is_empty(), "{cell}: no point");
        for point in points {
            assert!(point.x % 5 == 0 && point.y % 5 == 0, "{cell}: ({}, {}) is off the 5 nm grid", point.x, point.y);
        }
    }
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------

#[test]
fn lef_reads_back_as_written() {
    for cell in cells() {
        let cell = cell.as_str();
        let (_, out) = build_into(cell, "lef_raw");
        let lef = LefLibrary::open(out.join(format!("{cell}.lef")));
        let _ = std::fs::remove_dir_all(&out);
        let lef = lef.unwrap_or_else(|error| panic!("{cell}.lef: {error:?}"));
        assert_eq!(lef.macros.len(), 1, "{cell}");
    }
}

#[test]
fn lef_macro_matches_boundary() {
    for cell in cells() {
        let cell = cell.as_str();
        let built = build(cell, "lef_macro");
        assert_eq!(built.lef.macros.len(), 1, "{cell}");
        let block = &built.lef.macros[0];
        assert_eq!(block.name, cell);
        assert!(matches!(block.class, Some(LefMacroClass::Block { .. })), "{cell}: class {:?}", block.class);

        let boundary = extents(&built.gds, (235, 4));
        assert_eq!(boundary.len(), 1, "{cell}: prBoundary 235/4");
        let (x0, y0, x1, y1) = boundary[0];
        let (width, height) = block.size.as_ref().expect("SIZE");
        assert_eq!((nm(width), nm(height)), (x1 - x0, y1 - y0), "{cell}");
    }
}

#[test]
fn lef_pins_match_labelled_met2() {
    for cell in cells() {
        let cell = cell.as_str();
        let built = build(cell, "lef_pins");
        let block = &built.lef.macros[0];
        let names: Vec<&str> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, built.description.ports().iter().map(String::as_str).collect::<Vec<_>>(), "{cell}");

        let met2 = extents(&built.gds, (69, 20));
        let found = labels(&built.gds);
        for pin in &block.pins {
            let mut rects = Vec::new();
            for port in &pin.ports {
                for layer in &port.layers {
                    assert_eq!(layer.layer_name, "met2", "{cell} pin {}", pin.name);
                    rects.extend(layer.geometries.iter().map(lef_box));
                }
            }
            assert!(!rects.is_empty(), "{cell} pin {}: no shape", pin.name);

            // GDS met2 shapes under this port's labels
            let points: Vec<(i64, i64)> =
                found.iter().filter(|(name, _, _)| *name == pin.name).map(|(_, x, y)| (*x, *y)).collect();
            let inside = |rect: &Extent, (x, y): (i64, i64)| rect.0 <= x && x <= rect.2 && rect.1 <= y && y <= rect.3;
            let mut labelled: Vec<Extent> =
                met2.iter().filter(|rect| points.iter().any(|point| inside(rect, *point))).copied().collect();
            labelled.sort();
            labelled.dedup();
            rects.sort();
            assert_eq!(rects, labelled, "{cell} pin {}", pin.name);
            for point in &points {
                assert!(rects.iter().any(|rect| inside(rect, *point)), "{cell} pin {}: label outside", pin.name);
            }
        }
    }
}

#[test]
fn lef_obstructs_li1_and_met1() {
    for cell in cells() {
        let cell = cell.as_str();
        let built = build(cell, "lef_obs");
        let layers: Vec<&str> = built.lef.macros[0].obs.iter().map(|layer| layer.layer_name.as_str()).collect();
        for name in ["li1", "met1"] {
            assert!(layers.contains(&name), "{cell}: no OBS on {name}, found {layers:?}");
        }
    }
}

