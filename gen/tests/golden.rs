//! Goldens of every cell of the library, in tests/cases/golden/:
//! <cell>.txt, the structural dump (parameters, ports, devices, instances
//! with orientation and connections), and <cell>.flat.txt, the geometry
//! flattened through the library with orientations applied (every
//! rectangle of a leaf cell; counts, bounding boxes and digests a layer for
//! a cell with instances). A missing reference fails. References are
//! rewritten only when ASTER_BLESS=1 is set (the Makefile's `golden`
//! target sets it).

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
fn structural_golden_every_cell() {
    let lib = common::lib();
    let mut errs = Vec::new();
    for b in lib.cells() {
        if let Err(e) = compare(&b.name, &aster_gen::dump::dump(&lib, &b.name).unwrap()) {
            errs.push(e);
        }
    }
    // the design's named cells are among them (the standard cells they
    // place come with them)
    let p = common::valid();
    for name in [&p.unit_name, &p.cell_name, &p.decoder_name, &p.top_name] {
        assert!(lib.get(name).is_ok(), "library lacks {name}");
    }
    assert!(errs.is_empty(), "{}", errs.join("\n"));
}

#[test]
fn flattened_golden_every_cell() {
    let lib = common::lib();
    let mut errs = Vec::new();
    for b in lib.cells() {
        if let Err(e) = compare(&format!("{}.flat", b.name), &aster_gen::dump::flat(&lib, &b.name).unwrap()) {
            errs.push(e);
        }
    }
    assert!(errs.is_empty(), "{}", errs.join("\n"));
}

#[test]
fn goldens_stay_small() {
    let total: u64 = std::fs::read_dir(golden_dir())
        .unwrap()
        .map(|e| e.unwrap().metadata().unwrap().len())
        .sum();
    assert!(total < 300_000, "goldens hold {total} bytes");
}

#[test]
fn missing_reference_fails() {
    if blessing() {
        return; // blessing writes references; nothing to check here
    }
    let e = compare("no_such_cell", "cell no_such_cell\n").unwrap_err();
    assert!(e.contains("missing golden reference"), "{e}");
    let e = compare("no_such_cell.flat", "cell no_such_cell\n").unwrap_err();
    assert!(e.contains("missing golden reference"), "{e}");
}

#[test]
fn changed_dump_fails() {
    if blessing() {
        return;
    }
    let lib = common::lib();
    let mut u = (**lib.get(common::UNIT).unwrap()).clone();
    u.devices[0].size = aster_gen::block::DeviceSize::Mos { w_nm: 31_000, l_nm: 130, ng: 8 };
    let mut l2 = aster_gen::library::Library::new();
    l2.add(u).unwrap();
    let e = compare(common::UNIT, &aster_gen::dump::dump(&l2, common::UNIT).unwrap()).unwrap_err();
    assert!(e.contains("w=31u"), "{e}");
}

/// One gated cell of the slice mirrored in y in its own place: the
/// structural golden sees the orientation and the flattened one sees the
/// geometry.
#[test]
fn mirrored_instance_fails_both_goldens() {
    if blessing() {
        return;
    }
    let lib = common::lib();
    let mut s = (**lib.get(common::SLICE).unwrap()).clone();
    let i = s.instances.iter().position(|i| i.name == "XP1").unwrap();
    let w = s.instances[i].cell.size.0;
    s.instances[i].orient = aster_gen::geom::Orient::MY;
    s.instances[i].x += w;
    let want = format!("XP1 {} at {} {} MY", s.instances[i].cell.name, s.instances[i].x, s.instances[i].y);
    let mut l2 = aster_gen::library::Library::new();
    for c in lib.cells().filter(|c| c.name != common::SLICE) {
        l2.add((**c).clone()).unwrap();
    }
    l2.add(s).unwrap();
    let e = compare(common::SLICE, &aster_gen::dump::dump(&l2, common::SLICE).unwrap()).unwrap_err();
    assert!(e.contains(&want), "{e}");
    let e = compare(&format!("{}.flat", common::SLICE), &aster_gen::dump::flat(&l2, common::SLICE).unwrap())
        .unwrap_err();
    assert!(e.contains(".drawing count") && e.contains("fnv1a64"), "{e}");
}
