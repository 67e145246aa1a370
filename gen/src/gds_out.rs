//! GDS view. Dates are fixed so that a rerun writes the same bytes; the
//! library is written to memory first and then to the file in one call.

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem,
};

use crate::block::Block;
use crate::geom::Rect;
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

fn gds_struct(b: &Block) -> GdsStruct {
    let mut s = GdsStruct::new(b.name.clone());
    for sh in &b.shapes {
        let (l, dt) = sh.layer.gds(sh.purpose);
        s.elems.push(boundary(l, dt, &sh.rect));
    }
    for lb in &b.labels {
        let (l, tt) = lb.layer.gds(Purpose::Text);
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: lb.text.clone(),
            layer: l,
            texttype: tt,
            xy: pt(lb.x, lb.y),
            ..Default::default()
        }));
    }
    for inst in &b.instances {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.clone(),
            xy: pt(inst.x, inst.y),
            ..Default::default()
        }));
    }
    s
}

/// The GDS library of a block and all its sub-cells (children first).
pub fn library(top: &Block) -> GdsLibrary {
    let mut lib = GdsLibrary::new(LIB_NAME);
    for b in top.cells_bottom_up() {
        lib.structs.push(gds_struct(b));
    }
    lib.set_all_dates(fixed_date());
    lib
}

/// GDS bytes of a block.
pub fn to_bytes(top: &Block) -> Vec<u8> {
    let mut buf = Vec::new();
    library(top).write(&mut buf).expect("GDS encoding to memory");
    buf
}

/// Write a block's GDS file.
pub fn write(top: &Block, path: &Path) -> std::io::Result<()> {
    std::fs::write(path, to_bytes(top))
}
