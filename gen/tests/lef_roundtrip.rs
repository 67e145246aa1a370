//! LEF view: written, read back with lef21, compared with the block.

mod common;

use aster_gen::lef_out;
use lef21::{LefDecimal, LefGeometry, LefLibrary, LefShape};

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

#[test]
fn lef_reads_back_with_lef21() {
    let lib = common::lib();
    let d = common::scratch("lef-readback");
    for b in lib.cells() {
        let path = d.join(format!("{}.lef", b.name));
        lef_out::write(&lib, &b.name, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.lines().any(|l| l.trim() == format!("MACRO {}", b.name)), "MACRO line");
        assert!(!text.lines().any(|l| l.trim_start().starts_with("MACRO") && l.contains(';')));
        assert!(text.contains("CLASS BLOCK"));
        let lib = LefLibrary::open(&path).expect("lef21 reads the LEF back");
        assert_eq!(lib.macros.len(), 1);
        let m = &lib.macros[0];
        assert_eq!(m.name, b.name);
        let (w, h) = m.size.expect("SIZE");
        assert_eq!(w, um(b.size.0));
        assert_eq!(h, um(b.size.1));
        let names: Vec<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
        let want: Vec<&str> = b.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, want);
        for (pin, port) in m.pins.iter().zip(&b.ports) {
            let geoms = &pin.ports[0].layers[0];
            assert_eq!(geoms.layer_name, port.pins[0].0.lef_name().unwrap());
            let r = port.pins[0].1;
            match &geoms.geometries[0] {
                LefGeometry::Shape(LefShape::Rect(p0, p1)) => {
                    assert_eq!((p0.x, p0.y, p1.x, p1.y), (um(r.x0), um(r.y0), um(r.x1), um(r.y1)));
                }
                other => panic!("pin {} geometry {other:?}", pin.name),
            }
        }
        assert!(!m.obs.is_empty(), "OBS present");
    }
}
