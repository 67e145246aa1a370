//! Netlist views written from the same block: the ngspice netlist
//! (X-prefixed kit subcircuits, no .lib/.include) and the LVS netlist (CDL
//! with M/C element letters) that the kit's KLayout LVS deck reads.

use std::fmt::Write as _;
use std::path::Path;

use crate::block::Block;

/// Which netlist dialect.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavor {
    /// ngspice: every kit device is a subcircuit, so `X` + device name.
    Ngspice,
    /// LVS (CDL): `M` for MOS, `C` for cap_cmim (the device name already
    /// starts with its letter).
    Cdl,
}

fn subckt(b: &Block, f: Flavor, out: &mut String) {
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
        writeln!(out, "{} {} {}", i.name, i.nets.join(" "), i.cell).unwrap();
    }
    writeln!(out, ".ends {}", b.name).unwrap();
}

/// Netlist text of a block and its sub-cells (sub-cells first).
pub fn to_string(top: &Block, f: Flavor) -> String {
    let mut out = String::new();
    let what = match f {
        Flavor::Ngspice => "ngspice netlist (kit models as subcircuits; the bench loads the corner libraries)",
        Flavor::Cdl => "LVS netlist (CDL) for the kit's KLayout LVS deck",
    };
    writeln!(out, "* {} -- {}", top.name, what).unwrap();
    writeln!(out, "* written by aster-gen from the same block as the layout").unwrap();
    for b in top.cells_bottom_up() {
        writeln!(out).unwrap();
        subckt(b, f, &mut out);
    }
    out
}

pub fn write(top: &Block, f: Flavor, path: &Path) -> std::io::Result<()> {
    std::fs::write(path, to_string(top, f))
}
