// ============================================================================
// tests/common/mod.rs      kit access shared by the tests
// ============================================================================

#![allow(dead_code)]

use std::path::{Path, PathBuf};

use pitchbank::cell::Cell;
use pitchbank::geom::Rect;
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

// Every gate's Activ lies inside the clear area of the cell's substrate
// ring, there is one gate for each declared finger, and the ring's four
// Metal1 sides are on VSS. The ring's implant, tap and implant take
// 0.03 + 0.30 + 0.03 um at the outline.
pub fn assert_guard_ring(cell: &Cell) {
    let outline = cell.boundary.unwrap();
    let clear = outline.grow(-360);
    let actives: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == "Activ").map(|s| s.rect).collect();
    let mut gates = 0;
    for poly in cell.shapes.iter().filter(|s| s.layer == "GatPoly") {
        for active in &actives {
            if poly.rect.overlaps(active) && poly.rect.y0 < active.y0 && poly.rect.y1 > active.y1 {
                assert!(clear.contains(active), "{active:?} outside the ring");
                gates += 1;
            }
        }
    }
    let fingers: u32 = cell.devices.iter().map(|device| device.fingers).sum();
    assert_eq!(gates, fingers as usize);

    let ring: Vec<&Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == "Metal1" && !clear.contains(&s.rect) && s.net.as_deref() == Some("VSS"))
        .map(|s| &s.rect)
        .collect();
    let (width, height) = (outline.width(), outline.height());
    assert!(ring.iter().any(|side| side.y0 == 30 && side.x0 == 30 && side.width() == width - 60), "bottom side");
    assert!(ring.iter().any(|side| side.y1 == height - 30 && side.x0 == 30 && side.width() == width - 60), "top side");
    assert!(ring.iter().any(|side| side.x0 == 30 && side.y0 == 330 && side.height() == height - 660), "left side");
    assert!(ring.iter().any(|side| side.x1 == width - 30 && side.y0 == 330 && side.height() == height - 660), "right side");
}
