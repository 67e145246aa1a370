//! The one object per cell that every view is written from: shapes and
//! labels for GDS, ports for LEF and the netlists' `.subckt` lines, devices
//! and instances for the ngspice and CDL netlists, and the structural dump.

use crate::geom::{bbox, nm_to_um_str, Rect};
use crate::layers::{Layer, Purpose};

/// One rectangle on one layer and purpose.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
}

/// A text label on a layer's text datatype, naming the net under it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}
impl Direction {
    pub fn as_str(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}
impl Use {
    pub fn as_str(self) -> &'static str {
        match self {
            Use::Signal => "signal",
            Use::Power => "power",
            Use::Ground => "ground",
        }
    }
}

/// A port: its name is also the net name inside the cell.
#[derive(Clone, Debug)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub use_: Use,
    /// Pin geometry (drawn on the layer's pin datatype, covered by drawing).
    pub pins: Vec<(Layer, Rect)>,
}

/// Kit device models the generator instantiates.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Model {
    LvNmos,
    LvPmos,
    CapCmim,
}
impl Model {
    pub fn name(self) -> &'static str {
        match self {
            Model::LvNmos => "sg13_lv_nmos",
            Model::LvPmos => "sg13_lv_pmos",
            Model::CapCmim => "cap_cmim",
        }
    }
    /// Terminal names in netlist order.
    pub fn terminals(self) -> &'static [&'static str] {
        match self {
            Model::LvNmos | Model::LvPmos => &["D", "G", "S", "B"],
            Model::CapCmim => &["PLUS", "MINUS"],
        }
    }
    /// Element letter of the LVS (CDL) netlist.
    pub fn cdl_prefix(self) -> char {
        match self {
            Model::LvNmos | Model::LvPmos => 'M',
            Model::CapCmim => 'C',
        }
    }
    pub const ALL: [Model; 3] = [Model::LvNmos, Model::LvPmos, Model::CapCmim];
}

/// Sizes of one device, integer nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceSize {
    /// Total width `w_nm` over `ng` fingers of length `l_nm`.
    Mos { w_nm: i64, l_nm: i64, ng: i64 },
    /// Plate of `w_nm` by `l_nm`.
    Cap { w_nm: i64, l_nm: i64 },
}

/// One drawn device: the generator that draws it also makes this record.
#[derive(Clone, Debug)]
pub struct Device {
    /// Instance name; starts with the CDL element letter (MN, MP, CMIM).
    pub name: String,
    pub model: Model,
    /// Nets in `model.terminals()` order.
    pub nets: Vec<String>,
    pub size: DeviceSize,
}

impl Device {
    pub fn new(name: &str, model: Model, nets: &[&str], size: DeviceSize) -> Device {
        assert!(
            name.starts_with(model.cdl_prefix()),
            "device {name} of {} must start with {}",
            model.name(),
            model.cdl_prefix()
        );
        assert_eq!(nets.len(), model.terminals().len(), "terminal count of {name}");
        Device {
            name: name.to_string(),
            model,
            nets: nets.iter().map(|s| s.to_string()).collect(),
            size,
        }
    }
    /// `w=32u l=0.13u ng=8` / `w=18.205u l=18.205u`: um only here, at the SPICE edge.
    pub fn param_str(&self) -> String {
        match self.size {
            DeviceSize::Mos { w_nm, l_nm, ng } => format!(
                "w={}u l={}u ng={}",
                nm_to_um_str(w_nm),
                nm_to_um_str(l_nm),
                ng
            ),
            DeviceSize::Cap { w_nm, l_nm } => {
                format!("w={}u l={}u", nm_to_um_str(w_nm), nm_to_um_str(l_nm))
            }
        }
    }
    pub fn fingers(&self) -> i64 {
        match self.size {
            DeviceSize::Mos { ng, .. } => ng,
            DeviceSize::Cap { .. } => 1,
        }
    }
}

/// A placed sub-cell; `nets` follow the child's port order.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub nets: Vec<String>,
}

/// One cell, all views.
#[derive(Clone, Debug)]
pub struct Block {
    pub name: String,
    /// Width and height of the abstract (origin at 0,0), nm.
    pub size: (i64, i64),
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    /// Sub-cells referenced by `instances` (each listed once).
    pub children: Vec<Block>,
    /// Parameters that made this cell, for the structural dump (key, value).
    pub params: Vec<(String, String)>,
}

impl Block {
    pub fn new(name: &str) -> Block {
        Block {
            name: name.to_string(),
            size: (0, 0),
            ports: Vec::new(),
            shapes: Vec::new(),
            labels: Vec::new(),
            devices: Vec::new(),
            instances: Vec::new(),
            children: Vec::new(),
            params: Vec::new(),
        }
    }
    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, purpose: Purpose::Drawing, rect });
    }
    pub fn draw_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for r in rects {
            self.draw(layer, r);
        }
    }
    /// Add a port with one pin rectangle: pin shape (datatype 2) and a label
    /// (text datatype) at its centre. The caller draws the metal under it.
    pub fn add_port(&mut self, name: &str, direction: Direction, use_: Use, layer: Layer, rect: Rect) {
        assert!(
            self.ports.iter().all(|p| p.name != name),
            "port {name} added twice to {}",
            self.name
        );
        self.shapes.push(Shape { layer, purpose: Purpose::Pin, rect });
        self.labels.push(Label {
            layer,
            text: name.to_string(),
            x: rect.cx(),
            y: rect.cy(),
        });
        self.ports.push(Port {
            name: name.to_string(),
            direction,
            use_,
            pins: vec![(layer, rect)],
        });
    }
    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }
    pub fn child(&self, name: &str) -> Option<&Block> {
        self.children.iter().find(|c| c.name == name)
    }
    /// Drawing rectangles on a layer, this cell only.
    pub fn rects_on(&self, layer: Layer) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|s| s.layer == layer && s.purpose == Purpose::Drawing)
            .map(|s| s.rect)
            .collect()
    }
    /// The sub-cell an instance refers to; a cell that is not among the
    /// children is an error (never an empty cell).
    pub fn child_of(&self, inst: &Instance) -> Result<&Block, String> {
        self.child(&inst.cell).ok_or_else(|| {
            format!(
                "cell {} instance {} refers to cell {}, which is not defined",
                self.name, inst.name, inst.cell
            )
        })
    }
    /// Drawing rectangles on a layer with every instance flattened.
    pub fn flat_rects_on(&self, layer: Layer) -> Result<Vec<Rect>, String> {
        let mut v = self.rects_on(layer);
        for inst in &self.instances {
            let c = self.child_of(inst)?;
            v.extend(c.flat_rects_on(layer)?.into_iter().map(|r| r.translate(inst.x, inst.y)));
        }
        Ok(v)
    }
    /// Bounding box of all drawing on a layer, flattened.
    pub fn flat_bbox_on(&self, layer: Layer) -> Result<Option<Rect>, String> {
        Ok(bbox(self.flat_rects_on(layer)?.iter()))
    }
    /// Devices of the flattened schematic, counted per model.
    pub fn flat_device_count(&self, m: Model) -> Result<usize, String> {
        let mut n = self.devices.iter().filter(|d| d.model == m).count();
        for inst in &self.instances {
            n += self.child_of(inst)?.flat_device_count(m)?;
        }
        Ok(n)
    }
    /// All cells this block needs in a file, children first, each once.
    pub fn cells_bottom_up(&self) -> Vec<&Block> {
        let mut out: Vec<&Block> = Vec::new();
        fn walk<'a>(b: &'a Block, out: &mut Vec<&'a Block>) {
            for c in &b.children {
                walk(c, out);
            }
            if out.iter().all(|o| o.name != b.name) {
                out.push(b);
            }
        }
        walk(self, &mut out);
        out
    }
}
