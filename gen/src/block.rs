//! The one object per cell that every view is written from: shapes and
//! labels for GDS, ports for LEF and the netlists' `.subckt` lines, devices
//! and instances for the ngspice and CDL netlists, and the structural dump.
//! A finished block goes into a `library::Library`, which every writer
//! reads; instances refer to cells of that library.

use std::sync::Arc;

use crate::geom::{nm_to_um_str, Orient, Rect, Transform};
use crate::layers::{Layer, Purpose};

/// One rectangle on one layer and purpose, with the net it carries when
/// the code that drew it knows (routing, pins, rails).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
    pub net: Option<String>,
}

impl Shape {
    /// A drawing shape that carries `net`.
    pub fn net(layer: Layer, rect: Rect, net: &str) -> Shape {
        Shape { layer, purpose: Purpose::Drawing, rect, net: Some(net.to_string()) }
    }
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
#[derive(Clone, Debug, PartialEq, Eq)]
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
#[derive(Clone, Debug, PartialEq, Eq)]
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

/// A placed cell: a reference to the (immutable) cell, its origin and
/// orientation, and its connections by port name.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: Arc<Block>,
    pub x: i64,
    pub y: i64,
    pub orient: Orient,
    /// (port of the cell, net of the parent), one a port.
    pub conns: Vec<(String, String)>,
}

impl Instance {
    /// An instance at the origin, as drawn (R0). The connections are checked
    /// against the cell's ports when the parent takes the instance
    /// (`Block::add_instance`) and again when the parent enters a library.
    pub fn new<P: Into<String>, N: Into<String>>(
        name: &str,
        cell: &Arc<Block>,
        conns: impl IntoIterator<Item = (P, N)>,
    ) -> Instance {
        Instance {
            name: name.to_string(),
            cell: Arc::clone(cell),
            x: 0,
            y: 0,
            orient: Orient::R0,
            conns: conns.into_iter().map(|(p, n)| (p.into(), n.into())).collect(),
        }
    }
    /// The same instance with its origin at (x, y).
    pub fn at(mut self, x: i64, y: i64) -> Instance {
        self.x = x;
        self.y = y;
        self
    }
    /// The same instance with orientation `o`.
    pub fn oriented(mut self, o: Orient) -> Instance {
        self.orient = o;
        self
    }
    pub fn transform(&self) -> Transform {
        Transform::new(self.x, self.y, self.orient)
    }
    /// The cell's outline (0,0)-(size) as placed.
    pub fn bbox(&self) -> Rect {
        let (w, h) = self.cell.size;
        self.transform().apply_rect(&Rect::new(0, 0, w, h))
    }
    /// The first pin of a port of the cell, as placed.
    pub fn pin(&self, port: &str) -> Result<(Layer, Rect), String> {
        let p = self.cell.port(port).ok_or_else(|| {
            format!("instance {} of cell {}: no port {port}", self.name, self.cell.name)
        })?;
        let (l, r) = p.pins.first().ok_or_else(|| {
            format!("instance {} of cell {}: port {port} has no pin", self.name, self.cell.name)
        })?;
        Ok((*l, self.transform().apply_rect(r)))
    }
    /// The parent net on a port of the cell.
    pub fn net(&self, port: &str) -> Option<&str> {
        self.conns.iter().find(|(p, _)| p == port).map(|(_, n)| n.as_str())
    }
    /// The parent nets in the cell's port order (the netlist order).
    pub fn nets(&self) -> Result<Vec<&str>, String> {
        self.cell
            .ports
            .iter()
            .map(|p| {
                self.net(&p.name).ok_or_else(|| {
                    format!("instance {} of cell {}: port {} is not connected", self.name, self.cell.name, p.name)
                })
            })
            .collect()
    }
}

/// Check an instance's connections against its cell's ports: every port
/// connected exactly once, no connection to a port the cell does not have.
/// The message names the parent cell, the instance and the port.
pub fn check_connections(parent: &str, inst: &Instance) -> Result<(), String> {
    let child = &inst.cell;
    let at = |what: String| format!("cell {parent} instance {} (cell {}): {what}", inst.name, child.name);
    for (i, (port, _)) in inst.conns.iter().enumerate() {
        if child.port(port).is_none() {
            return Err(at(format!("port {port} is not a port of {}", child.name)));
        }
        if inst.conns[..i].iter().any(|(p, _)| p == port) {
            return Err(at(format!("port {port} is connected twice")));
        }
    }
    for p in &child.ports {
        if inst.net(&p.name).is_none() {
            return Err(at(format!("port {} is left unconnected", p.name)));
        }
    }
    Ok(())
}

/// One cell, all views.
#[derive(Clone, Debug, PartialEq)]
pub struct Block {
    pub name: String,
    /// Width and height of the abstract (origin at 0,0), nm.
    pub size: (i64, i64),
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    /// Parameters that made this cell, for the structural dump (key, value).
    pub params: Vec<(String, String)>,
    /// Facts about the drawn cell that its manifest carries (key, value),
    /// e.g. the array's current paths.
    pub facts: Vec<(String, serde_json::Value)>,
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
            params: Vec::new(),
            facts: Vec::new(),
        }
    }
    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, purpose: Purpose::Drawing, rect, net: None });
    }
    pub fn draw_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for r in rects {
            self.draw(layer, r);
        }
    }
    /// Draw a rectangle that carries `net`.
    pub fn draw_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape::net(layer, rect, net));
    }
    /// Add shapes made elsewhere (routing helpers), nets included.
    pub fn add_shapes(&mut self, shapes: impl IntoIterator<Item = Shape>) {
        self.shapes.extend(shapes);
    }
    /// Add a port with one pin rectangle: pin shape (datatype 2) and a label
    /// (text datatype) at its centre. The caller draws the metal under it.
    pub fn add_port(&mut self, name: &str, direction: Direction, use_: Use, layer: Layer, rect: Rect) {
        assert!(
            self.ports.iter().all(|p| p.name != name),
            "port {name} added twice to {}",
            self.name
        );
        self.shapes.push(Shape { layer, purpose: Purpose::Pin, rect, net: Some(name.to_string()) });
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
    /// Take an instance: its name must be new in this cell and its
    /// connections must match its cell's ports (`check_connections`).
    pub fn add_instance(&mut self, inst: Instance) -> Result<(), String> {
        if self.instances.iter().any(|i| i.name == inst.name) {
            return Err(format!("cell {}: instance {} added twice", self.name, inst.name));
        }
        check_connections(&self.name, &inst)?;
        self.instances.push(inst);
        Ok(())
    }
    /// Take several instances (`add_instance` on each).
    pub fn add_instances(&mut self, insts: impl IntoIterator<Item = Instance>) -> Result<(), String> {
        for i in insts {
            self.add_instance(i)?;
        }
        Ok(())
    }
    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }
    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|i| i.name == name)
    }
    /// Drawing rectangles on a layer, this cell only (instances are
    /// flattened by `Library::flat_rects_on`).
    pub fn rects_on(&self, layer: Layer) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|s| s.layer == layer && s.purpose == Purpose::Drawing)
            .map(|s| s.rect)
            .collect()
    }
}
