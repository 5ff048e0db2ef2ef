// ============================================================================
// tests/common/mod.rs      kit access shared by the tests
// ============================================================================

#![allow(dead_code)]

use std::path::{Path, PathBuf};

use pitchbank::kit::Kit;

pub const LAYER_FILE: &str = "libs.tech/klayout/tech/sg13g2.lyp";
pub const RULE_FILE: &str = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("the tests need PDK_ROOT"))
}

pub fn kit() -> Kit {
    Kit::open_at(&pdk_root(), "ihp-sg13g2").expect("ihp-sg13g2 under PDK_ROOT")
}

// A copy of the two kit files under root/ihp-sg13g2, for tests that damage one.
pub fn copy_kit(root: &Path) -> PathBuf {
    let source = pdk_root().join("ihp-sg13g2");
    let target = root.join("ihp-sg13g2");
    for file in [LAYER_FILE, RULE_FILE] {
        let path = target.join(file);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::copy(source.join(file), &path).unwrap();
    }
    target
}

pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}
