//! Sized standard cells: INV and NAND2 of sg13_lv_nmos / sg13_lv_pmos,
//! drawn with `devices::draw_mos`, for the decoder and the switch drivers.
//!
//! # Row frame
//! Every cell is `ROW_H` (8.39 um) tall and shares one frame, so cells of
//! any size abut in a row (side by side) and rows mirror (MX) to share a
//! rail (`place::mirrored_rows` with overlap 0: the two rails abut; with
//! overlap `RAIL_H`: they coincide). The unit test `cells_abut_and_rows_mirror`
//! checks an R0 row of four sizes under an MX row sharing its VDD rail:
//! - VSS rail, Metal1, y 0 .. `RAIL_H`, full width, with a substrate tie
//!   (pSD Activ strip under it, `draw_tap`).
//! - nMOS Activ above it, gate bars facing up; sources reach into the rail.
//! - pin band (`Frame::pin`): every signal pin of every cell.
//! - pMOS Activ, mirrored (gate bars facing down), its top edge at
//!   `Frame::yp1` whatever the finger width; sources reach into the rail.
//! - VDD rail, Metal1, `ROW_H - RAIL_H` .. `ROW_H`, full width, with an
//!   NWell tie under it.
//! - NWell from `Frame::nwell_y0` to `ROW_H` and pSD over
//!   `Frame::psd` (y), both across the full cell width, so they merge with
//!   the neighbours' and with a mirrored row's NWell.
//!
//! The frame is computed once from the rule table for the largest finger
//! widths the row takes (`N_FINGER_W_MAX`, `P_FINGER_W_MAX`, floor-plan
//! choices: about 15 um of nMOS is 8 fingers of 2 um, 30 um of pMOS 10
//! fingers of 3 um); `ROW_H` is its height (a test checks the two agree). Larger
//! devices fold into more fingers (`MosParams::fingers`): a cell grows in
//! width only. A finger above the maximum panics with the limit named
//! (`check_size` says so beforehand).
//!
//! # Pins
//! - `A`, `B` (inputs), `Y` (output): Metal2 rectangles `pin_w()` (290 nm)
//!   wide, spanning the pin band `Frame::pin` (y 3460 .. 3960 nm in every
//!   cell), centred on the 5 nm grid and at least `pin_edge()` (265 nm)
//!   from the cell's left and right edges. The cells draw nothing on Metal3 or above, so a parent
//!   reaches a pin from above: a Via2 stack on the pin's top end and a
//!   Metal3 wire going up (`route::channel` with pins `Side::Below` at
//!   y = the band's top, Metal3 verticals and Metal4 tracks over the cells).
//! - `VDD`, `VSS`: the Metal1 rails (full width, top and bottom).
//!
//! Ports in netlist order: INV `A Y VDD VSS`; NAND2 `A B Y VDD VSS`.
//!
//! # Devices
//! INV: `MN` (D=Y G=A S=VSS), `MP` (D=Y G=A S=VDD). NAND2: `MNA` (D=Y G=A
//! S=NX), `MNB` (D=NX G=B S=VSS) in series, `MPA`, `MPB` (D=Y, S=VDD) in
//! parallel; every nMOS has the size `n`, every pMOS the size `p`.
//! Each input is a column: its nMOS below, its pMOS above, left-aligned,
//! the two gate bars joined by a Metal1 strap that carries the input's
//! pin (and on poly and Metal1 over their common width where they come
//! closer than the layer's space); NAND2 puts column B left of column A. The
//! output Y is a Metal2 vertical right of the columns that joins the
//! drain straps. NAND2's series node NX is a Metal2 band under the nMOS
//! Activ (between it and the VSS rail) joining MNB's drains and MNA's
//! sources.
//!
//! Every number is a rule from `rules`, a parameter, or one of the
//! floor-plan choices named here.

use std::sync::OnceLock;

use crate::block::{Block, Device, Direction, Shape, Use};
use crate::devices::{draw_mos, draw_tap, via_cuts, via_min_side, MosLayout, MosType};
use crate::geom::{bbox, snap_down, snap_up, Rect};
use crate::layers::{Layer, Purpose};
use crate::params::MosParams;
use crate::rules::*;

use super::RAIL_H;

/// Largest nMOS finger width a row takes (floor-plan choice).
pub const N_FINGER_W_MAX: i64 = 2000;
/// Largest pMOS finger width a row takes (floor-plan choice).
pub const P_FINGER_W_MAX: i64 = 3000;
/// Height of every standard cell: `frame().row_h` (test `row_h_is_the_frame`).
pub const ROW_H: i64 = 8390;

/// INV ports, netlist order.
pub const INV_PORTS: [&str; 4] = ["A", "Y", "VDD", "VSS"];
/// NAND2 ports, netlist order.
pub const NAND2_PORTS: [&str; 5] = ["A", "B", "Y", "VDD", "VSS"];
/// Internal series node of the NAND2 nMOS stack.
pub const NAND2_NX: &str = "NX";

/// Width of a signal pin: one Via2 with endcap enclosure (the square a
/// Metal2 to Metal3 via needs).
pub fn pin_w() -> i64 {
    via_min_side(Layer::Metal2, Layer::Metal3)
}

/// Height of the pin band: a pin holds `pin_w()` a side and meets Mn.d alone.
pub fn pin_h() -> i64 {
    let w = pin_w();
    w.max(snap_up((MN_D.v + w - 1) / w, 2 * GRID.v))
}

/// Least distance from a pin's centre to the cell's left or right edge:
/// half the Metal2 spacing for wide lines (so abutted cells' Metal2 keep
/// Mn.e) plus half the pin; a parent's Metal3 wire of the pin's width on
/// the pin then keeps Mn.b to the neighbour's.
pub fn pin_edge() -> i64 {
    half(MN_E.v) + pin_w() / 2
}

fn half(v: i64) -> i64 {
    snap_up((v + 1) / 2, GRID.v)
}

/// Vertical layout shared by every cell (see the module docs).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Frame {
    pub row_h: i64,
    /// Bottom of the VDD rail.
    pub vdd_y0: i64,
    /// Top edge of every pMOS Activ.
    pub yp1: i64,
    /// Bottom edge of the NWell (it reaches the cell top).
    pub nwell_y0: i64,
    /// pSD band (y0, y1).
    pub psd: (i64, i64),
    /// Pin band (y0, y1).
    pub pin: (i64, i64),
    /// Bottom of NAND2's series-node band (Metal2) under the nMOS.
    pub xband_y0: i64,
}

/// Height of the NAND2 series-node band: one Via1 with endcap enclosure.
fn xband_h() -> i64 {
    via_min_side(Layer::Metal1, Layer::Metal2)
}

fn probe(kind: MosType, w: i64) -> MosLayout {
    let p = MosParams { finger_w_nm: w, fingers: 1, l_nm: GAT_A1.v };
    draw_mos("MPROBE", kind, &p, ["D", "G", "S", "B"], 0)
}

/// The substrate tie under a VSS rail at y 0 .. RAIL_H: (Activ, pSD).
fn ptap_rects() -> (Rect, Rect) {
    let t = draw_tap(Rect::new(0, 0, 100 * RAIL_H, RAIL_H), true);
    let get = |l: Layer| t.rects.iter().find(|(x, _)| *x == l).unwrap().1;
    (get(Layer::Activ), get(Layer::PSd))
}

/// Bottom of the nMOS Activ for finger width `w` (NAND2: with the series
/// band under it).
fn n_y0(w: i64, nand: bool) -> i64 {
    let g = GRID.v;
    let (act, psd) = ptap_rects();
    let m = probe(MosType::N, w);
    let drain_bot = m.drain_strips.iter().map(|r| r.y0).min().unwrap();
    let mut y = (psd.y1 + PSD_J.v)
        .max(psd.y1 + PSD_D.v)
        .max(act.y1 + GAT_C.v + GAT_D.v)
        .max(act.y1 + ACT_B.v)
        .max(RAIL_H + M1_E.v - drain_bot);
    if nand {
        // series band: M1_E above the rail, Mn.e below the drain straps
        let yb = RAIL_H + M1_E.v;
        y = y.max(yb + xband_h() + MN_E.v - m.drain_strap.y0);
    }
    snap_up(y, g)
}

/// Extents (absolute y) of a placed nMOS of finger width `w`.
struct NExt {
    atop: i64,
    poly_top: i64,
    gcont_top: i64,
    gm1_top: i64,
    gm1_bot: i64,
    strips_top: i64,
    strap_top: i64,
}

fn n_ext(w: i64, nand: bool) -> NExt {
    let y = n_y0(w, nand);
    let m = probe(MosType::N, w);
    let strips_top = m.source_strips.iter().chain(&m.drain_strips).map(|r| r.y1).max().unwrap();
    NExt {
        atop: y + w,
        poly_top: y + m.poly_bbox.y1,
        gcont_top: y + m.gate_m1.y1 - M1_C1.v,
        gm1_top: y + m.gate_m1.y1,
        gm1_bot: y + m.gate_m1.y0,
        strips_top: y + strips_top,
        strap_top: y + m.drain_strap.y1,
    }
}

/// Depths below the pMOS Activ top (local y of the unmirrored drawing).
struct PDepth {
    abot: i64,
    poly_far: i64,
    gcont_far: i64,
    gm1_far: i64,
    gm1_near: i64,
    strips_near: i64,
    strap_far: i64,
    /// Least local y of a drain strip (its far end above the Activ top).
    drain_top: i64,
}

fn p_depth(w: i64) -> PDepth {
    let m = probe(MosType::P, w);
    PDepth {
        abot: w,
        poly_far: m.poly_bbox.y1,
        gcont_far: m.gate_m1.y1 - M1_C1.v,
        gm1_far: m.gate_m1.y1,
        gm1_near: m.gate_m1.y0,
        strips_near: m.source_strips.iter().chain(&m.drain_strips).map(|r| r.y1).max().unwrap(),
        strap_far: m.drain_strap.y1,
        drain_top: m.drain_strips.iter().map(|r| r.y0).min().unwrap(),
    }
}

fn widths(max: i64) -> impl Iterator<Item = i64> {
    let g = GRID.v;
    let lo = snap_up(crate::params::GEN_FINGER_W_MIN_NM, g);
    (0..).map(move |k| lo + k * g).take_while(move |w| *w <= max)
}

fn compute_frame() -> Frame {
    let g = GRID.v;
    let max = |it: &mut dyn Iterator<Item = i64>| it.max().unwrap();
    // nMOS extents over every finger width, both kinds
    let ns: Vec<NExt> = widths(N_FINGER_W_MAX).flat_map(|w| [n_ext(w, false), n_ext(w, true)]).collect();
    let ps: Vec<PDepth> = widths(P_FINGER_W_MAX).map(p_depth).collect();
    let n_atop = max(&mut ns.iter().map(|e| e.atop));
    let n_poly = max(&mut ns.iter().map(|e| e.poly_top));
    let n_gcont = max(&mut ns.iter().map(|e| e.gcont_top));
    let n_gm1 = max(&mut ns.iter().map(|e| e.gm1_top));
    let n_gm1_bot = max(&mut ns.iter().map(|e| e.gm1_bot));
    let n_strips = max(&mut ns.iter().map(|e| e.strips_top));
    let n_strap = max(&mut ns.iter().map(|e| e.strap_top));
    let p_abot = max(&mut ps.iter().map(|e| e.abot));
    let p_poly = max(&mut ps.iter().map(|e| e.poly_far));
    let p_gcont = max(&mut ps.iter().map(|e| e.gcont_far));
    let p_gm1 = max(&mut ps.iter().map(|e| e.gm1_far));
    let p_gm1_near = max(&mut ps.iter().map(|e| e.gm1_near));
    let p_strips = max(&mut ps.iter().map(|e| e.strips_near));
    let p_strap = max(&mut ps.iter().map(|e| e.strap_far));
    let p_drain_top = ps.iter().map(|e| e.drain_top).min().unwrap();
    let psd_enc = PSD_I.v.max(PSD_C.v);
    let (pw, ph) = (pin_w(), pin_h());

    // pin band: the Via1 of an input (pin_w square at the band centre)
    // inside the Metal1 strap between the gate bars, the band's Metal2
    // Mn.e clear of the nMOS drain straps
    let pin_c_lo = snap_up((n_gm1_bot + pw / 2).max(n_strap + MN_E.v + ph / 2), g);
    // pMOS Activ top: every constraint between the two halves
    let yp1 = snap_up(
        [
            n_atop + NW_D.v + NW_C.v + p_abot,
            n_atop + PSD_J.v + psd_enc + p_abot,
            n_poly + GAT_D.v + p_abot,
            n_gcont + CNT_E.v + p_abot,
            n_atop + GAT_D.v + p_poly,
            n_atop + CNT_E.v + p_gcont,
            // the two gate-contact rows of a column stay apart (Cnt.b)
            n_gcont + CNT_B.v + p_gcont,
            n_gm1 + M1_B.v + p_strips,
            n_strips + M1_B.v + p_gm1,
            pin_c_lo + pw / 2 + p_gm1_near,
            pin_c_lo + ph / 2 + MN_E.v + p_strap,
        ]
        .into_iter()
        .max()
        .unwrap(),
        g,
    );
    let pin_c_hi = snap_down((yp1 - p_gm1_near - pw / 2).min(yp1 - p_strap - MN_E.v - ph / 2), g);
    let pin_c = snap_down((pin_c_lo + pin_c_hi) / 2, g);
    // VDD rail: Metal1 M1.e above the pMOS drain strips; its NWell tie
    // (Activ centred in the rail) clear of the pSD, the poly end caps and
    // the pMOS Activ
    let tie_h = CNT_A.v + 2 * CNT_C.v;
    let tie_off = snap_down(RAIL_H / 2 - tie_h / 2, g);
    let tie_bot_min = (yp1 + psd_enc + PSD_D1.v).max(yp1 + GAT_C.v + GAT_D.v).max(yp1 + ACT_B.v);
    let vdd_y0 = snap_up((yp1 - p_drain_top + M1_E.v).max(tie_bot_min - tie_off), 2 * g);
    let row_h = vdd_y0 + RAIL_H;
    Frame {
        row_h,
        vdd_y0,
        yp1,
        nwell_y0: yp1 - P_FINGER_W_MAX - NW_C.v,
        psd: (yp1 - P_FINGER_W_MAX - psd_enc, yp1 + psd_enc),
        pin: (pin_c - ph / 2, pin_c + ph / 2),
        xband_y0: RAIL_H + M1_E.v,
    }
}

/// The row frame (computed once).
pub fn frame() -> Frame {
    static F: OnceLock<Frame> = OnceLock::new();
    *F.get_or_init(compute_frame)
}

/// Whether the sizes fit the row: finger widths within the row's maxima.
pub fn check_size(n: &MosParams, p: &MosParams) -> Result<(), String> {
    if n.finger_w_nm > N_FINGER_W_MAX {
        return Err(format!(
            "nMOS finger width {} nm is above the standard-cell row's {N_FINGER_W_MAX} nm (use more fingers)",
            n.finger_w_nm
        ));
    }
    if p.finger_w_nm > P_FINGER_W_MAX {
        return Err(format!(
            "pMOS finger width {} nm is above the standard-cell row's {P_FINGER_W_MAX} nm (use more fingers)",
            p.finger_w_nm
        ));
    }
    Ok(())
}

fn size_tag(n: &MosParams, p: &MosParams) -> String {
    if n.l_nm == p.l_nm {
        format!("n{}x{}_p{}x{}_l{}", n.finger_w_nm, n.fingers, p.finger_w_nm, p.fingers, n.l_nm)
    } else {
        format!("n{}x{}l{}_p{}x{}l{}", n.finger_w_nm, n.fingers, n.l_nm, p.finger_w_nm, p.fingers, p.l_nm)
    }
}

/// Name of the INV of these sizes: `scpa_inv_n{W}x{NF}_p{W}x{NF}_l{L}`
/// (finger width in nm, fingers; `..l{L}` after each device when the two
/// lengths differ).
pub fn inv_name(n: &MosParams, p: &MosParams) -> String {
    format!("scpa_inv_{}", size_tag(n, p))
}

/// Name of the NAND2 of these sizes (as `inv_name`).
pub fn nand2_name(n: &MosParams, p: &MosParams) -> String {
    format!("scpa_nand2_{}", size_tag(n, p))
}

// ---------------------------------------------------------------------
// drawing

fn shape(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
    Shape { layer, purpose: Purpose::Drawing, rect, net: net.map(|s| s.to_string()) }
}

/// A device's shapes, metals with their nets; its own pSD is left out (the
/// cell draws the pSD band).
fn mos_shapes(m: &MosLayout) -> Vec<Shape> {
    let (d, gn, s) = (m.device.nets[0].as_str(), m.device.nets[1].as_str(), m.device.nets[2].as_str());
    m.drawing
        .rects
        .iter()
        .filter(|(l, _)| *l != Layer::PSd)
        .map(|(l, r)| {
            let net = match l {
                Layer::Metal1 if m.source_strips.contains(r) => Some(s),
                Layer::Metal1 if m.drain_strips.contains(r) => Some(d),
                Layer::Metal1 if *r == m.gate_m1 => Some(gn),
                Layer::Metal2 if *r == m.drain_strap => Some(d),
                _ => None,
            };
            shape(*l, *r, net)
        })
        .collect()
}

/// Space kept between shapes of one layer in neighbouring pieces of a
/// cell (the wide-line value where the rule has one: the same or a
/// different net).
fn place_space(l: Layer) -> Option<i64> {
    match l {
        Layer::Activ => Some(ACT_B.v),
        Layer::GatPoly => Some(GAT_B.v),
        Layer::Cont => Some(CNT_B.v),
        Layer::Metal1 => Some(M1_E.v),
        Layer::Via1 => Some(V1_B.v),
        Layer::Metal2 => Some(MN_E.v),
        _ => None,
    }
}

/// Least distance of a shape to the cell's left and right edges: half the
/// layer's space (so abutted cells keep it), and for a pMOS Activ the
/// NWell and pSD enclosures (both end at the cell edge).
fn edge_keep(s: &Shape, f: &Frame) -> i64 {
    match s.layer {
        Layer::Activ if s.rect.y0 >= f.nwell_y0 => NW_C.v.max(PSD_C.v),
        l => place_space(l).map(half).unwrap_or(0),
    }
}

/// x shift that puts `piece` right of `placed` (every pair of shapes on
/// one layer that come within the layer's space in y keeps it in x) and
/// inside the cell's left edge.
fn shift_right_of(placed: &[Shape], piece: &[Shape], f: &Frame) -> i64 {
    let mut dx = i64::MIN;
    for b in piece {
        dx = dx.max(edge_keep(b, f) - b.rect.x0);
        let Some(s) = place_space(b.layer) else { continue };
        for a in placed.iter().filter(|a| a.layer == b.layer) {
            let ygap = (b.rect.y0 - a.rect.y1).max(a.rect.y0 - b.rect.y1);
            if ygap < s {
                dx = dx.max(a.rect.x1 + s - b.rect.x0);
            }
        }
    }
    snap_up(dx, GRID.v)
}

fn moved(v: &[Shape], dx: i64) -> Vec<Shape> {
    v.iter().map(|s| Shape { rect: s.rect.translate(dx, 0), ..s.clone() }).collect()
}

/// One input column: its nMOS and pMOS, the poly bridge and the Metal1
/// strap joining their gate bars, and the input pin (Via1, Metal2).
struct Column {
    shapes: Vec<Shape>,
    n: MosLayout,
    p: MosLayout,
    pin: Rect,
}

impl Column {
    fn shift(&mut self, dx: i64) {
        self.shapes = moved(&self.shapes, dx);
        self.n = self.n.map(|r| r.translate(dx, 0));
        self.p = self.p.map(|r| r.translate(dx, 0));
        self.pin = self.pin.translate(dx, 0);
    }
}

#[allow(clippy::too_many_arguments)]
fn column(
    f: &Frame,
    input: &str,
    n: &MosParams,
    n_name: &str,
    n_nets: [&str; 4],
    n_reach_to: i64,
    yn0: i64,
    p: &MosParams,
    p_name: &str,
    p_nets: [&str; 4],
) -> Column {
    let nm = draw_mos(n_name, MosType::N, n, n_nets, yn0 - n_reach_to).map(|r| r.translate(0, yn0));
    let vdd_cy = f.vdd_y0 + RAIL_H / 2;
    let pm = draw_mos(p_name, MosType::P, p, p_nets, vdd_cy - f.yp1).map(|r| r.mirror_y().translate(0, f.yp1));
    let mut shapes = mos_shapes(&nm);
    shapes.extend(mos_shapes(&pm));
    // gate bars: the nMOS poly bar (top) and the pMOS poly bar (bottom),
    // and their gate Metal1, are either apart by the layer's space or
    // joined over the x range both cover (no notch between them); a
    // Metal1 strap over the first gate joins the two gate Metal1 bars
    let n_bar = nm.drawing.rects.iter().filter(|(l, _)| *l == Layer::GatPoly).map(|(_, r)| *r).max_by_key(|r| r.y1).unwrap();
    let p_bar = pm.drawing.rects.iter().filter(|(l, _)| *l == Layer::GatPoly).map(|(_, r)| *r).min_by_key(|r| r.y0).unwrap();
    for (layer, lo, hi, space, width, net) in [
        (Layer::GatPoly, n_bar, p_bar, GAT_B.v, GAT_A.v, None),
        (Layer::Metal1, nm.gate_m1, pm.gate_m1, M1_B.v, M1_A.v, Some(input)),
    ] {
        if hi.y0 - lo.y1 < space {
            let (x0, x1) = (lo.x0.max(hi.x0), lo.x1.min(hi.x1));
            assert!(x1 - x0 >= width, "gate bars of {input} on {layer:?} do not overlap in x");
            shapes.push(shape(layer, Rect::new(x0, lo.y0, x1, hi.y1), net));
        }
    }
    let g = GRID.v;
    let pw = pin_w();
    // centre of the first gate finger (same in both: left-aligned drawings)
    let first_gate = nm
        .drawing
        .rects
        .iter()
        .filter(|(l, r)| *l == Layer::GatPoly && *r != n_bar)
        .map(|(_, r)| *r)
        .min_by_key(|r| r.x0)
        .unwrap();
    let xc = snap_down(first_gate.cx(), g);
    let strap = Rect::new(xc - pw / 2, nm.gate_m1.y0, xc + pw / 2, pm.gate_m1.y1);
    shapes.push(shape(Layer::Metal1, strap, Some(input)));
    let pin_c = (f.pin.0 + f.pin.1) / 2;
    let via_region = Rect::new(xc - pw / 2, pin_c - pw / 2, xc + pw / 2, pin_c + pw / 2);
    assert!(strap.contains(&via_region), "pin Via1 of {input} outside its gate strap");
    let (cut, cuts) = via_cuts(Layer::Metal1, via_region);
    assert!(!cuts.is_empty());
    for c in cuts {
        shapes.push(shape(cut, c, None));
    }
    let pin = Rect::new(xc - pw / 2, f.pin.0, xc + pw / 2, f.pin.1);
    shapes.push(shape(Layer::Metal2, pin, Some(input)));
    Column { shapes, n: nm, p: pm, pin }
}

/// Which gate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Inv,
    Nand2,
}

fn build(kind: Kind, n: &MosParams, p: &MosParams) -> Block {
    if let Err(e) = check_size(n, p) {
        panic!("standard cell: {e}");
    }
    let f = frame();
    assert_eq!(f.row_h, ROW_H, "ROW_H is not the frame's height");
    let g = GRID.v;
    let nand = kind == Kind::Nand2;
    let yn0 = n_y0(n.finger_w_nm, nand);
    let vss_cy = RAIL_H / 2;
    let mut cols: Vec<(&str, Column)> = match kind {
        Kind::Inv => vec![("A", column(&f, "A", n, "MN", ["Y", "A", "VSS", "VSS"], vss_cy, yn0, p, "MP", ["Y", "A", "VDD", "VDD"]))],
        Kind::Nand2 => vec![
            ("B", column(&f, "B", n, "MNB", [NAND2_NX, "B", "VSS", "VSS"], vss_cy, yn0, p, "MPB", ["Y", "B", "VDD", "VDD"])),
            ("A", column(&f, "A", n, "MNA", ["Y", "A", NAND2_NX, "VSS"], f.xband_y0, yn0, p, "MPA", ["Y", "A", "VDD", "VDD"])),
        ],
    };
    // columns left to right
    let mut placed: Vec<Shape> = Vec::new();
    for (_, c) in cols.iter_mut() {
        let dx = shift_right_of(&placed, &c.shapes, &f);
        c.shift(dx);
        placed.extend(c.shapes.iter().cloned());
    }
    // NAND2 series node: MNB's drain strips down to the band, MNA's
    // sources already reach it; Via1 on each, the Metal2 band across
    if nand {
        let (mnb, mna) = (&cols[0].1.n, &cols[1].1.n);
        let yb = f.xband_y0;
        let band_h = xband_h();
        let mut strips = Vec::new();
        for s in &mnb.drain_strips {
            let ext = Rect::new(s.x0, yb, s.x1, s.y0.max(yb + band_h));
            placed.push(shape(Layer::Metal1, ext, Some(NAND2_NX)));
            strips.push(*s);
        }
        strips.extend(mna.source_strips.iter().copied());
        for s in &strips {
            let region = Rect::new(s.x0, yb, s.x1, yb + band_h);
            let x0 = snap_down(s.cx() - V1_A.v / 2, g);
            let y0 = yb + snap_down((band_h - V1_A.v) / 2, g);
            debug_assert!(region.contains(&Rect::from_size(x0, y0, V1_A.v, V1_A.v)));
            placed.push(shape(Layer::Via1, Rect::from_size(x0, y0, V1_A.v, V1_A.v), None));
        }
        let x0 = strips.iter().map(|r| r.x0).min().unwrap();
        let x1 = strips.iter().map(|r| r.x1).max().unwrap();
        let len_min = snap_up((MN_D.v + band_h - 1) / band_h, 2 * g);
        let x0 = x0.min(x1 - len_min);
        let band = Rect::new(x0, yb, x1, yb + band_h);
        let strap_y0 = mna.drain_strap.y0.min(mnb.drain_strap.y0);
        assert!(band.y1 + MN_E.v <= strap_y0, "series band too close to the drain straps");
        placed.push(shape(Layer::Metal2, band, Some(NAND2_NX)));
    }
    // output: a Metal2 vertical right of the columns from the nMOS drain
    // strap (of Y) to the pMOS drain straps, the straps extended to it
    let pw = pin_w();
    let y_nstrap = cols.last().unwrap().1.n.drain_strap;
    let p_straps: Vec<Rect> = cols.iter().map(|(_, c)| c.p.drain_strap).collect();
    let p_top = p_straps.iter().map(|r| r.y1).max().unwrap();
    let vert0 = Rect::new(0, y_nstrap.y0, pw, p_top);
    let dx = shift_right_of(&placed, &[shape(Layer::Metal2, vert0, Some("Y"))], &f);
    let vert = vert0.translate(dx, 0);
    placed.push(shape(Layer::Metal2, vert, Some("Y")));
    placed.push(shape(Layer::Metal2, Rect::new(y_nstrap.x0, y_nstrap.y0, vert.x1, y_nstrap.y1), Some("Y")));
    let p_band = bbox(p_straps.iter()).unwrap();
    assert!(p_straps.iter().all(|r| r.y0 == p_band.y0 && r.y1 == p_band.y1));
    placed.push(shape(Layer::Metal2, Rect::new(p_band.x0, p_band.y0, vert.x1, p_band.y1), Some("Y")));
    let y_pin = Rect::new(vert.x0, f.pin.0, vert.x1, f.pin.1);

    // ---- cell width: every shape's edge keep, and the taps' areas ----
    let content_x1 = placed.iter().map(|s| s.rect.x1 + edge_keep(s, &f)).max().unwrap();
    let w = snap_up(content_x1.max(tap_min_w()), 2 * g);
    let h = ROW_H;

    let mut b = Block::new(&match kind {
        Kind::Inv => inv_name(n, p),
        Kind::Nand2 => nand2_name(n, p),
    });
    b.size = (w, h);
    let vss_rail = Rect::new(0, 0, w, RAIL_H);
    let vdd_rail = Rect::new(0, f.vdd_y0, w, h);
    for (l, r) in draw_tap(vss_rail, true).rects {
        b.draw(l, r);
    }
    b.draw_net(Layer::Metal1, vss_rail, "VSS");
    for (l, r) in draw_tap(vdd_rail, false).rects {
        b.draw(l, r);
    }
    b.draw_net(Layer::Metal1, vdd_rail, "VDD");
    b.draw(Layer::NWell, Rect::new(0, f.nwell_y0, w, h));
    b.draw(Layer::PSd, Rect::new(0, f.psd.0, w, f.psd.1));
    b.add_shapes(placed);

    // ports, in netlist order
    let pins: Vec<(&str, Rect)> = cols.iter().map(|(name, c)| (*name, c.pin)).collect();
    let pin_of = |name: &str| pins.iter().find(|(n, _)| *n == name).unwrap().1;
    b.add_port("A", Direction::Input, Use::Signal, Layer::Metal2, pin_of("A"));
    if nand {
        b.add_port("B", Direction::Input, Use::Signal, Layer::Metal2, pin_of("B"));
    }
    b.add_port("Y", Direction::Output, Use::Signal, Layer::Metal2, y_pin);
    b.add_port("VDD", Direction::Inout, Use::Power, Layer::Metal1, vdd_rail);
    b.add_port("VSS", Direction::Inout, Use::Ground, Layer::Metal1, vss_rail);
    for port in &b.ports {
        if let Some((_, r)) = port.pins.first().filter(|_| port.use_ == Use::Signal) {
            assert!(r.cx() >= pin_edge() && w - r.cx() >= pin_edge(), "pin {} of {} too near an edge", port.name, b.name);
        }
    }

    // devices, in column order (nMOS then pMOS)
    let mut devs: Vec<Device> = Vec::new();
    for (_, c) in cols.iter().rev() {
        devs.push(c.n.device.clone());
    }
    for (_, c) in cols.iter().rev() {
        devs.push(c.p.device.clone());
    }
    b.devices = devs;
    b.params = vec![
        ("kind".into(), match kind { Kind::Inv => "inv", Kind::Nand2 => "nand2" }.into()),
        ("nmos".into(), format!("{} x {} nm, l {} nm", n.fingers, n.finger_w_nm, n.l_nm)),
        ("pmos".into(), format!("{} x {} nm, l {} nm", p.fingers, p.finger_w_nm, p.l_nm)),
        ("size_nm".into(), format!("{w} x {h}")),
    ];
    b
}

/// Least cell width whose tap strips meet Act.d and (substrate tie) pSD.k.
fn tap_min_w() -> i64 {
    let g = 2 * GRID.v;
    let mut w = snap_up(2 * crate::devices::tap_inset() + CNT_A.v + 2 * CNT_C.v, g);
    loop {
        let t = draw_tap(Rect::new(0, 0, w, RAIL_H), true);
        let ok = t.rects.iter().all(|(l, r)| match l {
            Layer::Activ => r.area() >= ACT_D.v,
            Layer::PSd => r.area() >= PSD_K.v,
            _ => true,
        }) && t.rects.iter().any(|(l, _)| *l == Layer::Cont);
        if ok {
            return w;
        }
        w += g;
    }
}

/// A sized inverter: `A Y VDD VSS`.
pub fn inv(n: &MosParams, p: &MosParams) -> Block {
    build(Kind::Inv, n, p)
}

/// A sized two-input NAND: `A B Y VDD VSS`.
pub fn nand2(n: &MosParams, p: &MosParams) -> Block {
    build(Kind::Nand2, n, p)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::block::Instance;
    use crate::geom::Orient;
    use crate::library::Library;
    use crate::netlist_out::{self, Flavor};
    use crate::route::spacing_violations;

    fn mos(w: i64, nf: i64) -> MosParams {
        MosParams { finger_w_nm: w, fingers: nf, l_nm: 130 }
    }

    /// Everything a single cell must hold whatever its sizes.
    fn check_cell(b: &Block) {
        let f = frame();
        assert_eq!(b.size.1, ROW_H, "{}", b.name);
        assert_eq!(b.size.0 % (2 * GRID.v), 0, "{}", b.name);
        for s in &b.shapes {
            assert!(s.rect.on_grid(GRID.v), "{} {:?} {:?} off grid", b.name, s.layer, s.rect);
            assert!(
                Rect::new(0, 0, b.size.0, b.size.1).contains(&s.rect),
                "{} {:?} {:?} outside the cell",
                b.name,
                s.layer,
                s.rect
            );
        }
        let errs = spacing_violations(&b.shapes);
        assert!(errs.is_empty(), "{}: {}", b.name, errs.join("\n"));
        for p in &b.ports {
            let (l, r) = p.pins[0];
            match p.use_ {
                Use::Signal => {
                    assert_eq!(l, Layer::Metal2, "{} {}", b.name, p.name);
                    assert_eq!((r.y0, r.y1), f.pin, "{} {}", b.name, p.name);
                    assert_eq!(r.w(), pin_w());
                    assert!(r.cx() >= pin_edge() && b.size.0 - r.cx() >= pin_edge());
                }
                _ => assert_eq!(l, Layer::Metal1),
            }
        }
        // nothing on Metal3 or above: pins are reachable from above
        assert!(b.shapes.iter().all(|s| !matches!(s.layer, Layer::Via2 | Layer::Metal3 | Layer::Via3 | Layer::Metal4 | Layer::Metal5 | Layer::TopMetal1)));
    }

    #[test]
    fn row_h_is_the_frame() {
        let f = frame();
        assert_eq!(f.row_h, ROW_H, "{f:?}");
        assert_eq!(f.vdd_y0, ROW_H - RAIL_H);
        assert!(f.pin.1 - f.pin.0 == pin_h() && f.pin.0 % GRID.v == 0);
        assert!(f.nwell_y0 < f.psd.0 && f.psd.1 < f.vdd_y0 + RAIL_H / 2);
    }

    #[test]
    fn every_finger_width_fits_the_row() {
        for w in widths(N_FINGER_W_MAX) {
            check_cell(&inv(&mos(w, 1), &mos(P_FINGER_W_MAX, 2)));
            check_cell(&nand2(&mos(w, 1), &mos(P_FINGER_W_MAX, 1)));
        }
        for w in widths(P_FINGER_W_MAX) {
            check_cell(&inv(&mos(N_FINGER_W_MAX, 1), &mos(w, 1)));
            check_cell(&nand2(&mos(N_FINGER_W_MAX, 2), &mos(w, 1)));
        }
    }

    #[test]
    fn fingers_fold_into_width_only() {
        for (nf, pf) in [(1, 1), (1, 2), (2, 1), (3, 5), (8, 10), (10, 4)] {
            for (wn, wp) in [(300, 300), (500, 800), (2000, 3000)] {
                let a = inv(&mos(wn, nf), &mos(wp, pf));
                let b = nand2(&mos(wn, nf), &mos(wp, pf));
                check_cell(&a);
                check_cell(&b);
            }
        }
        let small = inv(&mos(1500, 1), &mos(3000, 1));
        let big = inv(&mos(1500, 10), &mos(3000, 10));
        assert!(big.size.0 > small.size.0 && big.size.1 == small.size.1);
    }

    #[test]
    fn ports_and_names() {
        let (n, p) = (mos(500, 1), mos(800, 2));
        let i = inv(&n, &p);
        let a = nand2(&n, &p);
        let names = |b: &Block| b.ports.iter().map(|p| p.name.clone()).collect::<Vec<_>>();
        assert_eq!(names(&i), INV_PORTS);
        assert_eq!(names(&a), NAND2_PORTS);
        assert_eq!(i.name, "scpa_inv_n500x1_p800x2_l130");
        assert_eq!(a.name, "scpa_nand2_n500x1_p800x2_l130");
        assert_eq!(
            inv(&n, &MosParams { l_nm: 150, ..p }).name,
            "scpa_inv_n500x1l130_p800x2l150"
        );
        // different sizes, different names (the library rejects two cells under one name)
        let mut seen = std::collections::BTreeSet::new();
        for (wn, nf, wp, pf) in [(500, 1, 800, 2), (500, 2, 800, 1), (1000, 1, 800, 2), (500, 1, 1600, 1)] {
            assert!(seen.insert(inv(&mos(wn, nf), &mos(wp, pf)).name));
            assert!(seen.insert(nand2(&mos(wn, nf), &mos(wp, pf)).name));
        }
        assert!(check_size(&mos(N_FINGER_W_MAX + 5, 1), &p).unwrap_err().contains("nMOS finger width"));
        assert!(check_size(&n, &mos(P_FINGER_W_MAX + 5, 1)).unwrap_err().contains("pMOS finger width"));
        assert!(std::panic::catch_unwind(|| inv(&n, &mos(P_FINGER_W_MAX + 5, 1))).is_err());
    }

    #[test]
    fn netlist_lines() {
        let (n, p) = (mos(500, 2), mos(800, 3));
        let mut lib = Library::new();
        let i = lib.add(inv(&n, &p)).unwrap();
        let a = lib.add(nand2(&n, &p)).unwrap();
        let t = netlist_out::to_string(&lib, &i.name, Flavor::Cdl).unwrap();
        assert!(t.contains(&format!(".subckt {} A Y VDD VSS\n", i.name)), "{t}");
        assert!(t.contains("\nMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2\n"), "{t}");
        assert!(t.contains("\nMP Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=3\n"), "{t}");
        let t = netlist_out::to_string(&lib, &a.name, Flavor::Ngspice).unwrap();
        assert!(t.contains(&format!(".subckt {} A B Y VDD VSS\n", a.name)), "{t}");
        for line in [
            "XMNA Y A NX VSS sg13_lv_nmos w=1u l=0.13u ng=2",
            "XMNB NX B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2",
            "XMPA Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=3",
            "XMPB Y B VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=3",
        ] {
            assert!(t.contains(&format!("\n{line}\n")), "{line} in\n{t}");
        }
        assert_eq!(lib.get(&a.name).unwrap().devices.len(), 4);
    }

    /// Cells of different sizes abutted in a row and a second row mirrored
    /// (MX) on top sharing the VDD rail: the rails line up, no two shapes
    /// of different nets come closer than their Metal space, and no two
    /// shapes of one layer from different cells come closer than the
    /// layer's space without touching.
    #[test]
    fn cells_abut_and_rows_mirror() {
        let mut lib = Library::new();
        let cells = [
            lib.add(inv(&mos(500, 1), &mos(800, 1))).unwrap(),
            lib.add(nand2(&mos(2000, 8), &mos(3000, 10))).unwrap(),
            lib.add(nand2(&mos(300, 1), &mos(300, 1))).unwrap(),
            lib.add(inv(&mos(1500, 10), &mos(3000, 10))).unwrap(),
        ];
        let mut top = Block::new("row");
        let mut k = 0;
        for (row, orient, y) in [(0, Orient::R0, 0), (1, Orient::MX, 2 * ROW_H)] {
            let mut x = 0;
            for c in cells.iter().chain(cells.iter().rev()) {
                let conns: Vec<(String, String)> = c
                    .ports
                    .iter()
                    .map(|p| (p.name.clone(), if p.use_ == Use::Signal { format!("{}{k}", p.name) } else { p.name.clone() }))
                    .collect();
                let inst = Instance::new(&format!("X{row}_{k}"), c, conns).at(x, y).oriented(orient);
                // rails of every cell at the row's edges
                assert_eq!(inst.pin("VSS").unwrap().1.h(), RAIL_H);
                x += c.size.0;
                k += 1;
                top.add_instance(inst).unwrap();
            }
        }
        lib.add(top).unwrap();
        let flat = lib.flat_shapes("row").unwrap();
        let errs = spacing_violations(&flat);
        assert!(errs.is_empty(), "{}", errs.join("\n"));
        // the VDD rails of the two rows meet at y = ROW_H
        let vdd: Vec<Rect> = flat.iter().filter(|s| s.net.as_deref() == Some("VDD") && s.layer == Layer::Metal1 && s.rect.w() > RAIL_H).map(|s| s.rect).collect();
        assert!(vdd.iter().any(|r| r.y1 == ROW_H) && vdd.iter().any(|r| r.y0 == ROW_H), "{vdd:?}");
        // layer spacing across cell boundaries (not carried by nets)
        let top = lib.get("row").unwrap();
        let per_inst: Vec<Vec<(Layer, Rect)>> = top
            .instances
            .iter()
            .map(|i| i.cell.shapes.iter().filter(|s| s.purpose == Purpose::Drawing).map(|s| (s.layer, i.transform().apply_rect(&s.rect))).collect())
            .collect();
        let space = |l: Layer| match l {
            Layer::Activ => ACT_B.v,
            Layer::GatPoly => GAT_B.v,
            Layer::Cont => CNT_B.v,
            Layer::Via1 => V1_B.v,
            Layer::PSd => PSD_B.v,
            Layer::NWell => NW_B.v,
            Layer::Metal1 => M1_B.v,
            Layer::Metal2 => MN_B.v,
            _ => 0,
        };
        for (i, a) in per_inst.iter().enumerate() {
            for b in &per_inst[i + 1..] {
                for (la, ra) in a {
                    for (lb, rb) in b.iter().filter(|(lb, _)| lb == la) {
                        let dx = (rb.x0 - ra.x1).max(ra.x0 - rb.x1);
                        let dy = (rb.y0 - ra.y1).max(ra.y0 - rb.y1);
                        if dx <= 0 && dy <= 0 {
                            continue; // touching or overlapping: one shape
                        }
                        let (dx, dy) = (dx.max(0), dy.max(0));
                        let s = space(*lb);
                        assert!(dx * dx + dy * dy >= s * s, "{la:?} {ra:?} / {rb:?} closer than {s}");
                    }
                }
            }
        }
    }
}
