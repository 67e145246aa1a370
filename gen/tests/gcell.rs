//! The gated unit cell (cells/gcell.rs): ports, the two driver paths
//! instance by instance, device counts, its routing against the flattened
//! cells, and abutment in a row.

mod common;

use std::collections::BTreeMap;

use aster_gen::block::{Block, Model, Use};
use aster_gen::cells::gcell::{self, CELL_PORTS};
use aster_gen::cells::stdcells;
use aster_gen::geom::{Orient, Rect};
use aster_gen::layers::Layer;
use aster_gen::library::Library;
use aster_gen::params::ValidParams;
use aster_gen::route;
use aster_gen::rules::MN_B;

fn cell(lib: &Library, p: &ValidParams) -> Block {
    (**lib.get(&p.cell_name).unwrap()).clone()
}

#[test]
fn ports_in_contract_order_on_their_edges() {
    let p = common::valid();
    let lib = common::lib();
    let b = cell(&lib, &p);
    let (w, h) = b.size;
    let names: Vec<&str> = b.ports.iter().map(|x| x.name.as_str()).collect();
    assert_eq!(names, CELL_PORTS);
    let pin = |n: &str| b.port(n).unwrap().pins[0];
    for n in ["EN", "GP", "GN"] {
        let (l, r) = pin(n);
        assert_eq!(l, Layer::Metal3, "{n}");
        assert_eq!(r.y0, 0, "{n} pin not on the bottom edge");
        assert!(r.x0 >= 0 && r.x1 <= w);
    }
    for n in ["PHP", "PHNB"] {
        let (l, r) = pin(n);
        assert_eq!(l, Layer::Metal4, "{n}");
        assert_eq!((r.x0, r.x1), (gcell::line_inset(), w - gcell::line_inset()), "{n}");
    }
    for n in ["VDD", "VDRV", "VSS"] {
        let (l, r) = pin(n);
        assert_eq!(l, Layer::Metal1, "{n}");
        assert_eq!((r.x0, r.x1), (0, w), "{n} rail not across the cell");
    }
    assert_eq!(pin("VDRV").1.y0, 0);
    assert_eq!(pin("TOP").0, Layer::TopMetal1);
    assert_eq!(b.port("VSS").unwrap().use_, Use::Ground);
    assert_eq!(b.port("VDRV").unwrap().use_, Use::Power);
    // the unit on the driver row
    let xu = b.instance("XU").unwrap();
    assert_eq!((xu.x, xu.y, xu.orient), (0, stdcells::ROW_H, Orient::R0));
    assert_eq!(h, stdcells::ROW_H + xu.cell.size.1);
}

/// Follow a path from its phase input: NAND2 (A = phase, B = EN) -> INV
/// -> INV, each output on the next input, the last on the unit's gate.
fn follow(b: &Block, phase: &str, gate: &str) -> Vec<String> {
    let nand = b
        .instances
        .iter()
        .filter(|i| i.net("A") == Some(phase))
        .collect::<Vec<_>>();
    assert_eq!(nand.len(), 1, "one gate takes {phase}");
    let nand = nand[0];
    assert!(nand.cell.name.starts_with("scpa_nand2_"), "{phase} drives {}", nand.cell.name);
    assert_eq!(nand.net("B"), Some("EN"), "{}: B is EN", nand.name);
    let mut chain = vec![nand.name.clone()];
    let mut net = nand.net("Y").unwrap().to_string();
    for _ in 0..2 {
        let next: Vec<_> = b.instances.iter().filter(|i| i.net("A") == Some(net.as_str())).collect();
        assert_eq!(next.len(), 1, "net {net} drives one gate");
        assert!(next[0].cell.name.starts_with("scpa_inv_"), "{net} drives {}", next[0].cell.name);
        chain.push(next[0].name.clone());
        net = next[0].net("Y").unwrap().to_string();
    }
    assert_eq!(net, gate, "{phase} path ends on {net}");
    assert_eq!(b.instance("XU").unwrap().net(gate), Some(gate));
    // every driver gate on the driver rail and ground
    for n in &chain {
        let i = b.instance(n).unwrap();
        assert_eq!((i.net("VDD"), i.net("VSS")), (Some("VDRV"), Some("VSS")), "{n}");
        assert_eq!(i.orient, Orient::MX, "{n}");
    }
    chain
}

#[test]
fn each_path_is_nand2_inv_inv_to_the_switch_gate() {
    let p = common::valid();
    let lib = common::lib();
    let b = cell(&lib, &p);
    assert_eq!(follow(&b, "PHP", "GP"), ["XPNAND", "XPINV1", "XPINV2"]);
    assert_eq!(follow(&b, "PHNB", "GN"), ["XNNAND", "XNINV1", "XNINV2"]);
    let xu = b.instance("XU").unwrap();
    assert_eq!((xu.net("VDD"), xu.net("VSS"), xu.net("TOP")), (Some("VDD"), Some("VSS"), Some("TOP")));
    assert_eq!(b.instances.len(), 7);
    // the sizes are the parameters' (stage by stage)
    let d = &p.drivers;
    for (name, g, nand) in [
        ("XPNAND", d.p_nand, true),
        ("XPINV1", d.p_inv1, false),
        ("XPINV2", d.p_inv2, false),
        ("XNNAND", d.n_nand, true),
        ("XNINV1", d.n_inv1, false),
        ("XNINV2", d.n_inv2, false),
    ] {
        let want = if nand { stdcells::nand2_name(&g.n, &g.p) } else { stdcells::inv_name(&g.n, &g.p) };
        assert_eq!(b.instance(name).unwrap().cell.name, want, "{name}");
    }
}

#[test]
fn device_counts_and_fingers() {
    let p = common::valid();
    let lib = common::lib();
    let c = &p.cell_name;
    // unit: 1 + 1 + cap; NAND2: 2 + 2 each; INV: 1 + 1 each
    assert_eq!(lib.flat_device_count(c, Model::LvNmos).unwrap(), 1 + 2 * 2 + 4);
    assert_eq!(lib.flat_device_count(c, Model::LvPmos).unwrap(), 1 + 2 * 2 + 4);
    assert_eq!(lib.flat_device_count(c, Model::CapCmim).unwrap(), 1);
    let mut fingers: BTreeMap<Model, i64> = BTreeMap::new();
    lib.walk(c, &mut |b, _, _| {
        for d in &b.devices {
            *fingers.entry(d.model).or_default() += d.fingers();
        }
    })
    .unwrap();
    let d = &p.drivers;
    let n_f = p.nmos.fingers
        + 2 * (d.p_nand.n.fingers + d.n_nand.n.fingers)
        + d.p_inv1.n.fingers + d.p_inv2.n.fingers + d.n_inv1.n.fingers + d.n_inv2.n.fingers;
    let p_f = p.pmos.fingers
        + 2 * (d.p_nand.p.fingers + d.n_nand.p.fingers)
        + d.p_inv1.p.fingers + d.p_inv2.p.fingers + d.n_inv1.p.fingers + d.n_inv2.p.fingers;
    assert_eq!(fingers[&Model::LvNmos], n_f);
    assert_eq!(fingers[&Model::LvPmos], p_f);
}

#[test]
fn routing_keeps_spacing_with_the_flattened_cells_and_reaches_the_pins() {
    let p = common::valid();
    let lib = common::lib();
    let b = cell(&lib, &p);
    // every metal shape that carries a net, the standard cells' included
    let flat: Vec<_> = lib
        .flat_shapes(&p.cell_name)
        .unwrap()
        .into_iter()
        .filter(|s| s.net.is_some() && matches!(s.layer, Layer::Metal2 | Layer::Metal3 | Layer::Metal4))
        .collect();
    let errs = route::spacing_violations(&flat);
    assert!(errs.is_empty(), "{}", errs.join("\n"));
    // the drawn GP and GN nets overlap the unit's gate pins and the last
    // inverters' outputs
    let xu = b.instance("XU").unwrap();
    for (gate, drv) in [("GP", "XPINV2"), ("GN", "XNINV2")] {
        let (_, upin) = xu.pin(gate).unwrap();
        let (_, ypin) = b.instance(drv).unwrap().pin("Y").unwrap();
        let mine: Vec<(Layer, Rect)> =
            b.shapes.iter().filter(|s| s.net.as_deref() == Some(gate)).map(|s| (s.layer, s.rect)).collect();
        assert!(mine.iter().any(|(l, r)| *l == Layer::Metal3 && r.overlaps(&upin)), "{gate}: nothing on the unit's pin");
        assert!(mine.iter().any(|(l, r)| *l == Layer::Metal2 && r.contains(&ypin)), "{gate}: no via on {drv}.Y");
    }
}

#[test]
fn cells_abut_in_a_row() {
    let p = common::valid();
    let lib = common::lib();
    let b = cell(&lib, &p);
    let w = b.size.0;
    // two cells side by side: the rails meet, the phase lines of the two
    // (different sides of a slice may own them) keep Mn.b end to end
    for n in ["VDD", "VDRV", "VSS"] {
        let r = b.port(n).unwrap().pins[0].1;
        assert_eq!((r.x0, r.x1), (0, w));
    }
    for n in ["PHP", "PHNB"] {
        let r = b.port(n).unwrap().pins[0].1;
        let next = r.translate(w, 0);
        assert!(next.x0 - r.x1 >= MN_B.v, "{n}: {} nm end to end", next.x0 - r.x1);
    }
    // nothing of the cell outside its outline
    let outline = Rect::new(0, 0, w, b.size.1);
    for s in lib.flat_shapes(&p.cell_name).unwrap() {
        assert!(outline.contains(&s.rect), "{:?} {:?} outside the cell", s.layer, s.rect);
    }
}

#[test]
fn finger_above_the_row_maximum_fails_naming_the_stage() {
    let mut p = common::valid();
    p.drivers.p_inv2.n.finger_w_nm = stdcells::N_FINGER_W_MAX + 10;
    let mut lib = Library::new();
    let unit = lib.add(aster_gen::cells::unit_cell(&p)).unwrap();
    let e = gcell::gated_cell(&p, &mut lib, &unit).unwrap_err();
    assert!(e.contains("XPINV2") && e.contains("above the standard-cell row"), "{e}");
}
