//! The unit cell: an inverter switching the bottom plate of one cap_cmim.
//! Every number here is a rule from `rules`, a parameter, or a named
//! floor-plan choice below.

use crate::block::{Block, Device, DeviceSize, Direction, Model, Use};
use crate::devices::{draw_mos, draw_tap, landing_side, via_cuts, via_stack, Drawing, MosLayout, MosType};
use crate::geom::{bbox, snap_down, snap_up, Rect};
use crate::layers::Layer;
use crate::params::ValidParams;
use crate::rules::*;

use super::{BOT_NET, RAIL_H, UNIT_PORTS};

fn put(b: &mut Block, d: &Drawing) {
    for (l, r) in &d.rects {
        b.draw(*l, *r);
    }
}

fn put_mos(b: &mut Block, m: &MosLayout) {
    put(b, &m.drawing);
}

/// A gate's pin stack: the Metal1 bar over the gate contacts, a pad with
/// Via1 and Via2 cuts up to Metal3, and the Metal3 pin stub.
fn gate_pin_stack(b: &mut Block, bar: Rect, pad: Rect, stub: Rect) {
    b.draw(Layer::Metal1, bar);
    b.draw(Layer::Metal1, pad);
    b.draw(Layer::Metal2, pad);
    let (c1, v1) = via_cuts(Layer::Metal1, pad);
    b.draw_all(c1, v1);
    let (c2, v2) = via_cuts(Layer::Metal2, pad);
    b.draw_all(c2, v2);
    b.draw(Layer::Metal3, stub);
}

/// Region of the drain via stack on a drain strap: a square on the strap
/// (which is at least as wide as Mn.d needs), kept inside the strap so that
/// it stays clear of the gate stubs.
fn stack_region(strap: Rect) -> Rect {
    let g = GRID.v;
    let side = strap.h().max(snap_up((MN_D.v + strap.h() - 1) / strap.h(), 2 * g)).min(strap.w());
    let x0 = snap_down(strap.cx() - side / 2, g).max(strap.x0);
    Rect::new(x0, strap.y0, (x0 + side).min(strap.x1), strap.y1)
}

/// Right edge of the GN landing: left of the first source strip, clear of
/// the drain strap (Metal2) and the drain stack (Metal3, Metal4).
fn gn_pad_x1(m: &MosLayout) -> i64 {
    (m.source_strips[0].x0 - M1_E.v)
        .min(m.drain_strap.x0 - MN_E.v)
        .min(stack_region(m.drain_strap).x0 - MN_E.v)
}

/// Left edge of the GP landing: right of the rightmost strip, clear of the
/// drain strap and the drain stack.
fn gp_pad_x0(m: &MosLayout) -> i64 {
    (m.source_strips.iter().chain(&m.drain_strips).map(|r| r.x1).max().unwrap() + M1_E.v)
        .max(m.drain_strap.x1 + MN_E.v)
        .max(stack_region(m.drain_strap).x1 + MN_E.v)
}

/// Horizontal extent (x0, x1) of a transistor's drawing plus a landing.
fn x_span(m: &MosLayout, pad_x0: i64, pad_x1: i64) -> (i64, i64) {
    let bb = bbox(m.drawing.rects.iter().map(|(_, r)| r)).unwrap();
    (bb.x0.min(pad_x0), bb.x1.max(pad_x1))
}

/// Build the unit cell.
pub fn unit_cell(p: &ValidParams) -> Block {
    let g = GRID.v;
    let land = landing_side();
    // Keep-out from the cell edge for everything that does not abut on
    // purpose (rails, tap strips and the NWell do).
    let edge = PSD_B.v.max(M1_E.v).max(MN_E.v);

    // ---- cap geometry (size only; placed once the cell size is known) ----
    let s = p.cap_side_nm;
    let m5_side = s + 2 * MIM_C.v;
    let vm_region = Rect::new(0, 0, s, s).grow(-MIM_D.v);
    let vm_probe = crate::devices::cut_array(vm_region, TV1_A.v, TV1_B.v, TV1_B.v, crate::devices::NO_ARRAY_RULE);
    let tm1_probe = bbox(vm_probe.iter()).expect("cap too small for a Vmim").grow(TV1_D.v);

    // ---- transistors, local coordinates (first pass, no source reach) ----
    let n0 = draw_mos("MN", MosType::N, &p.nmos, [BOT_NET, "GN", "VSS", "VSS"], 0);
    let p0 = draw_mos("MP", MosType::P, &p.pmos, [BOT_NET, "GP", "VDD", "VDD"], 0);
    let n_x = x_span(&n0, gn_pad_x1(&n0) - land, gn_pad_x1(&n0));
    let p_x = x_span(&p0, gp_pad_x0(&p0), gp_pad_x0(&p0) + land);
    let n_span = n_x.1 - n_x.0;
    let p_span = p_x.1 - p_x.0;

    // ---- cell width ----
    let w = snap_up(
        (m5_side + MN_F.v)
            .max(tm1_probe.w() + TM1_B.v)
            .max(s + MIM_B.v)
            .max(n_span + 2 * edge)
            .max(p_span + 2 * edge),
        2 * g,
    );


    // ---- VSS rail and substrate tie at the bottom ----
    let vss_rail = Rect::new(0, 0, w, RAIL_H);
    let ptap = draw_tap(vss_rail, true);
    let ptap_act = ptap.rects.iter().find(|(l, _)| *l == Layer::Activ).unwrap().1;
    let ptap_psd = ptap.rects.iter().find(|(l, _)| *l == Layer::PSd).unwrap().1;

    // ---- nMOS placement ----
    let n_drain_bot = n0.drain_strips.iter().map(|r| r.y0).min().unwrap();
    let yn0 = snap_up(
        (ptap_psd.y1 + PSD_J.v)
            .max(ptap_psd.y1 + PSD_D.v)
            .max(ptap_act.y1 + GAT_C.v + GAT_D.v)
            .max(ptap_act.y1 + ACT_B.v)
            .max(vss_rail.y1 + M1_E.v - n_drain_bot),
        g,
    );
    let xn = snap_down((w - n_span) / 2, g) - n_x.0;
    let n_reach = yn0 - vss_rail.cy();
    let nm = draw_mos("MN", MosType::N, &p.nmos, [BOT_NET, "GN", "VSS", "VSS"], n_reach)
        .map(|r| r.translate(xn, yn0));
    // GN landing on the gate bar's level (see gn_pad_x1).
    let ns = stack_region(nm.drain_strap);
    let gn_pad = {
        let x1 = gn_pad_x1(&nm);
        Rect::new(x1 - land, nm.gate_m1.cy() - land / 2, x1, nm.gate_m1.cy() + land / 2)
    };
    let gn_bar = Rect::new(gn_pad.x0, nm.gate_m1.y0, nm.gate_m1.x1, nm.gate_m1.y1);

    // ---- pMOS placement (mirrored: gate bar below, sources up) ----
    let wp = p.pmos.finger_w_nm;
    let p_gate_m1_top_local = p0.gate_m1.y1; // distance above Activ bottom (local)
    let p_poly_top_local = p0.poly_bbox.y1;
    // Absolute bottom of the pMOS gate Metal1 (pad included) is
    // yp0 + wp - (gate_m1.cy + land/2) in the mirrored frame.
    let p_pad_reach = (p0.gate_m1.cy() + land / 2).max(p_gate_m1_top_local);
    let yp0 = snap_up(
        (nm.activ.y1 + NW_D.v + NW_C.v)
            .max(gn_pad.y1.max(gn_bar.y1) + M1_E.v + p_pad_reach - wp)
            .max(nm.poly_bbox.y1 + GAT_B.v + p_poly_top_local - wp),
        g,
    );
    let xp = snap_down((w - p_span) / 2, g) - p_x.0;
    // VDD rail: above the pMOS drains (M1.e) with the NWell tie clear of the
    // pMOS pSD (pSD.d1), poly end cap (Gat.d) and Activ (Act.b).
    let p_drain_top_abs = yp0 + wp - p0.drain_strips.iter().map(|r| r.y0).min().unwrap();
    let p_psd_top = yp0 + wp + PSD_I.v.max(PSD_C.v);
    let p_poly_end_abs = yp0 + wp + GAT_C.v;
    let tie_h = CNT_A.v + 2 * CNT_C.v;
    let tie_bot_min = (p_psd_top + PSD_D1.v)
        .max(p_poly_end_abs + GAT_D.v)
        .max(yp0 + wp + ACT_B.v);
    let yr0 = snap_up(
        (p_drain_top_abs + M1_E.v).max(tie_bot_min + tie_h / 2 - RAIL_H / 2),
        g,
    );
    let vdd_rail = Rect::new(0, yr0, w, yr0 + RAIL_H);
    let ntap = draw_tap(vdd_rail, false);
    let ntap_act = ntap.rects.iter().find(|(l, _)| *l == Layer::Activ).unwrap().1;
    let p_reach = vdd_rail.cy() - (yp0 + wp);
    let pm = draw_mos("MP", MosType::P, &p.pmos, [BOT_NET, "GP", "VDD", "VDD"], p_reach)
        .map(|r| r.mirror_y().translate(xp, yp0 + wp));
    // GP landing on the gate bar's level (see gp_pad_x0).
    let ps = stack_region(pm.drain_strap);
    let gp_pad = {
        let x0 = gp_pad_x0(&pm);
        Rect::new(x0, pm.gate_m1.cy() - land / 2, x0 + land, pm.gate_m1.cy() + land / 2)
    };
    let gp_bar = Rect::new(pm.gate_m1.x0, pm.gate_m1.y0, gp_pad.x1, pm.gate_m1.y1);
    let nwell = Rect::new(0, yp0 - NW_C.v, w, ntap_act.y1 + NW_E.v);

    // ---- cell height ----
    let h = snap_up((m5_side + MN_F.v).max(tm1_probe.h() + TM1_B.v).max(vdd_rail.y1), 2 * g);

    // ---- cap, centred ----
    let mim = Rect::from_size(snap_down((w - s) / 2, g), snap_down((h - s) / 2, g), s, s);
    let m5_plate = mim.grow(MIM_C.v);
    let vmim = crate::devices::cut_array(mim.grow(-MIM_D.v), TV1_A.v, TV1_B.v, TV1_B.v, crate::devices::NO_ARRAY_RULE);
    let top_plate = bbox(vmim.iter()).unwrap().grow(TV1_D.v);

    // ---- gate stubs on Metal3 to the cell edges ----
    let gn_stub = Rect::new(gn_pad.x0, 0, gn_pad.x1, gn_pad.y1);
    let gp_stub = Rect::new(gp_pad.x0, gp_pad.y0, gp_pad.x1, h);
    let gn_pin = Rect::new(gn_stub.x0, 0, gn_stub.x1, land);
    let gp_pin = Rect::new(gp_stub.x0, h - land, gp_stub.x1, h);

    // ---- drain stacks from the Metal2 straps to the Metal5 plate ----

    // ---- assemble ----
    let mut b = Block::new(&p.unit_name);
    b.size = (w, h);
    // substrate tie + VSS rail
    put(&mut b, &ptap);
    b.draw(Layer::Metal1, vss_rail);
    // nMOS
    put_mos(&mut b, &nm);
    gate_pin_stack(&mut b, gn_bar, gn_pad, gn_stub);
    put(&mut b, &via_stack(Layer::Metal2, Layer::Metal5, ns));
    // pMOS, NWell, NWell tie + VDD rail
    put_mos(&mut b, &pm);
    b.draw(Layer::NWell, nwell);
    put(&mut b, &ntap);
    b.draw(Layer::Metal1, vdd_rail);
    gate_pin_stack(&mut b, gp_bar, gp_pad, gp_stub);
    put(&mut b, &via_stack(Layer::Metal2, Layer::Metal5, ps));
    // cap_cmim: Metal5 bottom plate, MIM, Vmim array, TopMetal1 top plate
    b.draw(Layer::Metal5, m5_plate);
    b.draw(Layer::Mim, mim);
    b.draw_all(Layer::Vmim, vmim);
    b.draw(Layer::TopMetal1, top_plate);

    // ports, in netlist order
    b.add_port("GP", Direction::Input, Use::Signal, Layer::Metal3, gp_pin);
    b.add_port("GN", Direction::Input, Use::Signal, Layer::Metal3, gn_pin);
    b.add_port("TOP", Direction::Output, Use::Signal, Layer::TopMetal1, top_plate);
    b.add_port("VDD", Direction::Inout, Use::Power, Layer::Metal1, vdd_rail);
    b.add_port("VSS", Direction::Inout, Use::Ground, Layer::Metal1, vss_rail);
    debug_assert_eq!(b.ports.iter().map(|p| p.name.as_str()).collect::<Vec<_>>(), UNIT_PORTS);

    // devices: the drawing generators made the MOS records
    b.devices.push(nm.device.clone());
    b.devices.push(pm.device.clone());
    b.devices.push(Device::new(
        "CMIM",
        Model::CapCmim,
        &["TOP", BOT_NET],
        DeviceSize::Cap { w_nm: s, l_nm: s },
    ));

    b.params = vec![
        ("nmos_finger_w_nm".into(), p.nmos.finger_w_nm.to_string()),
        ("nmos_fingers".into(), p.nmos.fingers.to_string()),
        ("pmos_finger_w_nm".into(), p.pmos.finger_w_nm.to_string()),
        ("pmos_fingers".into(), p.pmos.fingers.to_string()),
        ("l_nm".into(), p.nmos.l_nm.to_string()),
        ("cap_ff".into(), format!("{}", p.cap_ff)),
        ("cap_side_nm".into(), s.to_string()),
        ("cap_drawn_ff".into(), format!("{:.3}", p.cap_drawn_ff)),
        ("size_nm".into(), format!("{} x {}", w, h)),
    ];
    b
}
