//! The gated unit cell `scpa_cell` (params [design] cell_name): one unit
//! cell (`unit`: the switch inverter and its cap_cmim) and its two switch
//! drivers from the driver rail VDRV, drawn with `stdcells`:
//!
//! - p path: NAND2(A = PHP, B = EN) -> INV -> INV -> GP (pMOS switch gate)
//! - n path: NAND2(A = PHNB, B = EN) -> INV -> INV -> GN (nMOS switch gate)
//!
//! An idle cell (EN = 0) holds GP = GN = VDRV (pMOS off, nMOS on: bottom
//! plate grounded); an enabled cell has GP = NOT PHP and GN = NOT PHNB. The
//! phase goes to the NAND2's input A, whose nMOS is next to the output, and
//! the static EN to B (next to VSS). Each dead time is formed by edges of one
//! direction in both paths.
//!
//! # Floor plan (y up)
//! - Driver row, y 0 .. `stdcells::ROW_H`: the six gates abutted in one row,
//!   n path then p path from the left, mirrored (MX) so that their VDD rail
//!   (the VDRV rail of this cell) is at the bottom edge and their VSS rail
//!   meets the unit's VSS rail.
//! - Unit cell above it, R0, its VSS rail on the row's.
//! - Routing over the row: a Via2 on every pin of the pin band, Metal3
//!   verticals, Metal4 tracks (`route::strap`, `route::via`). Below the pin
//!   band: the PHP and PHNB lines (full-width Metal4, the ports) and the EN
//!   track; above it: the local nets of each path on one Metal4 track, then
//!   the output track, where GN runs on Metal3 to the unit's GN pin (Metal3
//!   on the row's top edge) and GP on Metal4 to the foot of a Metal4
//!   vertical that runs over the unit to its GP pin (Metal3 on the unit's
//!   top edge).
//!
//! # Ports (netlist order `EN PHP PHNB GP GN TOP VDD VDRV VSS`)
//! - EN, GP, GN: Metal3 stubs on the bottom edge (GP and GN are the switch
//!   gates, pinned so that a parent can probe them).
//! - PHP, PHNB: Metal4 lines across the cell, `line_inset()` short of both
//!   edges, so that abutted cells of one side are joined by a parent span
//!   and cells of different sides stay apart.
//! - TOP: the unit's top plate (TopMetal1).
//! - VDD (switch rail, the unit's), VDRV (bottom edge), VSS (between the
//!   row and the unit): Metal1 rails across the full width, so that cells
//!   abut in a row.

use std::sync::Arc;

use crate::block::{Block, Direction, Instance, Shape, Use};
use crate::devices::via_min_side;
use crate::geom::{snap_up, Orient, Rect};
use crate::layers::Layer;
use crate::library::Library;
use crate::params::{GateSize, ValidParams};
use crate::place;
use crate::route;
use crate::rules::*;

use super::stdcells::{self, ROW_H};
use super::RAIL_H;

/// Gated-cell port names, in netlist order (the contract's).
pub const CELL_PORTS: [&str; 9] = ["EN", "PHP", "PHNB", "GP", "GN", "TOP", "VDD", "VDRV", "VSS"];

/// Local nets of the two paths (NAND2 output, first inverter output).
pub const P_NETS: [&str; 2] = ["P1", "P2"];
pub const N_NETS: [&str; 2] = ["N1", "N2"];

/// The driver gates in row order (left to right): instance name, stage of
/// `params::DriverParams`, and connections (port, net) without the rails.
pub fn driver_plan(p: &ValidParams) -> Vec<(&'static str, GateSize, bool, Vec<(&'static str, &'static str)>)> {
    let d = &p.drivers;
    vec![
        ("XNNAND", d.n_nand, true, vec![("A", "PHNB"), ("B", "EN"), ("Y", N_NETS[0])]),
        ("XNINV1", d.n_inv1, false, vec![("A", N_NETS[0]), ("Y", N_NETS[1])]),
        ("XNINV2", d.n_inv2, false, vec![("A", N_NETS[1]), ("Y", "GN")]),
        ("XPNAND", d.p_nand, true, vec![("A", "PHP"), ("B", "EN"), ("Y", P_NETS[0])]),
        ("XPINV1", d.p_inv1, false, vec![("A", P_NETS[0]), ("Y", P_NETS[1])]),
        ("XPINV2", d.p_inv2, false, vec![("A", P_NETS[1]), ("Y", "GP")]),
    ]
}

/// Width of every Metal3 vertical and Metal4 track: the larger of the via
/// squares Metal2-Metal3 and Metal3-Metal4 and the Metal3/Metal4 width.
pub fn wire_w() -> i64 {
    snap_up(
        via_min_side(Layer::Metal2, Layer::Metal3).max(via_min_side(Layer::Metal3, Layer::Metal4)).max(MN_A.v),
        2 * GRID.v,
    )
}

/// Distance from each cell edge to the ends of the PHP/PHNB lines: half of
/// Mn.b, so that the lines of two abutted cells keep Mn.b end to end.
pub fn line_inset() -> i64 {
    snap_up((MN_B.v + 1) / 2, GRID.v)
}

/// Height of the EN/GP/GN port pins at the bottom edge (a via square).
fn stub_pin_h() -> i64 {
    wire_w()
}

/// Build the gated cell; its standard cells enter `lib` (a size used twice
/// is one cell).
pub fn gated_cell(p: &ValidParams, lib: &mut Library, unit: &Arc<Block>) -> Result<Block, String> {
    let g = GRID.v;
    let w3 = wire_w();
    let pitch = w3 + MN_B.v;

    // ---- driver row: abutted, mirrored (MX) ----
    let mut row: Vec<Instance> = Vec::new();
    for (name, size, nand, conns) in driver_plan(p) {
        stdcells::check_size(&size.n, &size.p).map_err(|e| format!("{}: {name}: {e}", p.cell_name))?;
        let cell = lib.add(if nand { stdcells::nand2(&size.n, &size.p) } else { stdcells::inv(&size.n, &size.p) })?;
        let mut all: Vec<(String, String)> = conns.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
        all.push(("VDD".into(), "VDRV".into()));
        all.push(("VSS".into(), "VSS".into()));
        let mut inst = Instance::new(name, &cell, all).oriented(Orient::MX).at(0, ROW_H);
        if let Some(prev) = row.last() {
            place::right_of(&mut inst, prev)?;
        }
        row.push(inst);
    }
    let row_box = place::outline(&row).ok_or("empty driver row")?;
    debug_assert_eq!((row_box.y0, row_box.y1), (0, ROW_H));

    // ---- unit above the row ----
    let xu = Instance::new(
        "XU",
        unit,
        [("GP", "GP"), ("GN", "GN"), ("TOP", "TOP"), ("VDD", "VDD"), ("VSS", "VSS")],
    )
    .at(0, ROW_H);
    let unit_box = xu.bbox();
    let w = snap_up(row_box.x1.max(unit_box.x1), 2 * g);
    let h = unit_box.y1;

    let inst = |name: &str| row.iter().find(|i| i.name == name).unwrap();
    let pin = |iname: &str, port: &str| -> Result<Rect, String> {
        let (l, r) = inst(iname).pin(port)?;
        if l != Layer::Metal2 {
            return Err(format!("{iname}.{port}: pin on {}, Metal2 expected", l.name()));
        }
        Ok(r)
    };
    // pin band (mirrored), the same in every cell of the row
    let band = pin("XNNAND", "A")?;
    let (band_y0, band_y1) = (band.y0, band.y1);

    let mut shapes: Vec<Shape> = Vec::new();
    // a Via2 on a pin: the pin's own rectangle on Metal2 and Metal3
    let pin_via = |r: Rect, net: &str, shapes: &mut Vec<Shape>| -> Result<(), String> {
        shapes.extend(route::via(Layer::Metal2, Layer::Metal3, r, net)?);
        Ok(())
    };
    // a Metal3 vertical at x from y_a to y_b, a Via3 at y_track when given
    let vert = |x: i64, ya: i64, yb: i64, net: &str, shapes: &mut Vec<Shape>| -> Result<(), String> {
        shapes.push(route::strap(Layer::Metal3, (x, ya.min(yb)), (x, ya.max(yb)), w3, net)?);
        Ok(())
    };
    let via34 = |x: i64, y: i64, net: &str, shapes: &mut Vec<Shape>| -> Result<(), String> {
        shapes.extend(route::via(Layer::Metal3, Layer::Metal4, Rect::centered(x, y, w3, w3), net)?);
        Ok(())
    };
    let track = |xa: i64, xb: i64, y: i64, net: &str, shapes: &mut Vec<Shape>| -> Result<(), String> {
        shapes.push(route::strap(Layer::Metal4, (xa.min(xb), y), (xa.max(xb), y), w3, net)?);
        Ok(())
    };

    // ---- tracks: y of their centre lines ----
    // below the band (bottom up): PHP, PHNB, EN; the lowest clears the
    // bottom stubs' pins by Mn.b on Metal3 (the stubs are Metal3; the
    // tracks Metal4: only their vias matter)
    let y_php = snap_up(stub_pin_h() + MN_B.v + w3 / 2, g);
    let y_phnb = y_php + pitch;
    let y_en = y_phnb + pitch;
    if y_en + w3 / 2 + MN_B.v > band_y0 {
        return Err(format!("{}: three tracks do not fit under the pin band (y {band_y0})", p.cell_name));
    }
    // above the band: locals, then the output track
    let y_loc = snap_up(band_y1 + MN_B.v + w3 / 2, g);
    let y_out = y_loc + pitch;
    // the output track's vias must keep Mn.b on Metal3 below the row's top
    // edge, where the unit's GN pin begins (its stub is GN itself, but keep
    // the other nets clear of it)
    if y_out + w3 / 2 + MN_B.v > ROW_H {
        return Err(format!("{}: the output track (y {y_out}) does not fit under the row top {ROW_H}", p.cell_name));
    }

    // pins are centred on the grid (stdcells: `PIN_W` wide on the 5 nm grid)
    let cx = |r: Rect| r.cx();

    // ---- PHP, PHNB: full-width lines (the ports) and drops to the NAND2 A pins ----
    let inset = line_inset();
    let mut lines = Vec::new();
    for (net, y, nand) in [("PHP", y_php, "XPNAND"), ("PHNB", y_phnb, "XNNAND")] {
        let r = Rect::new(inset, y - w3 / 2, w - inset, y + w3 / 2);
        route::check_width(Layer::Metal4, r.h())?;
        shapes.push(Shape::net(Layer::Metal4, r, net));
        lines.push((net, r));
        let a = pin(nand, "A")?;
        pin_via(a, net, &mut shapes)?;
        let x = cx(a);
        vert(x, y, a.y1, net, &mut shapes)?;
        via34(x, y, net, &mut shapes)?;
    }

    // ---- EN: both NAND2 B pins on the EN track; the stub to the bottom edge under XNNAND.B ----
    let en_n = pin("XNNAND", "B")?;
    let en_p = pin("XPNAND", "B")?;
    for (r, to_edge) in [(en_n, true), (en_p, false)] {
        pin_via(r, "EN", &mut shapes)?;
        let x = cx(r);
        vert(x, if to_edge { w3 / 2 } else { y_en }, r.y1, "EN", &mut shapes)?;
        via34(x, y_en, "EN", &mut shapes)?;
    }
    track(cx(en_n), cx(en_p), y_en, "EN", &mut shapes)?;
    let en_pin = Rect::new(cx(en_n) - w3 / 2, 0, cx(en_n) + w3 / 2, stub_pin_h());

    // ---- local nets: Y of one gate to A of the next, on the locals track ----
    for (from, to, net) in [
        ("XNNAND", "XNINV1", N_NETS[0]),
        ("XNINV1", "XNINV2", N_NETS[1]),
        ("XPNAND", "XPINV1", P_NETS[0]),
        ("XPINV1", "XPINV2", P_NETS[1]),
    ] {
        let (ry, ra) = (pin(from, "Y")?, pin(to, "A")?);
        for r in [ry, ra] {
            pin_via(r, net, &mut shapes)?;
            vert(cx(r), r.y0, y_loc, net, &mut shapes)?;
            via34(cx(r), y_loc, net, &mut shapes)?;
        }
        track(cx(ry), cx(ra), y_loc, net, &mut shapes)?;
    }

    // ---- outputs: GN to the unit's GN pin, GP over the unit to its GP pin;
    // each also drops to its stub pin on the bottom edge ----
    let (lu_gn, u_gn) = xu.pin("GN")?;
    let (lu_gp, u_gp) = xu.pin("GP")?;
    if lu_gn != Layer::Metal3 || lu_gp != Layer::Metal3 {
        return Err(format!("{}: the unit's GP/GN pins are not on Metal3", p.cell_name));
    }
    if u_gn.y0 != ROW_H || u_gp.y1 != h {
        return Err(format!("{}: the unit's GN pin is not on its bottom edge or GP not on its top edge", p.cell_name));
    }
    let mut stubs = Vec::new();
    for (drv, net, upin) in [("XNINV2", "GN", u_gn), ("XPINV2", "GP", u_gp)] {
        let r = pin(drv, "Y")?;
        let x = cx(r);
        pin_via(r, net, &mut shapes)?;
        vert(x, w3 / 2, y_out, net, &mut shapes)?;
        let xu_ = cx(upin);
        if net == "GN" {
            // Metal3 along the output track, then up into the unit's GN pin
            if xu_ != x {
                shapes.push(route::strap(Layer::Metal3, (x.min(xu_), y_out), (x.max(xu_), y_out), w3, net)?);
            }
            vert(xu_, y_out, upin.y1 - w3 / 2, net, &mut shapes)?;
        } else {
            // a Via3, Metal4 along the output track and over the unit to
            // its GP pin, a Via3 on the pin
            via34(x, y_out, net, &mut shapes)?;
            if xu_ != x {
                track(x, xu_, y_out, net, &mut shapes)?;
            }
            shapes.push(route::strap(Layer::Metal4, (xu_, y_out), (xu_, upin.cy()), w3, net)?);
            via34(xu_, upin.cy(), net, &mut shapes)?;
        }
        stubs.push((net, Rect::new(x - w3 / 2, 0, x + w3 / 2, stub_pin_h())));
    }

    // ---- rails across the full width ----
    let vdrv = Rect::new(0, 0, w, RAIL_H);
    let vss = Rect::new(0, ROW_H - RAIL_H, w, ROW_H + RAIL_H);
    let (l_vdd, u_vdd) = xu.pin("VDD")?;
    let (l_vss, u_vss) = xu.pin("VSS")?;
    if l_vdd != Layer::Metal1 || l_vss != Layer::Metal1 || u_vss != Rect::new(0, ROW_H, unit_box.x1, ROW_H + RAIL_H) {
        return Err(format!("{}: the unit's rails are not the Metal1 rails expected", p.cell_name));
    }
    let vdd = Rect::new(0, u_vdd.y0, w, u_vdd.y1);
    // where the row is shorter than the cell: its NWell and pSD bands
    // continue to the edge (the row's cells draw them full width)
    let f = stdcells::frame();
    let mut fill = Vec::new();
    if row_box.x1 < w {
        fill.push((Layer::NWell, Rect::new(row_box.x1, 0, w, ROW_H - f.nwell_y0)));
        fill.push((Layer::PSd, Rect::new(row_box.x1, ROW_H - f.psd.1, w, ROW_H - f.psd.0)));
    }

    // ---- assemble ----
    let mut b = Block::new(&p.cell_name);
    b.size = (w, h);
    b.add_instance(xu.clone())?;
    b.add_instances(row.iter().cloned())?;
    for (l, r) in fill {
        b.draw(l, r);
    }
    b.draw_net(Layer::Metal1, vdrv, "VDRV");
    b.draw_net(Layer::Metal1, vss, "VSS");
    b.draw_net(Layer::Metal1, vdd, "VDD");
    let errs = route::spacing_violations(&shapes);
    if !errs.is_empty() {
        return Err(format!("{}: routing: {}", p.cell_name, errs.join("; ")));
    }
    b.add_shapes(shapes);

    // ports, in netlist order
    b.add_port("EN", Direction::Input, Use::Signal, Layer::Metal3, en_pin);
    for (net, r) in &lines {
        b.add_port(net, Direction::Input, Use::Signal, Layer::Metal4, *r);
    }
    let stub = |n: &str| stubs.iter().find(|(s, _)| *s == n).unwrap().1;
    b.add_port("GP", Direction::Output, Use::Signal, Layer::Metal3, stub("GP"));
    b.add_port("GN", Direction::Output, Use::Signal, Layer::Metal3, stub("GN"));
    let (l_top, top) = xu.pin("TOP")?;
    b.draw_net(l_top, top, "TOP");
    b.add_port("TOP", Direction::Output, Use::Signal, l_top, top);
    b.add_port("VDD", Direction::Inout, Use::Power, Layer::Metal1, vdd);
    b.add_port("VDRV", Direction::Inout, Use::Power, Layer::Metal1, vdrv);
    b.add_port("VSS", Direction::Inout, Use::Ground, Layer::Metal1, vss);
    debug_assert_eq!(b.ports.iter().map(|p| p.name.as_str()).collect::<Vec<_>>(), CELL_PORTS);

    let d = &p.drivers;
    let sz = |g: &GateSize| format!("n {}x{} p {}x{} l {}", g.n.finger_w_nm, g.n.fingers, g.p.finger_w_nm, g.p.fingers, g.n.l_nm);
    b.params = vec![
        ("unit".into(), unit.name.clone()),
        ("p_nand".into(), sz(&d.p_nand)),
        ("p_inv1".into(), sz(&d.p_inv1)),
        ("p_inv2".into(), sz(&d.p_inv2)),
        ("n_nand".into(), sz(&d.n_nand)),
        ("n_inv1".into(), sz(&d.n_inv1)),
        ("n_inv2".into(), sz(&d.n_inv2)),
        ("size_nm".into(), format!("{w} x {h}")),
    ];
    Ok(b)
}
