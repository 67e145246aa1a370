//! The differential slice: `cells_per_side` gated cells a side in one row,
//! P side first, the N side abutted to its right, and the thermometer
//! decoder below the row; the decoder's EN_k drives cell k of both sides.
//!
//! # Floor plan (y up)
//! - Left margin (`margin()`): the VSS strap (Metal2, leftmost) and the
//!   driver-rail strap (Metal1) that join the decoder's rails to the row's.
//! - Decoder at the bottom, right of the margin. Its VDD rail is the
//!   driver rail VDRV, its VSS rail the ground.
//! - Channel above the decoder (`route::channel`, Metal4 tracks, Metal3
//!   verticals): EN_k from the decoder's pin to the EN pins of cell k of
//!   both sides.
//! - Row of gated cells above the channel. Their Metal1 rails (VDRV at the
//!   bottom, VSS between drivers and unit, VDD on top) abut and are joined
//!   again by rails across the row; VDRV and VSS reach into the margin.
//!   The PHP and PHNB lines (Metal4) of a side are joined by one span a
//!   side and stay apart from the other side's; the top plates of a side
//!   by one TopMetal1 span.
//!
//! # Ports (netlist order, `ports()`)
//! `TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N B0 .. B{k-1}` and
//! the probe outputs `GP_P0 GN_P0 GP_N0 GN_N0`: the switch gates of cell 0
//! of each side, on the cells' own Metal3 pins. The code bits are the
//! decoder's Metal3 pins (inside the block, under the channel's Metal4).
//! `bench_roles()` tells the benches which port plays which part.
//! Positions come from the placement helpers and the cells' pins.

use std::sync::Arc;

use serde_json::{json, Value};

use crate::block::{Block, Direction, Instance, Shape, Use};
use crate::geom::{snap_up, Rect};
use crate::layers::Layer;
use crate::logic;
use crate::params::ValidParams;
use crate::place::{self, Conns, Grid};
use crate::route::{self, ChannelPin, Side};
use crate::rules::GRID;

use super::{decoder, RAIL_H, SIDES};

/// Phase ports of a side: (pMOS phase, complement of the nMOS phase).
pub fn phase_ports(side: &str) -> (String, String) {
    (format!("PHP_{side}"), format!("PHNB_{side}"))
}

/// Probe ports of a side: the switch gates of its cell 0.
pub fn probe_ports(side: &str) -> (String, String) {
    (format!("GP_{side}0"), format!("GN_{side}0"))
}

/// The slice's ports in netlist order, for `n` cells a side.
pub fn ports(n: usize) -> Vec<String> {
    let mut v: Vec<String> = ["TOP_P", "TOP_N", "VDD", "VDRV", "VSS"].iter().map(|s| s.to_string()).collect();
    for (side, _) in SIDES {
        let (php, phnb) = phase_ports(side);
        v.push(php);
        v.push(phnb);
    }
    v.extend((0..logic::code_bits(n)).map(logic::bit_name));
    for (side, _) in SIDES {
        let (gp, gn) = probe_ports(side);
        v.push(gp);
        v.push(gn);
    }
    v
}

/// The ports' parts for the benches (the top manifest's `bench_roles`).
/// `probes` holds a list of named probes a side (the contract's shape,
/// shared with the 64-cell array's probes); the slice probes one cell a
/// side, its cell 0, named "cell0".
pub fn bench_roles(n: usize) -> Value {
    roles_json(n, |side| {
        let (gp, gn) = probe_ports(side);
        json!([{"name": "cell0", "gp": gp, "gn": gn, "cell": 0}])
    })
}

/// `bench_roles` of a top with `n` cells a side, the ports named as the
/// slice and the array name them (TOP_x, PHP_x, PHNB_x, VDD, VDRV, VSS,
/// B0..), with `probes(side)` the list of probes of a side.
pub fn roles_json(n: usize, probes: impl Fn(&str) -> Value) -> Value {
    let mut phases = serde_json::Map::new();
    let mut probe_map = serde_json::Map::new();
    let mut outputs = serde_json::Map::new();
    for (side, _) in SIDES {
        let (php, phnb) = phase_ports(side);
        outputs.insert(side.into(), json!(format!("TOP_{side}")));
        phases.insert(side.into(), json!({"php": php, "phnb": phnb}));
        probe_map.insert(side.into(), probes(side));
    }
    json!({
        "outputs": outputs,
        "switch_rail": "VDD",
        "driver_rail": "VDRV",
        "ground": "VSS",
        "phases": phases,
        "code_bits": (0..logic::code_bits(n)).map(logic::bit_name).collect::<Vec<_>>(),
        "probes": probe_map,
    })
}

/// Connections of gated cell `i` of a side.
fn cell_conns(side: &str, i: usize) -> Conns {
    let (php, phnb) = phase_ports(side);
    vec![
        ("EN".into(), decoder::en_name(i)),
        ("PHP".into(), php),
        ("PHNB".into(), phnb),
        ("GP".into(), format!("GP_{side}{i}")),
        ("GN".into(), format!("GN_{side}{i}")),
        ("TOP".into(), format!("TOP_{side}")),
        ("VDD".into(), "VDD".into()),
        ("VDRV".into(), "VDRV".into()),
        ("VSS".into(), "VSS".into()),
    ]
}

/// The EN pins of rows of gated cells as channel pins from above (each
/// on its cell's EN net); the slice and the array route them so.
pub fn en_pins_above(rows: &[Vec<Instance>]) -> Result<Vec<ChannelPin>, String> {
    let mut v = Vec::new();
    for row in rows {
        for inst in row {
            let (l, r) = inst.pin("EN")?;
            let net = inst.net("EN").ok_or_else(|| format!("instance {}: EN unconnected", inst.name))?;
            v.push(ChannelPin::new(net, r.cx(), l, r.y0, Side::Above));
        }
    }
    Ok(v)
}

/// The ports of a top (the slice or the array), in the order of `names`,
/// each on its shape in `shapes_of` (net, layer, rect): VDD and VDRV power,
/// VSS ground, the outputs and the probed switch gates (TOP_, GP_, GN_)
/// outputs, every other port an input. A port without a shape is an error.
pub fn add_top_ports(b: &mut Block, names: &[String], shapes_of: &[(String, Layer, Rect)]) -> Result<(), String> {
    for name in names {
        let (_, l, r) = shapes_of
            .iter()
            .find(|(s, _, _)| s == name)
            .ok_or_else(|| format!("{}: port {name} has no shape", b.name))?
            .clone();
        let (dir, use_) = match name.as_str() {
            "VDD" | "VDRV" => (Direction::Inout, Use::Power),
            "VSS" => (Direction::Inout, Use::Ground),
            s if s.starts_with("TOP_") || s.starts_with("GP_") || s.starts_with("GN_") => (Direction::Output, Use::Signal),
            _ => (Direction::Input, Use::Signal),
        };
        b.add_port(name, dir, use_, l, r);
    }
    Ok(())
}

/// Width of the two margin straps (as wide as the rails they join).
fn strap_w() -> i64 {
    RAIL_H
}

/// Space kept beside a margin strap: the larger of the Metal1 and Metal2
/// spaces for a strap of that width over a long run (wide-line rules).
fn strap_space() -> Result<i64, String> {
    let run = 100 * RAIL_H;
    Ok(route::metal_rules(Layer::Metal1)?
        .space_for(strap_w(), run)
        .v
        .max(route::metal_rules(Layer::Metal2)?.space_for(strap_w(), run).v))
}

/// Width of the left margin: VSS strap, space, VDRV strap, space.
pub fn margin() -> Result<i64, String> {
    Ok(snap_up(2 * (strap_w() + strap_space()?), 2 * GRID.v))
}

/// Build the slice from the library's gated cell and decoder.
pub fn slice_cell(p: &ValidParams, cell: &Arc<Block>, dec: &Arc<Block>) -> Result<Block, String> {
    let n = p.cells_per_side as usize;
    let g = GRID.v;
    let mut b = Block::new(&p.top_name);
    let m = margin()?;
    let (sw, ss) = (strap_w(), strap_space()?);

    // ---- decoder at the bottom, right of the margin ----
    let dec_conns: Conns = decoder::parent_conns(p.decoder.rows, p.decoder.cols);
    let xdec = Instance::new("XDEC", dec, dec_conns).at(m, 0);
    let dec_box = xdec.bbox();

    // ---- channel pins: the decoder's EN pins below, the cells' above ----
    let en_nets: Vec<String> = (0..n).map(decoder::en_name).collect();
    let mut below: Vec<ChannelPin> = Vec::new();
    for en in &en_nets {
        let (l, r) = xdec.pin(en)?;
        below.push(ChannelPin::new(en, r.cx(), l, r.y1, Side::Below));
    }
    let row_at = |y: i64| -> Result<Vec<Vec<Instance>>, String> {
        let mut sides: Vec<Vec<Instance>> = Vec::new();
        for (side, _) in SIDES {
            let mut row = place::array(
                cell,
                &Grid::abutted(cell, 1, n).at(m, y),
                |_, i| format!("X{side}{i}"),
                |_, i| cell_conns(side, i),
            )?;
            if let Some(prev) = sides.last() {
                place::group_right_of(&mut row, place::outline(prev).ok_or("empty row")?)?;
            }
            sides.push(row);
        }
        Ok(sides)
    };
    let above = |sides: &Vec<Vec<Instance>>| en_pins_above(sides);
    // first pass with the row far above: where the tracks lie
    let far = 1_000_000;
    let pins: Vec<ChannelPin> = below.iter().cloned().chain(above(&row_at(far)?)?).collect();
    let ch = route::channel(&pins, Layer::Metal4, Layer::Metal3)?;
    let top_track = ch.tracks.iter().map(|t| t.2).max().ok_or("channel with no tracks")?;
    let m4 = route::metal_rules(Layer::Metal4)?;
    // the row's bottom edge (its EN pins, and every Metal4 shape of the
    // cells, which lie inside their outline) keeps Mn.b above the top track
    let row_y = snap_up((top_track + ch.wire_width / 2 + m4.space.v).max(dec_box.y1), 2 * g);
    let sides = row_at(row_y)?;
    let pins: Vec<ChannelPin> = below.iter().cloned().chain(above(&sides)?).collect();
    let ch = route::channel(&pins, Layer::Metal4, Layer::Metal3)?;

    let all: Vec<Instance> = sides.iter().flatten().cloned().collect();
    let row_box = place::outline(&all).ok_or("slice with no cells")?;
    b.size = (snap_up(row_box.x1.max(dec_box.x1), 2 * g), row_box.y1);
    b.add_instances(all.iter().cloned())?;
    b.add_instance(xdec.clone())?;
    b.add_shapes(ch.shapes.iter().cloned());

    // ---- top plates and phase lines of a side ----
    let mut tops = Vec::new();
    let mut phases = Vec::new();
    for ((side, _), row) in SIDES.iter().zip(&sides) {
        let ends = |port: &str| -> Result<[Rect; 2], String> { Ok([row[0].pin(port)?.1, row[n - 1].pin(port)?.1]) };
        let s = route::span(Layer::TopMetal1, &ends("TOP")?, &format!("TOP_{side}"))?;
        tops.push(s.clone());
        b.add_shapes([s]);
        let (php, phnb) = phase_ports(side);
        for (port, net) in [("PHP", php), ("PHNB", phnb)] {
            let layer = row[0].pin(port)?.0;
            let s = route::span(layer, &ends(port)?, &net)?;
            phases.push(s.clone());
            b.add_shapes([s]);
        }
    }

    // ---- rails across the row; VDRV and VSS reach into the margin ----
    let first = &all[0];
    let last = &all[all.len() - 1];
    let row_rail = |net: &str| -> Result<(Layer, Rect), String> {
        let (layer, a) = first.pin(net)?;
        let bb = last.pin(net)?.1;
        Ok((layer, Rect::new(a.x0, a.y0, bb.x1, a.y1)))
    };
    let x_vss = 0;
    let x_vdrv = sw + ss;
    let (l_vdd, vdd) = row_rail("VDD")?;
    let (l_vdrv, r) = row_rail("VDRV")?;
    let vdrv = Rect::new(x_vdrv, r.y0, r.x1, r.y1);
    let (l_vss, r) = row_rail("VSS")?;
    let vss = Rect::new(x_vss, r.y0, r.x1, r.y1);
    for (layer, rect, net) in [(l_vdd, vdd, "VDD"), (l_vdrv, vdrv, "VDRV"), (l_vss, vss, "VSS")] {
        if layer != Layer::Metal1 {
            return Err(format!("{}: the cells' {net} rail is on {}, Metal1 expected", p.top_name, layer.name()));
        }
        b.draw_net(layer, rect, net);
    }
    // the decoder's rails into the margin
    let (_, dvdd) = xdec.pin("VDD")?;
    let (_, dvss) = xdec.pin("VSS")?;
    b.draw_net(Layer::Metal1, Rect::new(x_vdrv, dvdd.y0, dvdd.x1, dvdd.y1), "VDRV");
    b.draw_net(Layer::Metal1, Rect::new(x_vss, dvss.y0, dvss.x1, dvss.y1), "VSS");
    // VDRV: a Metal1 strap from the decoder's VDD rail up to the row's
    b.draw_net(Layer::Metal1, Rect::new(x_vdrv, dvdd.y0, x_vdrv + sw, vdrv.y1), "VDRV");
    // VSS: a Metal2 strap from the decoder's VSS rail up to the row's, over
    // the VDRV rail, with Via1 at both ends
    b.draw_net(Layer::Metal2, Rect::new(x_vss, dvss.y0, x_vss + sw, vss.y1), "VSS");
    for rail in [dvss, vss] {
        let region = Rect::new(x_vss, rail.y0, x_vss + sw, rail.y1);
        b.add_shapes(route::via(Layer::Metal1, Layer::Metal2, region, "VSS")?);
    }

    // ---- ports, in netlist order ----
    let mut shapes_of: Vec<(String, Layer, Rect)> = Vec::new();
    for s in tops.iter().chain(&phases) {
        shapes_of.push((s.net.clone().unwrap(), s.layer, s.rect));
    }
    shapes_of.push(("VDD".into(), Layer::Metal1, vdd));
    shapes_of.push(("VDRV".into(), Layer::Metal1, vdrv));
    shapes_of.push(("VSS".into(), Layer::Metal1, vss));
    for bit in (0..logic::code_bits(n)).map(logic::bit_name) {
        let (l, r) = xdec.pin(&bit)?;
        b.draw_net(l, r, &bit);
        shapes_of.push((bit, l, r));
    }
    for ((side, _), row) in SIDES.iter().zip(&sides) {
        let (gp, gn) = probe_ports(side);
        for (port, net) in [("GP", gp), ("GN", gn)] {
            let (l, r) = row[0].pin(port)?;
            b.draw_net(l, r, &net);
            shapes_of.push((net, l, r));
        }
    }
    add_top_ports(&mut b, &ports(n), &shapes_of)?;

    // every routed shape of the slice against each other (the cells' own
    // shapes are checked where they are drawn; kit DRC checks the whole)
    let own: Vec<Shape> = b.shapes.clone();
    let errs = route::spacing_violations(&own);
    if !errs.is_empty() {
        return Err(format!("{}: routing spacing: {}", p.top_name, errs.join("; ")));
    }

    b.params = vec![
        ("cells_per_side".into(), n.to_string()),
        ("cell".into(), cell.name.clone()),
        ("decoder".into(), dec.name.clone()),
        ("channel_tracks".into(), ch.track_count.to_string()),
        ("size_nm".into(), format!("{} x {}", b.size.0, b.size.1)),
    ];
    Ok(b)
}
