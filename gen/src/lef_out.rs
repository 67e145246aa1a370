//! LEF view: CLASS BLOCK macro with SIZE, pins with their layer shapes, and
//! per-layer obstructions (the bounding box of all drawing on each routing
//! layer that is not a pin of the macro, flattened through the library with
//! every instance's orientation applied).

use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use crate::block::{Block, Direction, Use};
use crate::geom::Rect;
use crate::layers::Layer;
use crate::library::Library;

/// LEF database units per micron (matches the kit's technology LEF).
pub const LEF_DBU: u32 = 1000;

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect_geom(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

/// The lef21 library of one cell.
pub fn library(lib: &Library, cell: &str) -> Result<LefLibrary, String> {
    let b: &Block = lib.get(cell)?;
    let mut pins = Vec::new();
    for p in &b.ports {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for (l, r) in &p.pins {
            let name = l.lef_name().expect("pins are on LEF routing layers");
            match layers.iter_mut().find(|g| g.layer_name == name) {
                Some(g) => g.geometries.push(rect_geom(r)),
                None => layers.push(LefLayerGeometries {
                    layer_name: name.to_string(),
                    geometries: vec![rect_geom(r)],
                    ..Default::default()
                }),
            }
        }
        pins.push(LefPin {
            name: p.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(match p.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match p.use_ {
                Use::Signal => LefPinUse::Signal,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            ..Default::default()
        });
    }
    // Obstructions: per routing layer, the bounding box of the drawing that
    // is not covered by one of this macro's pin shapes.
    let mut obs = Vec::new();
    for l in Layer::METALS {
        let pin_rects: Vec<Rect> = b
            .ports
            .iter()
            .flat_map(|p| p.pins.iter().filter(|(pl, _)| *pl == l).map(|(_, r)| *r))
            .collect();
        let rest: Vec<Rect> = lib
            .flat_rects_on(cell, l)?
            .into_iter()
            .filter(|r| !pin_rects.iter().any(|p| p.contains(r)))
            .collect();
        if let Some(bb) = crate::geom::bbox(rest.iter()) {
            obs.push(LefLayerGeometries {
                layer_name: l.lef_name().unwrap().to_string(),
                geometries: vec![rect_geom(&bb)],
                ..Default::default()
            });
        }
    }
    let mac = LefMacro {
        name: b.name.clone(),
        pins,
        obs,
        class: Some(LefMacroClass::Block { tp: None }),
        foreign: Some(LefForeign { cell_name: b.name.clone(), pt: Some(LefPoint::new(dec(0), dec(0))), orient: None }),
        origin: Some(LefPoint::new(dec(0), dec(0))),
        size: Some((dec(b.size.0), dec(b.size.1))),
        ..Default::default()
    };
    Ok(LefLibrary {
        macros: vec![mac],
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        units: Some(LefUnits {
            database_microns: Some(LefDbuPerMicron(LEF_DBU)),
            ..Default::default()
        }),
        ..Default::default()
    })
}

/// LEF text of a cell. lef21 writes `MACRO name ;`, which LEF readers
/// (lef21's own, OpenROAD) reject: the line is rewritten to `MACRO name`.
pub fn to_string(lib: &Library, cell: &str) -> Result<String, String> {
    let text = library(lib, cell)?.to_string().map_err(|e| format!("LEF write: {e:?}"))?;
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let t = line.trim_end();
        let fixed = match t.trim_start().strip_prefix("MACRO ") {
            Some(rest) if rest.trim_end().ends_with(';') => {
                let indent = &t[..t.len() - t.trim_start().len()];
                format!("{indent}MACRO {}", rest.trim_end().trim_end_matches(';').trim_end())
            }
            _ => t.to_string(),
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    Ok(out)
}

/// Write a cell's LEF file.
pub fn write(lib: &Library, cell: &str, path: &Path) -> Result<(), String> {
    let s = to_string(lib, cell)?;
    std::fs::write(path, s).map_err(|e| format!("{}: {e}", path.display()))
}
