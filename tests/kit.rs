// ============================================================================
// tests/kit.rs             reading the kit, and refusing a broken one
// ============================================================================

mod common;

use pitchbank::kit::{Cmim, Kit};
use pitchbank::Error;

#[test]
fn reads_layers_and_rules_of_the_kit() {
    let kit = common::kit();
    assert_eq!(kit.layer("Activ.drawing").unwrap(), (1, 0));
    assert_eq!(kit.layer("Metal1.pin").unwrap(), (8, 2));
    assert_eq!(kit.layer("prBoundary.drawing").unwrap(), (189, 0));
    assert_eq!(kit.rule("Gat_a").unwrap(), 130);
    assert_eq!(kit.rule("Cnt_a").unwrap(), 160);
    assert_eq!(kit.area_rule("M1_d").unwrap(), 90_000);
    assert_eq!(kit.grid(), 5);
}

#[test]
fn reads_via2_and_metal3_of_the_kit() {
    let kit = common::kit();
    assert_eq!(kit.layer("Via2.drawing").unwrap(), (29, 0));
    assert_eq!(kit.layer("Metal3.drawing").unwrap(), (30, 0));
    assert_eq!(kit.layer("Metal3.pin").unwrap(), (30, 2));
    assert_eq!(kit.rule("Vn_a").unwrap(), 190);
    assert_eq!(kit.rule("Vn_b").unwrap(), 220);
    assert_eq!(kit.rule("Vn_c").unwrap(), 5);
    assert_eq!(kit.rule("Vn_c1").unwrap(), 50);
    assert_eq!(kit.area_rule("pSD_l").unwrap(), 250_000);
}

#[test]
fn reads_the_text_purpose_of_every_metal() {
    let kit = common::kit();
    let metals = [
        ("Metal1", 8),
        ("Metal2", 10),
        ("Metal3", 30),
        ("Metal4", 50),
        ("Metal5", 67),
        ("TopMetal1", 126),
        ("TopMetal2", 134),
    ];
    for (metal, layer) in metals {
        assert_eq!(kit.layer(&format!("{metal}.pin")).unwrap(), (layer, 2), "{metal}");
        assert_eq!(kit.layer(&format!("{metal}.text")).unwrap(), (layer, 25), "{metal}");
    }
    assert_eq!(metals.map(|(metal, _)| metal), pitchbank::cell::METALS);
}

#[test]
fn a_layer_file_that_lacks_a_text_purpose_is_refused_by_name() {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    let path = kit.join(common::LAYER_FILE);
    let text = std::fs::read_to_string(&path).unwrap();
    assert_eq!(text.matches("<name>TopMetal2.text</name>").count(), 1);
    std::fs::write(&path, text.replace("<name>TopMetal2.text</name>", "<name>TopMetal2.text_gone</name>")).unwrap();
    let error = Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err();
    assert!(matches!(error, Error::GarbledKitFile { .. }), "{error}");
    assert!(error.to_string().contains("TopMetal2.text"), "{error}");
}

#[test]
fn a_rule_file_that_lacks_a_via2_rule_is_refused_by_name() {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    let path = kit.join(common::RULE_FILE);
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("\"Vn_c1\"", "\"Vn_c1_gone\"")).unwrap();
    let error = Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err();
    assert!(error.to_string().contains("Vn_c1"), "{error}");
}

#[test]
fn nokit_is_refused() {
    let error = Kit::open_at(&common::pdk_root(), "nokit").unwrap_err();
    assert!(matches!(error, Error::NoKit { .. }), "{error}");
    assert!(error.to_string().contains("nokit"));
}

#[test]
fn an_installed_kit_that_is_not_sg13g2_is_refused() {
    let root = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(root.path().join("otherkit")).unwrap();
    let error = Kit::open_at(root.path(), "otherkit").unwrap_err();
    assert!(matches!(error, Error::UnknownKit { .. }), "{error}");
}

#[test]
fn a_missing_rule_file_is_named() {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    std::fs::remove_file(kit.join(common::RULE_FILE)).unwrap();
    let error = Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err();
    assert!(matches!(error, Error::MissingKitFile { .. }), "{error}");
    assert!(error.to_string().contains("sg13g2_tech.json"));
}

#[test]
fn a_missing_layer_file_is_named() {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    std::fs::remove_file(kit.join(common::LAYER_FILE)).unwrap();
    let error = Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err();
    assert!(matches!(error, Error::MissingKitFile { .. }), "{error}");
}

fn with_rule_file(case: &str) -> Error {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    std::fs::copy(common::case(case), kit.join(common::RULE_FILE)).unwrap();
    Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err()
}

fn with_layer_file(case: &str) -> Error {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    std::fs::copy(common::case(case), kit.join(common::LAYER_FILE)).unwrap();
    Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err()
}

#[test]
fn a_truncated_rule_file_is_refused() {
    let error = with_rule_file("kit/truncated_tech.json");
    assert!(matches!(error, Error::GarbledKitFile { .. }), "{error}");
}

#[test]
fn a_rule_file_without_tech_params_is_refused() {
    let error = with_rule_file("kit/no_techparams.json");
    assert!(error.to_string().contains("techParams"), "{error}");
}

#[test]
fn a_rule_file_that_lacks_one_rule_is_refused_by_name() {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    let path = kit.join(common::RULE_FILE);
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("\"Cnt_f\"", "\"Cnt_f_gone\"")).unwrap();
    let error = Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err();
    assert!(error.to_string().contains("Cnt_f"), "{error}");
}

#[test]
fn a_rule_that_is_text_is_refused() {
    let root = tempfile::tempdir().unwrap();
    let kit = common::copy_kit(root.path());
    let path = kit.join(common::RULE_FILE);
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("\"Gat_a\": 0.13", "\"Gat_a\": \"0.13\"")).unwrap();
    let error = Kit::open_at(root.path(), "ihp-sg13g2").unwrap_err();
    assert!(error.to_string().contains("Gat_a"), "{error}");
}

#[test]
fn a_truncated_layer_file_is_refused() {
    let error = with_layer_file("kit/truncated.lyp");
    assert!(matches!(error, Error::GarbledKitFile { .. }), "{error}");
}

#[test]
fn a_layer_source_that_is_no_number_is_refused() {
    let error = with_layer_file("kit/bad_source.lyp");
    assert!(error.to_string().contains("one/zero"), "{error}");
}

// --------------------------------------------------------------- cap_cmim --
fn model_copies(root: &std::path::Path) -> (std::path::PathBuf, std::path::PathBuf) {
    let source = common::pdk_root().join("ihp-sg13g2");
    let corner = root.join("cornerCAP.lib");
    let model = root.join("capacitors_mod.lib");
    std::fs::copy(source.join(pitchbank::kit::CORNER_FILE), &corner).unwrap();
    std::fs::copy(source.join(pitchbank::kit::CAPACITOR_FILE), &model).unwrap();
    (corner, model)
}

fn edit(path: &std::path::Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{from} is not in {}", path.display());
    std::fs::write(path, text.replacen(from, to, 1)).unwrap();
}

#[test]
fn reads_cap_cmim_at_cap_typ() {
    let cmim = common::kit().cmim().unwrap();
    assert_eq!(cmim.area, 1.5e-15);
    assert_eq!(cmim.edge, 40e-18);
    // 1.5 x 100 + 0.04 x 40 fF
    assert!((cmim.unit(10_000, 10_000) - 151.6e-15).abs() < 1e-24);
}

#[test]
fn a_kit_without_its_models_gives_no_cap_cmim() {
    let root = tempfile::tempdir().unwrap();
    common::copy_kit(root.path());
    let kit = Kit::open_at(root.path(), "ihp-sg13g2").unwrap();
    let error = kit.cmim().unwrap_err();
    assert!(matches!(error, Error::MissingKitFile { .. }), "{error}");
    assert!(error.to_string().contains("cornerCAP.lib"), "{error}");
}

#[test]
fn a_missing_capacitor_model_file_is_named() {
    let root = tempfile::tempdir().unwrap();
    let (corner, model) = model_copies(root.path());
    std::fs::remove_file(&model).unwrap();
    let error = Cmim::read(&corner, &model).unwrap_err();
    assert!(matches!(error, Error::MissingKitFile { .. }), "{error}");
    assert!(error.to_string().contains("capacitors_mod.lib"), "{error}");
}

#[test]
fn a_corner_file_without_cap_typ_is_refused() {
    let root = tempfile::tempdir().unwrap();
    let (corner, model) = model_copies(root.path());
    edit(&corner, ".LIB cap_typ\n", ".LIB cap_gone\n");
    let error = Cmim::read(&corner, &model).unwrap_err();
    assert!(matches!(error, Error::GarbledKitFile { .. }), "{error}");
    assert!(error.to_string().contains("no section cap_typ"), "{error}");
}

#[test]
fn a_garbled_cap_carea_is_refused() {
    let root = tempfile::tempdir().unwrap();
    let (corner, model) = model_copies(root.path());
    edit(&corner, "cap_carea = 1.5E-15", "cap_carea = 1.5E-15fF");
    let error = Cmim::read(&corner, &model).unwrap_err();
    assert!(error.to_string().contains("cap_carea of cap_typ is '1.5E-15fF'"), "{error}");
}

#[test]
fn a_cap_typ_cut_short_is_refused() {
    let root = tempfile::tempdir().unwrap();
    let (corner, model) = model_copies(root.path());
    let text = std::fs::read_to_string(&corner).unwrap();
    let end = text.find(".param cap_carea").unwrap();
    std::fs::write(&corner, &text[..end]).unwrap();
    let error = Cmim::read(&corner, &model).unwrap_err();
    assert!(error.to_string().contains("cap_typ sets no cap_carea"), "{error}");
}

#[test]
fn a_cmim_core_without_cjsw_is_refused() {
    let root = tempfile::tempdir().unwrap();
    let (corner, model) = model_copies(root.path());
    edit(&model, "CJSW=40E-18", "CJSX=40E-18");
    let error = Cmim::read(&corner, &model).unwrap_err();
    assert!(error.to_string().contains("cmim_core has no CJSW"), "{error}");
    edit(&model, "CJSX=40E-18", "CJSW=-40E-18");
    let error = Cmim::read(&corner, &model).unwrap_err();
    assert!(error.to_string().contains("CJSW of cmim_core is '-40E-18'"), "{error}");
}
