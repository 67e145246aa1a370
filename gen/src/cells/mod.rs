//! The cells of a design, one module a cell, and the library that holds
//! them: `unit` (an inverter switching the bottom plate of one cap_cmim),
//! `gcell` (the gated unit cell: the unit and its switch drivers),
//! `slice` (the differential slice), `stdcells` (sized INV and NAND2 in
//! one row frame, added by the cells that use them) and `decoder` (the
//! thermometer decoder built from them).

pub mod array;
pub mod decoder;
pub mod gcell;
pub mod slice;
pub mod stdcells;
pub mod unit;

use serde_json::{json, Value};

use crate::library::Library;
use crate::params::ValidParams;

pub use gcell::gated_cell;
pub use slice::slice_cell;
pub use unit::unit_cell;

/// Height of the Metal1 supply rails (floor-plan choice).
pub const RAIL_H: i64 = 1000;

/// Unit-cell port names, in netlist order.
pub const UNIT_PORTS: [&str; 5] = ["GP", "GN", "TOP", "VDD", "VSS"];
/// Internal net of the bottom plate (inverter output).
pub const BOT_NET: &str = "BOT";

/// Side names of the slice and the suffix of their nets.
pub const SIDES: [(&str, &str); 2] = [("P", "_P"), ("N", "_N")];

/// Every cell of the design in one library, each after the cells it places.
pub fn library(p: &ValidParams) -> Result<Library, String> {
    let mut lib = Library::new();
    let unit = lib.add(unit_cell(p))?;
    let cell = gated_cell(p, &mut lib, &unit)?;
    let cell = lib.add(cell)?;
    let (inv, nand) = decoder::gate_cells(p);
    let (inv, nand) = (lib.add(inv)?, lib.add(nand)?);
    let dec = lib.add(decoder::decoder_cell(p, &inv, &nand)?)?;
    if p.array.is_some() {
        let top = array::array_cell(p, &lib, &cell, &dec)?;
        lib.add(top)?;
    } else {
        lib.add(slice_cell(p, &cell, &dec)?)?;
    }
    Ok(lib)
}

/// Design facts a cell's manifest carries besides what the cell holds:
/// the cap side of the design, and for the top cell its cells a side and
/// the parts its ports play in the benches (`slice::bench_roles`,
/// `array::bench_roles`).
pub fn manifest_extra(p: &ValidParams, cell: &str) -> Vec<(String, Value)> {
    let mut v = vec![("cap_side_nm".to_string(), json!(p.cap_side_nm))];
    if cell == p.top_name {
        v.push(("cells_per_side".to_string(), json!(p.cells_per_side)));
        let roles = match &p.array {
            Some(a) => array::bench_roles(p.cells_per_side as usize, a),
            None => slice::bench_roles(p.cells_per_side as usize),
        };
        v.push(("bench_roles".to_string(), roles));
    }
    v
}
