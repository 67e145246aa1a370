//! The library of unique, immutable cells that every writer reads.
//!
//! A cell enters with `Library::add` once its instances' cells are in the
//! library: a cell referenced but not defined is an error, two different
//! cells under one name are an error, and the same cell added twice is one
//! cell. Flattening (LEF obstructions, device counts, the flattened golden)
//! walks the library's cells with each instance's orientation applied.

use std::sync::Arc;

use crate::block::{check_connections, Block, Model, Shape};
use crate::geom::{bbox, Rect, Transform};
use crate::layers::{Layer, Purpose};

/// Cells in the order they were added (every cell after the cells it places).
#[derive(Clone, Debug, Default)]
pub struct Library {
    cells: Vec<Arc<Block>>,
}

impl Library {
    pub fn new() -> Library {
        Library { cells: Vec::new() }
    }

    /// Add a finished cell and return the library's shared copy (to place
    /// it in other cells). Checks: a cell of the same name must be the same
    /// cell; every instance refers to a cell already in the library (and
    /// equal to it), has a name new in the cell, and connects every port of
    /// its cell exactly once by name.
    pub fn add(&mut self, b: Block) -> Result<Arc<Block>, String> {
        if let Some(old) = self.cells.iter().find(|c| c.name == b.name) {
            if **old == b {
                return Ok(Arc::clone(old));
            }
            return Err(format!("two different cells named {} in one library", b.name));
        }
        for (k, inst) in b.instances.iter().enumerate() {
            let Some(def) = self.cells.iter().find(|c| c.name == inst.cell.name) else {
                return Err(format!(
                    "cell {} instance {} refers to cell {}, which is not defined in the library",
                    b.name, inst.name, inst.cell.name
                ));
            };
            if !Arc::ptr_eq(def, &inst.cell) && **def != *inst.cell {
                return Err(format!(
                    "cell {} instance {} refers to a cell {} that differs from the library's {}",
                    b.name, inst.name, inst.cell.name, def.name
                ));
            }
            if b.instances[..k].iter().any(|i| i.name == inst.name) {
                return Err(format!("cell {}: instance {} added twice", b.name, inst.name));
            }
            check_connections(&b.name, inst)?;
        }
        let a = Arc::new(b);
        self.cells.push(Arc::clone(&a));
        Ok(a)
    }

    /// A cell by name; an undefined name is an error.
    pub fn get(&self, name: &str) -> Result<&Arc<Block>, String> {
        self.cells
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| format!("cell {name} is not defined in the library"))
    }

    /// Every cell, in the order added.
    pub fn cells(&self) -> impl Iterator<Item = &Arc<Block>> {
        self.cells.iter()
    }

    /// The cell `top` and every cell under it, each once, children first
    /// (the order of a GDS or netlist file).
    pub fn cells_under(&self, top: &str) -> Result<Vec<&Block>, String> {
        fn walk<'a>(lib: &'a Library, b: &'a Block, out: &mut Vec<&'a Block>) -> Result<(), String> {
            for inst in &b.instances {
                let c = lib.child(b, inst)?;
                walk(lib, c, out)?;
            }
            if out.iter().all(|o| o.name != b.name) {
                out.push(b);
            }
            Ok(())
        }
        let mut out = Vec::new();
        walk(self, self.get(top)?, &mut out)?;
        Ok(out)
    }

    /// The library's cell an instance of `parent` places.
    pub fn child(&self, parent: &Block, inst: &crate::block::Instance) -> Result<&Block, String> {
        self.cells.iter().find(|c| c.name == inst.cell.name).map(|c| &**c).ok_or_else(|| {
            format!(
                "cell {} instance {} refers to cell {}, which is not defined in the library",
                parent.name, inst.name, inst.cell.name
            )
        })
    }

    /// Visit `top` and every placed cell under it with the transform that
    /// places it in `top` and its instance path ("" for `top`, "XA/XB").
    pub fn walk(
        &self,
        top: &str,
        f: &mut impl FnMut(&Block, &Transform, &str),
    ) -> Result<(), String> {
        fn rec(
            lib: &Library,
            b: &Block,
            t: &Transform,
            path: &str,
            f: &mut impl FnMut(&Block, &Transform, &str),
        ) -> Result<(), String> {
            f(b, t, path);
            for inst in &b.instances {
                let c = lib.child(b, inst)?;
                let p = if path.is_empty() { inst.name.clone() } else { format!("{path}/{}", inst.name) };
                rec(lib, c, &t.then_inner(&inst.transform()), &p, f)?;
            }
            Ok(())
        }
        rec(self, self.get(top)?, &Transform::default(), "", f)
    }

    /// Every shape of `top` with its instances flattened (orientations
    /// applied). A shape's net is renamed to the net it meets in `top`: a
    /// port's net through the connections, an inner net as `path/net`.
    pub fn flat_shapes(&self, top: &str) -> Result<Vec<Shape>, String> {
        fn rec(
            lib: &Library,
            b: &Block,
            t: &Transform,
            rename: &dyn Fn(&str) -> String,
            out: &mut Vec<Shape>,
        ) -> Result<(), String> {
            for s in &b.shapes {
                out.push(Shape {
                    layer: s.layer,
                    purpose: s.purpose,
                    rect: t.apply_rect(&s.rect),
                    net: s.net.as_deref().map(rename),
                });
            }
            for inst in &b.instances {
                let c = lib.child(b, inst)?;
                let inner = |n: &str| match inst.net(n) {
                    Some(outer) if c.port(n).is_some() => rename(outer),
                    _ => rename(&format!("{}/{n}", inst.name)),
                };
                rec(lib, c, &t.then_inner(&inst.transform()), &inner, out)?;
            }
            Ok(())
        }
        let mut out = Vec::new();
        rec(self, self.get(top)?, &Transform::default(), &|n: &str| n.to_string(), &mut out)?;
        Ok(out)
    }

    /// Drawing rectangles on a layer with every instance flattened.
    pub fn flat_rects_on(&self, top: &str, layer: Layer) -> Result<Vec<Rect>, String> {
        let mut v = Vec::new();
        self.walk(top, &mut |b, t, _| {
            for s in &b.shapes {
                if s.layer == layer && s.purpose == Purpose::Drawing {
                    v.push(t.apply_rect(&s.rect));
                }
            }
        })?;
        Ok(v)
    }

    /// Bounding box of all drawing on a layer, flattened.
    pub fn flat_bbox_on(&self, top: &str, layer: Layer) -> Result<Option<Rect>, String> {
        Ok(bbox(self.flat_rects_on(top, layer)?.iter()))
    }

    /// Devices of the flattened schematic, counted per model.
    pub fn flat_device_count(&self, top: &str, m: Model) -> Result<usize, String> {
        let mut n = 0;
        self.walk(top, &mut |b, _, _| n += b.devices.iter().filter(|d| d.model == m).count())?;
        Ok(n)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::block::{Direction, Instance, Use};
    use crate::geom::Orient;

    fn leaf(name: &str, w: i64) -> Block {
        let mut b = Block::new(name);
        b.size = (w, 100);
        b.draw(Layer::Metal1, Rect::new(0, 0, w, 20));
        b.draw(Layer::Metal2, Rect::new(0, 0, 10, 30));
        b.add_port("A", Direction::Input, Use::Signal, Layer::Metal1, Rect::new(0, 0, w, 20));
        b.add_port("Y", Direction::Output, Use::Signal, Layer::Metal2, Rect::new(0, 0, 10, 30));
        b
    }

    #[test]
    fn same_cell_twice_is_one_cell() {
        let mut lib = Library::new();
        let a = lib.add(leaf("a", 50)).unwrap();
        let b = lib.add(leaf("a", 50)).unwrap();
        assert!(Arc::ptr_eq(&a, &b));
        assert_eq!(lib.cells().count(), 1);
    }

    #[test]
    fn different_cells_under_one_name_fail() {
        let mut lib = Library::new();
        lib.add(leaf("a", 50)).unwrap();
        let e = lib.add(leaf("a", 60)).unwrap_err();
        assert_eq!(e, "two different cells named a in one library");
    }

    #[test]
    fn undefined_cell_fails_and_get_fails() {
        let mut lib = Library::new();
        let a = Arc::new(leaf("a", 50)); // never added
        let mut top = Block::new("top");
        top.add_instance(Instance::new("X0", &a, [("A", "n1"), ("Y", "n2")])).unwrap();
        let e = lib.add(top).unwrap_err();
        assert!(e.contains("cell top instance X0 refers to cell a, which is not defined"), "{e}");
        assert_eq!(lib.get("a").unwrap_err(), "cell a is not defined in the library");
        assert!(lib.cells_under("top").is_err());
    }

    #[test]
    fn instance_of_a_changed_cell_fails() {
        let mut lib = Library::new();
        lib.add(leaf("a", 50)).unwrap();
        let other = Arc::new(leaf("a", 70));
        let mut top = Block::new("top");
        top.add_instance(Instance::new("X0", &other, [("A", "n1"), ("Y", "n2")])).unwrap();
        let e = lib.add(top).unwrap_err();
        assert!(e.contains("differs from the library's a"), "{e}");
    }

    #[test]
    fn connections_are_checked_on_add_instance_and_on_add() {
        let a = Arc::new(leaf("a", 50));
        let mut top = Block::new("top");
        let e = top.add_instance(Instance::new("X0", &a, [("A", "n1"), ("Y", "n2"), ("Z", "n3")])).unwrap_err();
        assert_eq!(e, "cell top instance X0 (cell a): port Z is not a port of a");
        let e = top.add_instance(Instance::new("X0", &a, [("A", "n1"), ("A", "n2"), ("Y", "n3")])).unwrap_err();
        assert_eq!(e, "cell top instance X0 (cell a): port A is connected twice");
        let e = top.add_instance(Instance::new("X0", &a, [("A", "n1")])).unwrap_err();
        assert_eq!(e, "cell top instance X0 (cell a): port Y is left unconnected");
        top.add_instance(Instance::new("X0", &a, [("Y", "n2"), ("A", "n1")])).unwrap();
        let e = top.add_instance(Instance::new("X0", &a, [("Y", "n2"), ("A", "n1")])).unwrap_err();
        assert_eq!(e, "cell top: instance X0 added twice");
        // nets in the cell's port order, whatever order they were given in
        assert_eq!(top.instances[0].nets().unwrap(), ["n1", "n2"]);
        // an instance pushed past add_instance is caught when the cell enters the library
        let mut lib = Library::new();
        lib.add(leaf("a", 50)).unwrap();
        top.instances.push(Instance::new("X1", &a, [("A", "n1")]));
        let e = lib.add(top).unwrap_err();
        assert_eq!(e, "cell top instance X1 (cell a): port Y is left unconnected");
    }

    #[test]
    fn flattening_applies_orientations() {
        let mut lib = Library::new();
        let a = lib.add(leaf("a", 50)).unwrap();
        let mut mid = Block::new("mid");
        mid.size = (100, 200);
        mid.add_instance(Instance::new("X0", &a, [("A", "p"), ("Y", "q")]).at(0, 100).oriented(Orient::MX)).unwrap();
        mid.add_port("P", Direction::Input, Use::Signal, Layer::Metal1, Rect::new(0, 80, 50, 100));
        let mid = lib.add(mid).unwrap();
        let mut top = Block::new("top");
        top.add_instance(Instance::new("XM", &mid, [("P", "t")]).at(1000, 0).oriented(Orient::MY)).unwrap();
        lib.add(top).unwrap();
        // Metal1 of a: (0,0,50,20); MX at (0,100): (0,80,50,100); MY at (1000,0): (950,80,1000,100)
        assert_eq!(lib.flat_rects_on("top", Layer::Metal1).unwrap(), vec![Rect::new(950, 80, 1000, 100)]);
        assert_eq!(lib.flat_rects_on("top", Layer::Metal2).unwrap(), vec![Rect::new(990, 70, 1000, 100)]);
        let names: Vec<&str> = lib.cells_under("top").unwrap().iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["a", "mid", "top"]);
        // nets follow the connections up; inner nets get their path
        let flat = lib.flat_shapes("top").unwrap();
        let nets: Vec<Option<&str>> = flat.iter().map(|s| s.net.as_deref()).collect();
        assert!(nets.contains(&Some("t")), "{nets:?}");
        assert!(nets.contains(&Some("XM/q")), "{nets:?}");
        let mut paths = Vec::new();
        lib.walk("top", &mut |b, _, p| paths.push(format!("{}:{p}", b.name))).unwrap();
        assert_eq!(paths, ["top:", "mid:XM", "a:XM/X0"]);
    }
}
