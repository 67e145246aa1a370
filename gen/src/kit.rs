//! What the generator reads from the process kit: the cap_cmim model's area
//! and perimeter terms. Found as `aster/paths.py` finds the kit:
//! `$PDK_ROOT/ihp-sg13g2` with PDK_ROOT defaulting to /opt/pdk.

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub struct KitError(pub String);
impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.0)
    }
}
impl std::error::Error for KitError {}

/// `$PDK_ROOT/ihp-sg13g2`, which must exist.
pub fn kit_root() -> Result<PathBuf, KitError> {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let kit = Path::new(&root).join("ihp-sg13g2");
    if !kit.is_dir() {
        return Err(KitError(format!(
            "process kit not found: {} (set PDK_ROOT)",
            kit.display()
        )));
    }
    Ok(kit)
}

/// The cap_cmim capacitance model: C = area * A + perimeter * P, w and l in um.
#[derive(Clone, Debug, PartialEq)]
pub struct CapModel {
    /// Area term in fF/um2 (`cap_carea` of the typical corner).
    pub area_ff_per_um2: f64,
    /// Perimeter term in fF/um (`CJSW` of the `cmim_core` model).
    pub perim_ff_per_um: f64,
    /// Where the two numbers were read.
    pub source: String,
}

fn parse_spice_number(s: &str) -> Option<f64> {
    s.trim().trim_matches('\'').parse::<f64>().ok()
}

impl CapModel {
    /// Read the model from the kit's ngspice library:
    /// `cornerCAP.lib` section `cap_typ` (`.param cap_carea = ...`, F/um2) and
    /// `capacitors_mod.lib` model `cmim_core` (`CJSW=...`, F/um).
    pub fn from_kit(kit: &Path) -> Result<CapModel, KitError> {
        let models = kit.join("libs.tech/ngspice/models");
        let corner = models.join("cornerCAP.lib");
        let modlib = models.join("capacitors_mod.lib");
        let ctext = std::fs::read_to_string(&corner)
            .map_err(|e| KitError(format!("cannot read {}: {e}", corner.display())))?;
        let mtext = std::fs::read_to_string(&modlib)
            .map_err(|e| KitError(format!("cannot read {}: {e}", modlib.display())))?;
        // cap_carea inside `.LIB cap_typ` ... `.ENDL cap_typ`
        let mut in_typ = false;
        let mut carea = None;
        for line in ctext.lines() {
            let l = line.trim();
            let low = l.to_ascii_lowercase();
            if low.starts_with(".lib cap_typ") && low.split_whitespace().nth(1) == Some("cap_typ") {
                in_typ = true;
                continue;
            }
            if low.starts_with(".endl") {
                in_typ = false;
                continue;
            }
            if in_typ && low.starts_with(".param") && low.contains("cap_carea") {
                if let Some(v) = l.split('=').nth(1) {
                    carea = parse_spice_number(v);
                }
            }
        }
        let carea = carea.ok_or_else(|| {
            KitError(format!("no `.param cap_carea` in section cap_typ of {}", corner.display()))
        })?;
        let mut cjsw = None;
        for line in mtext.lines() {
            let low = line.to_ascii_lowercase();
            if low.trim_start().starts_with(".model cmim_core") {
                for tok in low.replace(['(', ')'], " ").split_whitespace() {
                    if let Some(v) = tok.strip_prefix("cjsw=") {
                        cjsw = parse_spice_number(v);
                    }
                }
            }
        }
        let cjsw = cjsw.ok_or_else(|| {
            KitError(format!("no CJSW in `.model cmim_core` of {}", modlib.display()))
        })?;
        Ok(CapModel {
            area_ff_per_um2: carea * 1e15,
            perim_ff_per_um: cjsw * 1e15,
            source: format!(
                "cap_carea (section cap_typ) of {} and CJSW of cmim_core in {}",
                corner.display(),
                modlib.display()
            ),
        })
    }

    /// Capacitance in fF of a w x l um plate.
    pub fn cap_ff(&self, w_um: f64, l_um: f64) -> f64 {
        self.area_ff_per_um2 * w_um * l_um + self.perim_ff_per_um * 2.0 * (w_um + l_um)
    }

    /// Side in um of the square plate with capacitance `c_ff`: the positive
    /// root of A s^2 + 4 P s - C = 0.
    pub fn square_side_um(&self, c_ff: f64) -> f64 {
        let a = self.area_ff_per_um2;
        let b = 4.0 * self.perim_ff_per_um;
        (-b + (b * b + 4.0 * a * c_ff).sqrt()) / (2.0 * a)
    }
}
