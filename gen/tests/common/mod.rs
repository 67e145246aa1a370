//! Shared helpers of the aster-gen integration tests.
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use aster_gen::library::Library;
use aster_gen::kit::CapModel;
use aster_gen::params::{self, ParamsFile, ValidParams};

/// The repository root (the workspace holding gen/).
pub fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

pub fn slice4_toml() -> PathBuf {
    repo().join("params/slice4.toml")
}

pub fn slice4_text() -> String {
    std::fs::read_to_string(slice4_toml()).expect("params/slice4.toml")
}

pub fn slice4_file() -> ParamsFile {
    params::parse(&slice4_text()).expect("params/slice4.toml parses")
}

/// The cap model read from the kit (the tests run where the kit is).
pub fn kit_cap() -> CapModel {
    let kit = aster_gen::kit::kit_root().expect("kit present");
    CapModel::from_kit(&kit).expect("cap model in kit")
}

pub fn valid() -> ValidParams {
    ValidParams::new(&slice4_file(), &kit_cap()).expect("slice4 parameters are valid")
}

/// The design's library (unit and slice).
pub fn lib() -> Library {
    aster_gen::build(&valid()).expect("slice4 builds")
}

pub const UNIT: &str = "scpa_unit";
pub const SLICE: &str = "scpa_slice4";

/// A fresh, empty folder under the system temp dir for one test.
pub fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("aster-gen-test-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}
