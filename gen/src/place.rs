//! Placement by relation: arrays of named and connected instances,
//! abutment by cell size, mirrored rows that share their supply rails, and
//! alignment of a port pin to a point or to another instance's pin. Every
//! helper moves instances by whole nanometres and keeps origins on the
//! drawing grid (`rules::GRID`), or fails saying which instance is off it.

use std::sync::Arc;

use crate::block::{Block, Instance};
use crate::geom::{bbox, Orient, Rect};
use crate::rules::GRID;

/// Rows and columns of one cell at a pitch from an origin (the lower-left
/// corner of the instance at row 0, column 0).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Grid {
    pub rows: usize,
    pub cols: usize,
    pub pitch_x: i64,
    pub pitch_y: i64,
    pub x: i64,
    pub y: i64,
}

impl Grid {
    /// `rows` x `cols` cells abutted (pitch = the cell's size) from (0, 0).
    pub fn abutted(cell: &Block, rows: usize, cols: usize) -> Grid {
        Grid { rows, cols, pitch_x: cell.size.0, pitch_y: cell.size.1, x: 0, y: 0 }
    }
    /// The same grid with its origin at (x, y).
    pub fn at(mut self, x: i64, y: i64) -> Grid {
        self.x = x;
        self.y = y;
        self
    }
}

fn on_grid(inst: &Instance) -> Result<(), String> {
    let g = GRID.v;
    if inst.x.rem_euclid(g) != 0 || inst.y.rem_euclid(g) != 0 {
        return Err(format!(
            "instance {} of {} at ({}, {}) is off the {} nm grid ({})",
            inst.name,
            inst.cell.name,
            inst.x,
            inst.y,
            g,
            GRID.cite()
        ));
    }
    Ok(())
}

/// A list of (port, net) connections, as `Instance::new` takes them.
pub type Conns = Vec<(String, String)>;

/// An array of `cell`, row by row from the bottom, each instance named by
/// `name(row, col)` and connected by `conns(row, col)`, all as drawn (R0).
pub fn array(
    cell: &Arc<Block>,
    grid: &Grid,
    name: impl Fn(usize, usize) -> String,
    conns: impl Fn(usize, usize) -> Conns,
) -> Result<Vec<Instance>, String> {
    let mut v = Vec::with_capacity(grid.rows * grid.cols);
    for r in 0..grid.rows {
        for c in 0..grid.cols {
            let inst = Instance::new(&name(r, c), cell, conns(r, c))
                .at(grid.x + c as i64 * grid.pitch_x, grid.y + r as i64 * grid.pitch_y);
            on_grid(&inst)?;
            v.push(inst);
        }
    }
    Ok(v)
}

/// Rows of `cell` where every odd row is mirrored in x (MX), so that each
/// pair of neighbouring rows meets at the same edge of the cell and shares
/// the supply rail drawn along it. `rail_overlap` is how far neighbouring
/// rows overlap (0: the rails abut at the cell edge; the rail height when
/// each cell draws the whole shared rail inside its outline). Row r's
/// outline spans r * (h - rail_overlap) upward.
pub fn mirrored_rows(
    cell: &Arc<Block>,
    rows: usize,
    cols: usize,
    (x, y): (i64, i64),
    rail_overlap: i64,
    name: impl Fn(usize, usize) -> String,
    conns: impl Fn(usize, usize) -> Conns,
) -> Result<Vec<Instance>, String> {
    let (w, h) = cell.size;
    if rail_overlap < 0 || rail_overlap >= h {
        return Err(format!("mirrored rows of {}: rail overlap {rail_overlap} outside 0..{h}", cell.name));
    }
    let pitch = h - rail_overlap;
    let mut v = Vec::with_capacity(rows * cols);
    for r in 0..rows {
        for c in 0..cols {
            let x0 = x + c as i64 * w;
            let y0 = y + r as i64 * pitch;
            let inst = Instance::new(&name(r, c), cell, conns(r, c));
            let inst = if r % 2 == 0 { inst.at(x0, y0) } else { inst.at(x0, y0 + h).oriented(Orient::MX) };
            on_grid(&inst)?;
            v.push(inst);
        }
    }
    Ok(v)
}

/// Move `inst` by (dx, dy); a move off the grid fails and leaves it where it was.
pub fn shift(inst: &mut Instance, dx: i64, dy: i64) -> Result<(), String> {
    shift_group(std::slice::from_mut(inst), dx, dy)
}

/// Move every instance of a group by (dx, dy); a move that puts one off
/// the grid fails and leaves the group where it was.
pub fn shift_group(group: &mut [Instance], dx: i64, dy: i64) -> Result<(), String> {
    for inst in group.iter() {
        let mut moved = inst.clone();
        moved.x += dx;
        moved.y += dy;
        on_grid(&moved)?;
    }
    for inst in group.iter_mut() {
        inst.x += dx;
        inst.y += dy;
    }
    Ok(())
}

/// Place a group to the right of `other` (an outline), abutted: the
/// group's outline's lower-left corner on `other`'s lower-right corner.
pub fn group_right_of(group: &mut [Instance], other: Rect) -> Result<(), String> {
    let a = outline(group).ok_or("empty group")?;
    shift_group(group, other.x1 - a.x0, other.y0 - a.y0)
}

/// Place a group above `other` (an outline), abutted: the group's
/// outline's lower-left corner on `other`'s upper-left corner.
pub fn group_above(group: &mut [Instance], other: Rect) -> Result<(), String> {
    let a = outline(group).ok_or("empty group")?;
    shift_group(group, other.x0 - a.x0, other.y1 - a.y0)
}

/// Place `inst` to the right of `other`, abutted by cell size.
pub fn right_of(inst: &mut Instance, other: &Instance) -> Result<(), String> {
    group_right_of(std::slice::from_mut(inst), other.bbox())
}

/// Place `inst` above `other`, abutted by cell size.
pub fn above(inst: &mut Instance, other: &Instance) -> Result<(), String> {
    group_above(std::slice::from_mut(inst), other.bbox())
}

/// Which coordinates an alignment sets.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axes {
    X,
    Y,
    Both,
}

/// Move `inst` so that the centre of its pin of `port` lands on `to`
/// (in the coordinates `axes` names).
pub fn align_pin(inst: &mut Instance, port: &str, to: (i64, i64), axes: Axes) -> Result<(), String> {
    let (_, r) = inst.pin(port)?;
    let dx = if axes == Axes::Y { 0 } else { to.0 - r.cx() };
    let dy = if axes == Axes::X { 0 } else { to.1 - r.cy() };
    shift(inst, dx, dy)
}

/// Move `inst` so that the centre of its pin of `port` lands on the centre
/// of `other`'s pin of `other_port`; the two pins must be on one layer.
pub fn align_pin_to_pin(
    inst: &mut Instance,
    port: &str,
    other: &Instance,
    other_port: &str,
    axes: Axes,
) -> Result<(), String> {
    let (la, _) = inst.pin(port)?;
    let (lb, r) = other.pin(other_port)?;
    if la != lb {
        return Err(format!(
            "align {}.{port} ({}) to {}.{other_port} ({}): pins on different layers",
            inst.name,
            la.name(),
            other.name,
            lb.name()
        ));
    }
    align_pin(inst, port, (r.cx(), r.cy()), axes)
}

/// Outline of a set of instances (None when empty).
pub fn outline(insts: &[Instance]) -> Option<Rect> {
    let boxes: Vec<Rect> = insts.iter().map(|i| i.bbox()).collect();
    bbox(boxes.iter())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::block::{Direction, Use};
    use crate::layers::Layer;
    use crate::library::Library;

    /// A 400 x 300 cell with a VSS rail at the bottom (height 40), a VDD rail
    /// at the top, a Metal2 pin A near the lower left and B on the right.
    fn cell() -> Arc<Block> {
        let mut b = Block::new("c");
        b.size = (400, 300);
        let vss = Rect::new(0, 0, 400, 40);
        let vdd = Rect::new(0, 260, 400, 300);
        b.draw(Layer::Metal1, vss);
        b.draw(Layer::Metal1, vdd);
        b.draw(Layer::Metal2, Rect::new(20, 60, 60, 100));
        b.draw(Layer::Metal2, Rect::new(340, 150, 380, 190));
        b.add_port("A", Direction::Input, Use::Signal, Layer::Metal2, Rect::new(20, 60, 60, 100));
        b.add_port("B", Direction::Output, Use::Signal, Layer::Metal2, Rect::new(340, 150, 380, 190));
        b.add_port("VDD", Direction::Inout, Use::Power, Layer::Metal1, vdd);
        b.add_port("VSS", Direction::Inout, Use::Ground, Layer::Metal1, vss);
        Arc::new(b)
    }

    fn conns(tag: &str) -> Conns {
        ["A", "B", "VDD", "VSS"]
            .iter()
            .map(|p| (p.to_string(), if p.starts_with('V') { p.to_string() } else { format!("{p}{tag}") }))
            .collect()
    }

    #[test]
    fn array_names_places_and_connects() {
        let c = cell();
        let g = Grid::abutted(&c, 2, 3).at(100, 50);
        let v = array(&c, &g, |r, k| format!("X{r}_{k}"), |r, k| conns(&format!("{r}{k}"))).unwrap();
        assert_eq!(v.len(), 6);
        assert_eq!((v[0].name.as_str(), v[0].x, v[0].y), ("X0_0", 100, 50));
        assert_eq!((v[5].name.as_str(), v[5].x, v[5].y), ("X1_2", 900, 350));
        assert_eq!(v[4].net("A"), Some("A11"));
        assert!(v.iter().all(|i| i.orient == Orient::R0));
        assert_eq!(outline(&v), Some(Rect::new(100, 50, 1300, 650)));
        // and a parent takes them (connections checked)
        let mut top = Block::new("top");
        top.add_instances(v).unwrap();
        // off the grid fails
        let e = array(&c, &g.at(3, 0), |_, k| format!("Y{k}"), |_, _| conns("")).unwrap_err();
        assert!(e.contains("off the 5 nm grid") && e.contains("Y0"), "{e}");
    }

    #[test]
    fn mirrored_rows_share_their_rails() {
        let c = cell();
        for overlap in [0, 40] {
            let v = mirrored_rows(&c, 4, 2, (0, 0), overlap, |r, k| format!("X{r}_{k}"), |_, _| conns("")).unwrap();
            let mut top = Block::new("top");
            top.add_instances(v).unwrap();
            let mut lib = Library::new();
            lib.add((*c).clone()).unwrap();
            lib.add(top).unwrap();
            let rails = lib.flat_rects_on("top", Layer::Metal1).unwrap();
            let top_i = lib.get("top").unwrap();
            for r in 0..3 {
                let lo = top_i.instance(&format!("X{r}_0")).unwrap();
                let hi = top_i.instance(&format!("X{}_0", r + 1)).unwrap();
                // odd rows are mirrored
                assert_eq!(hi.orient, if r % 2 == 0 { Orient::MX } else { Orient::R0 });
                // the rail at the upper edge of the lower row and the rail at
                // the lower edge of the upper row are the same net and touch
                // or coincide
                let (rail_lo, rail_hi) = if r % 2 == 0 { ("VDD", "VDD") } else { ("VSS", "VSS") };
                let a = lo.pin(rail_lo).unwrap().1;
                let b = hi.pin(rail_hi).unwrap().1;
                assert!(b.y0 <= a.y1 && a.y0 <= b.y1, "rows {r},{}: {a:?} {b:?}", r + 1);
                if overlap == 40 {
                    assert_eq!(a, b);
                } else {
                    assert_eq!(a.y1, b.y0);
                }
                assert_eq!(lo.bbox().y1 - overlap, hi.bbox().y0);
            }
            assert_eq!(rails.len(), 16);
        }
        assert!(mirrored_rows(&c, 2, 1, (0, 0), 300, |r, _| format!("X{r}"), |_, _| conns("")).is_err());
    }

    #[test]
    fn abutment_by_cell_size_for_every_orientation() {
        let c = cell();
        for o in Orient::ALL {
            let a = Instance::new("XA", &c, conns("a")).at(1000, 2000);
            let mut b = Instance::new("XB", &c, conns("b")).oriented(o);
            right_of(&mut b, &a).unwrap();
            assert_eq!(b.bbox(), Rect::new(1400, 2000, 1800, 2300), "{o:?}");
            let mut d = Instance::new("XD", &c, conns("d")).oriented(o);
            above(&mut d, &a).unwrap();
            assert_eq!(d.bbox(), Rect::new(1000, 2300, 1400, 2600), "{o:?}");
        }
    }

    #[test]
    fn groups_abut_and_a_bad_move_leaves_them() {
        let c = cell();
        let mut a = array(&c, &Grid::abutted(&c, 1, 2), |_, k| format!("A{k}"), |_, _| conns("")).unwrap();
        let mut b = array(&c, &Grid::abutted(&c, 2, 1), |r, _| format!("B{r}"), |_, _| conns("")).unwrap();
        group_right_of(&mut b, outline(&a).unwrap()).unwrap();
        assert_eq!(outline(&b), Some(Rect::new(800, 0, 1200, 600)));
        group_above(&mut a, outline(&b).unwrap()).unwrap();
        assert_eq!(outline(&a), Some(Rect::new(800, 600, 1600, 900)));
        let before = b.clone();
        assert!(shift_group(&mut b, 2, 0).is_err());
        assert_eq!(b, before);
        assert!(group_right_of(&mut [], Rect::new(0, 0, 5, 5)).is_err());
    }

    #[test]
    fn pins_align_to_points_and_pins() {
        let c = cell();
        let a = Instance::new("XA", &c, conns("a")).at(0, 0);
        // B of XB (mirrored in y) onto A of XA: the two pins coincide
        let mut b = Instance::new("XB", &c, conns("b")).oriented(Orient::MY);
        align_pin_to_pin(&mut b, "B", &a, "A", Axes::Both).unwrap();
        assert_eq!(b.pin("B").unwrap().1, a.pin("A").unwrap().1);
        // only y: x stays
        let mut d = Instance::new("XD", &c, conns("d")).at(5000, 0);
        align_pin(&mut d, "B", (0, 1000), Axes::Y).unwrap();
        assert_eq!((d.x, d.pin("B").unwrap().1.cy()), (5000, 1000));
        align_pin(&mut d, "A", (10, 20), Axes::Both).unwrap();
        assert_eq!((d.pin("A").unwrap().1.cx(), d.pin("A").unwrap().1.cy()), (10, 20));
        // different layers, unknown port, off grid
        let e = align_pin_to_pin(&mut d, "VDD", &a, "A", Axes::Both).unwrap_err();
        assert!(e.contains("different layers"), "{e}");
        let e = align_pin(&mut d, "Q", (0, 0), Axes::Both).unwrap_err();
        assert!(e.contains("no port Q"), "{e}");
        let e = align_pin(&mut d, "A", (12, 20), Axes::X).unwrap_err();
        assert!(e.contains("off the 5 nm grid"), "{e}");
    }
}
