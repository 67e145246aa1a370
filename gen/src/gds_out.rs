//! GDS view. Dates are fixed so that a rerun writes the same bytes; the
//! library is written to memory first and then to the file in one call.
//! Cells are read from the `Library`; an instance's orientation is written
//! as STRANS (reflection about the x axis, then the angle), none for R0.
//!
//! The wiring view (`wiring`, `<top>.wiring.gds`, written for a top cell
//! extracted by composition): one cell named like the top holding only the
//! top block's own shapes and labels, no instances, plus a text label of
//! its net (on the layer's text datatype, 25 on Metal1..TopMetal1 in the
//! kit's layer table, the datatype the kit LVS deck and klayout-pex read net
//! labels from) at the centre of every drawing shape that carries a net on
//! a layer that has a text datatype: the metals. Cuts, MIM and the device
//! layers have none and get no label.

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem,
};

use crate::block::{Block, Label};
use crate::geom::{Orient, Rect};
use crate::library::Library;
use crate::layers::Purpose;

/// Library name written into every GDS file.
pub const LIB_NAME: &str = "aster";

/// The fixed modification/access date of every record (2024-01-01 00:00:00;
/// GDSII counts years from 1900).
pub fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 124, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

fn pt(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(
        i32::try_from(x).expect("coordinate fits GDS i32"),
        i32::try_from(y).expect("coordinate fits GDS i32"),
    )
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        // closed: the last point repeats the first
        xy: vec![pt(r.x0, r.y0), pt(r.x1, r.y0), pt(r.x1, r.y1), pt(r.x0, r.y1), pt(r.x0, r.y0)],
        ..Default::default()
    })
}

fn text(lb: &Label) -> GdsElement {
    let (l, tt) = lb.layer.gds(Purpose::Text);
    GdsElement::GdsTextElem(GdsTextElem {
        string: lb.text.clone(),
        layer: l,
        texttype: tt,
        xy: pt(lb.x, lb.y),
        ..Default::default()
    })
}

/// The block's own shapes and labels, no instances.
fn own_struct(b: &Block) -> GdsStruct {
    let mut s = GdsStruct::new(b.name.clone());
    for sh in &b.shapes {
        let (l, dt) = sh.layer.gds(sh.purpose);
        s.elems.push(boundary(l, dt, &sh.rect));
    }
    s.elems.extend(b.labels.iter().map(text));
    s
}

fn gds_struct(b: &Block) -> GdsStruct {
    let mut s = own_struct(b);
    for inst in &b.instances {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.name.clone(),
            xy: pt(inst.x, inst.y),
            strans: strans(inst.orient),
            ..Default::default()
        }));
    }
    s
}

/// STRANS of an orientation (none for R0).
pub fn strans(o: Orient) -> Option<GdsStrans> {
    if o == Orient::R0 {
        return None;
    }
    let (reflected, angle) = o.gds_strans();
    Some(GdsStrans {
        reflected,
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle: if angle == 0.0 { None } else { Some(angle) },
    })
}

/// The GDS library of a cell and all its sub-cells (children first).
pub fn library(lib: &Library, top: &str) -> Result<GdsLibrary, String> {
    let mut g = GdsLibrary::new(LIB_NAME);
    for b in lib.cells_under(top)? {
        g.structs.push(gds_struct(b));
    }
    g.set_all_dates(fixed_date());
    Ok(g)
}

/// GDS bytes of a cell.
pub fn to_bytes(lib: &Library, top: &str) -> Result<Vec<u8>, String> {
    let mut buf = Vec::new();
    library(lib, top)?.write(&mut buf).map_err(|e| format!("GDS encoding of {top}: {e:?}"))?;
    Ok(buf)
}

/// Write a cell's GDS file (the cell and its sub-cells).
pub fn write(lib: &Library, top: &str, path: &Path) -> Result<(), String> {
    std::fs::write(path, to_bytes(lib, top)?).map_err(|e| format!("{}: {e}", path.display()))
}

/// File name suffix of the wiring view: `<top>.wiring.gds`.
pub const WIRING_SUFFIX: &str = ".wiring.gds";

/// The net labels of the wiring view: one a drawing shape that carries a
/// net on a layer with a text datatype, at the shape's centre, in shape order.
pub fn wiring_labels(b: &Block) -> Vec<Label> {
    b.shapes
        .iter()
        .filter(|sh| sh.purpose == Purpose::Drawing && sh.layer.def().text.is_some())
        .filter_map(|sh| {
            sh.net.as_ref().map(|n| Label { layer: sh.layer, text: n.clone(), x: sh.rect.cx(), y: sh.rect.cy() })
        })
        .collect()
}

/// The wiring view of a cell: one cell of the same name with the cell's
/// own shapes and labels and `wiring_labels`, no instances (module doc).
pub fn wiring_library(lib: &Library, cell: &str) -> Result<GdsLibrary, String> {
    let b = lib.get(cell)?;
    let mut s = own_struct(b);
    s.elems.extend(wiring_labels(b).iter().map(text));
    let mut g = GdsLibrary::new(LIB_NAME);
    g.structs.push(s);
    g.set_all_dates(fixed_date());
    Ok(g)
}

/// Write the wiring view of a cell.
pub fn write_wiring(lib: &Library, cell: &str, path: &Path) -> Result<(), String> {
    let mut buf = Vec::new();
    wiring_library(lib, cell)?.write(&mut buf).map_err(|e| format!("GDS encoding of the wiring of {cell}: {e:?}"))?;
    std::fs::write(path, buf).map_err(|e| format!("{}: {e}", path.display()))
}
