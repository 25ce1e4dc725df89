// ============================================================================
// lef.rs : LEF abstract for one cell
// ============================================================================

use std::path::Path;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::description::Description;
use crate::geometry::Rect;
use crate::layout::Cell;

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rectangle(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rectangle).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// A block abstract: every port a pin on met2, the rest of the metal under OBS.
pub fn library(cell: &Cell, description: &Description) -> LefLibrary {
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    block.size = Some((decimal(cell.boundary.width()), decimal(cell.boundary.height())));

    for port in &description.ports {
        let shapes: Vec<Rect> = cell.drawing.pins.iter().filter(|pin| &pin.net == port).map(|pin| pin.rect).collect();
        let mut pin = LefPin::default();
        pin.name = port.clone();
        pin.direction = Some(LefPinDirection::Inout);
        pin.use_ = Some(if *port == description.bulk {
            match description.kind {
                crate::description::DeviceKind::Nfet => LefPinUse::Ground,
                crate::description::DeviceKind::Pfet => LefPinUse::Power,
            }
        } else {
            LefPinUse::Analog
        });
        pin.ports.push(LefPort { class: None, layers: vec![layer("met2", &shapes)] });
        block.pins.push(pin);
    }

    // Local interconnect and metal 1 are covered whole; metal 2 carries only pins
    let li = cell.drawing.bounds_on(crate::rules::LI);
    let met1 = cell.drawing.bounds_on(crate::rules::MET1);
    for (name, bounds) in [("li1", li), ("met1", met1)] {
        if let Some(bounds) = bounds {
            block.obs.push(layer(name, &[bounds]));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    library
}

pub fn write(cell: &Cell, description: &Description, path: &Path) -> Result<(), String> {
    library(cell, description)
        .save(path)
        .map_err(|error| format!("{}: cannot write LEF: {error:?}", path.display()))
}
