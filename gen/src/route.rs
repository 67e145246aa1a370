//! Routing helpers keyed by the rule table: straps on one metal, buses of
//! parallel straps, via stacks between any two metals, a spacing check of
//! drawn wiring, and a one-row channel router. Every shape they return
//! carries its net, so that a test can follow what was drawn.

use std::collections::BTreeMap;

use crate::block::Shape;
use crate::devices::{via_min_side, via_stack};
use crate::geom::{bbox, Rect};
use crate::layers::Layer;
use crate::rules::{self, Rule};

/// A wide-line spacing rule: `space` applies when one of two lines is wider
/// than `width_over` and they run in parallel for more than `run_over`.
#[derive(Clone, Copy, Debug)]
pub struct WideRule {
    pub width_over: &'static Rule,
    pub run_over: &'static Rule,
    pub space: &'static Rule,
}

/// Width and spacing rules of one routing metal.
#[derive(Clone, Debug)]
pub struct MetalRules {
    pub layer: Layer,
    pub width: &'static Rule,
    pub space: &'static Rule,
    /// Wide-line rules, the larger space last.
    pub wide: Vec<WideRule>,
    /// Least area of one shape (M1.d, Mn.d; none in the table for TopMetal1).
    pub area: Option<&'static Rule>,
}

impl MetalRules {
    /// The space rule between two parallel lines, the wider `width` wide,
    /// running side by side for `run`.
    pub fn space_for(&self, width: i64, run: i64) -> &'static Rule {
        let mut s = self.space;
        for w in &self.wide {
            if width > w.width_over.v && run > w.run_over.v && w.space.v > s.v {
                s = w.space;
            }
        }
        s
    }
}

/// The rules of a routing metal (Metal1 .. TopMetal1).
pub fn metal_rules(layer: Layer) -> Result<MetalRules, String> {
    use rules::*;
    let wide = |e: [&'static Rule; 3], f: [&'static Rule; 3]| {
        vec![
            WideRule { width_over: e[0], run_over: e[1], space: e[2] },
            WideRule { width_over: f[0], run_over: f[1], space: f[2] },
        ]
    };
    Ok(match layer {
        Layer::Metal1 => MetalRules {
            layer,
            width: &M1_A,
            space: &M1_B,
            wide: wide([&M1_E_W, &M1_E_CR, &M1_E], [&M1_F_W, &M1_F_CR, &M1_F]),
            area: Some(&M1_D),
        },
        Layer::Metal2 | Layer::Metal3 | Layer::Metal4 | Layer::Metal5 => MetalRules {
            layer,
            width: &MN_A,
            space: &MN_B,
            wide: wide([&MN_E_W, &MN_E_CR, &MN_E], [&MN_F_W, &MN_F_CR, &MN_F]),
            area: Some(&MN_D),
        },
        Layer::TopMetal1 => MetalRules { layer, width: &TM1_A, space: &TM1_B, wide: Vec::new(), area: None },
        Layer::TopMetal2 => MetalRules {
            layer,
            width: &TM2_A,
            space: &TM2_B,
            wide: vec![WideRule { width_over: &TM2_BR_W, run_over: &TM2_BR_CR, space: &TM2_BR }],
            area: None,
        },
        other => return Err(format!("{} is not a routing metal", other.name())),
    })
}

/// Position of a metal in the stack (Metal1 = 0 .. TopMetal1 = 5).
pub fn metal_level(layer: Layer) -> Result<usize, String> {
    Layer::METALS
        .iter()
        .position(|l| *l == layer)
        .ok_or_else(|| format!("{} is not a routing metal", layer.name()))
}

/// A width for `layer` centred on grid points: at least the layer's
/// minimum width and a multiple of twice the grid.
pub fn check_width(layer: Layer, width: i64) -> Result<(), String> {
    let r = metal_rules(layer)?;
    if width < r.width.v {
        return Err(format!("{} width {width} nm is under {}", layer.name(), r.width.cite()));
    }
    if width % (2 * rules::GRID.v) != 0 {
        return Err(format!(
            "{} width {width} nm is not a multiple of twice the grid ({})",
            layer.name(),
            rules::GRID.cite()
        ));
    }
    Ok(())
}

fn check_point(p: (i64, i64)) -> Result<(), String> {
    let g = rules::GRID.v;
    if p.0.rem_euclid(g) != 0 || p.1.rem_euclid(g) != 0 {
        return Err(format!("point ({}, {}) is off the {g} nm grid ({})", p.0, p.1, rules::GRID.cite()));
    }
    Ok(())
}

/// A straight strap on `layer` between two points on one horizontal or
/// vertical line, `width` wide, centred on the line and reaching `width/2`
/// past each point (so that a via of that width at either end is covered).
pub fn strap(layer: Layer, from: (i64, i64), to: (i64, i64), width: i64, net: &str) -> Result<Shape, String> {
    check_width(layer, width)?;
    check_point(from)?;
    check_point(to)?;
    if from.0 != to.0 && from.1 != to.1 {
        return Err(format!(
            "strap of {net} on {} from ({}, {}) to ({}, {}) is neither horizontal nor vertical",
            layer.name(),
            from.0,
            from.1,
            to.0,
            to.1
        ));
    }
    let h = width / 2;
    let r = Rect::new(from.0.min(to.0) - h, from.1.min(to.1) - h, from.0.max(to.0) + h, from.1.max(to.1) + h);
    Ok(Shape::net(layer, r, net))
}

/// A strap on `layer` that covers pins lying on one horizontal band (same
/// y0 and y1) or one vertical band (same x0 and x1): their bounding box.
pub fn span(layer: Layer, pins: &[Rect], net: &str) -> Result<Shape, String> {
    let b = bbox(pins.iter()).ok_or_else(|| format!("span of {net}: no pins"))?;
    let horizontal = pins.iter().all(|p| p.y0 == b.y0 && p.y1 == b.y1);
    let vertical = pins.iter().all(|p| p.x0 == b.x0 && p.x1 == b.x1);
    if !horizontal && !vertical {
        return Err(format!("span of {net} on {}: pins not on one horizontal or vertical band", layer.name()));
    }
    let w = if horizontal { b.h() } else { b.w() };
    let r = metal_rules(layer)?;
    if w < r.width.v {
        return Err(format!("span of {net}: {} width {w} nm is under {}", layer.name(), r.width.cite()));
    }
    Ok(Shape::net(layer, b, net))
}

/// Parallel straps, one a net, drawn by `bus`.
#[derive(Clone, Debug)]
pub struct Bus {
    pub shapes: Vec<Shape>,
    /// Centre-to-centre distance of neighbouring lines.
    pub pitch: i64,
    /// The space rule the pitch keeps.
    pub space: &'static Rule,
}

/// A bus: the first net's strap from `from` to `to` (see `strap`), the
/// next ones beside it (above a horizontal bus, to the right of a vertical
/// one) at a pitch of `width` plus the layer's space for that width and
/// run (the wide-line rules M1.e/M1.f, Mn.e/Mn.f where they apply).
pub fn bus(layer: Layer, nets: &[&str], from: (i64, i64), to: (i64, i64), width: i64) -> Result<Bus, String> {
    let first = strap(layer, from, to, width, nets.first().ok_or("bus with no nets")?)?;
    let horizontal = from.1 == to.1 && from.0 != to.0;
    let run = if horizontal { first.rect.w() } else { first.rect.h() };
    let space = metal_rules(layer)?.space_for(width, run);
    let pitch = width + space.v;
    let mut shapes = Vec::with_capacity(nets.len());
    for (k, n) in nets.iter().enumerate() {
        let d = k as i64 * pitch;
        let r = if horizontal { first.rect.translate(0, d) } else { first.rect.translate(d, 0) };
        shapes.push(Shape::net(layer, r, n));
    }
    Ok(Bus { shapes, pitch, space })
}

/// A via stack between metals `a` and `b` (either order) over `region`:
/// the region on both metals, the metal between, and the cuts of every
/// level (`devices::via_stack`). The region must hold a cut at every level.
pub fn via(a: Layer, b: Layer, region: Rect, net: &str) -> Result<Vec<Shape>, String> {
    let (la, lb) = (metal_level(a)?, metal_level(b)?);
    if la == lb {
        return Err(format!("via of {net} from {} to itself", a.name()));
    }
    let (lo, hi) = if la < lb { (a, b) } else { (b, a) };
    let side = via_min_side(lo, hi);
    if region.w() < side || region.h() < side {
        return Err(format!(
            "via of {net} from {} to {} over {}x{} nm: needs {side} nm a side for one cut a level",
            lo.name(),
            hi.name(),
            region.w(),
            region.h()
        ));
    }
    let mut v = vec![Shape::net(lo, region, net), Shape::net(hi, region, net)];
    v.extend(via_stack(lo, hi, region).rects.into_iter().map(|(l, r)| Shape::net(l, r, net)));
    Ok(v)
}

/// A via stack on the smallest square region centred on (x, y).
pub fn via_at(a: Layer, b: Layer, (x, y): (i64, i64), net: &str) -> Result<Vec<Shape>, String> {
    check_point((x, y))?;
    let (la, lb) = (metal_level(a)?, metal_level(b)?);
    let side = if la < lb { via_min_side(a, b) } else { via_min_side(b, a) };
    via(a, b, Rect::centered(x, y, side, side), net)
}

/// Pairs of drawn metal shapes of different nets closer than their space
/// rule (touching or overlapping ones are shorts), one message each.
/// Shapes without a net and non-metal layers are not checked.
pub fn spacing_violations(shapes: &[Shape]) -> Vec<String> {
    let mut errs = Vec::new();
    let metal: Vec<(&Shape, MetalRules)> = shapes
        .iter()
        .filter(|s| s.net.is_some() && s.purpose == crate::layers::Purpose::Drawing)
        .filter_map(|s| metal_rules(s.layer).ok().map(|r| (s, r)))
        .collect();
    for (i, (a, rules_a)) in metal.iter().enumerate() {
        for (b, _) in &metal[i + 1..] {
            if a.layer != b.layer || a.net == b.net {
                continue;
            }
            let (ra, rb) = (a.rect, b.rect);
            let dx = (rb.x0 - ra.x1).max(ra.x0 - rb.x1).max(0);
            let dy = (rb.y0 - ra.y1).max(ra.y0 - rb.y1).max(0);
            let (na, nb) = (a.net.as_deref().unwrap(), b.net.as_deref().unwrap());
            if dx == 0 && dy == 0 {
                errs.push(format!("{}: nets {na} and {nb} touch at {ra:?} / {rb:?}", a.layer.name()));
                continue;
            }
            // parallel run: overlap of the projections along the gap
            let run = if dy == 0 {
                ra.y1.min(rb.y1) - ra.y0.max(rb.y0)
            } else if dx == 0 {
                ra.x1.min(rb.x1) - ra.x0.max(rb.x0)
            } else {
                0
            };
            let width = ra.w().min(ra.h()).max(rb.w().min(rb.h()));
            let rule = rules_a.space_for(width, run);
            if dx * dx + dy * dy < rule.v * rule.v {
                errs.push(format!(
                    "{}: nets {na} and {nb} {} nm apart at {ra:?} / {rb:?}, under {}",
                    a.layer.name(),
                    (((dx * dx + dy * dy) as f64).sqrt()).round() as i64,
                    rule.cite()
                ));
            }
        }
    }
    errs
}

/// Which side of a channel a pin comes from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Below,
    Above,
}

/// A pin at the edge of a channel: its net, the x of its centre line, the
/// metal it is on and the y where it ends (its top for a pin below the
/// channel, its bottom for a pin above).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ChannelPin {
    pub net: String,
    pub x: i64,
    pub layer: Layer,
    pub y: i64,
    pub side: Side,
}

impl ChannelPin {
    pub fn new(net: &str, x: i64, layer: Layer, y: i64, side: Side) -> ChannelPin {
        ChannelPin { net: net.to_string(), x, layer, y, side }
    }
}

/// What the channel router drew.
#[derive(Clone, Debug)]
pub struct Channel {
    pub shapes: Vec<Shape>,
    /// (net, track index from the bottom, y of the track's centre line).
    pub tracks: Vec<(String, usize, i64)>,
    /// Width of tracks and verticals.
    pub wire_width: i64,
    /// Number of tracks used.
    pub track_count: usize,
}

/// One-row channel router. Each net gets a horizontal track on
/// `track_layer`, from its leftmost to its rightmost pin (lengthened
/// equally at both ends to meet the layer's area rule); tracks are
/// filled bottom-up by the left-edge algorithm (nets whose spans keep the
/// layer's space share a track), and a net whose pin below faces another
/// net's pin above (their verticals would come closer than the space) is
/// put on a lower track than that net. Verticals on `vertical_layer` (the
/// metal next to `track_layer`) run from each pin's end to its net's track,
/// with via stacks at both ends. The lowest track keeps the space above
/// the highest pin below; the highest track must keep it below the lowest
/// pin above. Everything drawn is checked with `spacing_violations`:
/// shapes of different nets closer than their layer's space are an error.
pub fn channel(pins: &[ChannelPin], track_layer: Layer, vertical_layer: Layer) -> Result<Channel, String> {
    if pins.is_empty() {
        return Err("channel with no pins".into());
    }
    let (lt, lv) = (metal_level(track_layer)?, metal_level(vertical_layer)?);
    if lt.abs_diff(lv) != 1 {
        return Err(format!(
            "channel: verticals on {} are not on a metal next to the tracks' {}",
            vertical_layer.name(),
            track_layer.name()
        ));
    }
    let g2 = 2 * rules::GRID.v;
    let rt = metal_rules(track_layer)?;
    let rv = metal_rules(vertical_layer)?;
    let (lo, hi) = if lt < lv { (track_layer, vertical_layer) } else { (vertical_layer, track_layer) };
    let w = crate::geom::snap_up(rt.width.v.max(rv.width.v).max(via_min_side(lo, hi)), g2);
    let s_t = rt.space.v;
    let s_v = rv.space.v;
    for p in pins {
        check_point((p.x, p.y))?;
        metal_level(p.layer)?;
    }
    // pad side at a pin's end: the via stack to the vertical metal, or the
    // wire width when the pin is on the vertical metal
    let pad = |p: &ChannelPin| -> i64 {
        if p.layer == vertical_layer {
            w
        } else {
            let (a, b) = (metal_level(p.layer).unwrap(), lv);
            let side = if a < b { via_min_side(p.layer, vertical_layer) } else { via_min_side(vertical_layer, p.layer) };
            side.max(w)
        }
    };

    // nets: span of the track, in first-seen order
    let mut nets: Vec<String> = Vec::new();
    let mut span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for p in pins {
        let e = span.entry(p.net.clone()).or_insert_with(|| {
            nets.push(p.net.clone());
            (p.x, p.x)
        });
        e.0 = e.0.min(p.x);
        e.1 = e.1.max(p.x);
    }
    // a track at least as long as the track layer's area rule asks (a net
    // whose pins share one x would otherwise get a w x w square)
    let track_min = rt.area.map_or(0, |a| crate::geom::snap_up((a.v + w - 1) / w, g2));
    let track_x = |n: &str| {
        let (a, b) = span[n];
        let grow = crate::geom::snap_up((track_min - (b - a + w)).max(0), g2) / 2;
        (a - w / 2 - grow, b + w / 2 + grow)
    };
    // vertical constraints: net below (from a pin below) under net above
    let mut below_of: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for p in pins.iter().filter(|p| p.side == Side::Below) {
        for q in pins.iter().filter(|q| q.side == Side::Above && q.net != p.net) {
            if (p.x - q.x).abs() < pad(p).max(w) / 2 + pad(q).max(w) / 2 + s_v {
                below_of.entry(q.net.clone()).or_default().push(p.net.clone());
            }
        }
    }
    // constrained left-edge, bottom-up
    let mut order: Vec<String> = nets.clone();
    order.sort_by_key(|n| (track_x(n).0, n.clone()));
    let mut track: BTreeMap<String, usize> = BTreeMap::new();
    let mut t = 0usize;
    while track.len() < order.len() {
        let mut last_x1: Option<i64> = None;
        let mut placed_any = false;
        for n in &order {
            if track.contains_key(n) {
                continue;
            }
            let ready = below_of.get(n).is_none_or(|ps| ps.iter().all(|p| track.get(p).is_some_and(|&tp| tp < t)));
            let (x0, x1) = track_x(n);
            if ready && last_x1.is_none_or(|l| l + s_t <= x0) {
                track.insert(n.clone(), t);
                last_x1 = Some(x1);
                placed_any = true;
            }
        }
        if !placed_any {
            let left: Vec<&str> = order.iter().filter(|n| !track.contains_key(*n)).map(|s| s.as_str()).collect();
            return Err(format!(
                "channel: nets {} must each be below another (pins below and above face each other)",
                left.join(", ")
            ));
        }
        t += 1;
    }
    let n_tracks = t;
    let pitch = w + s_t;
    let below_top = pins.iter().filter(|p| p.side == Side::Below).map(|p| p.y).max();
    let above_bot = pins.iter().filter(|p| p.side == Side::Above).map(|p| p.y).min();
    let y_first = match below_top {
        Some(y) => y + s_t + w / 2,
        None => above_bot.unwrap() - s_t - w / 2 - (n_tracks as i64 - 1) * pitch,
    };
    let yc = |k: usize| y_first + k as i64 * pitch;
    let top = yc(n_tracks - 1) + w / 2;
    for p in pins.iter().filter(|p| p.side == Side::Above) {
        if p.y < top + s_t {
            return Err(format!(
                "channel: {n_tracks} tracks reach y = {top}; the pin of {} above at x = {} ends at y = {} (needs at least {}, {})",
                p.net,
                p.x,
                p.y,
                top + s_t,
                rt.space.cite()
            ));
        }
    }

    let mut shapes = Vec::new();
    for n in &nets {
        let (x0, x1) = track_x(n);
        let y = yc(track[n]);
        shapes.push(Shape::net(track_layer, Rect::new(x0, y - w / 2, x1, y + w / 2), n));
    }
    for p in pins {
        let y = yc(track[&p.net]);
        let s = pad(p);
        let (end, vert) = match p.side {
            Side::Below => (
                Rect::new(p.x - s / 2, p.y - s, p.x + s / 2, p.y),
                Rect::new(p.x - w / 2, p.y - s, p.x + w / 2, y + w / 2),
            ),
            Side::Above => (
                Rect::new(p.x - s / 2, p.y, p.x + s / 2, p.y + s),
                Rect::new(p.x - w / 2, y - w / 2, p.x + w / 2, p.y + s),
            ),
        };
        shapes.push(Shape::net(vertical_layer, vert, &p.net));
        if p.layer != vertical_layer {
            shapes.extend(via(p.layer, vertical_layer, end, &p.net)?);
        }
        shapes.extend(via(vertical_layer, track_layer, Rect::centered(p.x, y, w, w), &p.net)?);
    }
    let errs = spacing_violations(&shapes);
    if !errs.is_empty() {
        return Err(format!("channel: {}", errs.join("; ")));
    }
    let tracks = nets.iter().map(|n| (n.clone(), track[n], yc(track[n]))).collect();
    Ok(Channel { shapes, tracks, wire_width: w, track_count: n_tracks })
}

/// The cut layer between a metal and the metal above it.
pub fn cut_above(l: Layer) -> Option<(Layer, Layer)> {
    match l {
        Layer::Metal1 => Some((Layer::Via1, Layer::Metal2)),
        Layer::Metal2 => Some((Layer::Via2, Layer::Metal3)),
        Layer::Metal3 => Some((Layer::Via3, Layer::Metal4)),
        Layer::Metal4 => Some((Layer::Via4, Layer::Metal5)),
        Layer::Metal5 => Some((Layer::TopVia1, Layer::TopMetal1)),
        Layer::TopMetal1 => Some((Layer::TopVia2, Layer::TopMetal2)),
        _ => None,
    }
}

/// Connected groups of drawn metal and cut shapes, as the set of nets each
/// group's shapes carry ("?" for a shape without a net): metals join where
/// they touch on one layer, a cut joins the metals below and above it that
/// hold it whole. A cut not held whole by metal on both of its layers is an
/// error naming it. A group with two nets is a short; a net in two groups
/// is open (as far as these shapes go: devices and their diffusion are not
/// followed). Shapes are swept by x so that large blocks stay cheap.
pub fn net_groups(shapes: &[Shape]) -> Result<Vec<std::collections::BTreeSet<String>>, String> {
    use crate::layers::Purpose;
    let cut_of = |l: Layer| Layer::METALS.iter().find_map(|m| cut_above(*m).filter(|(c, _)| *c == l).map(|(_, up)| (*m, up)));
    let s: Vec<&Shape> = shapes
        .iter()
        .filter(|s| s.purpose == Purpose::Drawing && (Layer::METALS.contains(&s.layer) || cut_of(s.layer).is_some()))
        .collect();
    let n = s.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut [usize], i: usize) -> usize {
        let mut r = i;
        while p[r] != r {
            r = p[r];
        }
        p[i] = r;
        r
    }
    let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let mut order: Vec<usize> = (0..n).collect();
    order.sort_by_key(|&i| s[i].rect.x0);
    let mut landed: Vec<(bool, bool)> = vec![(false, false); n];
    for (k, &i) in order.iter().enumerate() {
        for &j in &order[k + 1..] {
            if s[j].rect.x0 > s[i].rect.x1 {
                break;
            }
            for (c, m) in [(i, j), (j, i)] {
                if let Some((lo, hi)) = cut_of(s[c].layer) {
                    if (s[m].layer == lo || s[m].layer == hi) && s[m].rect.contains(&s[c].rect) {
                        if s[m].layer == lo {
                            landed[c].0 = true;
                        } else {
                            landed[c].1 = true;
                        }
                        let (rc, rm) = (find(&mut parent, c), find(&mut parent, m));
                        parent[rc] = rm;
                    }
                }
            }
            if s[i].layer == s[j].layer && Layer::METALS.contains(&s[i].layer) && touch(&s[i].rect, &s[j].rect) {
                let (ri, rj) = (find(&mut parent, i), find(&mut parent, j));
                parent[ri] = rj;
            }
        }
    }
    for (k, sh) in s.iter().enumerate() {
        if cut_of(sh.layer).is_some() && landed[k] != (true, true) {
            return Err(format!(
                "{} cut at ({}, {})..({}, {}) of net {} is not held whole by metal on both of its layers",
                sh.layer.name(),
                sh.rect.x0,
                sh.rect.y0,
                sh.rect.x1,
                sh.rect.y1,
                sh.net.as_deref().unwrap_or("?")
            ));
        }
    }
    let mut by: BTreeMap<usize, std::collections::BTreeSet<String>> = BTreeMap::new();
    for (i, sh) in s.iter().enumerate() {
        let r = find(&mut parent, i);
        by.entry(r).or_default().insert(sh.net.clone().unwrap_or_else(|| "?".into()));
    }
    Ok(by.into_values().collect())
}
