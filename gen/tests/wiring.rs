//! Extraction by composition: the `[extraction] mode` parameter, the top
//! manifest's "extraction" key and the wiring view `<top>.wiring.gds` (the
//! top's own shapes, no instances, a net label on every netted metal shape).

mod common;

use std::sync::Arc;

use aster_gen::block::{Block, Direction, Instance, Use};
use aster_gen::geom::Rect;
use aster_gen::gds_out;
use aster_gen::layers::{Layer, Purpose};
use aster_gen::library::Library;
use aster_gen::params::{self, ExtractionMode, ValidParams};
use gds21::{GdsElement, GdsLibrary};

fn with_extraction(table: &str) -> Result<ValidParams, String> {
    let text = format!("{}\n{table}", common::slice4_text());
    let f = params::parse(&text).map_err(|e| e.to_string())?;
    ValidParams::new(&f, &common::kit_cap()).map_err(|e| e.to_string())
}

#[test]
fn extraction_mode_is_flat_when_absent_and_checked() {
    assert!(!common::slice4_text().contains("[extraction]"));
    assert_eq!(common::valid().extraction, ExtractionMode::Flat);
    assert_eq!(with_extraction("[extraction]\nmode = \"flat\"\n").unwrap().extraction, ExtractionMode::Flat);
    assert_eq!(with_extraction("[extraction]\nmode = \"composed\"\n").unwrap().extraction, ExtractionMode::Composed);
    let e = with_extraction("[extraction]\nmode = \"hierarchical\"\n").unwrap_err();
    assert!(e.contains("extraction.mode = \"hierarchical\"") && e.contains("\"composed\""), "{e}");
    let e = with_extraction("[extraction]\nmode = \"composed\"\nengine = \"fast\"\n").unwrap_err();
    assert!(e.contains("engine"), "{e}");
    assert!(with_extraction("[extraction]\n").is_err());
}

#[test]
fn top_manifest_names_the_extraction_mode() {
    let p = with_extraction("[extraction]\nmode = \"composed\"\n").unwrap();
    let top = aster_gen::manifest_extra(&p, common::SLICE);
    assert!(top.contains(&("extraction".to_string(), serde_json::json!("composed"))), "{top:?}");
    let unit = aster_gen::manifest_extra(&p, common::UNIT);
    assert!(unit.iter().all(|(k, _)| k != "extraction"), "{unit:?}");
    let flat = aster_gen::manifest_extra(&common::valid(), common::SLICE);
    assert!(flat.contains(&("extraction".to_string(), serde_json::json!("flat"))), "{flat:?}");
}

/// A leaf and a top that places it and draws its own wiring of two nets.
fn two_net_library() -> (Library, Block) {
    let mut lib = Library::new();
    let mut leaf = Block::new("leaf");
    leaf.size = (1000, 1000);
    leaf.draw_net(Layer::Metal1, Rect::new(0, 0, 1000, 200), "A");
    leaf.add_port("A", Direction::Inout, Use::Signal, Layer::Metal1, Rect::new(0, 0, 1000, 200));
    let leaf: Arc<Block> = lib.add(leaf).unwrap();
    let mut top = Block::new("top");
    top.size = (10_000, 10_000);
    top.add_instance(Instance::new("X0", &leaf, [("A", "N1")]).at(0, 0)).unwrap();
    top.add_instance(Instance::new("X1", &leaf, [("A", "N2")]).at(5000, 0)).unwrap();
    top.draw_net(Layer::Metal1, Rect::new(0, 0, 1000, 3000), "N1");
    top.draw_net(Layer::Via1, Rect::new(400, 2500, 590, 2690), "N1"); // cut: no label
    top.draw_net(Layer::Metal2, Rect::new(0, 2400, 3000, 2800), "N1");
    top.draw_net(Layer::Metal4, Rect::new(5000, 0, 6000, 4000), "N2");
    top.draw_net(Layer::TopMetal1, Rect::new(5000, 5000, 9000, 9000), "N2");
    top.draw(Layer::Metal3, Rect::new(2000, 6000, 3000, 7000)); // no net: no label
    top.add_port("N2", Direction::Inout, Use::Signal, Layer::Metal4, Rect::new(5000, 3500, 6000, 4000));
    lib.add(top.clone()).unwrap();
    (lib, top)
}

#[test]
fn wiring_view_holds_the_own_shapes_and_a_label_per_netted_metal_shape() {
    let (lib, top) = two_net_library();
    let d = common::scratch("wiring-two-nets");
    let path = d.join(format!("top{}", gds_out::WIRING_SUFFIX));
    gds_out::write_wiring(&lib, "top", &path).unwrap();
    let back = GdsLibrary::open(&path).expect("gds21 reads the wiring view back");
    assert_eq!(back, gds_out::wiring_library(&lib, "top").unwrap());
    assert_eq!(back.structs.len(), 1, "one cell, no sub-cells");
    let s = &back.structs[0];
    assert_eq!(s.name, "top");
    let mut boundaries = Vec::new();
    let mut texts = Vec::new();
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let (x0, y0, x1, y1) = (b.xy[0].x, b.xy[0].y, b.xy[2].x, b.xy[2].y);
                boundaries.push((b.layer, b.datatype, Rect::new(x0 as i64, y0 as i64, x1 as i64, y1 as i64)));
            }
            GdsElement::GdsTextElem(t) => texts.push((t.layer, t.texttype, t.string.clone(), t.xy.x as i64, t.xy.y as i64)),
            other => panic!("wiring view holds {other:?}"),
        }
    }
    // exactly the top's own shapes (drawing and pin), none of the leaf's
    let mut own: Vec<_> = top.shapes.iter().map(|sh| {
        let (l, dt) = sh.layer.gds(sh.purpose);
        (l, dt, sh.rect)
    }).collect();
    own.sort();
    boundaries.sort();
    assert_eq!(boundaries, own);
    assert_eq!(boundaries.len(), 7);
    // the port label, then one label per netted metal drawing shape (4 of them:
    // Metal1, Metal2, Metal4, TopMetal1), each on its layer's datatype 25 inside its shape
    assert_eq!(texts.len(), 1 + 4, "{texts:?}");
    let metal_netted: Vec<_> = top
        .shapes
        .iter()
        .filter(|sh| sh.purpose == Purpose::Drawing && sh.net.is_some() && Layer::METALS.contains(&sh.layer))
        .collect();
    assert_eq!(metal_netted.len(), 4);
    for sh in metal_netted {
        let (l, _) = sh.layer.gds(Purpose::Drawing);
        let hits: Vec<_> = texts
            .iter()
            .filter(|t| t.0 == l && sh.rect.x0 <= t.3 && t.3 <= sh.rect.x1 && sh.rect.y0 <= t.4 && t.4 <= sh.rect.y1)
            .collect();
        assert!(!hits.is_empty(), "no label on {sh:?}");
        assert!(hits.iter().all(|t| t.1 == 25 && Some(&t.2) == sh.net.as_ref()), "{hits:?}");
    }
    assert!(texts.iter().all(|t| t.1 == 25));
    // cuts and shapes without a net carry no label
    assert!(!texts.iter().any(|t| t.0 == Layer::Via1.gds(Purpose::Drawing).0 || t.0 == Layer::Metal3.gds(Purpose::Drawing).0));
    let nets: std::collections::BTreeSet<&str> = texts.iter().map(|t| t.2.as_str()).collect();
    assert_eq!(nets.into_iter().collect::<Vec<_>>(), ["N1", "N2"]);
}

#[test]
fn binary_writes_the_wiring_view_only_for_a_composed_top() {
    let exe = env!("CARGO_BIN_EXE_aster-gen");
    let d = common::scratch("wiring-binary");
    let composed = d.join("composed.toml");
    std::fs::write(&composed, format!("{}\n[extraction]\nmode = \"composed\"\n", common::slice4_text())).unwrap();
    let out = d.join("o");
    let wiring = out.join(format!("{}{}", common::SLICE, gds_out::WIRING_SUFFIX));
    let run = |params: &std::path::Path| {
        let st = std::process::Command::new(exe).arg("--params").arg(params).arg("--out").arg(&out).status().unwrap();
        assert!(st.success());
    };
    run(&composed);
    assert!(wiring.is_file());
    let man: serde_json::Value = serde_json::from_slice(&std::fs::read(out.join(format!("{}.json", common::SLICE))).unwrap()).unwrap();
    assert_eq!(man["extraction"], "composed");
    let unit: serde_json::Value = serde_json::from_slice(&std::fs::read(out.join(format!("{}.json", common::UNIT))).unwrap()).unwrap();
    assert!(unit.get("extraction").is_none());
    // the slice's wiring: no sub-cell, every own shape, a label on each netted metal shape
    let g = GdsLibrary::open(&wiring).unwrap();
    let lib = common::lib();
    let slice = lib.get(common::SLICE).unwrap();
    assert_eq!(g.structs.len(), 1);
    let s = &g.structs[0];
    let n = |f: fn(&GdsElement) -> bool| s.elems.iter().filter(|e| f(e)).count();
    assert_eq!(n(|e| matches!(e, GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_))), 0);
    assert_eq!(n(|e| matches!(e, GdsElement::GdsBoundary(_))), slice.shapes.len());
    assert_eq!(n(|e| matches!(e, GdsElement::GdsTextElem(_))), slice.labels.len() + gds_out::wiring_labels(slice).len());
    // a flat run removes the wiring view an earlier composed run left
    run(&common::slice4_toml());
    assert!(!wiring.exists());
    assert!(out.join(format!("{}.gds", common::SLICE)).is_file());
}

/// A wiring view of a cell no longer in the library goes with its other views.
#[test]
fn stale_wiring_view_is_removed() {
    let lib = common::lib();
    let d = common::scratch("wiring-stale");
    std::fs::write(d.join(format!("scpa_old{}", gds_out::WIRING_SUFFIX)), "old").unwrap();
    std::fs::write(d.join(format!("{}{}", common::SLICE, gds_out::WIRING_SUFFIX)), "kept").unwrap();
    let gone = aster_gen::remove_stale_views(&lib, &d).unwrap();
    assert_eq!(gone, ["scpa_old.wiring.gds"]);
    assert!(d.join(format!("{}{}", common::SLICE, gds_out::WIRING_SUFFIX)).is_file());
}
