//! `aster-gen --params params/slice4.toml --out build/slice4`

use std::path::PathBuf;
use std::process::ExitCode;

fn usage() -> ExitCode {
    eprintln!("usage: aster-gen --params FILE.toml --out DIR");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let mut params: Option<PathBuf> = None;
    let mut out: Option<PathBuf> = None;
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--params" if i + 1 < args.len() => {
                params = Some(PathBuf::from(&args[i + 1]));
                i += 2;
            }
            "--out" if i + 1 < args.len() => {
                out = Some(PathBuf::from(&args[i + 1]));
                i += 2;
            }
            _ => return usage(),
        }
    }
    let (Some(params), Some(out)) = (params, out) else { return usage() };
    let p = match aster_gen::load_valid(&params) {
        Ok(p) => p,
        Err(e) => {
            eprintln!("aster-gen: {e}");
            return ExitCode::from(1);
        }
    };
    if let Err(e) = std::fs::create_dir_all(&out) {
        eprintln!("aster-gen: cannot create {}: {e}", out.display());
        return ExitCode::from(1);
    }
    let lib = match aster_gen::build(&p) {
        Ok(lib) => lib,
        Err(e) => {
            eprintln!("aster-gen: {e}");
            return ExitCode::from(1);
        }
    };
    // views of cells no longer in the library go first
    match aster_gen::remove_stale_views(&lib, &out) {
        Ok(gone) => {
            for f in gone {
                println!("aster-gen: removed {}/{f} (no such cell in the library)", out.display());
            }
        }
        Err(e) => {
            eprintln!("aster-gen: {e}");
            return ExitCode::from(1);
        }
    }
    // the views of every cell of the library
    for b in lib.cells() {
        if let Err(e) = aster_gen::write_views(&lib, &b.name, &aster_gen::manifest_extra(&p, &b.name), &out) {
            eprintln!("aster-gen: {}: {e}", b.name);
            return ExitCode::from(1);
        }
        println!(
            "aster-gen: {} {} x {} nm -> {}/{}.{{gds,lef,spice,cdl,json}}",
            b.name,
            b.size.0,
            b.size.1,
            out.display(),
            b.name
        );
    }
    // the top's own wiring, for an extraction by composition
    match aster_gen::write_wiring_view(&lib, &p, &out) {
        Ok(Some(path)) => println!(
            "aster-gen: {} extracted by composition: its own wiring -> {}",
            p.top_name,
            path.display()
        ),
        Ok(None) => {}
        Err(e) => {
            eprintln!("aster-gen: {}: {e}", p.top_name);
            return ExitCode::from(1);
        }
    }
    println!(
        "aster-gen: cap_cmim side {} nm ({:.3} fF by the kit model, asked {} fF; model from {})",
        p.cap_side_nm, p.cap_drawn_ff, p.cap_ff, p.cap_model.source
    );
    ExitCode::SUCCESS
}
