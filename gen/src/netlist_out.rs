//! Netlist views written from the same block: the ngspice netlist
//! (X-prefixed kit subcircuits, no .lib/.include) and the LVS netlist (CDL
//! with M/C element letters) that the kit's KLayout LVS deck reads. Cells
//! come from the `Library`; an instance's nets follow its cell's port order.

use std::fmt::Write as _;
use std::path::Path;

use crate::block::Block;
use crate::library::Library;

/// Which netlist dialect.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavor {
    /// ngspice: every kit device is a subcircuit, so `X` + device name.
    Ngspice,
    /// LVS (CDL): `M` for MOS, `C` for cap_cmim (the device name already
    /// starts with its letter).
    Cdl,
}

fn subckt(b: &Block, f: Flavor, out: &mut String) -> Result<(), String> {
    let ports: Vec<&str> = b.ports.iter().map(|p| p.name.as_str()).collect();
    writeln!(out, ".subckt {} {}", b.name, ports.join(" ")).unwrap();
    for d in &b.devices {
        let name = match f {
            Flavor::Ngspice => format!("X{}", d.name),
            Flavor::Cdl => d.name.clone(),
        };
        writeln!(out, "{} {} {} {}", name, d.nets.join(" "), d.model.name(), d.param_str()).unwrap();
    }
    for i in &b.instances {
        let nets = i.nets().map_err(|e| format!("cell {}: {e}", b.name))?;
        writeln!(out, "{} {} {}", i.name, nets.join(" "), i.cell.name).unwrap();
    }
    writeln!(out, ".ends {}", b.name).unwrap();
    Ok(())
}

/// Netlist text of a cell and its sub-cells (sub-cells first).
pub fn to_string(lib: &Library, top: &str, f: Flavor) -> Result<String, String> {
    let mut out = String::new();
    let what = match f {
        Flavor::Ngspice => "ngspice netlist (kit models as subcircuits; the bench loads the corner libraries)",
        Flavor::Cdl => "LVS netlist (CDL) for the kit's KLayout LVS deck",
    };
    writeln!(out, "* {} -- {}", top, what).unwrap();
    writeln!(out, "* written by aster-gen from the same block as the layout").unwrap();
    for b in lib.cells_under(top)? {
        writeln!(out).unwrap();
        subckt(b, f, &mut out)?;
    }
    Ok(out)
}

pub fn write(lib: &Library, top: &str, f: Flavor, path: &Path) -> Result<(), String> {
    std::fs::write(path, to_string(lib, top, f)?).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::block::{Direction, Instance, Use};
    use crate::geom::Rect;
    use crate::layers::Layer;

    /// Connections given in any order come out in the cell's port order.
    #[test]
    fn instance_nets_follow_the_cells_port_order() {
        let mut lib = Library::new();
        let mut c = Block::new("inv");
        for (k, p) in ["A", "Y", "VDD", "VSS"].iter().enumerate() {
            let r = Rect::from_size(1000 * k as i64, 0, 500, 500);
            c.draw(Layer::Metal1, r);
            c.add_port(p, Direction::Inout, Use::Signal, Layer::Metal1, r);
        }
        let c = lib.add(c).unwrap();
        let mut top = Block::new("top");
        top.add_instance(Instance::new("X1", &c, [("VSS", "gnd"), ("Y", "out"), ("VDD", "vdd"), ("A", "in")]))
            .unwrap();
        lib.add(top).unwrap();
        for f in [Flavor::Ngspice, Flavor::Cdl] {
            let t = to_string(&lib, "top", f).unwrap();
            assert!(t.contains("\nX1 in out vdd gnd inv\n"), "{t}");
            assert!(t.find(".subckt inv A Y VDD VSS").unwrap() < t.find(".subckt top").unwrap());
        }
    }
}
