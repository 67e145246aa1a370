//! Integer-nanometre geometry. Every coordinate in the generator is an `i64`
//! count of nanometres; micrometre floats appear only in the SPICE writers.

/// An axis-aligned rectangle, `x0 < x1`, `y0 < y1`, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }
    /// A rectangle of width `w` and height `h` with its lower-left corner at (x, y).
    pub fn from_size(x: i64, y: i64, w: i64, h: i64) -> Self {
        Rect::new(x, y, x + w, y + h)
    }
    /// A rectangle of width `w`, height `h` centred on (cx, cy); `w` and `h`
    /// must be even so that the corners stay on the integer grid.
    pub fn centered(cx: i64, cy: i64, w: i64, h: i64) -> Self {
        debug_assert!(w % 2 == 0 && h % 2 == 0, "odd centred size {w}x{h}");
        Rect::new(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.w() * self.h()
    }
    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }
    /// Grow by `d` on every side (negative shrinks).
    pub fn grow(&self, d: i64) -> Self {
        self.grow_xy(d, d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Self {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn translate(&self, dx: i64, dy: i64) -> Self {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    /// Mirror about the horizontal axis y = 0.
    pub fn mirror_y(&self) -> Self {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(
            self.x0.min(o.x0),
            self.y0.min(o.y0),
            self.x1.max(o.x1),
            self.y1.max(o.y1),
        )
    }
    /// True when `o` lies inside `self` (edges may touch).
    pub fn contains(&self, o: &Rect) -> bool {
        o.x0 >= self.x0 && o.x1 <= self.x1 && o.y0 >= self.y0 && o.y1 <= self.y1
    }
    /// True when the interiors overlap.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// True when every corner lies on a grid of `g` nanometres.
    pub fn on_grid(&self, g: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(g) == 0)
    }
}

/// Orientation of a placed cell: how the cell's own coordinates are turned
/// before the instance's origin is added. The four orientations that keep
/// rectangles axis-aligned without rotating by 90 degrees.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Orient {
    /// As drawn.
    #[default]
    R0,
    /// Mirrored in x: y -> -y (GDS: reflection about the x axis).
    MX,
    /// Mirrored in y: x -> -x (GDS: reflection about the x axis, then 180 degrees).
    MY,
    /// Rotated by 180 degrees: (x, y) -> (-x, -y).
    R180,
}

impl Orient {
    pub const ALL: [Orient; 4] = [Orient::R0, Orient::MX, Orient::MY, Orient::R180];
    pub fn name(self) -> &'static str {
        match self {
            Orient::R0 => "R0",
            Orient::MX => "MX",
            Orient::MY => "MY",
            Orient::R180 => "R180",
        }
    }
    /// (x negated, y negated).
    fn flips(self) -> (bool, bool) {
        match self {
            Orient::R0 => (false, false),
            Orient::MX => (false, true),
            Orient::MY => (true, false),
            Orient::R180 => (true, true),
        }
    }
    fn from_flips(fx: bool, fy: bool) -> Orient {
        match (fx, fy) {
            (false, false) => Orient::R0,
            (false, true) => Orient::MX,
            (true, false) => Orient::MY,
            (true, true) => Orient::R180,
        }
    }
    /// Map a point of the cell.
    pub fn apply(self, x: i64, y: i64) -> (i64, i64) {
        let (fx, fy) = self.flips();
        (if fx { -x } else { x }, if fy { -y } else { y })
    }
    pub fn apply_rect(self, r: &Rect) -> Rect {
        let (ax, ay) = self.apply(r.x0, r.y0);
        let (bx, by) = self.apply(r.x1, r.y1);
        Rect::new(ax, ay, bx, by)
    }
    /// `inner` applied first, then `self`.
    pub fn after(self, inner: Orient) -> Orient {
        let (ax, ay) = self.flips();
        let (bx, by) = inner.flips();
        Orient::from_flips(ax != bx, ay != by)
    }
    /// GDS STRANS of this orientation: (reflected about the x axis, angle in
    /// degrees counter-clockwise); GDSII applies the reflection first.
    pub fn gds_strans(self) -> (bool, f64) {
        match self {
            Orient::R0 => (false, 0.0),
            Orient::MX => (true, 0.0),
            Orient::MY => (true, 180.0),
            Orient::R180 => (false, 180.0),
        }
    }
}

/// Placement of a cell in its parent: orientation first, then the origin.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub struct Transform {
    pub x: i64,
    pub y: i64,
    pub orient: Orient,
}

impl Transform {
    pub fn new(x: i64, y: i64, orient: Orient) -> Transform {
        Transform { x, y, orient }
    }
    pub fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        let (u, v) = self.orient.apply(x, y);
        (u + self.x, v + self.y)
    }
    pub fn apply_rect(&self, r: &Rect) -> Rect {
        self.orient.apply_rect(r).translate(self.x, self.y)
    }
    /// `inner` (a placement inside the cell this transform places) seen
    /// from this transform's parent.
    pub fn then_inner(&self, inner: &Transform) -> Transform {
        let (x, y) = self.apply(inner.x, inner.y);
        Transform { x, y, orient: self.orient.after(inner.orient) }
    }
}

/// Round `v` up to the next multiple of `g`.
pub fn snap_up(v: i64, g: i64) -> i64 {
    let r = v.rem_euclid(g);
    if r == 0 {
        v
    } else {
        v + g - r
    }
}

/// Round `v` down to a multiple of `g`.
pub fn snap_down(v: i64, g: i64) -> i64 {
    v - v.rem_euclid(g)
}

/// Round `v` to the nearest multiple of `g` (ties round up).
pub fn snap_nearest(v: f64, g: i64) -> i64 {
    ((v / g as f64).round() as i64) * g
}

/// How many cuts of size `a` with spacing `s` fit in `len` (at least 0).
pub fn fit_count(len: i64, a: i64, s: i64) -> i64 {
    if len < a {
        0
    } else {
        (len + s) / (a + s)
    }
}

/// Total extent of `n` cuts of size `a` at spacing `s`.
pub fn run_length(n: i64, a: i64, s: i64) -> i64 {
    if n <= 0 {
        0
    } else {
        n * a + (n - 1) * s
    }
}

/// Bounding box of a set of rectangles (None when empty).
pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| match acc {
        None => Some(*r),
        Some(b) => Some(b.union(r)),
    })
}

/// Nanometres to a micrometre string with no trailing zeros: 32000 -> "32", 130 -> "0.13".
pub fn nm_to_um_str(nm: i64) -> String {
    let neg = nm < 0;
    let a = nm.unsigned_abs();
    let int = a / 1000;
    let frac = a % 1000;
    let mut s = if frac == 0 {
        format!("{int}")
    } else {
        let f = format!("{frac:03}");
        format!("{int}.{}", f.trim_end_matches('0'))
    };
    if neg {
        s.insert(0, '-');
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn um_strings() {
        assert_eq!(nm_to_um_str(32000), "32");
        assert_eq!(nm_to_um_str(130), "0.13");
        assert_eq!(nm_to_um_str(18205), "18.205");
        assert_eq!(nm_to_um_str(-5), "-0.005");
    }
    #[test]
    fn snapping() {
        assert_eq!(snap_up(11, 5), 15);
        assert_eq!(snap_up(10, 5), 10);
        assert_eq!(snap_down(14, 5), 10);
        assert_eq!(snap_nearest(18204.2, 5), 18205);
        assert_eq!(fit_count(3720, 160, 180), 11);
    }
    #[test]
    fn orientations() {
        let r = Rect::new(1, 2, 4, 7);
        assert_eq!(Orient::R0.apply_rect(&r), r);
        assert_eq!(Orient::MX.apply_rect(&r), Rect::new(1, -7, 4, -2));
        assert_eq!(Orient::MY.apply_rect(&r), Rect::new(-4, 2, -1, 7));
        assert_eq!(Orient::R180.apply_rect(&r), Rect::new(-4, -7, -1, -2));
        assert_eq!(Orient::MX.apply_rect(&r), r.mirror_y());
        // composition agrees with applying one after the other
        for a in Orient::ALL {
            for b in Orient::ALL {
                let (x, y) = b.apply(3, 5);
                assert_eq!(a.after(b).apply(3, 5), a.apply(x, y), "{a:?} after {b:?}");
            }
            assert_eq!(a.after(a), Orient::R0, "{a:?} is its own inverse");
        }
        // GDS: reflect about the x axis, then rotate counter-clockwise
        for o in Orient::ALL {
            let (refl, ang) = o.gds_strans();
            let (x, y) = (3i64, 5i64);
            let (x, y) = if refl { (x, -y) } else { (x, y) };
            let (x, y) = if ang == 180.0 { (-x, -y) } else { (x, y) };
            assert_eq!(o.apply(3, 5), (x, y), "{o:?}");
        }
        let outer = Transform::new(100, 10, Orient::MX);
        let inner = Transform::new(7, 3, Orient::MY);
        let t = outer.then_inner(&inner);
        let (x, y) = inner.apply(1, 2);
        assert_eq!(t.apply(1, 2), outer.apply(x, y));
        assert_eq!(t.orient, Orient::R180);
    }
}
