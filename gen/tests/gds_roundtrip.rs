//! GDS view: byte-identical reruns, and a written file reads back with
//! gds21 equal to what was written.

mod common;

use aster_gen::gds_out;
use gds21::{GdsElement, GdsLibrary};

#[test]
fn rerun_is_byte_identical_in_memory() {
    let (l1, l2) = (common::lib(), common::lib());
    for c in [common::UNIT, common::SLICE] {
        assert_eq!(gds_out::to_bytes(&l1, c).unwrap(), gds_out::to_bytes(&l2, c).unwrap());
    }
}

#[test]
fn rerun_of_the_binary_is_byte_identical() {
    let exe = env!("CARGO_BIN_EXE_aster-gen");
    let a = common::scratch("rerun-a");
    let b = common::scratch("rerun-b");
    for d in [&a, &b] {
        let st = std::process::Command::new(exe)
            .arg("--params")
            .arg(common::slice4_toml())
            .arg("--out")
            .arg(d)
            .status()
            .unwrap();
        assert!(st.success());
    }
    let mut n = 0;
    for cell in ["scpa_unit", "scpa_slice4"] {
        for ext in ["gds", "lef", "spice", "cdl", "json"] {
            let fa = std::fs::read(a.join(format!("{cell}.{ext}"))).unwrap();
            let fb = std::fs::read(b.join(format!("{cell}.{ext}"))).unwrap();
            assert!(!fa.is_empty(), "{cell}.{ext} empty");
            assert_eq!(fa, fb, "{cell}.{ext} differs between runs");
            n += 1;
        }
    }
    assert_eq!(n, 10);
}

#[test]
fn binary_fails_on_a_bad_parameter_file() {
    let exe = env!("CARGO_BIN_EXE_aster-gen");
    let d = common::scratch("badparams");
    let bad = d.join("bad.toml");
    std::fs::write(&bad, common::slice4_text().replace("l_nm = 130", "l_nm = 100")).unwrap();
    let out = std::process::Command::new(exe).arg("--params").arg(&bad).arg("--out").arg(d.join("o")).output().unwrap();
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("Gat.a1"));
    assert!(!d.join("o").join("scpa_unit.gds").exists());
}

#[test]
fn written_gds_reads_back_equal() {
    let lib = common::lib();
    let d = common::scratch("gds-readback");
    for b in lib.cells() {
        let path = d.join(format!("{}.gds", b.name));
        gds_out::write(&lib, &b.name, &path).unwrap();
        let back = GdsLibrary::open(&path).expect("gds21 reads the file back");
        let made = gds_out::library(&lib, &b.name).unwrap();
        assert_eq!(back, made, "{} differs after read-back", b.name);
        // and the content is what the block holds
        let top = back.structs.iter().find(|s| s.name == b.name).expect("top struct");
        let nb = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(_))).count();
        let nt = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsTextElem(_))).count();
        let nr = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsStructRef(_))).count();
        assert_eq!(nb, b.shapes.len());
        assert_eq!(nt, b.labels.len());
        assert_eq!(nr, b.instances.len());
    }
    // the slice file carries every cell under it once, each after the
    // cells it places, the slice last; the slice places the gated cell 8
    // times and the decoder once
    let back = GdsLibrary::open(d.join("scpa_slice4.gds")).unwrap();
    let names: Vec<&str> = back.structs.iter().map(|s| s.name.as_str()).collect();
    let under: Vec<&str> = lib.cells_under("scpa_slice4").unwrap().iter().map(|b| b.name.as_str()).collect();
    let mut sorted_names = names.clone();
    sorted_names.sort();
    let mut sorted_under = under.clone();
    sorted_under.sort();
    assert_eq!(sorted_names, sorted_under);
    assert_eq!(names.last(), Some(&"scpa_slice4"));
    for (i, s) in back.structs.iter().enumerate() {
        for e in &s.elems {
            if let GdsElement::GdsStructRef(r) = e {
                let j = names.iter().position(|n| *n == r.name).expect("referenced struct in the file");
                assert!(j < i, "{} placed by {} comes after it", r.name, s.name);
            }
        }
    }
    let top = back.structs.last().unwrap();
    let refs: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    assert_eq!(refs.len(), 9);
    assert_eq!(refs.iter().filter(|r| **r == "scpa_cell").count(), 8);
    assert_eq!(refs.iter().filter(|r| **r == "scpa_dec").count(), 1);
}

#[test]
fn boundaries_are_closed_and_on_grid() {
    let lib = common::lib();
    for b in lib.cells() {
        let g = gds_out::library(&lib, &b.name).unwrap();
        for s in &g.structs {
            for e in &s.elems {
                if let GdsElement::GdsBoundary(bd) = e {
                    assert_eq!(bd.xy.len(), 5);
                    assert_eq!(bd.xy.first(), bd.xy.last(), "open boundary in {}", s.name);
                    for p in &bd.xy {
                        assert_eq!(p.x % 5, 0, "off-grid x in {}", s.name);
                        assert_eq!(p.y % 5, 0, "off-grid y in {}", s.name);
                    }
                }
            }
        }
    }
}
