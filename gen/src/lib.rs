//! aster-gen: the layout, netlist and abstract generator of the aster-rail
//! switched-capacitor PA slice on IHP SG13G2.
//!
//! One `Block` per cell carries shapes, ports, devices and instances; the
//! GDS, LEF, ngspice, CDL, manifest and structural-dump writers all read
//! that one object.

pub mod block;
pub mod cells;
pub mod devices;
pub mod dump;
pub mod gds_out;
pub mod geom;
pub mod kit;
pub mod layers;
pub mod lef_out;
pub mod logic;
pub mod manifest;
pub mod netlist_out;
pub mod params;
pub mod rules;

use std::path::Path;

use block::Block;
use params::ValidParams;

/// The two cells of a design: (unit, slice).
pub fn build(p: &ValidParams) -> (Block, Block) {
    let (unit, _) = cells::unit_cell(p);
    let slice = cells::slice_cell(p);
    (unit, slice)
}

/// Load, check and build from a parameter file (reads the kit's cap model).
pub fn load_valid(params_path: &Path) -> Result<ValidParams, String> {
    let f = params::load(params_path).map_err(|e| e.to_string())?;
    let kit = kit::kit_root().map_err(|e| e.to_string())?;
    let cap = kit::CapModel::from_kit(&kit).map_err(|e| e.to_string())?;
    ValidParams::new(&f, &cap).map_err(|e| e.to_string())
}

/// Write every view of one block into `out`: C.gds, C.lef, C.spice, C.cdl, C.json.
pub fn write_views(b: &Block, p: &ValidParams, cells_per_side: Option<i64>, out: &Path) -> Result<(), String> {
    let io = |e: std::io::Error| e.to_string();
    let base = out.join(&b.name);
    gds_out::write(b, &base.with_extension("gds")).map_err(io)?;
    lef_out::write(b, &base.with_extension("lef"))?;
    netlist_out::write(b, netlist_out::Flavor::Ngspice, &base.with_extension("spice")).map_err(io)?;
    netlist_out::write(b, netlist_out::Flavor::Cdl, &base.with_extension("cdl")).map_err(io)?;
    std::fs::write(base.with_extension("json"), manifest::to_string(b, p.cap_side_nm, cells_per_side)).map_err(io)?;
    Ok(())
}
