//! Structural golden: a text dump of each cell's parameters, ports and
//! devices compared with tests/cases/golden/<cell>.txt. A missing reference
//! fails. References are rewritten only when ASTER_BLESS=1 is set (the
//! Makefile's `golden` target sets it).

mod common;

use std::path::PathBuf;

fn golden_dir() -> PathBuf {
    common::repo().join("tests/cases/golden")
}

fn blessing() -> bool {
    std::env::var("ASTER_BLESS").map(|v| v == "1").unwrap_or(false)
}

/// Compare `got` with the reference of `cell` (or rewrite it when blessing).
fn compare(cell: &str, got: &str) -> Result<(), String> {
    let path = golden_dir().join(format!("{cell}.txt"));
    if blessing() {
        std::fs::create_dir_all(golden_dir()).map_err(|e| e.to_string())?;
        std::fs::write(&path, got).map_err(|e| e.to_string())?;
        eprintln!("blessed {}", path.display());
        return Ok(());
    }
    let want = std::fs::read_to_string(&path).map_err(|e| {
        format!("missing golden reference {} ({e}); create it with ASTER_BLESS=1", path.display())
    })?;
    if want != got {
        let diff: Vec<String> = want
            .lines()
            .zip(got.lines())
            .enumerate()
            .filter(|(_, (a, b))| a != b)
            .take(10)
            .map(|(i, (a, b))| format!("line {}:\n  golden: {a}\n  now:    {b}", i + 1))
            .collect();
        return Err(format!(
            "{cell} differs from {} ({} vs {} lines):\n{}",
            path.display(),
            want.lines().count(),
            got.lines().count(),
            diff.join("\n")
        ));
    }
    Ok(())
}

#[test]
fn structural_golden_unit_and_slice() {
    let (unit, slice) = common::cells();
    let mut errs = Vec::new();
    for b in [&unit, &slice] {
        if let Err(e) = compare(&b.name, &aster_gen::dump::dump(b)) {
            errs.push(e);
        }
    }
    assert!(errs.is_empty(), "{}", errs.join("\n"));
}

#[test]
fn missing_reference_fails() {
    if blessing() {
        return; // blessing writes references; nothing to check here
    }
    let e = compare("no_such_cell", "cell no_such_cell\n").unwrap_err();
    assert!(e.contains("missing golden reference"), "{e}");
}

#[test]
fn changed_dump_fails() {
    if blessing() {
        return;
    }
    let (unit, _) = common::cells();
    let mut u = unit.clone();
    u.devices[0].size = aster_gen::block::DeviceSize::Mos { w_nm: 31_000, l_nm: 130, ng: 8 };
    let e = compare(&u.name, &aster_gen::dump::dump(&u)).unwrap_err();
    assert!(e.contains("w=31u"), "{e}");
}
