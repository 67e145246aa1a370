//! The one layer table of the generator: every GDS layer/datatype written
//! anywhere comes from here. `tests/layers_vs_kit.rs` checks each entry by
//! name against the kit's KLayout layer properties (`<Name>.drawing`,
//! `<Name>.pin`, `<Name>.text`) and checks that no (layer, datatype) pair
//! is used twice.

/// The drawn layers the generator uses.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    NWell,
    PSd,
    Cont,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    Mim,
    Vmim,
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
}

/// What a shape on a layer is for.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    /// Mask geometry (datatype 0 on every layer used here).
    Drawing,
    /// Pin shape (datatype 2), "SG13G2 Layout Rules, Rev. 0.4", 7.4 Pin Layer Rules.
    Pin,
    /// Text label that names a net for the kit's LVS deck (datatype 25).
    Text,
}

/// One row of the layer table.
#[derive(Clone, Copy, Debug)]
pub struct LayerDef {
    pub layer: Layer,
    /// Name as in the kit's layer properties file.
    pub name: &'static str,
    pub gds: i16,
    pub drawing: i16,
    pub pin: Option<i16>,
    pub text: Option<i16>,
    /// Routing-layer name in the kit's technology LEF (None: not a LEF layer).
    pub lef: Option<&'static str>,
}

const fn row(
    layer: Layer,
    name: &'static str,
    gds: i16,
    drawing: i16,
    pin: Option<i16>,
    text: Option<i16>,
    lef: Option<&'static str>,
) -> LayerDef {
    LayerDef { layer, name, gds, drawing, pin, text, lef }
}

/// The table itself.
pub const LAYERS: &[LayerDef] = &[
    row(Layer::Activ, "Activ", 1, 0, Some(2), None, None),
    row(Layer::GatPoly, "GatPoly", 5, 0, Some(2), None, None),
    row(Layer::NWell, "NWell", 31, 0, None, None, None),
    row(Layer::PSd, "pSD", 14, 0, None, None, None),
    row(Layer::Cont, "Cont", 6, 0, None, None, None),
    row(Layer::Metal1, "Metal1", 8, 0, Some(2), Some(25), Some("Metal1")),
    row(Layer::Via1, "Via1", 19, 0, None, None, None),
    row(Layer::Metal2, "Metal2", 10, 0, Some(2), Some(25), Some("Metal2")),
    row(Layer::Via2, "Via2", 29, 0, None, None, None),
    row(Layer::Metal3, "Metal3", 30, 0, Some(2), Some(25), Some("Metal3")),
    row(Layer::Via3, "Via3", 49, 0, None, None, None),
    row(Layer::Metal4, "Metal4", 50, 0, Some(2), Some(25), Some("Metal4")),
    row(Layer::Via4, "Via4", 66, 0, None, None, None),
    row(Layer::Metal5, "Metal5", 67, 0, Some(2), Some(25), Some("Metal5")),
    row(Layer::Mim, "MIM", 36, 0, None, None, None),
    row(Layer::Vmim, "Vmim", 129, 0, None, None, None),
    row(Layer::TopVia1, "TopVia1", 125, 0, None, None, None),
    row(Layer::TopMetal1, "TopMetal1", 126, 0, Some(2), Some(25), Some("TopMetal1")),
    row(Layer::TopVia2, "TopVia2", 133, 0, None, None, None),
    row(Layer::TopMetal2, "TopMetal2", 134, 0, Some(2), Some(25), Some("TopMetal2")),
];

impl Layer {
    pub fn def(self) -> &'static LayerDef {
        LAYERS
            .iter()
            .find(|d| d.layer == self)
            .expect("every Layer variant has a row in LAYERS")
    }
    /// (layer, datatype) for a purpose; panics if the layer has no such purpose
    /// (a generator bug, caught by the tests that build every cell).
    pub fn gds(self, p: Purpose) -> (i16, i16) {
        let d = self.def();
        let dt = match p {
            Purpose::Drawing => Some(d.drawing),
            Purpose::Pin => d.pin,
            Purpose::Text => d.text,
        };
        (d.gds, dt.unwrap_or_else(|| panic!("layer {} has no {:?} datatype", d.name, p)))
    }
    pub fn lef_name(self) -> Option<&'static str> {
        self.def().lef
    }
    pub fn name(self) -> &'static str {
        self.def().name
    }
    /// The metal routing layers from Metal1 to TopMetal2, bottom up.
    pub const METALS: [Layer; 7] = [
        Layer::Metal1,
        Layer::Metal2,
        Layer::Metal3,
        Layer::Metal4,
        Layer::Metal5,
        Layer::TopMetal1,
        Layer::TopMetal2,
    ];
}

/// Every (name-with-purpose, layer, datatype) triple the table defines, in
/// the kit's naming (`Metal1.drawing`, `Metal1.pin`, `Metal1.text`).
pub fn all_entries() -> Vec<(String, i16, i16)> {
    let mut v = Vec::new();
    for d in LAYERS {
        v.push((format!("{}.drawing", d.name), d.gds, d.drawing));
        if let Some(p) = d.pin {
            v.push((format!("{}.pin", d.name), d.gds, p));
        }
        if let Some(t) = d.text {
            v.push((format!("{}.text", d.name), d.gds, t));
        }
    }
    v
}
