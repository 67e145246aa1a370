//! Manifest JSON: ports, sub-cells, flattened device and finger counts, size,
//! and the design facts the caller adds (cap side, cells a side). Cells and
//! their sub-cells are read from the `Library`.

use serde_json::{json, Map, Value};

use crate::block::Model;
use crate::library::Library;

/// The manifest of a cell; `extra` are design facts written as given
/// (the keys come out sorted, as every key of the manifest).
pub fn manifest(lib: &Library, cell: &str, extra: &[(String, Value)]) -> Result<Value, String> {
    let b = lib.get(cell)?;
    let ports: Vec<Value> = b
        .ports
        .iter()
        .map(|p| json!({"name": p.name, "direction": p.direction.as_str(), "use": p.use_.as_str()}))
        .collect();
    let under = lib.cells_under(cell)?;
    let subcells: Vec<Value> = under
        .iter()
        .filter(|c| c.name != b.name)
        .map(|c| Value::String(c.name.clone()))
        .collect();
    let mut devices = Map::new();
    for m in Model::ALL {
        devices.insert(m.name().to_string(), json!(lib.flat_device_count(cell, m)?));
    }
    // gate fingers of each MOS model, every placed device counted (as the
    // extraction sees them: one device a finger)
    let mut count: std::collections::BTreeMap<&'static str, i64> = Default::default();
    lib.walk(cell, &mut |blk, _, _| {
        for d in &blk.devices {
            if d.model != Model::CapCmim {
                *count.entry(d.model.name()).or_insert(0) += d.fingers();
            }
        }
    })?;
    let fingers: Map<String, Value> = count.into_iter().map(|(k, v)| (k.to_string(), json!(v))).collect();
    let mut m = Map::new();
    m.insert("cell".into(), json!(b.name));
    m.insert("ports".into(), Value::Array(ports));
    m.insert("subcells".into(), Value::Array(subcells));
    m.insert("devices".into(), Value::Object(devices));
    m.insert("fingers".into(), Value::Object(fingers));
    m.insert("size_nm".into(), json!([b.size.0, b.size.1]));
    for (k, v) in extra.iter().chain(&b.facts) {
        if m.insert(k.clone(), v.clone()).is_some() {
            return Err(format!("manifest of {cell}: design fact {k} repeats a manifest key"));
        }
    }
    Ok(Value::Object(m))
}

pub fn to_string(lib: &Library, cell: &str, extra: &[(String, Value)]) -> Result<String, String> {
    let mut s = serde_json::to_string_pretty(&manifest(lib, cell, extra)?).unwrap();
    s.push('\n');
    Ok(s)
}
