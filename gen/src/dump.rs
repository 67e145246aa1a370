//! Structural dump of a block: parameters, ports (with pin geometry),
//! devices and instances, as plain text for the structural golden test.

use std::fmt::Write as _;

use crate::block::Block;

pub fn dump(b: &Block) -> String {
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
        writeln!(o, "  {} {} at {} {} nets {}", i.name, i.cell, i.x, i.y, i.nets.join(" ")).unwrap();
    }
    writeln!(o, "subcells").unwrap();
    for c in &b.children {
        writeln!(o, "  {}", c.name).unwrap();
    }
    o
}
