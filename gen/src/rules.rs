//! The one rule table of the generator, keyed by the kit's own rule names
//! (the names its KLayout deck reads from `drc_rules[...]`). Every value is
//! the one printed in "SG13G2 Layout Rules, Rev. 0.4" in the section named
//! beside it; lengths are integer nanometres, areas integer square
//! nanometres. `tests/rules_vs_kit.rs` compares each value with the kit's
//! DRC deck values. Device code reads `rules::X.v`; it has no bare numbers.

/// Unit of a rule value.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    /// Length in nanometres.
    Nm,
    /// Area in square nanometres.
    Nm2,
}

/// One design rule.
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    /// Kit rule name with `_` for the document's `.` (`Cnt_a` is Cnt.a).
    pub name: &'static str,
    /// Section of "SG13G2 Layout Rules, Rev. 0.4".
    pub section: &'static str,
    /// Value in `unit`.
    pub v: i64,
    pub unit: Unit,
    /// The document's description.
    pub what: &'static str,
}

impl Rule {
    /// The rule's name as the layout rules print it (`Cnt.a`).
    pub fn doc_name(&self) -> String {
        self.name.replacen('_', ".", 1)
    }
    /// Value in micrometres (or square micrometres) for messages.
    pub fn um(&self) -> f64 {
        match self.unit {
            Unit::Nm => self.v as f64 / 1e3,
            Unit::Nm2 => self.v as f64 / 1e6,
        }
    }
    /// "Gat.a1 (0.13 um, Min. GatPoly width ...; SG13G2 Layout Rules, Rev. 0.4, 5.8 GatPoly)"
    pub fn cite(&self) -> String {
        let u = match self.unit {
            Unit::Nm => "um",
            Unit::Nm2 => "um2",
        };
        format!(
            "{} ({} {}, {}; SG13G2 Layout Rules, Rev. 0.4, {})",
            self.doc_name(),
            self.um(),
            u,
            self.what,
            self.section
        )
    }
}

macro_rules! rules {
    ($( $id:ident = $name:literal, $sec:expr, $v:expr, $unit:ident, $what:literal; )*) => {
        $( pub const $id: Rule = Rule { name: $name, section: $sec, v: $v, unit: Unit::$unit, what: $what }; )*
        /// Every rule of the table.
        pub const ALL: &[Rule] = &[ $( $id ),* ];
    };
}

const S_GRID: &str = "3.1 Grid Rules";
const S_NW: &str = "5.1 NWell";
const S_ACT: &str = "5.5 Activ";
const S_GAT: &str = "5.8 GatPoly";
const S_PSD: &str = "5.10 pSD";
const S_CNT: &str = "5.14 Cont";
const S_M1: &str = "5.16 Metal1";
const S_MN: &str = "5.17 Metal(n=2-5)";
const S_V1: &str = "5.19 Via1";
const S_VN: &str = "5.20 Via(n=2-4)";
const S_TV1: &str = "5.21 TopVia1";
const S_TM1: &str = "5.22 TopMetal1";
const S_TV2: &str = "5.24 TopVia2";
const S_TM2: &str = "5.25 TopMetal2";
const S_MIM: &str = "6.11 MIM";
const S_LU: &str = "7.2.2 Additional Rules for Subtrate and NWell Ties";
const S_SLT: &str = "7.3 Metal Slits";

rules! {
    GRID = "grid", S_GRID, 5, Nm, "All features are on a drawing grid of 5 nm";
    NW_A = "NW_a", S_NW, 620, Nm, "Min. NWell width";
    NW_B = "NW_b", S_NW, 620, Nm, "Min. NWell space or notch (same net)";
    NW_C = "NW_c", S_NW, 310, Nm, "Min. NWell enclosure of P+Activ not inside ThickGateOx";
    NW_D = "NW_d", S_NW, 310, Nm, "Min. NWell space to external N+Activ not inside ThickGateOx";
    NW_E = "NW_e", S_NW, 240, Nm, "Min. NWell enclosure of NWell tie surrounded entirely by NWell in N+Activ not inside ThickGateOx";
    NW_F = "NW_f", S_NW, 240, Nm, "Min. NWell space to substrate tie in P+Activ not inside ThickGateOx";
    ACT_A = "Act_a", S_ACT, 150, Nm, "Min. Activ width";
    ACT_B = "Act_b", S_ACT, 210, Nm, "Min. Activ space or notch";
    ACT_C = "Act_c", S_ACT, 230, Nm, "Min. Activ drain/source extension";
    ACT_D = "Act_d", S_ACT, 122_000, Nm2, "Min. Activ area";
    GAT_A = "Gat_a", S_GAT, 130, Nm, "Min. GatPoly width";
    GAT_A1 = "Gat_a1", S_GAT, 130, Nm, "Min. GatPoly width for channel length of 1.2 V NFET";
    GAT_A2 = "Gat_a2", S_GAT, 130, Nm, "Min. GatPoly width for channel length of 1.2 V PFET";
    GAT_B = "Gat_b", S_GAT, 180, Nm, "Min. GatPoly space or notch";
    GAT_C = "Gat_c", S_GAT, 180, Nm, "Min. GatPoly extension over Activ (end cap)";
    GAT_D = "Gat_d", S_GAT, 70, Nm, "Min. GatPoly space to Activ";
    GAT_E = "Gat_e", S_GAT, 90_000, Nm2, "Min. GatPoly area";
    PSD_A = "pSD_a", S_PSD, 310, Nm, "Min. pSD width";
    PSD_B = "pSD_b", S_PSD, 310, Nm, "Min. pSD space or notch";
    PSD_C = "pSD_c", S_PSD, 180, Nm, "Min. pSD enclosure of P+Activ in NWell";
    PSD_C1 = "pSD_c1", S_PSD, 30, Nm, "Min. pSD enclosure of P+Activ in PWell";
    PSD_D = "pSD_d", S_PSD, 180, Nm, "Min. pSD space to unrelated N+Activ in PWell";
    PSD_D1 = "pSD_d1", S_PSD, 30, Nm, "Min. pSD space to N+Activ in NWell";
    PSD_I = "pSD_i", S_PSD, 300, Nm, "Min. pSD enclosure of PFET gate not inside ThickGateOx";
    PSD_J = "pSD_j", S_PSD, 300, Nm, "Min. pSD space to NFET gate not inside ThickGateOx";
    PSD_K = "pSD_k", S_PSD, 250_000, Nm2, "Min. pSD area";
    CNT_A = "Cnt_a", S_CNT, 160, Nm, "Min. and max. Cont width";
    CNT_B = "Cnt_b", S_CNT, 180, Nm, "Min. Cont space";
    CNT_B1 = "Cnt_b1", S_CNT, 200, Nm, "Min. Cont space in a contact array of more than 4 rows and more then 4 columns";
    CNT_C = "Cnt_c", S_CNT, 70, Nm, "Min. Activ enclosure of Cont";
    CNT_D = "Cnt_d", S_CNT, 70, Nm, "Min. GatPoly enclosure of Cont";
    CNT_E = "Cnt_e", S_CNT, 140, Nm, "Min. Cont on GatPoly space to Activ";
    CNT_F = "Cnt_f", S_CNT, 110, Nm, "Min. Cont on Activ space to GatPoly";
    CNT_G1 = "Cnt_g1", S_CNT, 90, Nm, "Min. pSD space to Cont on nSD-Activ";
    CNT_G2 = "Cnt_g2", S_CNT, 90, Nm, "Min. pSD overlap of Cont on pSD-Activ";
    M1_A = "M1_a", S_M1, 160, Nm, "Min. Metal1 width";
    M1_B = "M1_b", S_M1, 180, Nm, "Min. Metal1 space or notch";
    M1_C = "M1_c", S_M1, 0, Nm, "Min. Metal1 enclosure of Cont";
    M1_C1 = "M1_c1", S_M1, 50, Nm, "Min. Metal1 endcap enclosure of Cont";
    M1_D = "M1_d", S_M1, 90_000, Nm2, "Min. Metal1 area";
    M1_E = "M1_e", S_M1, 220, Nm, "Min. space of Metal1 lines if, at least one line is wider than 0.3 um and the parallel run is more than 1.0 um";
    M1_E_W = "M1_e_w", S_M1, 300, Nm, "Line width above which M1.e applies (M1.e: wider than 0.3 um)";
    M1_E_CR = "M1_e_cr", S_M1, 1000, Nm, "Parallel run above which M1.e applies (M1.e: more than 1.0 um)";
    M1_F = "M1_f", S_M1, 600, Nm, "Min. space of Metal1 lines if, at least one line is wider than 10.0 um and the parallel run is more than 10.0 um";
    M1_F_W = "M1_f_w", S_M1, 10_000, Nm, "Line width above which M1.f applies (M1.f: wider than 10.0 um)";
    M1_F_CR = "M1_f_cr", S_M1, 10_000, Nm, "Parallel run above which M1.f applies (M1.f: more than 10.0 um)";
    V1_A = "V1_a", S_V1, 190, Nm, "Min. and max. Via1 width";
    V1_B = "V1_b", S_V1, 220, Nm, "Min. Via1 space";
    V1_B1 = "V1_b1", S_V1, 290, Nm, "Min. Via1 space in an array of more than 3 rows and more then 3 columns";
    V1_C = "V1_c", S_V1, 10, Nm, "Min. Metal1 enclosure of Via1";
    V1_C1 = "V1_c1", S_V1, 50, Nm, "Min. Metal1 endcap enclosure of Via1";
    MN_A = "Mn_a", S_MN, 200, Nm, "Min. Metal(n) width";
    MN_B = "Mn_b", S_MN, 210, Nm, "Min. Metal(n) space or notch";
    MN_C = "Mn_c", S_MN, 5, Nm, "Min. Metal(n) enclosure of Via(n-1)";
    MN_C1 = "Mn_c1", S_MN, 50, Nm, "Min. Metal(n) endcap enclosure of Via(n-1)";
    MN_D = "Mn_d", S_MN, 144_000, Nm2, "Min. Metal(n) area";
    MN_E = "Mn_e", S_MN, 240, Nm, "Min. space of Metal(n) lines if, at least one line is wider than 0.39 um and the parallel run is more than 1.0 um";
    MN_E_W = "Mn_e_w", S_MN, 390, Nm, "Line width above which Mn.e applies (Mn.e: wider than 0.39 um)";
    MN_E_CR = "Mn_e_cr", S_MN, 1000, Nm, "Parallel run above which Mn.e applies (Mn.e: more than 1.0 um)";
    MN_F = "Mn_f", S_MN, 600, Nm, "Min. space of Metal(n) lines if, at least one line is wider than 10.0 um and the parallel run is more than 10.0 um";
    MN_F_W = "Mn_f_w", S_MN, 10_000, Nm, "Line width above which Mn.f applies (Mn.f: wider than 10.0 um)";
    MN_F_CR = "Mn_f_cr", S_MN, 10_000, Nm, "Parallel run above which Mn.f applies (Mn.f: more than 10.0 um)";
    VN_A = "Vn_a", S_VN, 190, Nm, "Min. and max. Via(n) width";
    VN_B = "Vn_b", S_VN, 220, Nm, "Min. Via(n) space";
    VN_B1 = "Vn_b1", S_VN, 290, Nm, "Min. Via(n) space in an array of more than 3 rows and more then 3 columns";
    VN_C = "Vn_c", S_VN, 5, Nm, "Min. Metal(n) enclosure of Via(n)";
    VN_C1 = "Vn_c1", S_VN, 50, Nm, "Min. Metal(n) endcap enclosure of Via(n)";
    TV1_A = "TV1_a", S_TV1, 420, Nm, "Min. and max. TopVia1 width";
    TV1_B = "TV1_b", S_TV1, 420, Nm, "Min. TopVia1 space";
    TV1_C = "TV1_c", S_TV1, 100, Nm, "Min. Metal5 enclosure of TopVia1";
    TV1_D = "TV1_d", S_TV1, 420, Nm, "Min. TopMetal1 enclosure of TopVia1";
    TM1_A = "TM1_a", S_TM1, 1640, Nm, "Min. TopMetal1 width";
    TM1_B = "TM1_b", S_TM1, 1640, Nm, "Min. TopMetal1 space or notch";
    TV2_A = "TV2_a", S_TV2, 900, Nm, "Min. and max. TopVia2 width";
    TV2_B = "TV2_b", S_TV2, 1060, Nm, "Min. TopVia2 space";
    TV2_C = "TV2_c", S_TV2, 500, Nm, "Min. TopMetal1 enclosure of TopVia2";
    TV2_D = "TV2_d", S_TV2, 500, Nm, "Min. TopMetal2 enclosure of TopVia2";
    TM2_A = "TM2_a", S_TM2, 2000, Nm, "Min. TopMetal2 width";
    TM2_B = "TM2_b", S_TM2, 2000, Nm, "Min. TopMetal2 space or notch";
    TM2_BR = "TM2_bR", S_TM2, 5000, Nm, "Min. space of TopMetal2 lines if, at least one line is wider than 5.0 um and the parallel run is more than 50.0 um";
    TM2_BR_W = "TM2_bR_w", S_TM2, 5000, Nm, "Line width above which TM2.bR applies (TM2.bR: wider than 5.0 um)";
    TM2_BR_CR = "TM2_bR_cr", S_TM2, 50_000, Nm, "Parallel run above which TM2.bR applies (TM2.bR: more than 50.0 um)";
    MIM_A = "MIM_a", S_MIM, 1140, Nm, "Min. MIM width";
    MIM_B = "MIM_b", S_MIM, 600, Nm, "Min. MIM space";
    MIM_C = "MIM_c", S_MIM, 600, Nm, "Min. Metal5 enclosure of MIM";
    MIM_D = "MIM_d", S_MIM, 360, Nm, "Min. MIM enclosure of TopVia1";
    MIM_E = "MIM_e", S_MIM, 600, Nm, "Min. TopMetal1 space to MIM";
    MIM_F = "MIM_f", S_MIM, 1_300_000, Nm2, "Min. MIM area per MIM device";
    MIM_G = "MIM_g", S_MIM, 5_625_000_000, Nm2, "Max. MIM area per MIM device";
    LU_A = "LU_a", S_LU, 20_000, Nm, "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie";
    LU_B = "LU_b", S_LU, 20_000, Nm, "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie";
    SLT_C = "Slt_c", S_SLT, 30_000, Nm, "Max. Metal width without requiring a slit";
}

/// Look a rule up by its kit name (case-insensitive).
pub fn by_name(name: &str) -> Option<&'static Rule> {
    ALL.iter().find(|r| r.name.eq_ignore_ascii_case(name))
}
