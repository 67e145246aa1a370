//! Orientations through every path: the GDS written with STRANS, read back
//! and flattened here by the GDSII rule (reflect about the x axis, then
//! rotate counter-clockwise, then translate), equals the library's own
//! flattening; LEF obstructions and device counts see the same placement.

mod common;

use std::collections::BTreeMap;
use std::sync::Arc;

use aster_gen::block::{Block, Device, DeviceSize, Direction, Instance, Model, Use};
use aster_gen::geom::{Orient, Rect};
use aster_gen::layers::{Layer, Purpose};
use aster_gen::library::Library;
use aster_gen::place::{self, Grid};
use aster_gen::{gds_out, lef_out};
use gds21::{GdsElement, GdsLibrary};

/// A leaf with nothing symmetric: an L of Metal1, a Metal2 pad off centre,
/// two ports and one device.
fn leaf() -> Block {
    let mut b = Block::new("leaf");
    b.size = (3000, 2000);
    b.draw(Layer::Metal1, Rect::new(100, 100, 2600, 400));
    b.draw(Layer::Metal1, Rect::new(100, 400, 500, 1700));
    b.draw(Layer::Metal2, Rect::new(2000, 1200, 2800, 1900));
    b.add_port("A", Direction::Input, Use::Signal, Layer::Metal1, Rect::new(100, 1300, 500, 1700));
    b.add_port("Y", Direction::Output, Use::Signal, Layer::Metal2, Rect::new(2000, 1200, 2800, 1900));
    b.devices.push(Device::new("MN", Model::LvNmos, &["Y", "A", "A", "A"], DeviceSize::Mos { w_nm: 1000, l_nm: 130, ng: 1 }));
    b
}

fn conns(tag: &str) -> Vec<(String, String)> {
    vec![("A".into(), format!("a{tag}")), ("Y".into(), format!("y{tag}"))]
}

/// A library: the leaf, a middle cell with the leaf in all four
/// orientations and in mirrored rows, a top with the middle cell mirrored.
fn lib() -> Library {
    let mut lib = Library::new();
    let leaf: Arc<Block> = lib.add(leaf()).unwrap();
    let mut mid = Block::new("mid");
    let mut four = Vec::new();
    for (k, o) in Orient::ALL.iter().enumerate() {
        four.push(Instance::new(&format!("X{}", o.name()), &leaf, conns(&k.to_string())).oriented(*o));
    }
    // abut them left to right, whatever the orientation
    for k in 1..four.len() {
        let prev = four[k - 1].clone();
        place::right_of(&mut four[k], &prev).unwrap();
    }
    let mut rows = place::mirrored_rows(&leaf, 3, 2, (0, 0), 300, |r, c| format!("R{r}C{c}"), |r, c| conns(&format!("r{r}c{c}")))
        .unwrap();
    place::group_above(&mut rows, place::outline(&four).unwrap()).unwrap();
    let arr = place::array(&leaf, &Grid::abutted(&leaf, 1, 2).at(20000, 0), |_, c| format!("G{c}"), |_, c| conns(&format!("g{c}")))
        .unwrap();
    mid.add_instances(four.into_iter().chain(rows).chain(arr)).unwrap();
    let out = place::outline(&mid.instances).unwrap();
    mid.size = (out.x1, out.y1);
    mid.draw(Layer::Metal3, Rect::new(0, 0, 700, 500));
    mid.add_port("P", Direction::Inout, Use::Signal, Layer::Metal3, Rect::new(0, 0, 700, 500));
    let mid = lib.add(mid).unwrap();
    let mut top = Block::new("top");
    top.size = mid.size;
    top.add_instance(Instance::new("XM", &mid, [("P", "p")]).at(mid.size.0, 0).oriented(Orient::MY)).unwrap();
    top.add_instance(Instance::new("XN", &mid, [("P", "p")]).at(0, 2 * mid.size.1).oriented(Orient::MX)).unwrap();
    top.size = (mid.size.0, 2 * mid.size.1);
    lib.add(top).unwrap();
    lib
}

/// Flatten a GDS library by the GDSII rules, independently of the
/// generator's transforms: (layer, datatype) -> sorted rectangles.
fn gds_flat(g: &GdsLibrary, name: &str) -> BTreeMap<(i16, i16), Vec<Rect>> {
    fn rec(g: &GdsLibrary, name: &str, f: &dyn Fn(i64, i64) -> (i64, i64), out: &mut BTreeMap<(i16, i16), Vec<Rect>>) {
        let s = g.structs.iter().find(|s| s.name == name).expect("struct in file");
        for e in &s.elems {
            match e {
                GdsElement::GdsBoundary(b) => {
                    let pts: Vec<(i64, i64)> = b.xy.iter().map(|p| f(p.x as i64, p.y as i64)).collect();
                    let xs = pts.iter().map(|p| p.0);
                    let ys = pts.iter().map(|p| p.1);
                    let r = Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap());
                    out.entry((b.layer, b.datatype)).or_default().push(r);
                }
                GdsElement::GdsStructRef(r) => {
                    let (refl, ang) = match &r.strans {
                        None => (false, 0.0),
                        Some(t) => {
                            assert!(t.mag.is_none() && !t.abs_mag && !t.abs_angle);
                            (t.reflected, t.angle.unwrap_or(0.0))
                        }
                    };
                    let (ox, oy) = (r.xy.x as i64, r.xy.y as i64);
                    let rot = |x: i64, y: i64| -> (i64, i64) {
                        match ang as i64 {
                            0 => (x, y),
                            90 => (-y, x),
                            180 => (-x, -y),
                            270 => (y, -x),
                            a => panic!("angle {a}"),
                        }
                    };
                    let child = move |x: i64, y: i64| {
                        let (x, y) = if refl { (x, -y) } else { (x, y) };
                        let (x, y) = rot(x, y);
                        f(x + ox, y + oy)
                    };
                    rec(g, &r.name, &child, out);
                }
                _ => {}
            }
        }
    }
    let mut out = BTreeMap::new();
    rec(g, name, &|x, y| (x, y), &mut out);
    for v in out.values_mut() {
        v.sort();
    }
    out
}

#[test]
fn gds_strans_matches_the_library_flattening() {
    let lib = lib();
    let d = common::scratch("orient");
    let path = d.join("top.gds");
    gds_out::write(&lib, "top", &path).unwrap();
    let back = GdsLibrary::open(&path).unwrap();
    // the STRANS written for each orientation (references in instance order)
    let mid_gds = back.structs.iter().find(|s| s.name == "mid").unwrap();
    let refs: Vec<&gds21::GdsStructRef> = mid_gds
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r),
            _ => None,
        })
        .collect();
    let mid = lib.get("mid").unwrap();
    assert_eq!(refs.len(), mid.instances.len());
    for (r, inst) in refs.iter().zip(&mid.instances) {
        assert_eq!((r.name.as_str(), r.xy.x as i64, r.xy.y as i64), ("leaf", inst.x, inst.y));
        let want = match inst.orient {
            Orient::R0 => None,
            Orient::MX => Some((true, None)),
            Orient::MY => Some((true, Some(180.0))),
            Orient::R180 => Some((false, Some(180.0))),
        };
        assert_eq!(r.strans.as_ref().map(|t| (t.reflected, t.angle)), want, "{}", inst.name);
    }
    let orients: Vec<Orient> = mid.instances.iter().map(|i| i.orient).collect();
    assert!(Orient::ALL.iter().all(|o| orients.contains(o)));
    // flattened by the file's rules = flattened by the library, layer by layer
    let from_file = gds_flat(&back, "top");
    let flat = lib.flat_shapes("top").unwrap();
    let mut from_lib: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    for s in flat {
        from_lib.entry(s.layer.gds(s.purpose)).or_default().push(s.rect);
    }
    for v in from_lib.values_mut() {
        v.sort();
    }
    assert_eq!(from_file, from_lib);
    // 2 mids x (4 + 6 + 2) leaves x 2 Metal1 drawing rectangles
    let m1 = lib.flat_rects_on("top", Layer::Metal1).unwrap();
    assert_eq!(m1.len(), 2 * 12 * 2);
    assert_eq!(from_file[&Layer::Metal1.gds(Purpose::Drawing)].len(), m1.len());
}

#[test]
fn devices_and_lef_see_the_same_placement() {
    let lib = lib();
    assert_eq!(lib.flat_device_count("top", Model::LvNmos).unwrap(), 24);
    assert_eq!(lib.flat_device_count("mid", Model::LvNmos).unwrap(), 12);
    // LEF obstruction of each metal = bounding box of the flattened drawing
    // outside the macro's pins
    let path = common::scratch("orient-lef").join("top.lef");
    lef_out::write(&lib, "top", &path).unwrap();
    let lef = lef21::LefLibrary::open(&path).unwrap();
    let m = &lef.macros[0];
    for l in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        let bb = lib.flat_bbox_on("top", l).unwrap().unwrap();
        let g = m.obs.iter().find(|o| o.layer_name == l.lef_name().unwrap()).expect("obstruction");
        match &g.geometries[0] {
            lef21::LefGeometry::Shape(lef21::LefShape::Rect(p0, p1)) => {
                let um = |v: i64| lef21::LefDecimal::new(v, 3);
                assert_eq!((p0.x, p0.y, p1.x, p1.y), (um(bb.x0), um(bb.y0), um(bb.x1), um(bb.y1)), "{l:?}");
            }
            other => panic!("{other:?}"),
        }
    }
    // the mirrored copies of mid put Metal3 at both far corners
    let m3 = lib.flat_rects_on("top", Layer::Metal3).unwrap();
    let mid = lib.get("mid").unwrap();
    let (w, h) = mid.size;
    assert!(m3.contains(&Rect::new(w - 700, 0, w, 500)), "{m3:?}");
    assert!(m3.contains(&Rect::new(0, 2 * h - 500, 700, 2 * h)), "{m3:?}");
}
