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

#[test]
fn divider_and_guard_ring_write_three_views_named_by_size() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "divider", "--ln", "40"], &out);
    assert!(output.status.success(), "{}", stderr(&output));
    let output = pitchbank(&["prim", "guardring", "--width", "10", "--height", "10", "--tie", "well"], &out);
    assert!(output.status.success(), "{}", stderr(&output));
    for name in ["divider_wp0p3_lp0p4_s2_wn1p0_ln40p0_f1", "guardring_well_w10p0_h10p0"] {
        for extension in ["spice", "gds", "lef"] {
            assert!(out.join(format!("{name}.{extension}")).is_file(), "{name}.{extension}");
        }
    }
}

#[test]
fn a_long_nref_names_its_range_and_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["prim", "divider", "--ln", "40.005"], &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("pitchbank nRef length range"), "{}", stderr(&output));
    assert!(!out.exists());
}

fn sensor(arguments: &[&str], sizing: &Path, out: &Path) -> Output {
    let mut all = vec!["block", "sensor", "--edge", "falling"];
    all.extend_from_slice(arguments);
    Command::new(env!("CARGO_BIN_EXE_pitchbank")).args(all).arg("--sizing").arg(sizing).arg("--out").arg(out).output().unwrap()
}

fn sizing_file() -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing/sensor_falling.toml")
}

#[test]
fn sensor_writes_three_views() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = sensor(&["--trip", "0.4"], &sizing_file(), &out);
    assert!(output.status.success(), "{}", stderr(&output));
    for extension in ["spice", "gds", "lef"] {
        assert!(out.join(format!("sensor_fall.{extension}")).is_file(), "{extension}");
    }
}

#[test]
fn sensor_without_its_sizing_file_names_make_sizing_and_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = sensor(&["--trip", "0.4"], &folder.path().join("sensor_falling.toml"), &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("make sizing"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn sensor_at_a_trip_with_no_sized_design_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = sensor(&["--trip", "0.45"], &sizing_file(), &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("no design is sized for 0.45 V"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn nokit_writes_nothing_for_the_new_cells() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    for arguments in [&["prim", "divider", "--kit", "nokit"][..], &["prim", "guardring", "--kit", "nokit"][..]] {
        let output = pitchbank(arguments, &out);
        assert!(!output.status.success());
        assert!(stderr(&output).contains("nokit"), "{}", stderr(&output));
    }
    let output = sensor(&["--trip", "0.4", "--kit", "nokit"], &sizing_file(), &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nokit"), "{}", stderr(&output));
    assert!(!out.exists());
}
