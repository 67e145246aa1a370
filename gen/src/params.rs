//! Typed design parameters read from params/<design>.toml, checked once, at
//! construction, against the kit's limits. A `ValidParams` can only be made
//! by `ValidParams::new`, so every generator downstream sees checked values.

use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::geom::snap_nearest;
use crate::kit::CapModel;
use crate::rules::{self, Rule};

/// The whole parameter file. `[bench]` belongs to the Python benches and is
/// kept as an opaque table.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ParamsFile {
    pub design: DesignSection,
    pub unit: UnitSection,
    pub array: ArraySection,
    pub drivers: DriversSection,
    pub decoder: DecoderSection,
    /// How the sign-off extracts the top cell; absent: flat.
    #[serde(default)]
    pub extraction: Option<ExtractionSection>,
    #[serde(default)]
    pub grid: Option<GridSection>,
    #[serde(default)]
    pub bench: toml::Table,
}

/// `[extraction] mode = "flat" | "composed"`: the top cell extracted flat
/// (klayout-pex on the whole flattened layout), or composed from each
/// placed cell's own extraction and the extraction of the top's own
/// wiring (`<top>.wiring.gds`, which the generator then writes).
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ExtractionSection {
    pub mode: String,
}

/// Checked extraction mode of the top cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ExtractionMode {
    Flat,
    Composed,
}

impl ExtractionMode {
    pub const ALL: [ExtractionMode; 2] = [ExtractionMode::Flat, ExtractionMode::Composed];
    /// The name in the parameter file and in the top cell's manifest.
    pub fn as_str(self) -> &'static str {
        match self {
            ExtractionMode::Flat => "flat",
            ExtractionMode::Composed => "composed",
        }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DesignSection {
    /// Top cell (the slice).
    pub name: String,
    /// Unit cell (switch inverter and cap).
    pub unit_name: String,
    /// Gated unit cell (unit cell plus its switch drivers).
    pub cell_name: String,
    /// Thermometer decoder.
    pub decoder_name: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnitSection {
    pub nmos_finger_w_nm: i64,
    pub nmos_fingers: i64,
    pub pmos_finger_w_nm: i64,
    pub pmos_fingers: i64,
    pub l_nm: i64,
    pub cap_ff: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArraySection {
    pub cells_per_side: i64,
    /// Rows of cells a side of the array laid out whole (`cells::array`);
    /// absent: the slice (one row of both sides, `cells::slice`).
    #[serde(default)]
    pub rows: Option<i64>,
}

/// Supply grid of the array (`cells::array`): widths of its straps.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridSection {
    /// TopMetal2 bus of VDD and of VSS along each row.
    pub bus_w_nm: i64,
    /// TopMetal2 bus of VDRV along each row (it lies between the phase
    /// lines and the VSS bus, which leaves it less room).
    pub vdrv_bus_w_nm: i64,
    /// TopMetal1 spine of each rail at each end of the rows.
    pub spine_w_nm: i64,
    /// TopMetal2 strap of each rail along the bottom edge (the rail's pin).
    pub strap_w_nm: i64,
    /// TopMetal1 bar of each output joining the rows' top plates.
    pub top_bar_w_nm: i64,
    /// TopMetal1 strap of each output along the top edge (its pin).
    pub top_strap_w_nm: i64,
}

/// One logic gate's transistor sizes: every nMOS of the gate has the
/// first size, every pMOS the second (a NAND2's series nMOS and parallel
/// pMOS alike).
#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GateSection {
    pub n_finger_w_nm: i64,
    pub n_fingers: i64,
    pub p_finger_w_nm: i64,
    pub p_fingers: i64,
    pub l_nm: i64,
}

/// The switch drivers of the gated cell: per path NAND2(EN, phase) and two
/// inverters, supplied from the driver rail.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DriversSection {
    pub p_nand: GateSection,
    pub p_inv1: GateSection,
    pub p_inv2: GateSection,
    pub n_nand: GateSection,
    pub n_inv1: GateSection,
    pub n_inv2: GateSection,
}

/// The thermometer decoder: rows x cols arrangement of the cells of a side
/// and the size of its gates.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DecoderSection {
    pub rows: i64,
    pub cols: i64,
    pub gate: GateSection,
}

/// A parameter that breaks a limit; the message names the limit.
#[derive(Clone, Debug, PartialEq)]
pub struct ParamError(pub String);
impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.0)
    }
}
impl std::error::Error for ParamError {}

/// Largest W per finger of the lv MOS devices: the upper end of the gate
/// widths the models' effective channel width is extracted from
/// ("SG13G2 Process Specification, Rev. 1.2", A.h1: 0.15 um to 10.0 um).
pub const MOS_FINGER_W_MAX_NM: i64 = 10_000;
/// Citation for `MOS_FINGER_W_MAX_NM`.
pub const MOS_FINGER_W_MAX_CITE: &str =
    "10.0 um, upper gate width of the effective channel width extraction; SG13G2 Process Specification, Rev. 1.2, A.h1";

/// Smallest W per finger this generator draws: one Cont (Cnt.a) with the
/// Activ enclosure Cnt.c on both sides.
pub const GEN_FINGER_W_MIN_NM: i64 = rules::CNT_A.v + 2 * rules::CNT_C.v;

/// Largest finger count this generator accepts (a sanity bound on the
/// parameter file, not a kit rule).
pub const GEN_FINGERS_MAX: i64 = 256;

/// Checked parameters plus the values derived from them.
#[derive(Clone, Debug)]
pub struct ValidParams {
    pub top_name: String,
    pub unit_name: String,
    pub nmos: MosParams,
    pub pmos: MosParams,
    pub cap_ff: f64,
    /// Side of the square cap_cmim plate in nm, on the drawing grid.
    pub cap_side_nm: i64,
    /// Capacitance of that plate by the kit model, fF.
    pub cap_drawn_ff: f64,
    pub cap_model: CapModel,
    pub cells_per_side: i64,
    pub cell_name: String,
    pub decoder_name: String,
    pub drivers: DriverParams,
    pub decoder: DecoderParams,
    /// How the top cell is extracted (`[extraction] mode`, flat when absent).
    pub extraction: ExtractionMode,
    /// The array laid out whole (rows a side and its supply grid); None: the slice.
    pub array: Option<ArrayParams>,
}

/// Checked arrangement of the array laid out whole.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ArrayParams {
    /// Rows of cells a side.
    pub rows: usize,
    /// Cells a row a side (cells_per_side / rows).
    pub cols: usize,
    pub bus_w: i64,
    pub vdrv_bus_w: i64,
    pub spine_w: i64,
    pub strap_w: i64,
    pub top_bar_w: i64,
    pub top_strap_w: i64,
}

/// One gate's checked sizes: every nMOS of the gate, every pMOS.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GateSize {
    pub n: MosParams,
    pub p: MosParams,
}

/// Checked driver sizes, per path (p: to the pMOS switch gate, n: to the
/// nMOS switch gate) and stage.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DriverParams {
    pub p_nand: GateSize,
    pub p_inv1: GateSize,
    pub p_inv2: GateSize,
    pub n_nand: GateSize,
    pub n_inv1: GateSize,
    pub n_inv2: GateSize,
}

/// Checked decoder arrangement (rows * cols = cells a side) and gate size.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DecoderParams {
    pub rows: usize,
    pub cols: usize,
    pub gate: GateSize,
}

/// One transistor's parameters.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosParams {
    pub finger_w_nm: i64,
    pub fingers: i64,
    pub l_nm: i64,
}

impl MosParams {
    pub fn total_w_nm(&self) -> i64 {
        self.finger_w_nm * self.fingers
    }
}

fn on_grid(what: &str, v: i64) -> Result<(), ParamError> {
    if v.rem_euclid(rules::GRID.v) != 0 {
        return Err(ParamError(format!(
            "{what} = {v} nm is off the drawing grid {}",
            rules::GRID.cite()
        )));
    }
    Ok(())
}

fn at_least(what: &str, v: i64, r: &Rule) -> Result<(), ParamError> {
    if v < r.v {
        return Err(ParamError(format!(
            "{what} = {v} nm is below the minimum {}",
            r.cite()
        )));
    }
    Ok(())
}

fn check_mos(dev: &str, w: i64, nf: i64, l: i64, lmin: &Rule) -> Result<MosParams, ParamError> {
    on_grid(&format!("{dev} l_nm"), l)?;
    if l < lmin.v {
        return Err(ParamError(format!(
            "{dev} l_nm = {l} nm is below the minimum gate length {}",
            lmin.cite()
        )));
    }
    if nf < 1 {
        return Err(ParamError(format!(
            "{dev} fingers = {nf}: a transistor needs at least 1 finger"
        )));
    }
    if nf > GEN_FINGERS_MAX {
        return Err(ParamError(format!(
            "{dev} fingers = {nf} is above the generator's bound of {GEN_FINGERS_MAX}"
        )));
    }
    on_grid(&format!("{dev} finger_w_nm"), w)?;
    at_least(&format!("{dev} finger_w_nm (W per finger)"), w, &rules::ACT_A)?;
    if w < GEN_FINGER_W_MIN_NM {
        return Err(ParamError(format!(
            "{dev} finger_w_nm = {w} nm is below {GEN_FINGER_W_MIN_NM} nm, the smallest finger holding one Cont: {} plus twice {}",
            rules::CNT_A.cite(),
            rules::CNT_C.cite()
        )));
    }
    if w > MOS_FINGER_W_MAX_NM {
        return Err(ParamError(format!(
            "{dev} finger_w_nm = {w} nm is above the maximum W per finger ({MOS_FINGER_W_MAX_CITE})"
        )));
    }
    Ok(MosParams { finger_w_nm: w, fingers: nf, l_nm: l })
}

fn check_gate(what: &str, g: &GateSection) -> Result<GateSize, ParamError> {
    Ok(GateSize {
        n: check_mos(&format!("{what} nmos"), g.n_finger_w_nm, g.n_fingers, g.l_nm, &rules::GAT_A1)?,
        p: check_mos(&format!("{what} pmos"), g.p_finger_w_nm, g.p_fingers, g.l_nm, &rules::GAT_A2)?,
    })
}

impl ValidParams {
    /// Check a parsed file against the kit's limits.
    pub fn new(f: &ParamsFile, cap_model: &CapModel) -> Result<ValidParams, ParamError> {
        let names = [
            ("design.name", &f.design.name),
            ("design.unit_name", &f.design.unit_name),
            ("design.cell_name", &f.design.cell_name),
            ("design.decoder_name", &f.design.decoder_name),
        ];
        for (what, name) in names {
            if name.is_empty()
                || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
                || name.chars().next().is_some_and(|c| c.is_ascii_digit())
            {
                return Err(ParamError(format!(
                    "{what} = {name:?}: a cell name is letters, digits and '_' and does not start with a digit"
                )));
            }
        }
        for (i, (wa, a)) in names.iter().enumerate() {
            for (wb, b) in &names[i + 1..] {
                if a == b {
                    return Err(ParamError(format!("{wa} and {wb} must differ (both {a:?})")));
                }
            }
        }
        let u = &f.unit;
        let nmos = check_mos("nmos", u.nmos_finger_w_nm, u.nmos_fingers, u.l_nm, &rules::GAT_A1)?;
        let pmos = check_mos("pmos", u.pmos_finger_w_nm, u.pmos_fingers, u.l_nm, &rules::GAT_A2)?;
        if !(u.cap_ff.is_finite() && u.cap_ff > 0.0) {
            return Err(ParamError(format!("cap_ff = {} must be a positive number of fF", u.cap_ff)));
        }
        let side_um = cap_model.square_side_um(u.cap_ff);
        let side = snap_nearest(side_um * 1e3, rules::GRID.v);
        if side < rules::MIM_A.v {
            return Err(ParamError(format!(
                "cap_ff = {} fF gives a {side} nm cap_cmim side, below the minimum {}",
                u.cap_ff,
                rules::MIM_A.cite()
            )));
        }
        if side * side < rules::MIM_F.v {
            return Err(ParamError(format!(
                "cap_ff = {} fF gives a {side} nm square cap_cmim, below the minimum area {}",
                u.cap_ff,
                rules::MIM_F.cite()
            )));
        }
        if side * side > rules::MIM_G.v {
            return Err(ParamError(format!(
                "cap_ff = {} fF gives a {side} nm square cap_cmim, above the maximum area {}",
                u.cap_ff,
                rules::MIM_G.cite()
            )));
        }
        let n = f.array.cells_per_side;
        if n < 1 {
            return Err(ParamError(format!(
                "array.cells_per_side = {n}: a slice needs at least 1 cell a side"
            )));
        }
        let d = &f.drivers;
        let drivers = DriverParams {
            p_nand: check_gate("drivers.p_nand", &d.p_nand)?,
            p_inv1: check_gate("drivers.p_inv1", &d.p_inv1)?,
            p_inv2: check_gate("drivers.p_inv2", &d.p_inv2)?,
            n_nand: check_gate("drivers.n_nand", &d.n_nand)?,
            n_inv1: check_gate("drivers.n_inv1", &d.n_inv1)?,
            n_inv2: check_gate("drivers.n_inv2", &d.n_inv2)?,
        };
        let dec = &f.decoder;
        if dec.rows < 1 || dec.cols < 1 || dec.rows.checked_mul(dec.cols) != Some(n) {
            return Err(ParamError(format!(
                "decoder.rows x decoder.cols = {} x {} must equal array.cells_per_side = {n}",
                dec.rows, dec.cols
            )));
        }
        crate::logic::decoder(dec.rows as usize, dec.cols as usize)
            .map_err(|e| ParamError(format!("decoder: {e}")))?;
        let decoder = DecoderParams {
            rows: dec.rows as usize,
            cols: dec.cols as usize,
            gate: check_gate("decoder.gate", &dec.gate)?,
        };
        let extraction = match &f.extraction {
            None => ExtractionMode::Flat,
            Some(e) => ExtractionMode::ALL.into_iter().find(|m| m.as_str() == e.mode).ok_or_else(|| {
                ParamError(format!(
                    "extraction.mode = {:?}: the top cell is extracted \"flat\" or \"composed\"",
                    e.mode
                ))
            })?,
        };
        let array = match (f.array.rows, &f.grid) {
            (None, None) => None,
            (None, Some(_)) => {
                return Err(ParamError("[grid] is given but array.rows is not: a slice has no supply grid".into()))
            }
            (Some(_), None) => return Err(ParamError("array.rows is given but [grid] is not".into())),
            (Some(rows), Some(g)) => Some(check_array(n, rows, g)?),
        };
        let s_um = side as f64 / 1e3;
        Ok(ValidParams {
            top_name: f.design.name.clone(),
            unit_name: f.design.unit_name.clone(),
            nmos,
            pmos,
            cap_ff: u.cap_ff,
            cap_side_nm: side,
            cap_drawn_ff: cap_model.cap_ff(s_um, s_um),
            cap_model: cap_model.clone(),
            cells_per_side: n,
            cell_name: f.design.cell_name.clone(),
            decoder_name: f.design.decoder_name.clone(),
            drivers,
            decoder,
            extraction,
            array,
        })
    }
}

/// The array's rows and grid widths: rows divide the cells of a side into
/// an even number of cells a row (the phase lines are fed between the two
/// middle cells); every width at least its metal's minimum and on twice
/// the grid; TopMetal2 buses and straps no wider than TM2.bR's width, so
/// that the plain TM2.b space holds between them.
fn check_array(n: i64, rows: i64, g: &GridSection) -> Result<ArrayParams, ParamError> {
    if rows < 1 || n % rows != 0 || (n / rows) < 2 || (n / rows) % 2 != 0 {
        return Err(ParamError(format!(
            "array.rows = {rows}: must divide array.cells_per_side = {n} into an even number (>= 2) of cells a row"
        )));
    }
    let two_g = 2 * rules::GRID.v;
    for (name, w, min, max) in [
        ("grid.bus_w_nm", g.bus_w_nm, &rules::TM2_A, Some(&rules::TM2_BR_W)),
        ("grid.vdrv_bus_w_nm", g.vdrv_bus_w_nm, &rules::TM2_A, Some(&rules::TM2_BR_W)),
        ("grid.strap_w_nm", g.strap_w_nm, &rules::TM2_A, None),
        ("grid.spine_w_nm", g.spine_w_nm, &rules::TM1_A, Some(&rules::SLT_C)),
        ("grid.top_bar_w_nm", g.top_bar_w_nm, &rules::TM1_A, Some(&rules::SLT_C)),
        ("grid.top_strap_w_nm", g.top_strap_w_nm, &rules::TM1_A, Some(&rules::SLT_C)),
    ] {
        if w < min.v {
            return Err(ParamError(format!("{name} = {w} nm is under {}", min.cite())));
        }
        if let Some(mx) = max {
            if w > mx.v {
                return Err(ParamError(format!("{name} = {w} nm is over {}", mx.cite())));
            }
        }
        if w % two_g != 0 {
            return Err(ParamError(format!("{name} = {w} nm is not a multiple of twice the grid ({})", rules::GRID.cite())));
        }
    }
    Ok(ArrayParams {
        rows: rows as usize,
        cols: (n / rows) as usize,
        bus_w: g.bus_w_nm,
        vdrv_bus_w: g.vdrv_bus_w_nm,
        spine_w: g.spine_w_nm,
        strap_w: g.strap_w_nm,
        top_bar_w: g.top_bar_w_nm,
        top_strap_w: g.top_strap_w_nm,
    })
}

/// Parse a parameter file's text (unknown keys are errors).
pub fn parse(text: &str) -> Result<ParamsFile, ParamError> {
    toml::from_str(text).map_err(|e| ParamError(format!("parameter file: {e}")))
}

/// Read and parse a parameter file.
pub fn load(path: &Path) -> Result<ParamsFile, ParamError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| ParamError(format!("cannot read {}: {e}", path.display())))?;
    parse(&text)
}
