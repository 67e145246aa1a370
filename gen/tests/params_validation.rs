//! Parameter checks: each limit has a case just inside (passes) and just
//! outside (fails, and the message names the limit).

mod common;

use aster_gen::kit::CapModel;
use aster_gen::params::{self, ValidParams};

/// The kit's cap_cmim terms, written out so that these tests exercise the
/// limits alone; `kit_cap_model_is_read` checks them against the kit.
fn model() -> CapModel {
    CapModel { area_ff_per_um2: 1.5, perim_ff_per_um: 0.04, source: "test".into() }
}

fn with(key: &str, value: &str) -> Result<ValidParams, String> {
    let mut out = String::new();
    let mut hit = false;
    for line in common::slice4_text().lines() {
        let k = line.split('=').next().unwrap().trim();
        if k == key {
            out.push_str(&format!("{key} = {value}\n"));
            hit = true;
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    assert!(hit, "key {key} not in params/slice4.toml");
    let f = params::parse(&out).map_err(|e| e.to_string())?;
    ValidParams::new(&f, &model()).map_err(|e| e.to_string())
}

fn fails_naming(key: &str, value: &str, needles: &[&str]) {
    match with(key, value) {
        Ok(_) => panic!("{key} = {value} was accepted"),
        Err(e) => {
            for n in needles {
                assert!(e.contains(n), "{key} = {value}: error {e:?} does not name {n:?}");
            }
        }
    }
}

fn passes(key: &str, value: &str) {
    if let Err(e) = with(key, value) {
        panic!("{key} = {value} rejected: {e}");
    }
}

#[test]
fn slice4_is_valid_and_cap_side_is_18205() {
    let p = common::valid();
    assert_eq!(p.cap_side_nm, 18205);
    assert!((p.cap_drawn_ff - 500.0).abs() < 0.1, "{}", p.cap_drawn_ff);
    assert_eq!(p.nmos.total_w_nm(), 32_000);
    assert_eq!(p.pmos.total_w_nm(), 80_000);
}

#[test]
fn kit_cap_model_is_read() {
    let m = common::kit_cap();
    assert!((m.area_ff_per_um2 - 1.5).abs() < 1e-12, "{m:?}");
    assert!((m.perim_ff_per_um - 0.04).abs() < 1e-12, "{m:?}");
    let s = m.square_side_um(500.0);
    assert!((s - 18.2042).abs() < 1e-3, "{s}");
}

#[test]
fn kit_cap_model_missing_kit_fails() {
    let d = common::scratch("nokit");
    let e = CapModel::from_kit(&d.join("nokit")).unwrap_err();
    assert!(e.0.contains("cannot read"), "{e}");
}

#[test]
fn gate_length_limit_gat_a1() {
    passes("l_nm", "130");
    fails_naming("l_nm", "125", &["Gat.a1", "minimum gate length", "5.8 GatPoly"]);
    fails_naming("l_nm", "131", &["grid", "3.1 Grid Rules"]);
}

#[test]
fn fingers_at_least_one() {
    passes("nmos_fingers", "1");
    fails_naming("nmos_fingers", "0", &["nmos", "at least 1 finger"]);
    passes("pmos_fingers", "1");
    fails_naming("pmos_fingers", "0", &["pmos", "at least 1 finger"]);
    fails_naming("pmos_fingers", "257", &["pmos", "bound"]);
}

#[test]
fn finger_width_limits() {
    // Act.a (kit) below, then the generator's one-contact minimum, then the
    // process specification's upper width.
    fails_naming("nmos_finger_w_nm", "145", &["Act.a", "5.5 Activ"]);
    fails_naming("nmos_finger_w_nm", "295", &["Cnt.a", "Cnt.c"]);
    passes("nmos_finger_w_nm", "300");
    passes("nmos_finger_w_nm", "10000");
    fails_naming("nmos_finger_w_nm", "10005", &["maximum W per finger", "A.h1"]);
    fails_naming("pmos_finger_w_nm", "145", &["pmos", "Act.a"]);
    fails_naming("pmos_finger_w_nm", "10005", &["pmos", "A.h1"]);
    fails_naming("pmos_finger_w_nm", "5001", &["grid"]);
}

#[test]
fn cap_limits_mim() {
    fails_naming("cap_ff", "0.0", &["positive"]);
    fails_naming("cap_ff", "-5.0", &["positive"]);
    // side 1135 nm < MIM.a
    fails_naming("cap_ff", "2.12", &["MIM.a", "6.11 MIM"]);
    // side 1140 nm: MIM.a holds, area 1.2996 um2 < MIM.f
    fails_naming("cap_ff", "2.1318", &["MIM.f"]);
    // side 1145 nm: area 1.311 um2
    passes("cap_ff", "2.15");
    // 75 um square = MIM.g exactly (5625 um2): 8437.5 + 12 fF
    passes("cap_ff", "8449.0");
    fails_naming("cap_ff", "8460.0", &["MIM.g"]);
}

#[test]
fn cells_per_side_at_least_one() {
    fails_naming("cells_per_side", "0", &["at least 1 cell"]);
    // one cell a side is a valid array but no decoder arrangement holds it
    fails_naming("cells_per_side", "1", &["decoder.rows x decoder.cols", "cells_per_side = 1"]);
}

const GATE_OK: &str = "{ n_finger_w_nm = 720, n_fingers = 1, p_finger_w_nm = 1000, p_fingers = 1, l_nm = 130 }";

fn gate(n_w: i64, n_f: i64, p_w: i64, p_f: i64, l: i64) -> String {
    format!("{{ n_finger_w_nm = {n_w}, n_fingers = {n_f}, p_finger_w_nm = {p_w}, p_fingers = {p_f}, l_nm = {l} }}")
}

#[test]
fn driver_and_decoder_gates_are_checked_like_the_switches() {
    for key in ["p_nand", "p_inv1", "p_inv2", "n_nand", "n_inv1", "n_inv2", "gate"] {
        passes(key, GATE_OK);
        let what = if key == "gate" { "decoder.gate".to_string() } else { format!("drivers.{key}") };
        fails_naming(key, &gate(720, 1, 1000, 1, 125), &[&what, "nmos", "Gat.a1"]);
        fails_naming(key, &gate(720, 1, 1000, 1, 131), &[&what, "grid"]);
        fails_naming(key, &gate(145, 1, 1000, 1, 130), &[&what, "nmos", "Act.a"]);
        fails_naming(key, &gate(720, 1, 10005, 1, 130), &[&what, "pmos", "A.h1"]);
        fails_naming(key, &gate(720, 0, 1000, 1, 130), &[&what, "nmos", "at least 1 finger"]);
        fails_naming(key, &gate(720, 1, 1000, 0, 130), &[&what, "pmos", "at least 1 finger"]);
        passes(key, &gate(10000, 256, 10000, 256, 130));
    }
    let p = common::valid();
    assert_eq!(p.drivers.p_inv2.p.fingers, common::slice4_file().drivers.p_inv2.p_fingers);
    assert_eq!(p.decoder.gate.n.finger_w_nm, common::slice4_file().decoder.gate.n_finger_w_nm);
}

#[test]
fn decoder_arrangement_holds_the_cells_of_a_side() {
    let p = common::valid();
    assert_eq!(p.decoder.rows * p.decoder.cols, p.cells_per_side as usize);
    passes("rows", "2");
    fails_naming("rows", "1", &["decoder.rows x decoder.cols = 1 x 2", "cells_per_side = 4"]);
    fails_naming("rows", "4", &["decoder.rows x decoder.cols = 4 x 2", "cells_per_side = 4"]);
    fails_naming("cols", "0", &["decoder.rows x decoder.cols = 2 x 0"]);
    // 4 x 1 holds 4 cells but logic.rs needs at least 2 columns
    let t = common::slice4_text().replace("rows = 2\ncols = 2", "rows = 4\ncols = 1");
    let f = params::parse(&t).unwrap();
    let e = ValidParams::new(&f, &model()).unwrap_err();
    assert!(e.0.contains("decoder") && e.0.contains("power of two"), "{e}");
    let t = common::slice4_text().replace("gate = { n_finger_w_nm", "gate = { m = 2, n_finger_w_nm");
    assert!(params::parse(&t).unwrap_err().0.contains("unknown field"));
}

#[test]
fn unknown_and_missing_keys_fail() {
    let t = common::slice4_text().replacen("l_nm = 130\n", "l_nm = 130\nm = 2\n", 1);
    let e = params::parse(&t).unwrap_err();
    assert!(e.0.contains("unknown field"), "{e}");
    let t = common::slice4_text().replacen("l_nm = 130\n", "\n", 1);
    let e = params::parse(&t).unwrap_err();
    assert!(e.0.contains("l_nm"), "{e}");
    let e = params::parse("garbage [[[").unwrap_err();
    assert!(e.0.contains("parameter file"), "{e}");
}

#[test]
fn bad_cell_names_fail() {
    fails_naming("name", "\"9slice\"", &["cell name"]);
    fails_naming("unit_name", "\"scpa_slice4\"", &["must differ"]);
    fails_naming("cell_name", "\"scpa_unit\"", &["design.unit_name and design.cell_name must differ"]);
    fails_naming("decoder_name", "\"scpa_cell\"", &["design.cell_name and design.decoder_name must differ"]);
    fails_naming("decoder_name", "\"scpa dec\"", &["design.decoder_name", "cell name"]);
}
