//! The views are written from one block: ports, devices and sizes agree
//! across the netlists, the manifest and the layout, and the cap and Vmim
//! geometry keeps the MIM (6.11) and TopVia1 (5.21) rules, which the kit
//! deck does not check on Vmim.

mod common;

use aster_gen::block::Model;
use aster_gen::geom::Rect;
use aster_gen::layers::Layer;
use aster_gen::netlist_out::{to_string, Flavor};
use aster_gen::rules::*;

#[test]
fn unit_netlists_follow_the_contract() {
    let lib = common::lib();
    let ng = to_string(&lib, common::UNIT, Flavor::Ngspice).unwrap();
    let cdl = to_string(&lib, common::UNIT, Flavor::Cdl).unwrap();
    assert!(ng.contains(".subckt scpa_unit GP GN TOP VDD VSS\n"));
    assert!(ng.contains("XMN BOT GN VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8\n"));
    assert!(ng.contains("XMP BOT GP VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16\n"));
    assert!(ng.contains("XCMIM TOP BOT cap_cmim w=18.205u l=18.205u\n"));
    assert!(cdl.contains("MN BOT GN VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8\n"));
    assert!(cdl.contains("MP BOT GP VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16\n"));
    assert!(cdl.contains("CMIM TOP BOT cap_cmim w=18.205u l=18.205u\n"));
    for t in [&ng, &cdl] {
        let low = t.to_ascii_lowercase();
        assert!(!low.contains(".lib") && !low.contains(".include") && !low.contains(" m="));
    }
}

#[test]
fn slice_netlists_and_manifest_agree() {
    let lib = common::lib();
    let ng = to_string(&lib, common::SLICE, Flavor::Ngspice).unwrap();
    let cdl = to_string(&lib, common::SLICE, Flavor::Cdl).unwrap();
    let want_ports = "TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N B0 B1 B2 GP_P0 GN_P0 GP_N0 GN_N0";
    for t in [&ng, &cdl] {
        assert!(t.contains(&format!(".subckt scpa_slice4 {want_ports}\n")), "{t}");
        assert!(t.contains("XP0 EN0 PHP_P PHNB_P GP_P0 GN_P0 TOP_P VDD VDRV VSS scpa_cell\n"));
        assert!(t.contains("XN3 EN3 PHP_N PHNB_N GP_N3 GN_N3 TOP_N VDD VDRV VSS scpa_cell\n"));
        assert!(t.contains("XDEC B0 B1 B2 EN0 EN1 EN2 EN3 VDRV VSS scpa_dec\n"));
    }
    let m: serde_json::Value =
        serde_json::from_str(&aster_gen::manifest::to_string(&lib, common::SLICE, &extra()).unwrap()).unwrap();
    let ports: Vec<&str> = m["ports"].as_array().unwrap().iter().map(|p| p["name"].as_str().unwrap()).collect();
    assert_eq!(ports.join(" "), want_ports);
    for model in [Model::LvNmos, Model::LvPmos, Model::CapCmim] {
        let flat = lib.flat_device_count(common::SLICE, model).unwrap();
        assert_eq!(m["devices"][model.name()], flat, "{}", model.name());
    }
    assert_eq!(lib.flat_device_count(common::SLICE, Model::CapCmim).unwrap(), 8);
    // every gate finger under the slice, as the extraction of `make check`
    // counts them (one extracted device a finger: 286 nMOS, 342 pMOS; 292
    // and 348 before the last column's enable became one inverter)
    assert_eq!(m["fingers"]["sg13_lv_nmos"], 286);
    assert_eq!(m["fingers"]["sg13_lv_pmos"], 342);
    let mu: serde_json::Value = serde_json::from_str(&aster_gen::manifest::to_string(&lib, common::UNIT, &extra()).unwrap()).unwrap();
    assert_eq!((mu["fingers"]["sg13_lv_nmos"].as_i64(), mu["fingers"]["sg13_lv_pmos"].as_i64()), (Some(8), Some(16)));
    assert_eq!(m["cells_per_side"], 4);
    assert_eq!(m["cap_side_nm"], 18205);
    let roles = serde_json::json!({
        "outputs": {"P": "TOP_P", "N": "TOP_N"},
        "switch_rail": "VDD", "driver_rail": "VDRV", "ground": "VSS",
        "phases": {"P": {"php": "PHP_P", "phnb": "PHNB_P"}, "N": {"php": "PHP_N", "phnb": "PHNB_N"}},
        "code_bits": ["B0", "B1", "B2"],
        "probes": {"P": [{"name": "cell0", "gp": "GP_P0", "gn": "GN_P0", "cell": 0}],
                   "N": [{"name": "cell0", "gp": "GP_N0", "gn": "GN_N0", "cell": 0}]},
    });
    assert_eq!(m["bench_roles"], roles);
    // every port a role names is a port of the slice
    let named: Vec<String> = ["TOP_P", "TOP_N", "VDD", "VDRV", "VSS", "PHP_P", "PHNB_P", "PHP_N", "PHNB_N",
        "B0", "B1", "B2", "GP_P0", "GN_P0", "GP_N0", "GN_N0"].iter().map(|s| s.to_string()).collect();
    assert_eq!(ports, named);
}

#[test]
fn every_port_has_pin_label_and_drawing() {
    let lib = common::lib();
    for b in lib.cells() {
        for p in &b.ports {
            let (l, r) = p.pins[0];
            assert!(b.labels.iter().any(|lb| lb.text == p.name && lb.layer == l && r.contains(&Rect::new(lb.x, lb.y, lb.x, lb.y))));
            // pin covered by drawing on the same layer (7.4 Pin Layer Rules)
            assert!(lib.flat_rects_on(&b.name, l).unwrap().iter().any(|d| d.contains(&r)), "{} {} pin not covered", b.name, p.name);
        }
    }
}

fn inside_by(outer: &Rect, inner: &Rect) -> i64 {
    (inner.x0 - outer.x0).min(inner.y0 - outer.y0).min(outer.x1 - inner.x1).min(outer.y1 - inner.y1)
}

/// Problems of a cap drawing against the MIM and TopVia1 rules applied to Vmim.
fn vmim_problems(mim: Rect, m5: &[Rect], tm1: &[Rect], vmim: &[Rect]) -> Vec<String> {
    let mut e = Vec::new();
    if !m5.iter().any(|p| inside_by(p, &mim) >= MIM_C.v) {
        e.push("MIM.c".into());
    }
    for (i, v) in vmim.iter().enumerate() {
        if v.w() != TV1_A.v || v.h() != TV1_A.v {
            e.push(format!("TV1.a via {i}"));
        }
        if inside_by(&mim, v) < MIM_D.v {
            e.push(format!("MIM.d/MIM.h via {i}"));
        }
        if !tm1.iter().any(|t| inside_by(t, v) >= TV1_D.v) {
            e.push(format!("TV1.d via {i}"));
        }
        for w in &vmim[i + 1..] {
            let dx = (w.x0 - v.x1).max(v.x0 - w.x1);
            let dy = (w.y0 - v.y1).max(v.y0 - w.y1);
            let d2 = dx.max(0).pow(2) + dy.max(0).pow(2);
            if d2 < TV1_B.v.pow(2) {
                e.push(format!("TV1.b via {i}"));
            }
        }
    }
    e
}

#[test]
fn vmim_keeps_mim_and_topvia1_rules() {
    let lib = common::lib();
    let unit = lib.get(common::UNIT).unwrap();
    let mim = unit.rects_on(Layer::Mim);
    assert_eq!(mim.len(), 1);
    assert_eq!(mim[0].w(), 18205);
    let vmim = unit.rects_on(Layer::Vmim);
    assert!(vmim.len() > 100, "{} Vmim", vmim.len());
    let e = vmim_problems(mim[0], &unit.rects_on(Layer::Metal5), &unit.rects_on(Layer::TopMetal1), &vmim);
    assert!(e.is_empty(), "{e:?}");
}

#[test]
fn vmim_check_catches_one_bad_via_each_side() {
    let lib = common::lib();
    let unit = lib.get(common::UNIT).unwrap();
    let mim = unit.rects_on(Layer::Mim)[0];
    let m5 = unit.rects_on(Layer::Metal5);
    let tm1 = unit.rects_on(Layer::TopMetal1);
    let vmim = unit.rects_on(Layer::Vmim);
    // the via nearest the MIM's left edge, moved to 5 nm short of MIM.d
    let i = (0..vmim.len()).min_by_key(|&i| vmim[i].x0).unwrap();
    let mut bad = vmim.clone();
    bad[i] = bad[i].translate(mim.x0 + MIM_D.v - 5 - bad[i].x0, 0);
    let e = vmim_problems(mim, &m5, &tm1, &bad);
    assert!(e.iter().any(|s| s.starts_with("MIM.d")), "{e:?}");
    // exactly at MIM.d it passes the MIM.d check (TopMetal1 may still object)
    let mut ok = vmim.clone();
    ok[i] = ok[i].translate(mim.x0 + MIM_D.v - ok[i].x0, 0);
    let e = vmim_problems(mim, &m5, &tm1, &ok);
    assert!(!e.iter().any(|s| s.starts_with("MIM.d")), "{e:?}");
    // one via 5 nm too big
    let mut big = vmim.clone();
    big[3] = Rect::new(big[3].x0, big[3].y0, big[3].x1 + 5, big[3].y1);
    let e = vmim_problems(mim, &m5, &tm1, &big);
    assert!(e.iter().any(|s| s == "TV1.a via 3"), "{e:?}");
}

#[test]
fn cells_abut_with_mim_apart() {
    let lib = common::lib();
    let unit = lib.get(common::UNIT).unwrap();
    let mim = unit.rects_on(Layer::Mim)[0];
    // neighbouring instances' MIMs keep MIM.b and are not abutted
    let gap = unit.size.0 - mim.w();
    assert!(gap >= MIM_B.v, "MIM gap {gap}");
    let all = lib.flat_rects_on(common::SLICE, Layer::Mim).unwrap();
    assert_eq!(all.len(), 8);
    for (i, a) in all.iter().enumerate() {
        for b in &all[i + 1..] {
            assert!(!a.overlaps(b) && (b.x0 - a.x1).max(a.x0 - b.x1) >= MIM_B.v);
        }
    }
}

fn extra() -> Vec<(String, serde_json::Value)> {
    aster_gen::cells::manifest_extra(&common::valid(), common::SLICE)
}

/// A slice whose sub-cell is missing is an error, not a slice of empty
/// cells (the flattening used to skip a missing child and count 0): the
/// library refuses the slice, and no writer finds a cell that is not in it.
#[test]
fn missing_child_cell_is_an_error() {
    let lib = common::lib();
    let slice = (**lib.get(common::SLICE).unwrap()).clone();
    let mut partial = aster_gen::library::Library::new();
    let e = partial.add(slice).unwrap_err();
    assert!(e.contains("scpa_slice4 instance XP0 refers to cell scpa_cell, which is not defined"), "{e}");
    let e = partial.flat_device_count(common::SLICE, Model::CapCmim).unwrap_err();
    assert_eq!(e, "cell scpa_slice4 is not defined in the library");
    assert!(partial.flat_rects_on(common::SLICE, Layer::Mim).is_err());
    assert!(aster_gen::manifest::to_string(&partial, common::SLICE, &extra()).is_err());
    assert!(aster_gen::lef_out::to_string(&partial, common::SLICE).is_err());
    assert!(aster_gen::gds_out::to_bytes(&partial, common::SLICE).is_err());
    assert!(to_string(&partial, common::SLICE, Flavor::Cdl).is_err());
    assert!(aster_gen::dump::dump(&partial, common::SLICE).is_err());
}

/// Views of a cell that is not in the library (left by an earlier parameter
/// set) are removed; the library's own views, other extensions and folders
/// stay.
#[test]
fn stale_views_are_removed() {
    let lib = common::lib();
    let d = common::scratch("stale-views");
    aster_gen::write_views(&lib, common::UNIT, &extra(), &d).unwrap();
    for ext in aster_gen::VIEW_EXTENSIONS {
        std::fs::write(d.join(format!("scpa_inv_old.{ext}")), "old").unwrap();
    }
    std::fs::write(d.join("notes.txt"), "keep").unwrap();
    std::fs::create_dir_all(d.join("drc")).unwrap();
    let gone = aster_gen::remove_stale_views(&lib, &d).unwrap();
    assert_eq!(gone, ["scpa_inv_old.cdl", "scpa_inv_old.gds", "scpa_inv_old.json", "scpa_inv_old.lef", "scpa_inv_old.spice"]);
    for ext in aster_gen::VIEW_EXTENSIONS {
        assert!(d.join(format!("{}.{ext}", common::UNIT)).is_file());
    }
    assert!(d.join("notes.txt").is_file() && d.join("drc").is_dir());
    assert!(aster_gen::remove_stale_views(&lib, &d.join("nothere")).is_err());
}

/// Over the flattened slice (every cell's shapes, nets renamed to the
/// slice's): no two named nets meet in metal and vias, and each port of
/// the slice is one piece of metal. The check itself fails on a bar that
/// bridges two nets and on a removed strap.
#[test]
fn slice_metal_joins_no_two_nets_and_each_port_is_one_piece() {
    use std::collections::BTreeSet;
    let lib = common::lib();
    let flat = lib.flat_shapes(common::SLICE).unwrap();
    let named = |g: &BTreeSet<String>| g.iter().filter(|n| *n != "?").cloned().collect::<Vec<_>>();
    let check = |shapes: &[aster_gen::block::Shape]| -> Result<(), String> {
        let groups = aster_gen::route::net_groups(shapes)?;
        for g in &groups {
            if named(g).len() > 1 {
                return Err(format!("nets joined: {:?}", named(g)));
            }
        }
        let slice = lib.get(common::SLICE).unwrap();
        for p in &slice.ports {
            let n = groups.iter().filter(|g| g.contains(&p.name)).count();
            if n != 1 {
                return Err(format!("port {} in {n} pieces", p.name));
            }
        }
        Ok(())
    };
    check(&flat).unwrap();
    // a Metal2 bar from the VSS strap across to the VDRV strap of the margin
    let mut bridged = flat.clone();
    let vss = lib.get(common::SLICE).unwrap().shapes.iter().find(|s| s.layer == Layer::Metal2 && s.net.as_deref() == Some("VSS")).unwrap().rect;
    bridged.push(aster_gen::block::Shape::net(Layer::Metal2, Rect::new(vss.x0, vss.y1 - 500, vss.x1 + 3000, vss.y1), "x"));
    let e = check(&bridged).unwrap_err();
    assert!(e.contains("nets joined"), "{e}");
    // the span that joins the P side's top plates removed
    let cut: Vec<_> = flat
        .iter()
        .filter(|s| !(s.layer == Layer::TopMetal1 && s.net.as_deref() == Some("TOP_P") && s.rect.w() > 30_000))
        .cloned()
        .collect();
    let e = check(&cut).unwrap_err();
    assert!(e.contains("port TOP_P in 4 pieces"), "{e}");
}
