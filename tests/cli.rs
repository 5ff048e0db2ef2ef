// ============================================================================
// tests/cli.rs             command line, written views and refused sizes
// ============================================================================

mod common;

use std::path::Path;
use std::process::{Command, Output};

fn pitchbank(arguments: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pitchbank"))
        .args(arguments)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn tgate_writes_three_views_named_by_size() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "tgate", "--w", "2.0", "--l", "0.13", "--fingers", "4"], &out);
    assert!(output.status.success(), "{}", stderr(&output));
    for extension in ["spice", "gds", "lef"] {
        assert!(out.join(format!("tgate_w2p0_l0p13_f4.{extension}")).is_file(), "{extension}");
    }
}

#[test]
fn inverter_writes_three_views_named_by_size() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "inverter", "--wn", "0.5", "--wp", "1", "--l", "0.15", "--fingers", "1"], &out);
    assert!(output.status.success(), "{}", stderr(&output));
    for extension in ["spice", "gds", "lef"] {
        assert!(out.join(format!("inverter_wn0p5_wp1p0_l0p15_f1.{extension}")).is_file(), "{extension}");
    }
}

#[test]
fn a_narrow_tgate_names_act_a_and_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "tgate", "--w", "0.1", "--l", "0.13", "--fingers", "4"], &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("Act.a"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn a_short_inverter_names_gat_a_and_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "inverter", "--l", "0.125"], &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("Gat.a"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn nokit_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "tgate", "--kit", "nokit"], &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nokit"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn no_pdk_root_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = Command::new(env!("CARGO_BIN_EXE_pitchbank"))
        .args(["prim", "inverter", "--out"])
        .arg(&out)
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(stderr(&output).contains("PDK_ROOT"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn a_garbled_kit_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(folder.path());
    std::fs::copy(common::case("kit/truncated_tech.json"), kit.join(common::RULE_FILE)).unwrap();
    let out = folder.path().join("prim");
    let output = Command::new(env!("CARGO_BIN_EXE_pitchbank"))
        .args(["prim", "tgate", "--out"])
        .arg(&out)
        .env("PDK_ROOT", folder.path())
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(stderr(&output).contains("sg13g2_tech.json"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn a_size_off_the_grid_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "tgate", "--l", "0.132"], &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("grid"), "{}", stderr(&output));
    assert!(!out.exists());
}
