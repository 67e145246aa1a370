//! The 64-cell array (params/pa64.toml, `cells::array`): its ports and
//! probes, the EN of every cell, the flattened metal (no two nets joined,
//! every port one piece, and the check itself catching a short and an
//! open), its current paths, and the parameter checks of [array] rows and
//! [grid].

mod common;

use std::collections::BTreeSet;

use aster_gen::block::Shape;
use aster_gen::cells::{array, decoder};
use aster_gen::layers::Layer;
use aster_gen::library::Library;
use aster_gen::params::{self, ValidParams};

fn pa64_text() -> String {
    std::fs::read_to_string(common::repo().join("params/pa64.toml")).expect("params/pa64.toml")
}

fn pa64() -> ValidParams {
    ValidParams::new(&params::parse(&pa64_text()).unwrap(), &common::kit_cap()).expect("pa64 is valid")
}

fn lib() -> (ValidParams, Library) {
    let p = pa64();
    let lib = aster_gen::build(&p).expect("pa64 builds");
    (p, lib)
}

#[test]
fn ports_probes_and_the_enable_of_every_cell() {
    let (p, lib) = lib();
    let a = p.array.unwrap();
    assert_eq!((a.rows, a.cols), (4, 16));
    let top = lib.get(&p.top_name).unwrap();
    let names: Vec<&str> = top.ports.iter().map(|q| q.name.as_str()).collect();
    let want = array::ports(64, &a);
    assert_eq!(names, want.iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_eq!(want.iter().filter(|s| s.starts_with('B')).count(), 7);
    assert_eq!(top.instances.len(), 129);
    for side in ["P", "N"] {
        for k in 0..64 {
            let inst = top.instance(&format!("X{side}{k}")).unwrap();
            assert_eq!(inst.net("EN"), Some(decoder::en_name(k).as_str()), "{side}{k}");
            assert_eq!(inst.net("TOP"), Some(format!("TOP_{side}").as_str()));
            assert_eq!(inst.net("PHP"), Some(format!("PHP_{side}").as_str()));
            // rows of 16, cell k in row k / 16, left to right
            let (r, c) = (k / 16, k % 16);
            let first = top.instance(&format!("X{side}{}", r * 16)).unwrap();
            assert_eq!(inst.y, first.y);
            assert!(c == 0 || inst.x > top.instance(&format!("X{side}{}", k - 1)).unwrap().x);
            if r > 0 {
                assert!(inst.y > top.instance(&format!("X{side}{}", k - 16)).unwrap().y);
            }
        }
    }
    // probes: near = row 0, the cell left of the middle gutter; far = last row, last cell
    let near = top.instance("XP7").unwrap();
    let far = top.instance("XP63").unwrap();
    assert_eq!(near.net("GP"), Some("GP_PNEAR"));
    assert_eq!(far.net("GN"), Some("GN_PFAR"));
    assert_eq!(top.instance("XN63").unwrap().net("GP"), Some("GP_NFAR"));
    let roles = &aster_gen::cells::manifest_extra(&p, &p.top_name);
    let br = &roles.iter().find(|(k, _)| k == "bench_roles").unwrap().1;
    assert_eq!(br["probes"]["N"][0]["gp"], "GP_NFIRST");
    assert_eq!(br["probes"]["N"][1]["gp"], "GP_NNEAR");
    assert_eq!(br["probes"]["P"][2]["name"], "far");
    // each probe's place in the thermometer order
    assert_eq!((br["probes"]["P"][0]["cell"].as_u64(), br["probes"]["P"][1]["cell"].as_u64(), br["probes"]["P"][2]["cell"].as_u64()), (Some(0), Some(7), Some(63)));
    assert_eq!(top.instance("XN0").unwrap().net("GN"), Some("GN_NFIRST"));
}

fn check(lib: &Library, top: &str, shapes: &[Shape]) -> Result<(), String> {
    let named = |g: &BTreeSet<String>| g.iter().filter(|n| *n != "?").cloned().collect::<Vec<_>>();
    let groups = aster_gen::route::net_groups(shapes)?;
    for g in &groups {
        if named(g).len() > 1 {
            return Err(format!("nets joined: {:?}", named(g)));
        }
    }
    for p in &lib.get(top).unwrap().ports {
        let n = groups.iter().filter(|g| g.contains(&p.name)).count();
        if n != 1 {
            return Err(format!("port {} in {n} pieces", p.name));
        }
    }
    Ok(())
}

/// The flattened array: no two nets meet, every port is one piece; a bar
/// across two TopMetal2 buses is caught, and so is the Via4 of one row's
/// phase line removed from its trunk.
#[test]
fn array_metal_joins_no_two_nets_and_each_port_is_one_piece() {
    let (p, lib) = lib();
    let top = &p.top_name;
    let flat = lib.flat_shapes(top).unwrap();
    check(&lib, top, &flat).unwrap();
    let own = &lib.get(top).unwrap().shapes;
    let bus = |net: &str| own.iter().filter(|s| s.layer == Layer::TopMetal2 && s.net.as_deref() == Some(net)).map(|s| s.rect).max_by_key(|r| r.w()).unwrap();
    let (vss, vdd) = (bus("VSS"), bus("VDD"));
    let mut bridged = flat.clone();
    let x = vss.x0 + 200_000;
    bridged.push(Shape::net(Layer::TopMetal2, aster_gen::geom::Rect::new(x, vss.y0.min(vdd.y0), x + 3000, vss.y1.max(vdd.y1)), "x"));
    let e = check(&lib, top, &bridged).unwrap_err();
    assert!(e.contains("nets joined"), "{e}");
    // the Via4 cuts of the last row's PHP_P line onto its trunk removed
    let top_y = own.iter().filter(|s| s.layer == Layer::Via4 && s.net.as_deref() == Some("PHP_P")).map(|s| s.rect.y0).max().unwrap();
    let cut: Vec<Shape> = flat.iter().filter(|s| !(s.layer == Layer::Via4 && s.net.as_deref() == Some("PHP_P") && s.rect.y0 == top_y)).cloned().collect();
    let e = check(&lib, top, &cut).unwrap_err();
    assert!(e.contains("port PHP_P in 2 pieces"), "{e}");
}

#[test]
fn current_paths_name_every_element_with_a_size_and_its_cells() {
    let (p, lib) = lib();
    let top = lib.get(&p.top_name).unwrap();
    let (_, cp) = top.facts.iter().find(|(k, _)| k == "current_paths").expect("current_paths");
    assert_eq!(cp["cells"], 128);
    assert_eq!(cp["side_cells"], 64);
    let els = cp["elements"].as_array().unwrap();
    let mut ids = BTreeSet::new();
    for e in els {
        assert!(ids.insert(e["id"].as_str().unwrap().to_string()), "id twice: {e}");
        let cells = e["cells"].as_f64().unwrap();
        assert!(cells > 0.0 && cells <= 128.0, "{e}");
        match e["kind"].as_str().unwrap() {
            "strap" => assert!(e["width_nm"].as_i64().unwrap() > 0, "{e}"),
            "vias" => assert!(e["count"].as_i64().unwrap() >= 1, "{e}"),
            k => panic!("kind {k}"),
        }
    }
    for net in ["VDD", "VSS", "VDRV", "TOP_P", "TOP_N"] {
        assert!(els.iter().any(|e| e["net"] == net), "no element of {net}");
    }
    // the feed stacks reach TopMetal2 with at least one cut a level
    for layer in ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"] {
        assert!(els.iter().any(|e| e["layer"] == layer && e["id"].as_str().unwrap().starts_with("gutter_stack_VDD")), "{layer}");
    }
}

fn with(text: &str, from: &str, to: &str) -> Result<ValidParams, String> {
    assert!(text.contains(from), "{from}");
    let t = text.replacen(from, to, 1);
    let f = params::parse(&t).map_err(|e| e.0)?;
    ValidParams::new(&f, &common::kit_cap()).map_err(|e| e.0)
}

#[test]
fn array_parameters_are_checked() {
    let t = pa64_text();
    // rows that do not give an even number of cells a row
    for rows in ["rows = 3 ", "rows = 64 ", "rows = 0 "] {
        let e = with(&t, "rows = 4 ", rows).unwrap_err();
        assert!(e.contains("array.rows"), "{rows}: {e}");
    }
    // widths just under the metal's minimum, just over TM2.bR's width, off the grid
    let e = with(&t, "bus_w_nm = 5000", "bus_w_nm = 1990").unwrap_err();
    assert!(e.contains("grid.bus_w_nm") && e.contains("TM2.a"), "{e}");
    let e = with(&t, "vdrv_bus_w_nm = 2400", "vdrv_bus_w_nm = 1990").unwrap_err();
    assert!(e.contains("grid.vdrv_bus_w_nm") && e.contains("TM2.a"), "{e}");
    let e = with(&t, "bus_w_nm = 5000", "bus_w_nm = 5010").unwrap_err();
    assert!(e.contains("TM2.bR"), "{e}");
    let e = with(&t, "spine_w_nm = 20000", "spine_w_nm = 1630").unwrap_err();
    assert!(e.contains("TM1.a"), "{e}");
    let e = with(&t, "spine_w_nm = 20000", "spine_w_nm = 30010").unwrap_err();
    assert!(e.contains("Slt.c"), "{e}");
    let e = with(&t, "top_bar_w_nm = 12000", "top_bar_w_nm = 12005").unwrap_err();
    assert!(e.contains("grid"), "{e}");
    // limits themselves pass
    with(&t, "bus_w_nm = 5000", "bus_w_nm = 2000").unwrap();
    with(&t, "spine_w_nm = 20000", "spine_w_nm = 1640").unwrap();
    // rows without [grid], [grid] without rows
    let e = with(&t, "[grid]", "[nogrid]").unwrap_err();
    assert!(e.contains("nogrid") || e.contains("[grid] is not"), "{e}");
    let e = with(&t, "rows = 4 ", "# rows = 4 ").unwrap_err();
    assert!(e.contains("a slice has no supply grid"), "{e}");
}
