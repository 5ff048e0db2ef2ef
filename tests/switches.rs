// ============================================================================
// tests/switches.rs        switch sizing in the form of the sensor files
// ============================================================================

mod common;

use std::path::{Path, PathBuf};

use pitchbank::block::gates::stack;
use pitchbank::cell::MosKind;
use pitchbank::geom::Length;
use pitchbank::row::Part;
use pitchbank::sizing::{Mos, SwitchSizing};
use pitchbank::Error;

fn fixture() -> PathBuf {
    common::case("switches.toml")
}

fn text() -> String {
    std::fs::read_to_string(fixture()).unwrap()
}

// A folder holding text as a switch sizing file, and the file's path.
fn file_with(text: &str) -> (tempfile::TempDir, PathBuf) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("switches.toml");
    std::fs::write(&path, text).unwrap();
    (folder, path)
}

fn edited(edit: impl FnOnce(&mut toml::Table)) -> (tempfile::TempDir, PathBuf) {
    let mut table: toml::Table = text().parse().unwrap();
    edit(&mut table);
    file_with(&table.to_string())
}

fn refusal(path: &Path) -> String {
    let error = SwitchSizing::read(path).unwrap_err();
    let text = error.to_string();
    assert!(matches!(error, Error::Sizing { .. }), "{text}");
    assert!(text.contains("`make sizing`"), "{text}");
    text
}

fn mos(kind: MosKind, w: i64, fingers: u32, series: u32) -> Mos {
    Mos { kind, w: Length(w), l: Length(130), fingers, series }
}

// ---------------------------------------------------------------- reading --
#[test]
fn every_switch_is_read_with_its_halves() {
    let sizing = SwitchSizing::read(&fixture()).unwrap();
    assert_eq!(sizing.path, fixture());
    assert_eq!(sizing.charge.nmos, None);
    assert_eq!(sizing.charge.pmos, Some(mos(MosKind::Pmos, 6000, 1, 1)));
    assert_eq!(sizing.discharge.nmos, Some(mos(MosKind::Nmos, 6000, 3, 2)));
    assert_eq!(sizing.discharge.pmos, Some(mos(MosKind::Pmos, 200_000, 40, 1)));
    for gate in [sizing.sw1, sizing.sw2] {
        assert_eq!(gate.nmos, Some(mos(MosKind::Nmos, 2000, 1, 2)));
        assert_eq!(gate.pmos, Some(mos(MosKind::Pmos, 40_000, 8, 1)));
    }
    assert_eq!(sizing.charge_sense.pmos, Some(mos(MosKind::Pmos, 5000, 1, 1)));
    assert_eq!(sizing.discharge_sense.nmos, Some(mos(MosKind::Nmos, 2000, 1, 2)));
    assert_eq!(sizing.discharge_sense.pmos, None);
}

#[test]
fn the_discharge_gate_of_the_file_makes_a_part_at_40_fingers() {
    let sizing = SwitchSizing::read(&fixture()).unwrap();
    let (n, p) = (sizing.discharge.nmos.unwrap(), sizing.discharge.pmos.unwrap());
    let nmos = stack("MDSWN", &n, ["VOUT", "on", "VBANK", "VSS"]);
    let pmos = stack("MDSWP", &p, ["VOUT", "onb", "VBANK", "VDD"]);
    assert_eq!(nmos.len(), 2);
    assert!(Part::limited("discharge", nmos.clone(), pmos.clone(), 40).is_ok());
    assert!(Part::new("discharge", nmos, pmos).is_err());
}

// --------------------------------------------------------------- refusals --
#[test]
fn a_missing_file_is_named() {
    let folder = tempfile::tempdir().unwrap();
    let text = refusal(&folder.path().join("switches.toml"));
    assert!(text.contains("switches.toml is missing"), "{text}");
}

#[test]
fn a_garbled_file_is_refused() {
    let whole = text();
    let cut = whole.find("[discharge.p]").unwrap();
    let (_folder, path) = file_with(&format!("{}[discharge.p\nw_um = ", &whole[..cut]));
    let text = refusal(&path);
    assert!(text.contains("is not TOML"), "{text}");
}

#[test]
fn a_missing_half_is_named() {
    let (_folder, path) = edited(|table| {
        table["discharge"].as_table_mut().unwrap().remove("n");
    });
    let text = refusal(&path);
    assert!(text.contains("has no discharge.n"), "{text}");
}

#[test]
fn a_missing_width_is_named() {
    let (_folder, path) = edited(|table| {
        table["sw2"]["p"].as_table_mut().unwrap().remove("w_um");
    });
    let text = refusal(&path);
    assert!(text.contains("sw2.p.w_um"), "{text}");
}

#[test]
fn a_garbled_entry_is_refused() {
    let (_folder, path) = edited(|table| {
        table["sw1"]["n"].as_table_mut().unwrap().insert("fingers".to_string(), toml::Value::String("one".to_string()));
    });
    let text = refusal(&path);
    assert!(text.contains("sw1.n.fingers"), "{text}");
    let (_folder, path) = edited(|table| {
        table["sw1"]["n"].as_table_mut().unwrap().insert("series".to_string(), toml::Value::Integer(0));
    });
    assert!(refusal(&path).contains("sw1.n.series"));
}

#[test]
fn a_half_of_the_wrong_model_is_refused() {
    let (_folder, path) = edited(|table| {
        let model = toml::Value::String("sg13_lv_pmos".to_string());
        table["charge_sense"]["n"].as_table_mut().unwrap().insert("model".to_string(), model);
    });
    let text = refusal(&path);
    assert!(text.contains("charge_sense.n"), "{text}");
}

#[test]
fn a_half_that_the_switch_has_not_is_refused() {
    let (_folder, path) = edited(|table| {
        let half = table["discharge"]["n"].clone();
        table["charge"].as_table_mut().unwrap().insert("n".to_string(), half);
    });
    let text = refusal(&path);
    assert!(text.contains("charge.n"), "{text}");
    let (_folder, path) = edited(|table| {
        let mut half = table["discharge"]["p"].clone();
        half.as_table_mut().unwrap().insert("w_um".to_string(), toml::Value::Float(5.0));
        table["discharge_sense"].as_table_mut().unwrap().insert("p".to_string(), half);
    });
    let text = refusal(&path);
    assert!(text.contains("discharge_sense.p"), "{text}");
}
