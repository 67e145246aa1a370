//! Routing helpers: straps, spans, buses, via stacks and the channel
//! router, with their error cases; what the router draws is checked for
//! connectivity (each net one piece, no two nets joined) from the shapes
//! and the nets they carry.

use std::collections::BTreeMap;

use aster_gen::block::Shape;
use aster_gen::geom::Rect;
use aster_gen::layers::Layer;
use aster_gen::route::{self, ChannelPin, Side};
use aster_gen::rules::*;

/// Connected groups of shapes (`route::net_groups`), each as its nets.
fn groups(shapes: &[Shape]) -> Vec<Vec<String>> {
    route::net_groups(shapes).unwrap().into_iter().map(|g| g.into_iter().collect()).collect()
}

/// The pins' own metal, as the cells under the channel would draw it.
fn pin_shapes(pins: &[ChannelPin]) -> Vec<Shape> {
    pins.iter()
        .map(|p| {
            let r = match p.side {
                Side::Below => Rect::new(p.x - 300, p.y - 2000, p.x + 300, p.y),
                Side::Above => Rect::new(p.x - 300, p.y, p.x + 300, p.y + 2000),
            };
            Shape::net(p.layer, r, &p.net)
        })
        .collect()
}

fn pins_demo() -> Vec<ChannelPin> {
    use Side::*;
    vec![
        ChannelPin::new("a", 0, Layer::Metal1, 0, Below),
        ChannelPin::new("b", 1500, Layer::Metal1, 0, Below),
        ChannelPin::new("a", 3000, Layer::Metal3, 8000, Above),
        ChannelPin::new("c", 4500, Layer::Metal1, 0, Below),
        ChannelPin::new("b", 6000, Layer::Metal3, 8000, Above),
        ChannelPin::new("d", 7500, Layer::Metal3, 8000, Above),
        ChannelPin::new("d", 12000, Layer::Metal1, 0, Below),
        ChannelPin::new("c", 9000, Layer::Metal3, 8000, Above),
        // b's pin below faces a's pin above: b must sit under a
        ChannelPin::new("b", 13500, Layer::Metal1, 0, Below),
        ChannelPin::new("a", 13500, Layer::Metal3, 8000, Above),
    ]
}

#[test]
fn channel_routes_each_net_in_one_piece() {
    let pins = pins_demo();
    let ch = route::channel(&pins, Layer::Metal2, Layer::Metal3).unwrap();
    // every shape says its net
    assert!(ch.shapes.iter().all(|s| s.net.is_some()));
    let mut all = ch.shapes.clone();
    all.extend(pin_shapes(&pins));
    let g = groups(&all);
    // one group a net, no group with two nets
    assert!(g.iter().all(|nets| nets.len() == 1), "{g:?}");
    let mut nets: Vec<&str> = g.iter().map(|v| v[0].as_str()).collect();
    nets.sort();
    assert_eq!(nets, ["a", "b", "c", "d"], "{g:?}");
    // the rule-driven spacing holds on everything drawn
    assert!(route::spacing_violations(&ch.shapes).is_empty());
    // vertical constraint: b under a
    let t: BTreeMap<&str, usize> = ch.tracks.iter().map(|(n, k, _)| (n.as_str(), *k)).collect();
    assert!(t["b"] < t["a"], "{:?}", ch.tracks);
    // left edge: spans a [0,13500], b [1500,13500], c [4500,9000], d [7500,12000]
    // overlap, so four tracks; the wire width holds one Via2 with endcaps
    assert_eq!(ch.track_count, 4);
    assert_eq!(ch.wire_width, VN_A.v + 2 * VN_C1.v);
    // first track keeps Mn.b above the pins below
    let lowest = ch.tracks.iter().map(|(_, _, y)| *y).min().unwrap();
    assert_eq!(lowest - ch.wire_width / 2, MN_B.v);

    // the connectivity check itself: without c's track, c falls in two
    // pieces; a Metal2 bar across all tracks joins the nets
    let no_track: Vec<Shape> = all
        .iter()
        .filter(|s| !(s.layer == Layer::Metal2 && s.net.as_deref() == Some("c") && s.rect.w() > 1000))
        .cloned()
        .collect();
    let g = groups(&no_track);
    assert_eq!(g.iter().filter(|v| v.contains(&"c".to_string())).count(), 2, "{g:?}");
    let mut bridged = all.clone();
    bridged.push(Shape::net(Layer::Metal2, Rect::new(5000, 0, 5050, 5000), "x"));
    let g = groups(&bridged);
    assert!(g.iter().any(|v| v.len() > 2), "{g:?}");
}

#[test]
fn channel_shares_a_track_between_disjoint_nets() {
    use Side::*;
    let pins = vec![
        ChannelPin::new("a", 0, Layer::Metal2, 0, Below),
        ChannelPin::new("a", 2000, Layer::Metal2, 0, Below),
        ChannelPin::new("b", 3000, Layer::Metal2, 0, Below),
        ChannelPin::new("b", 5000, Layer::Metal3, 5000, Above),
        ChannelPin::new("c", 6000, Layer::Metal2, 0, Below),
        ChannelPin::new("c", 9000, Layer::Metal2, 0, Below),
    ];
    let ch = route::channel(&pins, Layer::Metal3, Layer::Metal4).unwrap();
    assert_eq!(ch.track_count, 1, "{:?}", ch.tracks);
    let mut all = ch.shapes.clone();
    all.extend(pin_shapes(&pins));
    let g = groups(&all);
    assert!(g.iter().all(|nets| nets.len() == 1), "{g:?}");
    assert_eq!(g.len(), 3);
    // span gap just at Mn.b still shares; 5 nm less does not. A net of one
    // pin has a track as long as Mn.d asks (lengthened equally both ends),
    // so two such nets share a track when their pins are that length plus
    // Mn.b apart
    let w = ch.wire_width;
    let len = (MN_D.v + w - 1) / w;
    let len = len + (10 - len % 10) % 10;
    let gap = |x: i64| {
        vec![
            ChannelPin::new("a", 0, Layer::Metal2, 0, Below),
            ChannelPin::new("b", x, Layer::Metal2, 0, Below),
        ]
    };
    let at = route::channel(&gap(len + MN_B.v), Layer::Metal3, Layer::Metal4).unwrap();
    assert_eq!(at.track_count, 1);
    let at = route::channel(&gap(len + MN_B.v - 5), Layer::Metal3, Layer::Metal4).unwrap();
    assert_eq!(at.track_count, 2);
    // a net with two pins w + Mn.b apart keeps that span and shares with
    // the next net one Mn.b beyond it
    let two = vec![
        ChannelPin::new("a", 0, Layer::Metal2, 0, Below),
        ChannelPin::new("a", len, Layer::Metal2, 0, Below),
        ChannelPin::new("b", 2 * len + MN_B.v, Layer::Metal2, 0, Below),
        ChannelPin::new("b", 3 * len + MN_B.v, Layer::Metal2, 0, Below),
    ];
    assert_eq!(route::channel(&two, Layer::Metal3, Layer::Metal4).unwrap().track_count, 1);
}

#[test]
fn channel_spacing_violation_is_an_error() {
    use Side::*;
    // two nets' pins below, 5 nm closer than a wire width plus Mn.b: their
    // verticals on Metal3 run side by side
    let w = VN_A.v + 2 * VN_C1.v;
    let pins = vec![
        ChannelPin::new("a", 0, Layer::Metal2, 0, Below),
        ChannelPin::new("b", w + MN_B.v - 5, Layer::Metal2, 0, Below),
        ChannelPin::new("b", 20000, Layer::Metal2, 0, Below),
    ];
    let e = route::channel(&pins, Layer::Metal2, Layer::Metal3).unwrap_err();
    assert!(e.contains("Metal3: nets a and b 205 nm apart") && e.contains("Mn.b"), "{e}");
    let mut ok = pins.clone();
    ok[1].x = w + MN_B.v;
    route::channel(&ok, Layer::Metal2, Layer::Metal3).unwrap();
}

#[test]
fn channel_errors() {
    use Side::*;
    assert!(route::channel(&[], Layer::Metal2, Layer::Metal3).is_err());
    let one = [ChannelPin::new("a", 0, Layer::Metal1, 0, Below)];
    let e = route::channel(&one, Layer::Metal2, Layer::Metal4).unwrap_err();
    assert!(e.contains("not on a metal next to"), "{e}");
    // pins above too low for the tracks
    let pins = vec![
        ChannelPin::new("a", 0, Layer::Metal1, 0, Below),
        ChannelPin::new("a", 5000, Layer::Metal3, 600, Above),
    ];
    let e = route::channel(&pins, Layer::Metal2, Layer::Metal3).unwrap_err();
    assert!(e.contains("tracks reach") && e.contains("Mn.b"), "{e}");
    // pins below and above facing each other both ways: no order exists
    let pins = vec![
        ChannelPin::new("a", 0, Layer::Metal1, 0, Below),
        ChannelPin::new("b", 0, Layer::Metal3, 9000, Above),
        ChannelPin::new("b", 5000, Layer::Metal1, 0, Below),
        ChannelPin::new("a", 5000, Layer::Metal3, 9000, Above),
    ];
    let e = route::channel(&pins, Layer::Metal2, Layer::Metal3).unwrap_err();
    assert!(e.contains("must each be below another"), "{e}");
    // off grid
    let e = route::channel(&[ChannelPin::new("a", 3, Layer::Metal1, 0, Below)], Layer::Metal2, Layer::Metal3)
        .unwrap_err();
    assert!(e.contains("off the 5 nm grid"), "{e}");
}

#[test]
fn straps_check_width_and_direction() {
    let s = route::strap(Layer::Metal2, (0, 1000), (5000, 1000), MN_A.v, "n").unwrap();
    assert_eq!(s.rect, Rect::new(-100, 900, 5100, 1100));
    assert_eq!(s.net.as_deref(), Some("n"));
    let v = route::strap(Layer::Metal1, (0, 0), (0, -3000), M1_A.v, "n").unwrap();
    assert_eq!(v.rect, Rect::new(-80, -3080, 80, 80));
    let e = route::strap(Layer::Metal2, (0, 0), (5000, 0), MN_A.v - 10, "n").unwrap_err();
    assert!(e.contains("Mn.a"), "{e}");
    let e = route::strap(Layer::Metal1, (0, 0), (5000, 0), M1_A.v - 10, "n").unwrap_err();
    assert!(e.contains("M1.a"), "{e}");
    let e = route::strap(Layer::TopMetal1, (0, 0), (50000, 0), TM1_A.v - 10, "n").unwrap_err();
    assert!(e.contains("TM1.a"), "{e}");
    assert!(route::strap(Layer::Metal2, (0, 0), (5000, 5), 400, "n").unwrap_err().contains("neither"));
    assert!(route::strap(Layer::Metal2, (0, 0), (5000, 0), 205, "n").unwrap_err().contains("twice the grid"));
    assert!(route::strap(Layer::Via1, (0, 0), (5000, 0), 400, "n").unwrap_err().contains("not a routing metal"));
}

#[test]
fn span_covers_pins_on_one_band() {
    let a = Rect::new(0, 100, 500, 1100);
    let b = Rect::new(4000, 100, 4500, 1100);
    let s = route::span(Layer::Metal1, &[a, b], "VDD").unwrap();
    assert_eq!(s.rect, Rect::new(0, 100, 4500, 1100));
    let e = route::span(Layer::Metal1, &[a, Rect::new(4000, 0, 4500, 1100)], "VDD").unwrap_err();
    assert!(e.contains("one horizontal or vertical band"), "{e}");
    let thin = [Rect::new(0, 0, 100, 150), Rect::new(900, 0, 1000, 150)];
    assert!(route::span(Layer::Metal1, &thin, "x").unwrap_err().contains("M1.a"));
}

#[test]
fn bus_pitch_follows_the_width_rules() {
    // narrow lines: Mn.b
    let b = route::bus(Layer::Metal3, &["a", "b", "c"], (0, 0), (20000, 0), MN_A.v).unwrap();
    assert_eq!(b.space.name, "Mn_b");
    assert_eq!(b.pitch, MN_A.v + MN_B.v);
    assert_eq!(b.shapes[2].rect.cy(), 2 * b.pitch);
    assert!(route::spacing_violations(&b.shapes).is_empty());
    // at Mn.e's width threshold: still Mn.b; 10 nm wider: Mn.e
    let at = route::bus(Layer::Metal3, &["a", "b"], (0, 0), (20000, 0), MN_E_W.v).unwrap();
    assert_eq!(at.space.name, "Mn_b");
    let wide = route::bus(Layer::Metal3, &["a", "b"], (0, 0), (20000, 0), MN_E_W.v + 10).unwrap();
    assert_eq!(wide.space.name, "Mn_e");
    assert_eq!(wide.pitch, MN_E_W.v + 10 + MN_E.v);
    // the check agrees: Mn.e lines at the Mn.b pitch are too close
    let mut close = wide.shapes.clone();
    close[1].rect = close[1].rect.translate(0, MN_B.v - MN_E.v);
    let e = route::spacing_violations(&close);
    assert!(e.len() == 1 && e[0].contains("Mn.e"), "{e:?}");
    // wide but short (run not over Mn.e's 1 um): Mn.b
    let short = route::bus(Layer::Metal3, &["a", "b"], (0, 0), (0, 0), 500).unwrap();
    assert_eq!(short.space.name, "Mn_b");
    // Metal1 uses M1.e above 0.3 um, vertical buses step in x
    let m1 = route::bus(Layer::Metal1, &["a", "b"], (0, 0), (0, 5000), 400).unwrap();
    assert_eq!(m1.space.name, "M1_e");
    assert_eq!(m1.shapes[1].rect.cx(), 400 + M1_E.v);
    // lines over 10 um wide and 10 um long: Mn.f
    let huge = route::bus(Layer::Metal5, &["a", "b"], (0, 0), (30000, 0), 12000).unwrap();
    assert_eq!(huge.space.name, "Mn_f");
    assert!(route::bus(Layer::Metal2, &[], (0, 0), (10, 0), 200).is_err());
}

#[test]
fn via_stacks_between_any_two_metals() {
    for (i, a) in Layer::METALS.iter().enumerate() {
        for b in &Layer::METALS[i + 1..] {
            for (x, y) in [(a, b), (b, a)] {
                let v = route::via_at(*x, *y, (1000, 2000), "n").unwrap();
                let g = groups(&v);
                assert_eq!(g.len(), 1, "{x:?}-{y:?}: {g:?}");
                assert!(v.iter().any(|s| s.layer == *x) && v.iter().any(|s| s.layer == *y));
            }
        }
    }
    let e = route::via(Layer::Metal1, Layer::Metal2, Rect::new(0, 0, 280, 280), "n").unwrap_err();
    assert!(e.contains("needs 290 nm"), "{e}");
    assert!(route::via(Layer::Metal2, Layer::Metal2, Rect::new(0, 0, 500, 500), "n").is_err());
    assert_eq!(
        aster_gen::devices::via_min_side(Layer::Metal5, Layer::TopMetal1),
        TV1_A.v + 2 * TV1_C.v.max(TV1_D.v)
    );
}

#[test]
fn spacing_check_sees_shorts_and_ignores_one_net() {
    let a = Shape::net(Layer::Metal2, Rect::new(0, 0, 200, 1000), "a");
    let b = Shape::net(Layer::Metal2, Rect::new(200, 0, 400, 1000), "b");
    let a2 = Shape::net(Layer::Metal2, Rect::new(200, 0, 400, 1000), "a");
    assert!(route::spacing_violations(&[a.clone(), b])[0].contains("touch"));
    assert!(route::spacing_violations(&[a.clone(), a2]).is_empty());
    // corner to corner: Euclidean distance
    let c = Shape::net(Layer::Metal2, Rect::new(350, 1150, 550, 1350), "c");
    assert!(route::spacing_violations(&[a.clone(), c]).is_empty()); // 150,150 -> 212 nm >= 210
    let d = Shape::net(Layer::Metal2, Rect::new(345, 1145, 545, 1345), "d");
    assert_eq!(route::spacing_violations(&[a, d]).len(), 1); // 145,145 -> 205 nm
}

/// A net whose pins share one x still gets a track that meets the track
/// layer's area rule (Mn.d), lengthened equally at both ends; the nets
/// beside it keep their space.
#[test]
fn channel_track_meets_the_area_rule() {
    use Side::*;
    let pins = vec![
        ChannelPin::new("a", 0, Layer::Metal2, 0, Below),
        ChannelPin::new("a", 0, Layer::Metal3, 5000, Above),
        ChannelPin::new("b", 500, Layer::Metal2, 0, Below),
        ChannelPin::new("b", 3000, Layer::Metal2, 0, Below),
    ];
    let ch = route::channel(&pins, Layer::Metal4, Layer::Metal3).unwrap();
    // the track of each net (the widest Metal4 shape of the net)
    for net in ["a", "b"] {
        let t = ch.shapes.iter().filter(|s| s.layer == Layer::Metal4 && s.net.as_deref() == Some(net)).max_by_key(|s| s.rect.w()).unwrap();
        assert!(t.rect.area() >= MN_D.v, "{t:?} under {}", MN_D.cite());
    }
    let a = ch.shapes.iter().filter(|s| s.layer == Layer::Metal4 && s.net.as_deref() == Some("a")).max_by_key(|s| s.rect.w()).unwrap();
    assert_eq!(a.rect.cx(), 0, "lengthened equally: {:?}", a.rect);
    assert!(route::spacing_violations(&ch.shapes).is_empty());
    // a and b overlap once a is lengthened: two tracks
    assert_eq!(ch.track_count, 2);
}
