//! Text dumps of a cell for the golden tests, read through the `Library`:
//! the structural dump (parameters, ports with pin geometry, devices,
//! instances with orientation and connections) and the flattened geometry
//! (every shape of the cell and its sub-cells, orientations applied).

use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::geom::{bbox, Rect};
use crate::layers::{Layer, Purpose};
use crate::library::Library;

pub fn dump(lib: &Library, cell: &str) -> Result<String, String> {
    let b = lib.get(cell)?;
    let mut o = String::new();
    writeln!(o, "cell {}", b.name).unwrap();
    writeln!(o, "size_nm {} {}", b.size.0, b.size.1).unwrap();
    writeln!(o, "params").unwrap();
    for (k, v) in &b.params {
        writeln!(o, "  {k} = {v}").unwrap();
    }
    writeln!(o, "ports").unwrap();
    for p in &b.ports {
        write!(o, "  {} {} {}", p.name, p.direction.as_str(), p.use_.as_str()).unwrap();
        for (l, r) in &p.pins {
            write!(o, " {}[{} {} {} {}]", l.name(), r.x0, r.y0, r.x1, r.y1).unwrap();
        }
        writeln!(o).unwrap();
    }
    writeln!(o, "devices").unwrap();
    for d in &b.devices {
        writeln!(o, "  {} {} {} {}", d.name, d.model.name(), d.nets.join(" "), d.param_str()).unwrap();
    }
    writeln!(o, "instances").unwrap();
    for i in &b.instances {
        let conns: Vec<String> = i
            .cell
            .ports
            .iter()
            .map(|p| format!("{}={}", p.name, i.net(&p.name).unwrap_or("?")))
            .collect();
        writeln!(o, "  {} {} at {} {} {} {}", i.name, i.cell.name, i.x, i.y, i.orient.name(), conns.join(" ")).unwrap();
    }
    writeln!(o, "subcells").unwrap();
    for c in lib.cells_under(cell)? {
        if c.name != b.name {
            writeln!(o, "  {}", c.name).unwrap();
        }
    }
    Ok(o)
}

/// 64-bit FNV-1a of a text: a short, stable fingerprint for the golden
/// (it detects change; it is no security digest).
pub fn fnv1a64(s: &str) -> u64 {
    let mut h: u64 = 0xcbf2_9ce4_8422_2325;
    for b in s.bytes() {
        h ^= b as u64;
        h = h.wrapping_mul(0x0000_0100_0000_01b3);
    }
    h
}

fn purpose_name(p: Purpose) -> &'static str {
    match p {
        Purpose::Drawing => "drawing",
        Purpose::Pin => "pin",
        Purpose::Text => "text",
    }
}

/// The flattened geometry of a cell: per layer and purpose (sorted), the
/// rectangle count, bounding box and FNV-1a digest of the sorted rectangle
/// list ("x0 y0 x1 y1" lines); for a cell without instances the list itself
/// follows. Orientations of instances are applied.
pub fn flat(lib: &Library, cell: &str) -> Result<String, String> {
    let b = lib.get(cell)?;
    let mut by: BTreeMap<(Layer, Purpose), Vec<Rect>> = BTreeMap::new();
    for s in lib.flat_shapes(cell)? {
        by.entry((s.layer, s.purpose)).or_default().push(s.rect);
    }
    let leaf = b.instances.is_empty();
    let mut o = String::new();
    writeln!(o, "cell {} flattened ({})", b.name, if leaf { "leaf: every rectangle" } else { "counts and digests" })
        .unwrap();
    for ((l, p), rects) in by.iter_mut() {
        rects.sort();
        let list: String = rects.iter().map(|r| format!("{} {} {} {}\n", r.x0, r.y0, r.x1, r.y1)).collect();
        let bb = bbox(rects.iter()).expect("non-empty");
        writeln!(
            o,
            "{}.{} count {} bbox {} {} {} {} fnv1a64 {:016x}",
            l.name(),
            purpose_name(*p),
            rects.len(),
            bb.x0,
            bb.y0,
            bb.x1,
            bb.y1,
            fnv1a64(&list)
        )
        .unwrap();
        if leaf {
            for line in list.lines() {
                writeln!(o, "  {line}").unwrap();
            }
        }
    }
    Ok(o)
}

#[cfg(test)]
mod tests {
    #[test]
    fn fnv_reference_values() {
        // FNV-1a 64 reference values (the empty string is the offset basis)
        assert_eq!(super::fnv1a64(""), 0xcbf29ce484222325);
        assert_eq!(super::fnv1a64("a"), 0xaf63dc4c8601ec8c);
    }
}
