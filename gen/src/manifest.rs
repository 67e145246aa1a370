//! Manifest JSON: ports, sub-cells, flattened device counts, fingers, size.

use serde_json::{json, Map, Value};

use crate::block::{Block, Model};

/// The manifest of a block. `cells_per_side` is given for the slice only.
pub fn manifest(b: &Block, cap_side_nm: i64, cells_per_side: Option<i64>) -> Result<Value, String> {
    let ports: Vec<Value> = b
        .ports
        .iter()
        .map(|p| json!({"name": p.name, "direction": p.direction.as_str(), "use": p.use_.as_str()}))
        .collect();
    let subcells: Vec<Value> = b
        .cells_bottom_up()
        .iter()
        .filter(|c| c.name != b.name)
        .map(|c| Value::String(c.name.clone()))
        .collect();
    let mut devices = Map::new();
    for m in Model::ALL {
        devices.insert(m.name().to_string(), json!(b.flat_device_count(m)?));
    }
    // fingers of each MOS model in the unit (the leaf cell that draws them)
    let mut fingers = Map::new();
    for c in b.cells_bottom_up() {
        for d in &c.devices {
            if d.model != Model::CapCmim {
                fingers.insert(d.model.name().to_string(), json!(d.fingers()));
            }
        }
    }
    let mut m = Map::new();
    m.insert("cell".into(), json!(b.name));
    m.insert("ports".into(), Value::Array(ports));
    m.insert("subcells".into(), Value::Array(subcells));
    m.insert("devices".into(), Value::Object(devices));
    m.insert("fingers".into(), Value::Object(fingers));
    m.insert("size_nm".into(), json!([b.size.0, b.size.1]));
    m.insert("cap_side_nm".into(), json!(cap_side_nm));
    if let Some(n) = cells_per_side {
        m.insert("cells_per_side".into(), json!(n));
    }
    Ok(Value::Object(m))
}

pub fn to_string(b: &Block, cap_side_nm: i64, cells_per_side: Option<i64>) -> Result<String, String> {
    let mut s = serde_json::to_string_pretty(&manifest(b, cap_side_nm, cells_per_side)?).unwrap();
    s.push('\n');
    Ok(s)
}
