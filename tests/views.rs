// ============================================================================
// tests/views.rs           SPICE, GDS and LEF views of a cell
// ============================================================================

mod common;

use gds21::{GdsElement, GdsLibrary};
use lef21::LefLibrary;
use pitchbank::geom::Length;
use pitchbank::block::DischargeSensor;
use pitchbank::prim::{Inverter, InverterSize, Tgate, TgateSize};
use pitchbank::sizing::FallingSizing;
use pitchbank::views;

fn tgate() -> pitchbank::cell::Cell {
    Tgate::new(&common::kit(), TgateSize { w: Length(2000), l: Length(130), fingers: 4 }).unwrap().build().unwrap()
}

// Each port's label on the pin purpose (2) and the text purpose (25) of its metal
fn both_purposes(ports: &[(&str, i16)]) -> Vec<(String, i16, i16)> {
    let mut labels: Vec<(String, i16, i16)> = ports
        .iter()
        .flat_map(|(name, layer)| [2, 25].map(|purpose| (name.to_string(), *layer, purpose)))
        .collect();
    labels.sort();
    labels
}

#[test]
fn spice_comes_from_the_declaration_without_m() {
    let cell = Inverter::new(&common::kit(), InverterSize::default()).unwrap().build().unwrap();
    let text = views::spice::render(&cell);
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[1], ".subckt inverter_wn1p0_wp2p0_l0p13_f2 A Y VDD VSS");
    assert_eq!(lines[2], "XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2");
    assert_eq!(lines[3], "XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2");
    assert!(!text.contains("m="));
}

#[test]
fn gds_uses_the_kit_layers_and_labels_every_port() {
    let kit = common::kit();
    let cell = tgate();
    let library = GdsLibrary::from_bytes(views::gds::render(&kit, &cell).unwrap()).unwrap();
    assert_eq!(library.structs.len(), 1);
    let elements = &library.structs[0].elems;
    let mut labels: Vec<(String, i16, i16)> = elements
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsTextElem(text) => Some((text.string.clone(), text.layer, text.texttype)),
            _ => None,
        })
        .collect();
    labels.sort();
    let expected = [("A", 30), ("B", 30), ("EN", 30), ("ENB", 30), ("VDD", 8), ("VSS", 8)];
    assert_eq!(labels, both_purposes(&expected));
    let layers: std::collections::BTreeSet<(i16, i16)> = elements
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(shape) => Some((shape.layer, shape.datatype)),
            _ => None,
        })
        .collect();
    for layer in [(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (10, 0), (14, 0), (19, 0), (31, 0), (189, 0)] {
        if layer == (7, 0) {
            assert!(!layers.contains(&layer), "nSD is never drawn");
        } else {
            assert!(layers.contains(&layer), "{layer:?}");
        }
    }
}

#[test]
fn lef_has_a_pin_per_port_and_obstructs_the_rest() {
    let cell = tgate();
    let text = views::lef::render(&cell).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("cell.lef");
    std::fs::write(&path, &text).unwrap();
    let library = LefLibrary::open(&path).unwrap();
    let cell_macro = &library.macros[0];
    assert!(text.contains("CLASS BLOCK"));
    assert!(text.contains("SIZE 4.2 BY 3.73"));
    let names: Vec<&str> = cell_macro.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["A", "B", "EN", "ENB", "VDD", "VSS"]);
    let obstructed: usize = cell_macro.obs.iter().map(|layer| layer.geometries.len()).sum();
    let metal = cell.shapes.iter().filter(|shape| shape.layer.starts_with("Metal")).count();
    assert_eq!(obstructed + cell.pins.len(), metal);
}

#[test]
fn write_all_writes_the_three_files() {
    let kit = common::kit();
    let folder = tempfile::tempdir().unwrap();
    let written = views::write_all(&kit, &tgate(), folder.path()).unwrap();
    assert_eq!(written.len(), 3);
    assert!(written.iter().all(|path| path.is_file()));
}

#[test]
fn sensor_pins_its_signals_on_metal3_in_port_order() {
    let kit = common::kit();
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing/sensor_falling.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    let trip = text.parse::<toml::Table>().unwrap()["trip_v"].as_float().unwrap();
    let cell = DischargeSensor::new(&kit, FallingSizing::read(&path, trip).unwrap()).unwrap().build().unwrap();

    let lef = views::lef::render(&cell).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let lef_path = folder.path().join("cell.lef");
    std::fs::write(&lef_path, &lef).unwrap();
    let library = LefLibrary::open(&lef_path).unwrap();
    let names: Vec<&str> = library.macros[0].pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["DsChSL", "DsChSLSet", "DsChSen", "DsChFin", "VDD", "VSS"]);
    let obstructed: usize = library.macros[0].obs.iter().map(|layer| layer.geometries.len()).sum();
    let metal = cell.shapes.iter().filter(|shape| shape.layer.starts_with("Metal")).count();
    assert_eq!(obstructed + cell.pins.len(), metal);

    let gds = GdsLibrary::from_bytes(views::gds::render(&kit, &cell).unwrap()).unwrap();
    let mut labels: Vec<(String, i16, i16)> = gds.structs[0]
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsTextElem(text) => Some((text.string.clone(), text.layer, text.texttype)),
            _ => None,
        })
        .collect();
    labels.sort();
    let expected = [("DsChFin", 30), ("DsChSL", 30), ("DsChSLSet", 30), ("DsChSen", 30), ("VDD", 8), ("VSS", 8)];
    assert_eq!(labels, both_purposes(&expected));
}
