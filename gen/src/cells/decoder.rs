//! The thermometer decoder `scpa_dec` (name from `[design] decoder_name`):
//! the gates of `logic::decoder(rows, cols)` plus each cell's local enable
//! `EN_k = NAND2(RALLB[r], NAND2(RSEL[r], COL[c]))`, `k = r * cols + c`;
//! in the last column, whose COL is constant 0 (`logic`), that is
//! `EN_k = INV(RALLB[r])`, so no gate input is tied to a supply (a gate on
//! VSS fails the kit's antenna rule Ant.e once VSS carries the 64-cell
//! array's grid). EN_k is 1 exactly when k < n, n the binary code on B
//! (saturating at N).
//!
//! # Layout
//! One row of standard-cell instances (`stdcells`, all of the `[decoder]`
//! gate size), abutted left to right in netlist order: the decoder gates,
//! then for k = 0 .. N-1 the pair NAND2(RSEL, COL) and NAND2(RALLB, NX_k)
//! (the last column: the one INV). A tie region right of the last cell
//! would carry a VSS tie of tied-low inputs; with the last column's
//! inverter there are none and it is empty. The cells' rails abut and are
//! joined again by rails across the whole block.
//!
//! Routing is over the cells, by `route::channel`: the cells' Metal2 pins
//! (top of the stdcell pin band) come up on Metal3 verticals to one
//! Metal4 track a net (each track at least as long as Mn.d asks); tied
//! inputs (none) would reach the VSS rail through a Metal2 pad with Via1
//! on the rail in the tie region. The external signal
//! ports come down from the block's top edge on Metal3 to their nets'
//! tracks.
//!
//! # Ports (netlist order `B0 .. B{k-1} EN0 .. EN{N-1} VDD VSS`)
//! - `B{i}`, `EN{k}`: Metal3 pins `stdcells::pin_w()` wide and as tall,
//!   at the block's top edge (y = height - pin_w .. height), reachable from
//!   above (Via3 to Metal4) or by a Metal3 wire going up. `B{i}` stands
//!   above the first gate input it drives; `EN{k}` above the output pin of
//!   the NAND2 driving it, so EN0 .. EN{N-1} run left to right.
//! - `VDD`, `VSS`: Metal1 rails across the whole width, VSS at y 0 ..
//!   RAIL_H, VDD at ROW_H - RAIL_H .. ROW_H (the standard-cell row). VDD is
//!   the driver rail (the slice ties it to VDRV).
//!
//! Nothing is drawn on Metal5 or TopMetal1; Metal4 holds the tracks over
//! the row and the block's upper part.

use std::collections::BTreeMap;
use std::sync::Arc;

use crate::block::{Block, Direction, Instance, Shape, Use};
use crate::devices::via_cuts;
use crate::geom::{snap_up, Rect};
use crate::layers::Layer;
use crate::logic::{self, Gate, GateKind, Netlist};
use crate::params::ValidParams;
use crate::route::{self, ChannelPin, Side};
use crate::rules::GRID;

use super::stdcells::{self, pin_edge, pin_w, ROW_H};
use super::RAIL_H;

/// Name of the local enable of cell k and of its inner NAND2's output.
pub fn en_name(k: usize) -> String {
    format!("EN{k}")
}
fn nx_name(k: usize) -> String {
    format!("NX{k}")
}

/// The decoder's whole gate netlist: `logic::decoder(rows, cols)` and the
/// two NAND2 of each cell's enable (`XNX{k} = NAND2(RSEL[r], COL[c])`,
/// `XEN{k} = NAND2(RALLB[r], NX{k})`; in the last column, whose COL is
/// constant 0, `XEN{k} = INV(RALLB[r])`); outputs EN0 .. EN{N-1}; no gate
/// takes a tied-low input, and `tied_low` is empty.
pub fn netlist(rows: usize, cols: usize) -> Result<Netlist, String> {
    let mut nl = logic::decoder(rows, cols).map_err(|e| e.to_string())?;
    let mut outputs = Vec::new();
    for r in 0..rows {
        for c in 0..cols {
            let k = r * cols + c;
            if nl.tied_low.contains(&format!("COL{c}")) {
                // COL = 0: NAND2(RSEL, 0) = 1 and EN = NAND2(RALLB, 1) =
                // NOT RALLB. An inverter, so that no gate input is tied to a
                // supply: a gate on VSS fails the kit's antenna rule Ant.e
                // once VSS carries the array's grid (SG13G2 Layout Rules,
                // 7.1 Antenna Rules).
                nl.gates.push(Gate {
                    name: format!("XEN{k}"),
                    kind: GateKind::Inv,
                    inputs: vec![format!("RALLB{r}")],
                    output: en_name(k),
                });
                outputs.push(en_name(k));
                continue;
            }
            nl.gates.push(Gate {
                name: format!("XNX{k}"),
                kind: GateKind::Nand2,
                inputs: vec![format!("RSEL{r}"), format!("COL{c}")],
                output: nx_name(k),
            });
            nl.gates.push(Gate {
                name: format!("XEN{k}"),
                kind: GateKind::Nand2,
                inputs: vec![format!("RALLB{r}"), nx_name(k)],
                output: en_name(k),
            });
            outputs.push(en_name(k));
        }
    }
    nl.outputs = outputs;
    // no gate takes a tied-low input any more
    debug_assert!(nl.gates.iter().all(|g| g.inputs.iter().all(|i| !nl.tied_low.contains(i))));
    nl.tied_low.clear();
    Ok(nl)
}

/// Port names in netlist order.
pub fn port_names(rows: usize, cols: usize) -> Vec<String> {
    let n = rows * cols;
    let mut v: Vec<String> = (0..logic::code_bits(n)).map(logic::bit_name).collect();
    v.extend((0..n).map(en_name));
    v.push("VDD".into());
    v.push("VSS".into());
    v
}

/// The decoder's connections where a parent places it: its VDD rail on the
/// driver rail VDRV, every other port on the net of its own name (sorted).
pub fn parent_conns(rows: usize, cols: usize) -> Vec<(String, String)> {
    let mut v: Vec<(String, String)> = port_names(rows, cols)
        .into_iter()
        .map(|port| {
            let net = if port == "VDD" { "VDRV".to_string() } else { port.clone() };
            (port, net)
        })
        .collect();
    v.sort();
    v
}

/// The gate's cell ports bound to its nets (tied-low nets to VSS).
fn gate_conns(g: &Gate, tied_low: &[String]) -> Vec<(String, String)> {
    let net = |n: &String| if tied_low.contains(n) { "VSS".to_string() } else { n.clone() };
    let mut v: Vec<(String, String)> = match g.kind {
        GateKind::Inv => vec![("A".into(), net(&g.inputs[0]))],
        GateKind::Nand2 => vec![("A".into(), net(&g.inputs[0])), ("B".into(), net(&g.inputs[1]))],
    };
    v.push(("Y".into(), g.output.clone()));
    v.push(("VDD".into(), "VDD".into()));
    v.push(("VSS".into(), "VSS".into()));
    v
}

/// Build the decoder from its gate cells (an INV and a NAND2 of the
/// `[decoder]` gate size, already in the library).
pub fn decoder_cell(p: &ValidParams, inv: &Arc<Block>, nand: &Arc<Block>) -> Result<Block, String> {
    let d = &p.decoder;
    let nl = netlist(d.rows, d.cols)?;
    let g = GRID.v;
    let pw = pin_w();
    let mut b = Block::new(&p.decoder_name);

    // ---- one row of gates, abutted ----
    let mut insts: Vec<Instance> = Vec::new();
    let mut x = 0;
    for gate in &nl.gates {
        let cell = match gate.kind {
            GateKind::Inv => inv,
            GateKind::Nand2 => nand,
        };
        if cell.size.1 != ROW_H {
            return Err(format!("decoder: cell {} is not a standard-cell row high", cell.name));
        }
        insts.push(Instance::new(&gate.name, cell, gate_conns(gate, &nl.tied_low)).at(x, 0));
        x += cell.size.0;
    }
    let row_w = x;
    // tie region: room for one via stack pin_edge() from the last cell
    let tie_x = row_w + pin_edge();
    let w = snap_up(tie_x + pin_edge(), 2 * g);

    // ---- channel pins: every signal pin of every gate ----
    let mut pins: Vec<ChannelPin> = Vec::new();
    for inst in &insts {
        for port in &inst.cell.ports {
            if port.use_ != Use::Signal {
                continue;
            }
            let (layer, r) = inst.pin(&port.name)?;
            let net = inst.net(&port.name).unwrap().to_string();
            pins.push(ChannelPin::new(&net, r.cx(), layer, r.y1, Side::Below));
        }
    }
    // the VSS tie: a Metal2 pad (as large as a cell pin) with Via1 on the
    // VSS rail, a pin below the channel like the cells' pins
    let mut tie: Vec<Shape> = Vec::new();
    if !nl.tied_low.is_empty() {
        let pad = Rect::new(tie_x - pw / 2, RAIL_H - stdcells::pin_h(), tie_x + pw / 2, RAIL_H);
        let (cut, cuts) = via_cuts(Layer::Metal1, Rect::centered(pad.cx(), pad.cy(), pw, pw));
        tie.push(Shape::net(Layer::Metal2, pad, "VSS"));
        tie.extend(cuts.into_iter().map(|c| Shape::net(cut, c, "VSS")));
        pins.push(ChannelPin::new("VSS", tie_x, Layer::Metal2, pad.y1, Side::Below));
    }
    // external ports: B above its first sink, EN above its driver's output
    let mut ext: Vec<(String, i64)> = Vec::new();
    for bit in &nl.inputs {
        let x = pins
            .iter()
            .find(|q| &q.net == bit)
            .ok_or_else(|| format!("decoder: input {bit} drives no gate"))?
            .x;
        ext.push((bit.clone(), x));
    }
    for o in &nl.outputs {
        let inst = insts.iter().find(|i| i.net("Y") == Some(o.as_str())).ok_or_else(|| format!("decoder: {o} undriven"))?;
        ext.push((o.clone(), inst.pin("Y")?.1.cx()));
    }
    // first pass with the port pins far above: how many tracks
    let far = 1_000_000;
    let with_ext = |y: i64| -> Vec<ChannelPin> {
        let mut v = pins.clone();
        v.extend(ext.iter().map(|(n, x)| ChannelPin::new(n, *x, Layer::Metal3, y, Side::Above)));
        v
    };
    let ch = route::channel(&with_ext(far), Layer::Metal4, Layer::Metal3)?;
    let top_track = ch.tracks.iter().map(|t| t.2).max().unwrap();
    let m4 = route::metal_rules(Layer::Metal4)?;
    let y_ext = snap_up(top_track + ch.wire_width / 2 + m4.space.v, g);
    let h = snap_up((y_ext + pw).max(ROW_H), 2 * g);
    let y_ext = h - pw;
    let ch = route::channel(&with_ext(y_ext), Layer::Metal4, Layer::Metal3)?;

    // ---- assemble ----
    b.size = (w, h);
    b.add_instances(insts.iter().cloned())?;
    b.add_shapes(ch.shapes.iter().cloned());
    b.add_shapes(tie);
    let vss = Shape::net(Layer::Metal1, Rect::new(0, 0, w, RAIL_H), "VSS");
    let vdd = Shape::net(Layer::Metal1, Rect::new(0, ROW_H - RAIL_H, w, ROW_H), "VDD");
    b.add_shapes([vss.clone(), vdd.clone()]);

    // ports in netlist order
    let ext_at: BTreeMap<&str, i64> = ext.iter().map(|(n, x)| (n.as_str(), *x)).collect();
    for name in port_names(d.rows, d.cols) {
        match name.as_str() {
            "VDD" => b.add_port("VDD", Direction::Inout, Use::Power, Layer::Metal1, vdd.rect),
            "VSS" => b.add_port("VSS", Direction::Inout, Use::Ground, Layer::Metal1, vss.rect),
            n => {
                let x = ext_at[n];
                let dir = if n.starts_with('B') { Direction::Input } else { Direction::Output };
                b.add_port(n, dir, Use::Signal, Layer::Metal3, Rect::new(x - pw / 2, h - pw, x + pw / 2, h));
            }
        }
    }
    let gates = |k: GateKind| nl.gates.iter().filter(|g| g.kind == k).count();
    b.params = vec![
        ("rows".into(), d.rows.to_string()),
        ("cols".into(), d.cols.to_string()),
        ("inv".into(), format!("{} x {}", inv.name, gates(GateKind::Inv))),
        ("nand2".into(), format!("{} x {}", nand.name, gates(GateKind::Nand2))),
        ("tracks".into(), ch.track_count.to_string()),
        ("size_nm".into(), format!("{w} x {h}")),
    ];
    Ok(b)
}

/// The decoder's gate cells (INV, NAND2 of the `[decoder]` gate size).
pub fn gate_cells(p: &ValidParams) -> (Block, Block) {
    let gs = &p.decoder.gate;
    (stdcells::inv(&gs.n, &gs.p), stdcells::nand2(&gs.n, &gs.p))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layers::Purpose;
    use crate::library::Library;
    use crate::params::{GateSize, MosParams};
    use std::collections::BTreeSet;

    fn code_in(nl: &Netlist, n: usize) -> BTreeMap<String, bool> {
        nl.inputs.iter().enumerate().map(|(i, b)| (b.clone(), (n >> i) & 1 == 1)).collect()
    }

    /// EN_k = (k < n) for every code of the word, saturating at N.
    #[test]
    fn enables_follow_the_code() {
        for (rows, cols) in [(2, 2), (2, 4), (4, 2), (4, 4), (8, 8)] {
            let nl = netlist(rows, cols).unwrap();
            let n_cells = rows * cols;
            assert_eq!(nl.inputs.len(), logic::code_bits(n_cells));
            assert_eq!(nl.outputs, (0..n_cells).map(en_name).collect::<Vec<_>>());
            for n in 0..(1usize << nl.inputs.len()) {
                let v = logic::eval(&nl, &code_in(&nl, n)).unwrap();
                for k in 0..n_cells {
                    assert_eq!(v[&en_name(k)], k < n.min(n_cells), "{rows}x{cols} code {n} EN{k}");
                }
            }
        }
    }

    fn slice4() -> (ValidParams, Library) {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../params/slice4.toml")).unwrap();
        let f = crate::params::parse(&text).unwrap();
        let kit = crate::kit::kit_root().unwrap();
        let cap = crate::kit::CapModel::from_kit(&kit).unwrap();
        let p = ValidParams::new(&f, &cap).unwrap();
        let lib = crate::cells::library(&p).unwrap();
        (p, lib)
    }

    /// A decoder of any size in a library of its own.
    fn lib_for(rows: usize, cols: usize) -> (ValidParams, Library) {
        let (mut p, _) = slice4();
        p.decoder.rows = rows;
        p.decoder.cols = cols;
        p.decoder.gate = GateSize {
            n: MosParams { finger_w_nm: 500, fingers: 1, l_nm: 130 },
            p: MosParams { finger_w_nm: 800, fingers: 1, l_nm: 130 },
        };
        let mut lib = Library::new();
        let (i, n) = gate_cells(&p);
        let (i, n) = (lib.add(i).unwrap(), lib.add(n).unwrap());
        lib.add(decoder_cell(&p, &i, &n).unwrap()).unwrap();
        (p, lib)
    }

    /// The drawn instances are the netlist's gates, one for one, with the
    /// same kind and the same nets on the same inputs (tied-low on VSS).
    #[test]
    fn instances_are_the_netlist() {
        for (p, lib) in [slice4(), lib_for(2, 4), lib_for(4, 4)] {
            let d = lib.get(&p.decoder_name).unwrap();
            let nl = netlist(p.decoder.rows, p.decoder.cols).unwrap();
            assert_eq!(d.instances.len(), nl.gates.len());
            for (inst, g) in d.instances.iter().zip(&nl.gates) {
                assert_eq!(inst.name, g.name);
                let want_cell = match g.kind {
                    GateKind::Inv => stdcells::inv_name(&p.decoder.gate.n, &p.decoder.gate.p),
                    GateKind::Nand2 => stdcells::nand2_name(&p.decoder.gate.n, &p.decoder.gate.p),
                };
                assert_eq!(inst.cell.name, want_cell);
                let ins: Vec<&str> = ["A", "B"].iter().filter_map(|q| inst.net(q)).collect();
                let want: Vec<&str> =
                    g.inputs.iter().map(|i| if nl.tied_low.contains(i) { "VSS" } else { i.as_str() }).collect();
                assert_eq!(ins, want, "{}", g.name);
                assert_eq!(inst.net("Y"), Some(g.output.as_str()));
                assert_eq!((inst.net("VDD"), inst.net("VSS")), (Some("VDD"), Some("VSS")));
            }
        }
    }

    #[test]
    fn ports_and_pins() {
        let (p, lib) = slice4();
        let d = lib.get(&p.decoder_name).unwrap();
        let names: Vec<&str> = d.ports.iter().map(|q| q.name.as_str()).collect();
        assert_eq!(names, ["B0", "B1", "B2", "EN0", "EN1", "EN2", "EN3", "VDD", "VSS"]);
        assert_eq!(port_names(2, 2), names);
        let mut last_en = i64::MIN;
        for q in &d.ports {
            let (l, r) = q.pins[0];
            match q.use_ {
                Use::Signal => {
                    assert_eq!(l, Layer::Metal3);
                    assert_eq!((r.y1, r.w(), r.h()), (d.size.1, pin_w(), pin_w()), "{}", q.name);
                    if q.name.starts_with("EN") {
                        assert!(r.x0 > last_en, "EN pins left to right");
                        last_en = r.x0;
                        assert_eq!(q.direction, Direction::Output);
                    } else {
                        assert_eq!(q.direction, Direction::Input);
                    }
                }
                Use::Power => assert_eq!((l, r), (Layer::Metal1, Rect::new(0, ROW_H - RAIL_H, d.size.0, ROW_H))),
                Use::Ground => assert_eq!((l, r), (Layer::Metal1, Rect::new(0, 0, d.size.0, RAIL_H))),
            }
        }
        // netlist order; the last column's enable is an inverter, and no
        // gate input is on a supply
        let t = crate::netlist_out::to_string(&lib, &p.decoder_name, crate::netlist_out::Flavor::Ngspice).unwrap();
        assert!(t.contains("\n.subckt scpa_dec B0 B1 B2 EN0 EN1 EN2 EN3 VDD VSS\n"), "{t}");
        assert!(t.contains("\nXEN1 RALLB0 EN1 VDD VSS scpa_inv_"), "{t}");
        assert!(t.contains("\nXNX2 RSEL1 COL0 NX2 VDD VSS scpa_nand2_"), "{t}");
        assert!(t.contains("\nXEN3 RALLB1 EN3 VDD VSS scpa_inv_"), "{t}");
        assert!(!t.contains("XNX1 ") && !t.contains("XNX3 "), "{t}");
        for line in t.lines().filter(|l| l.starts_with('X') && !l.starts_with("XM")) {
            let nets: Vec<&str> = line.split_whitespace().collect();
            // inputs are every net but the output and the two rails (last 4 fields: out VDD VSS cell)
            let inputs = &nets[1..nets.len() - 4];
            assert!(inputs.iter().all(|n| *n != "VSS" && *n != "VDD"), "{line}");
        }
    }

    /// Connected groups of the flattened metal and via shapes, each as the
    /// set of named nets in it (`route::net_groups`; unnamed shapes left out).
    fn groups(shapes: &[Shape]) -> Vec<BTreeSet<String>> {
        route::net_groups(shapes)
            .unwrap()
            .into_iter()
            .map(|g| g.into_iter().filter(|n| n != "?").collect())
            .collect()
    }

    /// Over the flattened block: every metal shape carries a net, no two
    /// nets come closer than their space, no two nets touch through metal
    /// and vias, and each net is one piece (every gate pin reached).
    #[test]
    fn routing_connects_each_net_once() {
        for (p, lib) in [slice4(), lib_for(2, 4)] {
            let flat = lib.flat_shapes(&p.decoder_name).unwrap();
            let metals: Vec<&Shape> = flat.iter().filter(|s| s.purpose == Purpose::Drawing && Layer::METALS.contains(&s.layer)).collect();
            assert!(metals.iter().all(|s| s.net.is_some()), "a metal shape without a net");
            assert!(metals.iter().all(|s| !matches!(s.layer, Layer::Metal5 | Layer::TopMetal1)));
            let errs = route::spacing_violations(&flat);
            assert!(errs.is_empty(), "{}", errs[..errs.len().min(10)].join("\n"));
            let g = groups(&flat);
            for set in &g {
                assert!(set.len() <= 1, "nets joined: {set:?}");
            }
            let mut count: BTreeMap<String, usize> = BTreeMap::new();
            for set in &g {
                for net in set {
                    *count.entry(net.clone()).or_default() += 1;
                }
            }
            let split: Vec<_> = count.iter().filter(|(_, c)| **c > 1).collect();
            assert!(split.is_empty(), "nets in more than one piece: {split:?}");
            let nl = netlist(p.decoder.rows, p.decoder.cols).unwrap();
            for g in &nl.gates {
                assert!(count.contains_key(&g.output), "{} not drawn", g.output);
            }
        }
    }

    #[test]
    fn block_sizes() {
        let (p, lib) = slice4();
        let d = lib.get(&p.decoder_name).unwrap();
        assert_eq!(d.size.1, ROW_H, "the slice4 decoder's tracks fit over its row");
        let w: i64 = d.instances.iter().map(|i| i.cell.size.0).sum();
        assert_eq!(d.size.0, snap_up(w + 2 * pin_edge(), 2 * GRID.v));
        // every instance in the row, abutted
        let mut x = 0;
        for i in &d.instances {
            assert_eq!((i.x, i.y), (x, 0));
            x += i.cell.size.0;
        }
    }
}
