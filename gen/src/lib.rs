//! aster-gen: the layout, netlist and abstract generator of the aster-rail
//! switched-capacitor PA slice on IHP SG13G2.
//!
//! One `Block` per cell carries shapes, ports, devices and instances; the
//! finished blocks sit in one `Library` of unique cells, and the GDS, LEF,
//! ngspice, CDL, manifest and dump writers all read the cells from it.
//! `place` and `route` hold the placement and routing helpers cells are
//! built with; `cells` has one module a cell.

pub mod block;
pub mod cells;
pub mod devices;
pub mod dump;
pub mod gds_out;
pub mod geom;
pub mod kit;
pub mod layers;
pub mod lef_out;
pub mod library;
pub mod logic;
pub mod manifest;
pub mod netlist_out;
pub mod params;
pub mod place;
pub mod route;
pub mod rules;

use std::path::{Path, PathBuf};

use library::Library;
use params::{ExtractionMode, ValidParams};
use serde_json::{json, Value};

/// Every cell of a design, in one library.
pub fn build(p: &ValidParams) -> Result<Library, String> {
    cells::library(p)
}

/// Load, check and build from a parameter file (reads the kit's cap model).
pub fn load_valid(params_path: &Path) -> Result<ValidParams, String> {
    let f = params::load(params_path).map_err(|e| e.to_string())?;
    let kit = kit::kit_root().map_err(|e| e.to_string())?;
    let cap = kit::CapModel::from_kit(&kit).map_err(|e| e.to_string())?;
    ValidParams::new(&f, &cap).map_err(|e| e.to_string())
}

/// Write every view of one cell of the library into `out`: C.gds (with its
/// sub-cells), C.lef, C.spice, C.cdl, C.json (with the design facts `extra`).
pub fn write_views(
    lib: &Library,
    cell: &str,
    extra: &[(String, serde_json::Value)],
    out: &Path,
) -> Result<(), String> {
    let base = out.join(cell);
    gds_out::write(lib, cell, &base.with_extension("gds"))?;
    lef_out::write(lib, cell, &base.with_extension("lef"))?;
    netlist_out::write(lib, cell, netlist_out::Flavor::Ngspice, &base.with_extension("spice"))?;
    netlist_out::write(lib, cell, netlist_out::Flavor::Cdl, &base.with_extension("cdl"))?;
    let json = manifest::to_string(lib, cell, extra)?;
    std::fs::write(base.with_extension("json"), json).map_err(|e| format!("{}: {e}", out.display()))?;
    Ok(())
}

/// Design facts of a cell's manifest: `cells::manifest_extra`, and for the
/// top cell how the sign-off extracts it ("extraction": "flat" or
/// "composed", from `[extraction] mode`).
pub fn manifest_extra(p: &ValidParams, cell: &str) -> Vec<(String, Value)> {
    let mut v = cells::manifest_extra(p, cell);
    if cell == p.top_name {
        v.push(("extraction".to_string(), json!(p.extraction.as_str())));
    }
    v
}

/// The top cell's wiring view `<top>.wiring.gds` (`gds_out::write_wiring`)
/// when the top is extracted by composition; returns its path. For a flat
/// extraction a wiring view left by an earlier run is removed (None).
pub fn write_wiring_view(lib: &Library, p: &ValidParams, out: &Path) -> Result<Option<PathBuf>, String> {
    let path = out.join(format!("{}{}", p.top_name, gds_out::WIRING_SUFFIX));
    match p.extraction {
        ExtractionMode::Composed => {
            gds_out::write_wiring(lib, &p.top_name, &path)?;
            Ok(Some(path))
        }
        ExtractionMode::Flat => {
            if path.is_file() {
                std::fs::remove_file(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            }
            Ok(None)
        }
    }
}

/// The file extensions `write_views` writes, one file a cell each.
pub const VIEW_EXTENSIONS: [&str; 5] = ["gds", "lef", "spice", "cdl", "json"];

/// Remove from `out` the view files (`VIEW_EXTENSIONS`, top level only) of
/// cells that are not in the library: views a former parameter set wrote
/// (a standard cell of another size, say) would otherwise be signed off as
/// if they were part of the design. Returns the removed files' names,
/// sorted; other files and folders are left alone. A wiring view
/// `<cell>.wiring.gds` counts as a view of `<cell>`.
pub fn remove_stale_views(lib: &Library, out: &Path) -> Result<Vec<String>, String> {
    let names: std::collections::BTreeSet<&str> = lib.cells().map(|b| b.name.as_str()).collect();
    let mut removed = Vec::new();
    let entries = std::fs::read_dir(out).map_err(|e| format!("{}: {e}", out.display()))?;
    for entry in entries {
        let path = entry.map_err(|e| format!("{}: {e}", out.display()))?.path();
        if !path.is_file() {
            continue;
        }
        let (Some(stem), Some(ext)) = (path.file_stem().and_then(|s| s.to_str()), path.extension().and_then(|s| s.to_str()))
        else {
            continue;
        };
        let cell = if ext == "gds" { stem.strip_suffix(".wiring").unwrap_or(stem) } else { stem };
        if VIEW_EXTENSIONS.contains(&ext) && !names.contains(cell) {
            std::fs::remove_file(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            removed.push(path.file_name().unwrap().to_string_lossy().into_owned());
        }
    }
    removed.sort();
    Ok(removed)
}
