//! The layer table against the kit's KLayout layer properties: every name
//! maps to the kit's (layer, datatype), and no pair is used twice.

mod common;

use std::collections::{HashMap, HashSet};

use aster_gen::layers::{all_entries, LAYERS};

/// `<name>` -> (layer, datatype) from the kit's .lyp text.
fn kit_lyp() -> HashMap<String, (i16, i16)> {
    let kit = aster_gen::kit::kit_root().unwrap();
    let path = kit.join("libs.tech/klayout/tech/sg13g2.lyp");
    let text = std::fs::read_to_string(&path).expect("kit layer properties");
    let mut map = HashMap::new();
    for block in text.split("<properties>").skip(1) {
        let name = block.split("<name>").nth(1).and_then(|s| s.split("</name>").next());
        let src = block.split("<source>").nth(1).and_then(|s| s.split("</source>").next());
        if let (Some(n), Some(s)) = (name, src) {
            let s = s.split('@').next().unwrap().trim();
            if let Some((l, d)) = s.split_once('/') {
                if let (Ok(l), Ok(d)) = (l.trim().parse(), d.trim().parse()) {
                    map.insert(n.trim().to_string(), (l, d));
                }
            }
        }
    }
    assert!(map.len() > 100, "parsed only {} entries from {}", map.len(), path.display());
    map
}

/// Mismatches of `entries` against the kit map (empty: all good).
fn check(entries: &[(String, i16, i16)], kit: &HashMap<String, (i16, i16)>) -> Vec<String> {
    let mut errs = Vec::new();
    let mut seen = HashSet::new();
    for (name, l, d) in entries {
        match kit.get(name) {
            None => errs.push(format!("{name}: not in the kit's layer properties")),
            Some(&(kl, kd)) if (kl, kd) != (*l, *d) => {
                errs.push(format!("{name}: table {l}/{d}, kit {kl}/{kd}"))
            }
            _ => {}
        }
        if !seen.insert((*l, *d)) {
            errs.push(format!("{name}: {l}/{d} used twice"));
        }
    }
    errs
}

#[test]
fn layer_table_matches_kit() {
    let kit = kit_lyp();
    let errs = check(&all_entries(), &kit);
    assert!(errs.is_empty(), "{errs:#?}");
    // labels sit on the kit's text datatype of each metal
    assert_eq!(kit["Metal1.text"], (8, 25));
    assert_eq!(kit["TopMetal1.pin"], (126, 2));
    assert!(!LAYERS.is_empty());
}

#[test]
fn checker_catches_one_wrong_entry() {
    let kit = kit_lyp();
    let mut e = all_entries();
    let i = e.iter().position(|(n, _, _)| n == "Metal3.pin").unwrap();
    e[i].2 = 0; // Metal3.pin drawn on Metal3.drawing's datatype
    let errs = check(&e, &kit);
    assert_eq!(errs.len(), 2, "{errs:#?}"); // wrong pair, and a duplicate
    assert!(errs.iter().all(|s| s.starts_with("Metal3.pin")));
}

#[test]
fn checker_catches_unknown_name() {
    let kit = kit_lyp();
    let mut e = all_entries();
    e.push(("Metal9.drawing".into(), 250, 0));
    let errs = check(&e, &kit);
    assert_eq!(errs, vec!["Metal9.drawing: not in the kit's layer properties".to_string()]);
}
