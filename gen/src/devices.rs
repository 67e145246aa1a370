//! Device and via generators. Each one draws its shapes from the rule table
//! and, for devices, returns the netlist record of what it drew.

use crate::block::{Device, DeviceSize, Model};
use crate::geom::{fit_count, run_length, snap_down, snap_up, Rect};
use crate::layers::Layer;
use crate::params::MosParams;
use crate::rules::{self, Rule};

/// Drawn rectangles of one generator, by layer.
#[derive(Clone, Debug, Default)]
pub struct Drawing {
    pub rects: Vec<(Layer, Rect)>,
}
impl Drawing {
    pub fn add(&mut self, l: Layer, r: Rect) {
        self.rects.push((l, r));
    }
    pub fn extend(&mut self, l: Layer, rs: impl IntoIterator<Item = Rect>) {
        for r in rs {
            self.add(l, r);
        }
    }
    pub fn map(&self, f: impl Fn(Rect) -> Rect) -> Drawing {
        Drawing { rects: self.rects.iter().map(|(l, r)| (*l, f(*r))).collect() }
    }
}

/// Cuts of size `a` at spacing `s` (or `s_array` when the array has more
/// than `array_nr` rows and columns), centred in `region` on the grid.
pub fn cut_array(region: Rect, a: i64, s: i64, s_array: i64, array_nr: i64) -> Vec<Rect> {
    let mut sp = s;
    let mut nx = fit_count(region.w(), a, sp);
    let mut ny = fit_count(region.h(), a, sp);
    if nx > array_nr && ny > array_nr {
        sp = s_array;
        nx = fit_count(region.w(), a, sp);
        ny = fit_count(region.h(), a, sp);
    }
    let g = rules::GRID.v;
    let x0 = region.x0 + snap_down((region.w() - run_length(nx, a, sp)) / 2, g);
    let y0 = region.y0 + snap_down((region.h() - run_length(ny, a, sp)) / 2, g);
    let mut v = Vec::new();
    for j in 0..ny {
        for i in 0..nx {
            v.push(Rect::from_size(x0 + i * (a + sp), y0 + j * (a + sp), a, a));
        }
    }
    v
}

/// One via level between two metals, with its rules.
struct ViaLevel {
    cut: Layer,
    a: &'static Rule,
    b: &'static Rule,
    b1: &'static Rule,
    /// Enclosure by the lower metal (endcap value, used on all sides).
    enc_lo: &'static Rule,
    /// Enclosure by the upper metal (endcap value, used on all sides).
    enc_hi: &'static Rule,
}

/// Rows and columns above which the wider array spacing (V1.b1, Vn.b1)
/// applies ("more than 3 rows and more then 3 columns").
pub const VIA_ARRAY_NR: i64 = 3;
/// Rows and columns above which Cnt.b1 applies ("more than 4 rows and more
/// then 4 columns").
pub const CNT_ARRAY_NR: i64 = 4;
/// TopVia1 (and Vmim, drawn to the TopVia1 rules) has no array spacing rule.
pub const NO_ARRAY_RULE: i64 = i64::MAX;

fn via_level(lower: Layer) -> ViaLevel {
    use rules::*;
    match lower {
        Layer::Metal1 => ViaLevel { cut: Layer::Via1, a: &V1_A, b: &V1_B, b1: &V1_B1, enc_lo: &V1_C1, enc_hi: &MN_C1 },
        Layer::Metal2 => ViaLevel { cut: Layer::Via2, a: &VN_A, b: &VN_B, b1: &VN_B1, enc_lo: &VN_C1, enc_hi: &MN_C1 },
        Layer::Metal3 => ViaLevel { cut: Layer::Via3, a: &VN_A, b: &VN_B, b1: &VN_B1, enc_lo: &VN_C1, enc_hi: &MN_C1 },
        Layer::Metal4 => ViaLevel { cut: Layer::Via4, a: &VN_A, b: &VN_B, b1: &VN_B1, enc_lo: &VN_C1, enc_hi: &MN_C1 },
        Layer::Metal5 => ViaLevel { cut: Layer::TopVia1, a: &TV1_A, b: &TV1_B, b1: &TV1_B, enc_lo: &TV1_C, enc_hi: &TV1_D },
        Layer::TopMetal1 => ViaLevel { cut: Layer::TopVia2, a: &TV2_A, b: &TV2_B, b1: &TV2_B, enc_lo: &TV2_C, enc_hi: &TV2_D },
        other => panic!("no via level above {other:?}"),
    }
}

fn metal_above(l: Layer) -> Layer {
    match l {
        Layer::Metal1 => Layer::Metal2,
        Layer::Metal2 => Layer::Metal3,
        Layer::Metal3 => Layer::Metal4,
        Layer::Metal4 => Layer::Metal5,
        Layer::Metal5 => Layer::TopMetal1,
        Layer::TopMetal1 => Layer::TopMetal2,
        other => panic!("no metal above {other:?}"),
    }
}

/// Via cuts for one level inside `region` (the overlap of both metals).
pub fn via_cuts(lower: Layer, region: Rect) -> (Layer, Vec<Rect>) {
    let v = via_level(lower);
    let enc = v.enc_lo.v.max(v.enc_hi.v);
    (v.cut, cut_array(region.grow(-enc), v.a.v, v.b.v, v.b1.v, VIA_ARRAY_NR))
}

/// A via stack from metal `from` up to metal `to` over `region`: cuts at
/// every level and a metal patch of `region` on every metal strictly
/// between (the caller draws `from` and `to`).
pub fn via_stack(from: Layer, to: Layer, region: Rect) -> Drawing {
    let mut d = Drawing::default();
    let mut m = from;
    while m != to {
        let (cut, cuts) = via_cuts(m, region);
        assert!(!cuts.is_empty(), "via stack region {region:?} holds no {cut:?}");
        d.extend(cut, cuts);
        m = metal_above(m);
        if m != to {
            d.add(m, region);
        }
    }
    d
}

/// Side of a square landing that holds a 2x2 via array of the lower levels
/// (Via1..Via4) with endcap enclosure on every side.
pub fn landing_side() -> i64 {
    let a = rules::V1_A.v.max(rules::VN_A.v);
    let b = rules::V1_B.v.max(rules::VN_B.v);
    let enc = rules::V1_C1.v.max(rules::VN_C1.v).max(rules::MN_C1.v);
    snap_up(run_length(2, a, b) + 2 * enc, 2 * rules::GRID.v)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosType {
    N,
    P,
}

/// A drawn multi-finger transistor, in local coordinates: Activ from (0,0)
/// to (activ_len, finger W), gates vertical, the gate bar above the Activ,
/// source strips reaching down to `y = -source_reach`.
#[derive(Clone, Debug)]
pub struct MosLayout {
    pub drawing: Drawing,
    pub activ: Rect,
    /// Metal1 strips on source regions (merged with the rail by the caller).
    pub source_strips: Vec<Rect>,
    /// Metal1 strips on drain regions.
    pub drain_strips: Vec<Rect>,
    /// Metal1 over the gate contacts.
    pub gate_m1: Rect,
    /// Metal2 strap joining the drains (with Via1 to every drain strip).
    pub drain_strap: Rect,
    /// Extent of all GatPoly.
    pub poly_bbox: Rect,
    pub device: Device,
}

impl MosLayout {
    /// Apply a coordinate map to every rectangle (mirror, translate).
    pub fn map(&self, f: impl Fn(Rect) -> Rect + Copy) -> MosLayout {
        MosLayout {
            drawing: self.drawing.map(f),
            activ: f(self.activ),
            source_strips: self.source_strips.iter().map(|r| f(*r)).collect(),
            drain_strips: self.drain_strips.iter().map(|r| f(*r)).collect(),
            gate_m1: f(self.gate_m1),
            drain_strap: f(self.drain_strap),
            poly_bbox: f(self.poly_bbox),
            device: self.device.clone(),
        }
    }
}

/// Width of the Metal1 strip on a source/drain region: holds Via1 with its
/// side enclosure, and Cont.
pub fn sd_strip_w() -> i64 {
    use rules::*;
    snap_up(
        (V1_A.v + 2 * V1_C.v).max(M1_A.v).max(CNT_A.v + 2 * M1_C.v),
        2 * GRID.v,
    )
}

/// Draw a multi-finger lv MOS with shared source/drain regions. Regions
/// alternate source, drain, source ... from the left; sources are the even
/// regions. `nets` = [D, G, S, B].
pub fn draw_mos(
    name: &str,
    kind: MosType,
    p: &MosParams,
    nets: [&str; 4],
    source_reach: i64,
) -> MosLayout {
    use rules::*;
    let g = GRID.v;
    let w = p.finger_w_nm;
    let l = p.l_nm;
    let nf = p.fingers;
    // Source/drain region widths: an end region holds Cont with the Activ
    // enclosure outside and the gate spacing inside; an inner one has the
    // gate spacing on both sides.
    let end = CNT_C.v + CNT_A.v + CNT_F.v;
    let inner = 2 * CNT_F.v + CNT_A.v;
    debug_assert!(end >= ACT_C.v);
    let activ_len = 2 * end + nf * l + (nf - 1) * inner;
    let activ = Rect::new(0, 0, activ_len, w);
    let gate_x = |i: i64| end + i * (l + inner);
    let mut d = Drawing::default();
    d.add(Layer::Activ, activ);

    // Contacts along each source/drain region.
    let nc = fit_count(w - 2 * CNT_C.v, CNT_A.v, CNT_B.v);
    assert!(nc >= 1, "finger width {w} holds no Cont");
    let c_len = run_length(nc, CNT_A.v, CNT_B.v);
    let cy0 = snap_down((w - c_len) / 2, g);
    let cy1 = cy0 + c_len;
    let sw = sd_strip_w();
    // Drain strap on Metal2 across the middle half of the finger (at least
    // one Via1/Via2 with endcap enclosure), and the Metal1 strips long
    // enough to hold its Via1 and to meet M1.d.
    let strap_h = snap_up(
        snap_down(w / 2, 2 * g)
            .max(MN_A.v)
            .max(V1_A.v + 2 * MN_C1.v)
            .max(VN_A.v + 2 * VN_C1.v.max(MN_C1.v)),
        2 * g,
    );
    let sy0 = snap_down((w - strap_h) / 2, g);
    let strip_min_len = snap_up((M1_D.v + sw - 1) / sw, 2 * g);
    let mut s_y0 = (cy0 - M1_C1.v).min(sy0 - V1_C1.v);
    let mut s_y1 = (cy1 + M1_C1.v).max(sy0 + strap_h + V1_C1.v);
    if s_y1 - s_y0 < strip_min_len {
        let grow = snap_up((strip_min_len - (s_y1 - s_y0) + 1) / 2, g);
        s_y0 -= grow;
        s_y1 += grow;
    }
    let strip_top = s_y1;
    let mut source_strips = Vec::new();
    let mut drain_strips = Vec::new();
    for k in 0..=nf {
        let cx0 = if k == 0 { end - CNT_F.v - CNT_A.v } else { gate_x(k - 1) + l + CNT_F.v };
        let ccx = cx0 + CNT_A.v / 2;
        for j in 0..nc {
            d.add(Layer::Cont, Rect::from_size(cx0, cy0 + j * (CNT_A.v + CNT_B.v), CNT_A.v, CNT_A.v));
        }
        if k % 2 == 0 {
            source_strips.push(Rect::new(ccx - sw / 2, -source_reach, ccx + sw / 2, strip_top));
        } else {
            drain_strips.push(Rect::new(ccx - sw / 2, s_y0, ccx + sw / 2, strip_top));
        }
    }
    d.extend(Layer::Metal1, source_strips.iter().copied());
    d.extend(Layer::Metal1, drain_strips.iter().copied());

    // Gate contacts on a poly bar above the Activ. The contact row's bottom
    // edge keeps Cnt.e to Activ, the bar keeps Gat.d to Activ, and the
    // Metal1 over it keeps M1.b to the source/drain strips.
    let cb = snap_up(
        (w + CNT_E.v)
            .max(w + GAT_D.v + CNT_D.v)
            .max(strip_top + M1_B.v + M1_C1.v),
        g,
    );
    let gates_x0 = gate_x(0);
    let gates_x1 = gate_x(nf - 1) + l;
    let bar_min = CNT_A.v + 2 * CNT_D.v;
    let (bx0, bx1) = if gates_x1 - gates_x0 >= bar_min {
        (gates_x0, gates_x1)
    } else {
        let c = (gates_x0 + gates_x1) / 2;
        (snap_down(c - bar_min / 2, g), snap_up(c + bar_min / 2, g))
    };
    let bar = Rect::new(bx0, cb - CNT_D.v, bx1, cb + CNT_A.v + CNT_D.v);
    d.add(Layer::GatPoly, bar);
    for i in 0..nf {
        d.add(Layer::GatPoly, Rect::new(gate_x(i), -GAT_C.v, gate_x(i) + l, bar.y0));
    }
    let gcuts = cut_array(
        Rect::new(bx0 + CNT_D.v, cb, bx1 - CNT_D.v, cb + CNT_A.v),
        CNT_A.v,
        CNT_B.v,
        CNT_B1.v,
        CNT_ARRAY_NR,
    );
    assert!(!gcuts.is_empty(), "gate bar holds no Cont");
    let gc_box = crate::geom::bbox(gcuts.iter()).unwrap();
    d.extend(Layer::Cont, gcuts);
    let gate_m1 = gc_box.grow(M1_C1.v);
    d.add(Layer::Metal1, gate_m1);
    let poly_bbox = Rect::new(bx0, -GAT_C.v, bx1, bar.y1);

    // The drain strap itself, widened if needed to meet Mn.d, with a Via1
    // column on every drain strip.
    let mut dx0 = drain_strips.first().map(|r| r.x0).unwrap_or(0);
    let mut dx1 = drain_strips.last().map(|r| r.x1).unwrap_or(0);
    let strap_min_w = snap_up((MN_D.v + strap_h - 1) / strap_h, 2 * g)
        .max(snap_up(VN_A.v + 2 * VN_C1.v.max(MN_C1.v), 2 * g));
    if dx1 - dx0 < strap_min_w {
        let grow = snap_up((strap_min_w - (dx1 - dx0) + 1) / 2, g);
        dx0 -= grow;
        dx1 += grow;
    }
    let drain_strap = Rect::new(dx0, sy0, dx1, sy0 + strap_h);
    d.add(Layer::Metal2, drain_strap);
    for s in &drain_strips {
        let region = Rect::new(s.x0, drain_strap.y0, s.x1, drain_strap.y1).grow_xy(0, -MN_C1.v);
        let n = fit_count(region.h(), V1_A.v, V1_B.v);
        let y0 = region.y0 + snap_down((region.h() - run_length(n, V1_A.v, V1_B.v)) / 2, g);
        let x0 = s.cx() - V1_A.v / 2;
        for j in 0..n {
            d.add(Layer::Via1, Rect::from_size(snap_down(x0, g), y0 + j * (V1_A.v + V1_B.v), V1_A.v, V1_A.v));
        }
    }

    // Implant: pSD over the pMOS, enclosing the gate by pSD.i (which also
    // covers pSD.c for the P+Activ).
    if kind == MosType::P {
        d.add(Layer::PSd, activ.grow(PSD_I.v.max(PSD_C.v)));
    }

    let model = match kind {
        MosType::N => Model::LvNmos,
        MosType::P => Model::LvPmos,
    };
    let device = Device::new(
        name,
        model,
        &nets,
        DeviceSize::Mos { w_nm: p.total_w_nm(), l_nm: l, ng: nf },
    );
    MosLayout {
        drawing: d,
        activ,
        source_strips,
        drain_strips,
        gate_m1,
        drain_strap,
        poly_bbox,
        device,
    }
}

/// Inset of a tap strip's Activ from the ends of its rail: the NWell (drawn
/// to the cell edge) encloses an NWell tie by NW.e, and the pSD of a
/// substrate tie (pSD.c1 beyond the Activ) keeps pSD.b to the abutting
/// cell's strip.
pub fn tap_inset() -> i64 {
    use rules::*;
    snap_up(NW_E.v.max(PSD_C1.v + (PSD_B.v + 1) / 2).max((ACT_B.v + 1) / 2), GRID.v)
}

/// A tap strip: Activ with a row of Cont, covered by `rail` on Metal1.
/// `p_type` adds pSD (substrate tie); otherwise it is an NWell tie (nSD by
/// default). The strip spans the rail's width less `tap_inset()` at each end.
pub fn draw_tap(rail: Rect, p_type: bool) -> Drawing {
    use rules::*;
    let g = GRID.v;
    let h = CNT_A.v + 2 * CNT_C.v;
    let y0 = snap_down(rail.cy() - h / 2, g);
    let inset_x = tap_inset();
    let act = Rect::new(rail.x0 + inset_x, y0, rail.x1 - inset_x, y0 + h);
    let mut d = Drawing::default();
    d.add(Layer::Activ, act);
    let inset = CNT_C.v;
    let cuts = cut_array(
        Rect::new(act.x0 + inset, act.y0 + CNT_C.v, act.x1 - inset, act.y1 - CNT_C.v),
        CNT_A.v,
        CNT_B.v,
        CNT_B1.v,
        CNT_ARRAY_NR,
    );
    d.extend(Layer::Cont, cuts);
    if p_type {
        d.add(Layer::PSd, act.grow(PSD_C1.v.max(CNT_G2.v - CNT_C.v)));
    }
    d
}

/// Side of the smallest square region that holds one cut of every via
/// level from metal `from` up to metal `to`, with the larger endcap
/// enclosure of the two metals of each level on every side (the region
/// `via_stack` needs to draw at least one cut a level).
pub fn via_min_side(from: Layer, to: Layer) -> i64 {
    let mut side = 0;
    let mut m = from;
    while m != to {
        let v = via_level(m);
        side = side.max(v.a.v + 2 * v.enc_lo.v.max(v.enc_hi.v));
        m = metal_above(m);
    }
    snap_up(side, 2 * rules::GRID.v)
}
