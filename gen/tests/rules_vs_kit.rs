//! The rule table against the values coded in the kit's DRC deck.

mod common;

use aster_gen::rules::{Unit, ALL};

fn kit_values() -> serde_json::Map<String, serde_json::Value> {
    let kit = aster_gen::kit::kit_root().unwrap();
    let p = kit.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    let v: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
    v["drc_rules"].as_object().unwrap().clone()
}

fn mismatches(table: &[(String, f64)], kit: &serde_json::Map<String, serde_json::Value>) -> Vec<String> {
    let mut errs = Vec::new();
    for (name, um) in table {
        let k = kit.iter().find(|(k, _)| k.eq_ignore_ascii_case(name));
        match k.and_then(|(_, v)| v.as_f64()) {
            None => errs.push(format!("{name}: not in the kit deck")),
            Some(kv) if (kv - um).abs() > 1e-9 * kv.abs().max(1.0) => {
                errs.push(format!("{name}: table {um}, kit {kv}"))
            }
            _ => {}
        }
    }
    errs
}

/// Rules of the layout rules document that the kit deck's value table does
/// not list (the deck codes no check for them); their values come from the
/// document alone.
const NOT_IN_DECK: &[&str] = &["Mn_c1"];

fn table() -> Vec<(String, f64)> {
    ALL.iter()
        .filter(|r| !NOT_IN_DECK.contains(&r.name))
        .map(|r| (r.name.to_string(), r.um()))
        .collect()
}

#[test]
fn rules_missing_from_deck_are_really_missing() {
    let kit = kit_values();
    for n in NOT_IN_DECK {
        assert!(aster_gen::rules::by_name(n).is_some(), "{n} not in the table");
        assert!(!kit.keys().any(|k| k.eq_ignore_ascii_case(n)), "{n} is in the deck now: compare it");
    }
}

#[test]
fn rule_values_match_kit_deck() {
    let errs = mismatches(&table(), &kit_values());
    assert!(errs.is_empty(), "{errs:#?}");
}

#[test]
fn one_wrong_rule_is_caught() {
    let mut t = table();
    let i = t.iter().position(|(n, _)| n == "Cnt_b").unwrap();
    t[i].1 = 0.17;
    let errs = mismatches(&t, &kit_values());
    assert_eq!(errs, vec!["Cnt_b: table 0.17, kit 0.18".to_string()]);
}

#[test]
fn rules_are_on_grid_and_named_once() {
    let mut names = std::collections::HashSet::new();
    for r in ALL {
        assert!(names.insert(r.name.to_ascii_lowercase()), "{} twice", r.name);
        assert!(!r.section.is_empty());
        if r.unit == Unit::Nm {
            assert_eq!(r.v % 5, 0, "{} off the 5 nm grid", r.name);
        }
    }
}
