//! The PA array laid out whole: `cells_per_side` gated cells a side in
//! `rows` rows of `cols` cells, both sides in each row (P half left, N half
//! right), the thermometer decoder at the bottom, a routing channel below
//! every row, the phase lines fed from trunks in the middle of each half,
//! the top plates of a side joined to its output strap, and a supply grid
//! that feeds every cell's rails at both of its ends.
//!
//! # Floor plan (x right, y up; `Plan` holds every number)
//! Each row, left to right: the left spines, then for each side `cols`
//! cells with a feed gutter before the first, between any two and after
//! the last cell (the gutter between the two middle cells is wider: it
//! also carries the side's phase trunks), and between the two halves the
//! EN gutter. Rows are stacked with a channel below each; the decoder sits
//! at the bottom, centred, under channel 0.
//!
//! - Feed gutter (`gutter`, `stack_region`): a via stack Metal1 .. TopMetal2
//!   at each of the three rails of the row (VDD and VSS on the rail, VDRV
//!   above the phase lines through a Metal1 riser), so that every cell's
//!   Metal1 rails are fed at both ends. The stack keeps the cells' Metal2 ..
//!   Metal4 and the phase lines by the metal's space, their Metal5 bottom
//!   plates by Mn.e and their TopMetal1 top plates by TM1.b: that sets the
//!   gutter's width.
//! - TopMetal2 buses (`bus_w`), one a rail a row, over the stacks of that
//!   rail, from the left spine of the rail to its right spine (TopVia2
//!   arrays at both); TopMetal1 spines (`spine_w`) at both ends of the
//!   rows, one a rail a side; TopMetal2 straps (`strap_w`) along the bottom
//!   edge join a rail's two spines and are its pin.
//! - Phase trunks: PHP and PHNB of a side are Metal5 verticals in the wide
//!   middle gutter of that side, from the bottom edge (their pins) up to
//!   the last row, with a Via4 onto the row's Metal4 line of the same
//!   phase in every row; a row's line is joined across the gutters of its
//!   side, so each row is fed in its middle and all rows from one trunk.
//! - EN: the decoder's EN_k drives cell k of both sides (k = row * cols +
//!   col). Channel 0 (Metal4 tracks, Metal3 verticals, `route::channel`)
//!   takes every EN from the decoder: those of row 0 to its cells, the
//!   others to Metal3 lines in the EN gutter that rise to their row's
//!   channel, where that channel routes them to the row's cells; a line
//!   passes the channels below its own straight through.
//! - Outputs: the top plates of a side are joined in each row across every
//!   gutter by two TopMetal1 bridges (above and below the VDD stack), the
//!   rows by TopMetal1 bars (`top_bar_w`) at four columns a side, which rise
//!   above the last row to the side's TopMetal1 output strap
//!   (`top_strap_w`), its pin, on the top edge.
//!
//! # Ports (netlist order, `ports()`)
//! `TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N B0 .. B{k-1}` and
//! the probes `GP_PFIRST GN_PFIRST GP_PNEAR GN_PNEAR GP_PFAR GN_PFAR` and the
//! same for N: the switch gates of cell 0 (enabled at every code n > 0),
//! of the cell nearest to the phase trunk (row 0, the cell left of the
//! middle gutter) and of the cell farthest from it (last row, last cell)
//! of each side, on the cells' Metal3 pins.
//!
//! `current_paths()` lists every strap and via array of the grid and the
//! outputs with the cells whose current it carries (the current-density
//! check of the sign-off reads it from the top manifest).

use std::sync::Arc;

use serde_json::{json, Value};

use crate::block::{Block, Instance, Shape};
use crate::geom::{snap_down, snap_up, Rect};
use crate::layers::Layer;
use crate::library::Library;
use crate::logic;
use crate::params::{ArrayParams, ValidParams};
use crate::place::Conns;
use crate::route::{self, ChannelPin, Side};
use crate::rules::*;

use super::{decoder, SIDES};

/// Probes of a side: (probe name, cell row, cell column). FIRST is cell 0,
/// the cell every code n > 0 enables; NEAR the cell next to the phase
/// trunk in row 0; FAR the last cell of the last row, the farthest along
/// the trunk and its row's line.
pub fn probe_cells(a: &ArrayParams) -> [(&'static str, usize, usize); 3] {
    [("FIRST", 0, 0), ("NEAR", 0, a.cols / 2 - 1), ("FAR", a.rows - 1, a.cols - 1)]
}

fn probe_port(kind: &str, side: &str, probe: &str) -> String {
    format!("{kind}_{side}{probe}")
}

/// The array's ports in netlist order.
pub fn ports(n: usize, a: &ArrayParams) -> Vec<String> {
    let mut v: Vec<String> = ["TOP_P", "TOP_N", "VDD", "VDRV", "VSS"].iter().map(|s| s.to_string()).collect();
    for (side, _) in SIDES {
        v.push(format!("PHP_{side}"));
        v.push(format!("PHNB_{side}"));
    }
    v.extend((0..logic::code_bits(n)).map(logic::bit_name));
    for (side, _) in SIDES {
        for (probe, _, _) in probe_cells(a) {
            v.push(probe_port("GP", side, probe));
            v.push(probe_port("GN", side, probe));
        }
    }
    v
}

/// The ports' parts for the benches (top manifest key `bench_roles`): the
/// slice's roles (`slice::roles_json`) with the array's probes.
pub fn bench_roles(n: usize, a: &ArrayParams) -> Value {
    super::slice::roles_json(n, |side| {
        let list: Vec<Value> = probe_cells(a)
            .iter()
            .map(|(probe, r, c)| {
                json!({"name": probe.to_lowercase(), "gp": probe_port("GP", side, probe),
                       "gn": probe_port("GN", side, probe), "cell": r * a.cols + c})
            })
            .collect();
        Value::Array(list)
    })
}

/// Extents of the gated cell's drawing that the gutters must keep clear of
/// (cell coordinates), read from the flattened cell.
#[derive(Clone, Copy, Debug)]
pub struct CellKeepout {
    /// Right edge of Metal2 .. Metal4 drawing other than the phase lines.
    pub m234_x1: i64,
    /// Left edge of the same.
    pub m234_x0: i64,
    /// Phase lines (Metal4 pins): x range and the y range of both.
    pub phase_x0: i64,
    pub phase_x1: i64,
    pub phase_y1: i64,
    /// Metal5 (bottom plate) x range.
    pub m5_x0: i64,
    pub m5_x1: i64,
    /// TopMetal1 (top plate) x and y range.
    pub tm1: Rect,
}

impl CellKeepout {
    pub fn of(lib: &Library, cell: &Block) -> Result<CellKeepout, String> {
        let bb = |l: Layer| -> Result<Rect, String> {
            lib.flat_bbox_on(&cell.name, l)?.ok_or_else(|| format!("{}: nothing on {}", cell.name, l.name()))
        };
        let (_, php) = cell_pin(cell, "PHP")?;
        let (_, phnb) = cell_pin(cell, "PHNB")?;
        // Metal2 .. Metal4 without the phase lines
        let mut m234: Vec<Rect> = Vec::new();
        for l in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
            for r in lib.flat_rects_on(&cell.name, l)? {
                if l == Layer::Metal4 && (r == php || r == phnb) {
                    continue;
                }
                m234.push(r);
            }
        }
        let m234 = crate::geom::bbox(m234.iter()).ok_or("cell with no Metal2..Metal4")?;
        let m5 = bb(Layer::Metal5)?;
        Ok(CellKeepout {
            m234_x0: m234.x0,
            m234_x1: m234.x1,
            phase_x0: php.x0.min(phnb.x0),
            phase_x1: php.x1.max(phnb.x1),
            phase_y1: php.y1.max(phnb.y1),
            m5_x0: m5.x0,
            m5_x1: m5.x1,
            tm1: bb(Layer::TopMetal1)?,
        })
    }
}

fn cell_pin(cell: &Block, port: &str) -> Result<(Layer, Rect), String> {
    let p = cell.port(port).ok_or_else(|| format!("{}: no port {port}", cell.name))?;
    p.pins.first().copied().ok_or_else(|| format!("{}: port {port} has no pin", cell.name))
}

/// Rails of the gated cell: (net, Metal1 rect in cell coordinates).
fn rails(cell: &Block) -> Result<Vec<(&'static str, Rect)>, String> {
    let mut v = Vec::new();
    for net in ["VDRV", "VSS", "VDD"] {
        let (l, r) = cell_pin(cell, net)?;
        if l != Layer::Metal1 || r.x0 != 0 || r.x1 != cell.size.0 {
            return Err(format!("{}: rail {net} is not a Metal1 rail across the cell", cell.name));
        }
        v.push((net, r));
    }
    Ok(v)
}

/// Side of the stack region (a square-ish region that holds 2 x 2 TopVia1
/// and one TopVia2 with their enclosures).
fn stack_w() -> i64 {
    let tv1 = 2 * TV1_A.v + TV1_B.v + 2 * TV1_D.v;
    let tv2 = TV2_A.v + 2 * TV2_C.v.max(TV2_D.v);
    snap_up(tv1.max(tv2) + 2 * GRID.v, 2 * GRID.v)
}

/// Geometry of the feed gutter relative to the cell on its left (x_l = 0).
#[derive(Clone, Copy, Debug)]
struct Gutter {
    /// Width of a plain feed gutter.
    g: i64,
    /// Width of the middle gutter (phase trunks and a stack).
    g_mid: i64,
    /// Stack region x1 relative to the right cell's origin (negative).
    sx1_r: i64,
    /// Trunk width and the x0 of the PHP and PHNB trunks relative to the
    /// left cell's origin (middle gutter).
    trunk_w: i64,
    trunk_x0: [i64; 2],
}

fn gutter_geometry(cell: &Block, k: &CellKeepout) -> Result<Gutter, String> {
    let g2 = 2 * GRID.v;
    let w = cell.size.0;
    let mn = route::metal_rules(Layer::Metal2)?;
    let wide_space = MN_E.v; // the stack pads are wide lines
    // stack x0 right of the left cell's Metal2..Metal4 and phase lines
    let sx0 = snap_up((k.m234_x1 + wide_space).max(k.phase_x1 + wide_space), g2);
    // stack x1 left of the right cell's Metal2..Metal4 (Mn.e), its phase
    // lines (Mn.e) and its top plate (TM1.b)
    let sx1_r = (k.m234_x0 - wide_space).min(k.phase_x0 - wide_space).min(k.tm1.x0 - TM1_B.v);
    let sx1_r = snap_down(sx1_r, g2);
    let sw = stack_w();
    // sx0 + sw <= w + g + sx1_r
    let g = snap_up(sx0 + sw - w - sx1_r, g2);
    // the left cell's top plate keeps TM1.b to the stack
    if sx0 - k.tm1.x1 < TM1_B.v {
        return Err(format!("{}: stack region too close to the top plate", cell.name));
    }
    // middle gutter: PHP and PHNB trunks on Metal5 right of the left cell's
    // bottom plate, then the stack
    let trunk_w = snap_up(1000.max(mn.width.v), g2);
    let t0 = snap_up(k.m5_x1 + MN_F.v + 2 * GRID.v, g2); // the bottom plate is wider than Mn.f's width
    let t1 = t0 + trunk_w + 2 * wide_space;
    let stack_x0_mid = t1 + trunk_w + 2 * wide_space;
    let g_mid = snap_up((stack_x0_mid.max(sx0)) + sw - w - sx1_r, g2);
    Ok(Gutter { g, g_mid, sx1_r, trunk_w, trunk_x0: [t0, t1] })
}

/// Row-relative y range of the stack of a rail (VDRV above the phase lines).
fn stack_y(net: &str, rail: Rect, k: &CellKeepout) -> (i64, i64) {
    let h = stack_w();
    let g2 = 2 * GRID.v;
    if net == "VDRV" {
        let y0 = snap_up(k.phase_y1 + MN_E.v + GRID.v, g2);
        (y0, y0 + h)
    } else {
        let y0 = snap_down(rail.cy() - h / 2, g2);
        (y0, y0 + h)
    }
}

/// One element of the current paths.
fn element(id: &str, net: &str, kind: &str, layer: Layer, size: i64, cells: f64) -> Value {
    if kind == "strap" {
        json!({"id": id, "net": net, "kind": kind, "layer": layer.name(), "width_nm": size, "cells": cells})
    } else {
        json!({"id": id, "net": net, "kind": kind, "layer": layer.name(), "count": size, "cells": cells})
    }
}

/// Cuts of each via layer among shapes.
fn cut_counts(shapes: &[Shape]) -> Vec<(Layer, i64)> {
    let cuts = [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4, Layer::TopVia1, Layer::TopVia2];
    cuts.iter()
        .map(|c| (*c, shapes.iter().filter(|s| s.layer == *c).count() as i64))
        .filter(|(_, n)| *n > 0)
        .collect()
}

/// Connections of gated cell k (row r, column c) of a side.
fn cell_conns(side: &str, k: usize, r: usize, c: usize, a: &ArrayParams) -> Conns {
    let mut gp = format!("GP_{side}{k}");
    let mut gn = format!("GN_{side}{k}");
    for (probe, pr, pc) in probe_cells(a) {
        if (pr, pc) == (r, c) {
            gp = probe_port("GP", side, probe);
            gn = probe_port("GN", side, probe);
        }
    }
    vec![
        ("EN".into(), decoder::en_name(k)),
        ("PHP".into(), format!("PHP_{side}")),
        ("PHNB".into(), format!("PHNB_{side}")),
        ("GP".into(), gp),
        ("GN".into(), gn),
        ("TOP".into(), format!("TOP_{side}")),
        ("VDD".into(), "VDD".into()),
        ("VDRV".into(), "VDRV".into()),
        ("VSS".into(), "VSS".into()),
    ]
}

/// Build the array from the library's gated cell and decoder.
pub fn array_cell(p: &ValidParams, lib: &Library, cell: &Arc<Block>, dec: &Arc<Block>) -> Result<Block, String> {
    let a = p.array.ok_or("array_cell: the parameters give no array.rows")?;
    let n = p.cells_per_side as usize;
    let (rows, cols) = (a.rows, a.cols);
    let g2 = 2 * GRID.v;
    let name = &p.top_name;
    let (cw, ch) = cell.size;
    let keep = CellKeepout::of(lib, cell)?;
    let gut = gutter_geometry(cell, &keep)?;
    let cell_rails = rails(cell)?;
    let m3 = route::metal_rules(Layer::Metal3)?;
    let m4 = route::metal_rules(Layer::Metal4)?;
    let sw = stack_w();
    let mut b = Block::new(name);
    let mut paths: Vec<Value> = Vec::new();

    // ---------------------------------------------------------- x plan
    // spines at the left: VDRV (outermost), VSS, VDD; the same mirrored on
    // the right
    let spine_nets = ["VDRV", "VSS", "VDD"];
    let spine_pitch = a.spine_w + TM1_B.v;
    let left_spine_x0 = |i: usize| i as i64 * spine_pitch;
    let x_row0 = snap_up(3 * spine_pitch + TM1_B.v, g2); // first gutter's left edge
    // cell x positions of a half, and gutter x ranges (left edge, width)
    let half = |x_start: i64| -> (Vec<i64>, Vec<(i64, i64)>, i64) {
        let mut xs = Vec::new();
        let mut gutters = Vec::new();
        let mut x = x_start;
        gutters.push((x, gut.g));
        x += gut.g;
        for c in 0..cols {
            xs.push(x);
            x += cw;
            let w = if c + 1 == cols / 2 { gut.g_mid } else { gut.g };
            gutters.push((x, w));
            x += w;
        }
        (xs, gutters, x)
    };
    let (xs_p, gut_p, x_end_p) = half(x_row0);
    // ---------------------------------------------------------- decoder
    // centred on the start of the EN gutter (the middle of the rows)
    let dec_w = dec.size.0;
    let x_dec = snap_down(x_end_p - dec_w / 2, g2).max(0);
    let dec_conns: Conns = decoder::parent_conns(p.decoder.rows, p.decoder.cols);
    // the decoder sits at y 0, under the bottom straps' TopMetal2 (it has none)
    let xdec = Instance::new("XDEC", dec, dec_conns).at(x_dec, 0);
    // EN gutter: one Metal3 line a net of rows 1.., 200 nm wide at a
    // 500 nm pitch, kept from the stacks and the cells; a line keeps a
    // wire and a space (plus the via landing) from every decoder EN pin of
    // another net, so that channel 0's verticals from below and above
    // never meet
    let en_pitch = snap_up(m3.width.v + 300, g2);
    let n_lines = (rows - 1) * cols;
    let en_x0 = x_end_p + MN_E.v; // left edge of the EN gutter
    let mut dec_pin_x: Vec<(i64, String)> = Vec::new();
    for k in 0..n {
        let en = decoder::en_name(k);
        dec_pin_x.push((xdec.pin(&en)?.1.cx(), en));
    }
    let keep_x = 2 * m3.width.v + m3.space.v + 2 * VN_C1.v;
    let mut en_xs: Vec<i64> = Vec::new();
    let mut x = en_x0 + en_pitch / 2;
    for i in 0..n_lines {
        let net = decoder::en_name(cols + i);
        while dec_pin_x.iter().any(|(px, pn)| *pn != net && (px - x).abs() < keep_x) {
            x += g2;
        }
        en_xs.push(x);
        x += en_pitch;
    }
    let en_line_x = |i: usize| en_xs[i];
    let en_x1 = snap_up(x - en_pitch / 2 + MN_E.v, g2);
    let (xs_n, gut_n, x_end_n) = half(en_x1);
    let right_spine_x0 = |i: usize| snap_up(x_end_n + TM1_B.v, g2) + (2 - i) as i64 * spine_pitch;
    let width = right_spine_x0(0) + a.spine_w;
    let xs = [xs_p, xs_n];
    let guts = [gut_p, gut_n];
    let dec_box = xdec.bbox();

    // ---------------------------------------------------------- rows and channels
    let place_row = |r: usize, y: i64| -> Result<Vec<Vec<Instance>>, String> {
        let mut sides = Vec::new();
        for (s, (side, _)) in SIDES.iter().enumerate() {
            let mut v = Vec::new();
            for c in 0..cols {
                let k = r * cols + c;
                v.push(Instance::new(&format!("X{side}{k}"), cell, cell_conns(side, k, r, c, &a)).at(xs[s][c], y));
            }
            sides.push(v);
        }
        Ok(sides)
    };
    let en_pins_above = |row: &Vec<Vec<Instance>>| super::slice::en_pins_above(row);
    let line_of = |k: usize| -> usize { k - cols }; // EN line index of net k (k >= cols)
    let far = 10_000_000;
    let mut row_y: Vec<i64> = Vec::new();
    let mut channels = Vec::new();
    let mut all_rows: Vec<Vec<Vec<Instance>>> = Vec::new();
    for r in 0..rows {
        // pins below the channel
        let mut below: Vec<ChannelPin> = Vec::new();
        let below_y = if r == 0 {
            for k in 0..n {
                let en = decoder::en_name(k);
                let (l, rr) = xdec.pin(&en)?;
                below.push(ChannelPin::new(&en, rr.cx(), l, rr.y1, Side::Below));
            }
            dec_box.y1
        } else {
            let y = row_y[r - 1] + ch + 2 * m4.space.v;
            for c in 0..cols {
                let k = r * cols + c;
                below.push(ChannelPin::new(&decoder::en_name(k), en_line_x(line_of(k)), Layer::Metal3, y, Side::Below));
            }
            y
        };
        // pins above: the row's cells, and (channel 0) the EN lines
        let mut extra_above: Vec<ChannelPin> = Vec::new();
        let route_at = |y: i64, extra: &mut Vec<ChannelPin>| -> Result<(route::Channel, Vec<Vec<Instance>>), String> {
            let row = place_row(r, y)?;
            extra.clear();
            if r == 0 {
                for k in cols..n {
                    extra.push(ChannelPin::new(&decoder::en_name(k), en_line_x(line_of(k)), Layer::Metal3, y, Side::Above));
                }
            }
            let pins: Vec<ChannelPin> = below.iter().cloned().chain(en_pins_above(&row)?).chain(extra.iter().cloned()).collect();
            Ok((route::channel(&pins, Layer::Metal4, Layer::Metal3)?, row))
        };
        let (chn, _) = route_at(below_y + far, &mut extra_above)?;
        let top_track = chn.tracks.iter().map(|t| t.2).max().ok_or("channel with no tracks")?;
        let y = snap_up((top_track + chn.wire_width / 2 + m4.space.v).max(below_y), g2);
        let y = if r == 0 { y.max(snap_up(bottom_straps_top(&a) + TM2_BR.v, g2)) } else { y };
        let (chn, row) = route_at(y, &mut extra_above)?;
        row_y.push(y);
        channels.push(chn);
        all_rows.push(row);
    }
    let top_row_y = row_y[rows - 1] + ch;

    // ---------------------------------------------------------- instances and channels
    for row in &all_rows {
        for side in row {
            b.add_instances(side.iter().cloned())?;
        }
    }
    b.add_instance(xdec.clone())?;
    for chn in &channels {
        b.add_shapes(chn.shapes.iter().cloned());
    }
    // EN lines: from channel 0's top (row 0's bottom edge) up to the
    // channel of their row
    for k in cols..n {
        let r = k / cols;
        let x = en_line_x(line_of(k));
        let y_top = row_y[r - 1] + ch + 2 * m4.space.v;
        let half_w = m3.width.v / 2;
        b.add_shapes([Shape::net(Layer::Metal3, Rect::new(x - half_w, row_y[0], x + half_w, y_top), &decoder::en_name(k))]);
    }

    // ---------------------------------------------------------- rails, phase lines
    let row_x0 = x_row0;
    let row_x1 = x_end_n;
    for (r, y) in row_y.iter().enumerate() {
        for (net, rail) in &cell_rails {
            b.draw_net(Layer::Metal1, Rect::new(row_x0, y + rail.y0, row_x1, y + rail.y1), net);
        }
        for (s, (side, _)) in SIDES.iter().enumerate() {
            let first = &all_rows[r][s][0];
            let last = &all_rows[r][s][cols - 1];
            for port in ["PHP", "PHNB"] {
                let (l, a0) = first.pin(port)?;
                let (_, a1) = last.pin(port)?;
                b.draw_net(l, Rect::new(a0.x0, a0.y0, a1.x1, a0.y1), &format!("{port}_{side}"));
            }
        }
    }

    // ---------------------------------------------------------- feed stacks
    // in every gutter of every row, one stack a rail
    let mut stack_cuts: Option<Vec<(Layer, i64)>> = None;
    for y in &row_y {
        for s in 0..2 {
            for (gx, gw) in &guts[s] {
                // right-aligned to the (possible) right cell at gx + gw
                let x1 = gx + gw + gut.sx1_r;
                let x0 = x1 - sw;
                for (net, rail) in &cell_rails {
                    let (sy0, sy1) = stack_y(net, *rail, &keep);
                    let region = Rect::new(x0, y + sy0, x0 + sw, y + sy1);
                    let st = route::via(Layer::Metal1, Layer::TopMetal2, region, net)?;
                    if *net == "VSS" {
                        stack_cuts.get_or_insert_with(|| cut_counts(&st));
                    }
                    b.add_shapes(st);
                    if *net == "VDRV" {
                        // Metal1 riser from the rail to the stack
                        b.draw_net(Layer::Metal1, Rect::new(x0, y + rail.y0, x0 + sw, y + sy0), net);
                    }
                }
            }
        }
    }
    let stack_cuts = stack_cuts.ok_or("no feed stack")?;

    // ---------------------------------------------------------- TopMetal2 buses, spines, straps
    let spine_x = |net: &str, right: bool| -> i64 {
        let i = spine_nets.iter().position(|n| *n == net).unwrap();
        if right {
            right_spine_x0(i)
        } else {
            left_spine_x0(i)
        }
    };
    let straps = bottom_straps(&a);
    let mut bus_tv2 = 0i64;
    for y in &row_y {
        for (net, rail) in &cell_rails {
            let (sy0, sy1) = stack_y(net, *rail, &keep);
            let cy = y + (sy0 + sy1) / 2;
            let bw = bus_w(&a, net);
            let (by0, by1) = (cy - bw / 2, cy + bw / 2);
            let xl = spine_x(net, false);
            let xr = spine_x(net, true) + a.spine_w;
            b.draw_net(Layer::TopMetal2, Rect::new(xl, by0, xr, by1), net);
            for right in [false, true] {
                let sx = spine_x(net, right);
                let region = Rect::new(sx, by0, sx + a.spine_w, by1);
                let v = route::via(Layer::TopMetal1, Layer::TopMetal2, region, net)?;
                bus_tv2 = v.iter().filter(|s| s.layer == Layer::TopVia2).count() as i64;
                b.add_shapes(v);
            }
        }
    }
    let mut strap_tv2 = 0i64;
    for (net, (sy0, sy1)) in &straps {
        let xl = spine_x(net, false);
        let xr = spine_x(net, true) + a.spine_w;
        b.draw_net(Layer::TopMetal2, Rect::new(xl, *sy0, xr, *sy1), net);
        for right in [false, true] {
            let sx = spine_x(net, right);
            let region = Rect::new(sx, *sy0, sx + a.spine_w, *sy1);
            let v = route::via(Layer::TopMetal1, Layer::TopMetal2, region, net)?;
            strap_tv2 = v.iter().filter(|s| s.layer == Layer::TopVia2).count() as i64;
            b.add_shapes(v);
        }
        // spines from the strap up to the last row's bus
        let (_, rail) = cell_rails.iter().find(|(n, _)| n == net).unwrap();
        let (_, sy1b) = stack_y(net, *rail, &keep);
        let top = row_y[rows - 1] + (stack_y(net, *rail, &keep).0 + sy1b) / 2 + bus_w(&a, net) / 2;
        // (from the bottom edge: the decoder's rails land on them there)
        for right in [false, true] {
            let sx = spine_x(net, right);
            b.draw_net(Layer::TopMetal1, Rect::new(sx, 0, sx + a.spine_w, top), net);
        }
    }
    // the decoder's rails to their spines (Metal1, then a stack to TopMetal1)
    for (port, net) in [("VDD", "VDRV"), ("VSS", "VSS")] {
        let (_, rr) = xdec.pin(port)?;
        let sx = spine_x(net, false);
        let pad_h = snap_up(via_side(Layer::Metal1, Layer::TopMetal1), g2).max(rr.h()).max(TM1_A.v);
        // inside the block: from the rail's bottom edge up
        let pad = Rect::new(sx, rr.y0, sx + a.spine_w, rr.y0 + pad_h);
        b.draw_net(Layer::Metal1, Rect::new(sx, rr.y0, rr.x0, rr.y1), net);
        b.add_shapes(route::via(Layer::Metal1, Layer::TopMetal1, pad, net)?);
    }

    // ---------------------------------------------------------- phase trunks
    let mut trunk_pins: Vec<(String, Rect)> = Vec::new();
    for (s, (side, _)) in SIDES.iter().enumerate() {
        // the cell left of the middle gutter
        let x_l = xs[s][cols / 2 - 1];
        for (t, port) in ["PHP", "PHNB"].iter().enumerate() {
            let net = format!("{port}_{side}");
            let x0 = x_l + gut.trunk_x0[t];
            let (_, line0) = all_rows[rows - 1][s][0].pin(port)?;
            let trunk = Rect::new(x0, 0, x0 + gut.trunk_w, line0.y1);
            b.draw_net(Layer::Metal5, trunk, &net);
            for row in &all_rows {
                let (_, line) = row[s][0].pin(port)?;
                let region = Rect::new(x0, line.y0, x0 + gut.trunk_w, line.y1);
                b.add_shapes(route::via(Layer::Metal4, Layer::Metal5, region, &net)?);
            }
            trunk_pins.push((net, Rect::new(x0, 0, x0 + gut.trunk_w, snap_up(2 * gut.trunk_w, g2))));
        }
    }

    // ---------------------------------------------------------- outputs
    let tm1 = keep.tm1;
    let (vdd_s0, vdd_s1) = stack_y("VDD", cell_rails[2].1, &keep);
    let (_, vss_s1) = stack_y("VSS", cell_rails[1].1, &keep);
    let bridges = [(vss_s1 + TM1_B.v, vdd_s0 - TM1_B.v), (vdd_s1 + TM1_B.v, tm1.y1)];
    for (lo, hi) in bridges {
        if hi - lo < TM1_A.v || lo < tm1.y0 {
            return Err(format!("{name}: no room for a top-plate bridge ({lo}..{hi})"));
        }
    }
    let bar_cols: Vec<usize> = {
        let mut v: Vec<usize> = (0..cols / 2).filter(|c| c % 4 == 1).collect();
        let m: Vec<usize> = v.iter().map(|c| cols - 1 - c).collect();
        v.extend(m);
        v.sort();
        v
    };
    if bar_cols.is_empty() {
        return Err(format!("{name}: no column for the top-plate bars ({cols} cells a row)"));
    }
    let strap_y0 = snap_up(top_row_y + TM1_B.v, g2);
    let strap_y1 = strap_y0 + a.top_strap_w;
    let mut top_pins: Vec<(String, Rect)> = Vec::new();
    for (s, (side, _)) in SIDES.iter().enumerate() {
        let net = format!("TOP_{side}");
        for (r, y) in row_y.iter().enumerate() {
            for c in 0..cols - 1 {
                let xl = xs[s][c];
                let xr = xs[s][c + 1];
                for (lo, hi) in bridges {
                    b.draw_net(Layer::TopMetal1, Rect::new(xl + tm1.x1, y + lo, xr + tm1.x0, y + hi), &net);
                }
            }
            // bars from this row's plates down to the row below, or up to
            // the output strap from the last row
            for c in &bar_cols {
                let cx = xs[s][*c] + (tm1.x0 + tm1.x1) / 2;
                let x0 = snap_down(cx - a.top_bar_w / 2, g2);
                if r > 0 {
                    b.draw_net(Layer::TopMetal1, Rect::new(x0, row_y[r - 1] + tm1.y1 - TM1_A.v, x0 + a.top_bar_w, y + tm1.y0 + TM1_A.v), &net);
                }
                if r + 1 == rows {
                    b.draw_net(Layer::TopMetal1, Rect::new(x0, y + tm1.y1 - TM1_A.v, x0 + a.top_bar_w, strap_y1), &net);
                }
            }
        }
        let sx0 = xs[s][0] + tm1.x0;
        let sx1 = xs[s][cols - 1] + tm1.x1;
        let strap = Rect::new(sx0, strap_y0, sx1, strap_y1);
        b.draw_net(Layer::TopMetal1, strap, &net);
        top_pins.push((net, strap));
    }

    b.size = (snap_up(width, g2), strap_y1);

    // ---------------------------------------------------------- ports
    let mut shapes_of: Vec<(String, Layer, Rect)> = Vec::new();
    for (net, r) in &top_pins {
        shapes_of.push((net.clone(), Layer::TopMetal1, *r));
    }
    for (net, (y0, y1)) in &straps {
        shapes_of.push((net.to_string(), Layer::TopMetal2, Rect::new(spine_x(net, false), *y0, spine_x(net, true) + a.spine_w, *y1)));
    }
    for (net, r) in &trunk_pins {
        shapes_of.push((net.clone(), Layer::Metal5, *r));
    }
    for bit in (0..logic::code_bits(n)).map(logic::bit_name) {
        let (l, r) = xdec.pin(&bit)?;
        b.draw_net(l, r, &bit);
        shapes_of.push((bit, l, r));
    }
    for (s, (side, _)) in SIDES.iter().enumerate() {
        for (probe, pr, pc) in probe_cells(&a) {
            let inst = &all_rows[pr][s][pc];
            for kind in ["GP", "GN"] {
                let (l, r) = inst.pin(kind)?;
                let net = probe_port(kind, side, probe);
                b.draw_net(l, r, &net);
                shapes_of.push((net, l, r));
            }
        }
    }
    super::slice::add_top_ports(&mut b, &ports(n, &a), &shapes_of)?;

    // every shape drawn here against each other
    let errs = route::spacing_violations(&b.shapes);
    if !errs.is_empty() {
        let k = errs.len();
        return Err(format!("{name}: routing spacing ({k}): {}", errs.into_iter().take(12).collect::<Vec<_>>().join("; ")));
    }

    // ---------------------------------------------------------- current paths
    let cells_row = 2 * cols; // cells on one row's rails (both sides)
    for (net, rail) in &cell_rails {
        // a cell's rail is fed at both ends: half the cell's current each
        paths.push(element(&format!("cell_rail_{net}"), net, "strap", Layer::Metal1, rail.h(), 0.5));
        // a gutter stack feeds half of each neighbour
        for (layer, count) in &stack_cuts {
            paths.push(element(&format!("gutter_stack_{net}_{}", layer.name()), net, "vias", *layer, *count, 1.0));
        }
        // the bus of a row is fed from both ends
        paths.push(element(&format!("bus_{net}"), net, "strap", Layer::TopMetal2, bus_w(&a, net), (cells_row / 2) as f64));
        paths.push(element(&format!("bus_spine_{net}_TopVia2"), net, "vias", Layer::TopVia2, bus_tv2, (cells_row / 2) as f64));
        // a spine carries the ends of every row's bus
        paths.push(element(&format!("spine_{net}"), net, "strap", Layer::TopMetal1, a.spine_w, (rows * cells_row / 2) as f64));
        paths.push(element(&format!("strap_spine_{net}_TopVia2"), net, "vias", Layer::TopVia2, strap_tv2, (rows * cells_row / 2) as f64));
        let sw_net = straps.iter().find(|(s, _)| s == net).map(|(_, (y0, y1))| y1 - y0).unwrap();
        paths.push(element(&format!("strap_{net}"), net, "strap", Layer::TopMetal2, sw_net, (rows * cells_row / 2) as f64));
    }
    // VDRV riser (Metal1, the stack's width) carries what its stack does
    paths.push(element("gutter_riser_VDRV", "VDRV", "strap", Layer::Metal1, sw, 1.0));
    for (side, _) in SIDES {
        let net = format!("TOP_{side}");
        let bh = bridges.iter().map(|(lo, hi)| hi - lo).min().unwrap();
        // a row's plates are joined across each gutter; a bridge carries at
        // most half a row of its side
        paths.push(element(&format!("top_bridge_{side}"), &net, "strap", Layer::TopMetal1, bh, (cols / 2) as f64));
        // the bars between rows: the last segment carries every row
        paths.push(element(&format!("top_bar_{side}"), &net, "strap", Layer::TopMetal1, a.top_bar_w, (rows * cols) as f64 / bar_cols.len() as f64));
        // the output strap carries its side from each end of the bars
        paths.push(element(&format!("top_strap_{side}"), &net, "strap", Layer::TopMetal1, a.top_strap_w, (rows * cols) as f64 / 2.0));
    }
    b.params = vec![
        ("cells_per_side".into(), n.to_string()),
        ("rows".into(), rows.to_string()),
        ("cols".into(), cols.to_string()),
        ("cell".into(), cell.name.clone()),
        ("decoder".into(), dec.name.clone()),
        ("gutter_nm".into(), gut.g.to_string()),
        ("middle_gutter_nm".into(), gut.g_mid.to_string()),
        ("channel_tracks".into(), channels.iter().map(|c| c.track_count.to_string()).collect::<Vec<_>>().join(",")),
        ("size_nm".into(), format!("{} x {}", b.size.0, b.size.1)),
    ];
    b.facts.push(("current_paths".into(), json!({
        "cells": 2 * n,
        "side_cells": n,
        "nets": {"VDD": ["switch_rail"], "VDRV": ["driver_rail"], "VSS": ["switch_rail", "driver_rail"],
                 "TOP_P": ["output_P"], "TOP_N": ["output_N"]},
        "elements": paths,
    })));
    Ok(b)
}

/// Width of a rail's TopMetal2 bus.
fn bus_w(a: &ArrayParams, net: &str) -> i64 {
    if net == "VDRV" {
        a.vdrv_bus_w
    } else {
        a.bus_w
    }
}

fn via_side(lo: Layer, hi: Layer) -> i64 {
    crate::devices::via_min_side(lo, hi)
}

/// The bottom TopMetal2 straps (net, y0, y1), VDRV lowest, spaced by TM2.bR
/// (they are wider than its width over a long run).
fn bottom_straps(a: &ArrayParams) -> Vec<(&'static str, (i64, i64))> {
    let sp = if a.strap_w > TM2_BR_W.v { TM2_BR.v } else { TM2_B.v };
    ["VDRV", "VSS", "VDD"]
        .iter()
        .enumerate()
        .map(|(i, n)| {
            let y0 = i as i64 * (a.strap_w + sp);
            (*n, (y0, y0 + a.strap_w))
        })
        .collect()
}

fn bottom_straps_top(a: &ArrayParams) -> i64 {
    bottom_straps(a).last().map(|(_, (_, y1))| *y1).unwrap_or(0)
}
