// ============================================================================
// tests/sensor.rs          falling sensor against its sizing file
// ============================================================================

mod common;

use std::path::{Path, PathBuf};

use pitchbank::block::DischargeSensor;
use pitchbank::cell::{Cell, Direction};
use pitchbank::sizing::{sizing_file, Edge, FallingSizing, RisingSizing};
use pitchbank::Error;

fn committed() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing/sensor_falling.toml")
}

fn design() -> toml::Table {
    std::fs::read_to_string(committed()).unwrap().parse().unwrap()
}

fn trip() -> f64 {
    design()["trip_v"].as_float().unwrap()
}

fn read(folder: &Path, trip: f64) -> Result<FallingSizing, Error> {
    FallingSizing::read(&sizing_file(folder, Edge::Falling), trip)
}

// A folder holding text as its falling sizing file.
fn folder_with(text: &str) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(sizing_file(folder.path(), Edge::Falling), text).unwrap();
    folder
}

fn edited(edit: impl FnOnce(&mut toml::Table)) -> tempfile::TempDir {
    let mut table = design();
    edit(&mut table);
    folder_with(&table.to_string())
}

fn set(table: &mut toml::Table, key: &str, field: &str, value: toml::Value) {
    let (group, name) = key.split_once('.').unwrap();
    let entry = table[group].as_table_mut().unwrap()[name].as_table_mut().unwrap();
    entry.insert(field.to_string(), value);
}

fn build(folder: &Path) -> Result<Cell, Error> {
    DischargeSensor::new(&common::kit(), read(folder, trip())?)?.build()
}

fn sensor() -> Cell {
    let sizing = FallingSizing::read(&committed(), trip()).unwrap();
    DischargeSensor::new(&common::kit(), sizing).unwrap().build().unwrap()
}

fn rule_of(error: Error) -> String {
    match error {
        Error::Rule { rule, .. } => rule,
        other => panic!("expected a rule error, got {other}"),
    }
}

// ---------------------------------------------------------------- devices --
type Mos = (&'static str, [String; 4], i64, i64, u32);

// The sensor as the sizing study describes it, from the committed file.
fn expected() -> Vec<Mos> {
    let table = design();
    let entry = |key: &str| -> (i64, i64, u32, u32) {
        let (group, name) = key.split_once('.').unwrap();
        let item = &table[group][name];
        let nm = |field: &str| {
            let value = item[field].as_float().or_else(|| item[field].as_integer().map(|whole| whole as f64)).unwrap();
            (value * 1000.0).round() as i64
        };
        let count = |field: &str| item.get(field).and_then(|value| value.as_integer()).unwrap_or(1) as u32;
        (nm("w_um"), nm("l_um"), count("fingers"), count("series"))
    };
    let mut devices: Vec<Mos> = Vec::new();
    let mut add = |name: &str, key: &str, model: &'static str, [drain, gate, source, bulk]: [&str; 4], stacked: bool| {
        let (w, l, fingers, series) = entry(key);
        let series = if stacked { series } else { 1 };
        let mut nodes = vec![drain.to_string()];
        nodes.extend((1..series).map(|index| format!("{}_s{index}", name.to_lowercase())));
        nodes.push(source.to_string());
        for index in 0..series as usize {
            let terminals = [nodes[index].clone(), gate.to_string(), nodes[index + 1].clone(), bulk.to_string()];
            devices.push((model, terminals, w, l, fingers));
        }
    };
    let (n, p) = ("sg13_lv_nmos", "sg13_lv_pmos");

    // core on DsChSL, the first inverter and the follower
    add("MPREF", "core.pref", p, ["x", "DsChSL", "VDD", "VDD"], true);
    add("MNREF", "core.nref", n, ["x", "DsChSL", "VSS", "VSS"], true);
    add("MI1N", "core.n1", n, ["y1", "x", "VSS", "VSS"], true);
    add("MI1P", "core.p1", p, ["y1", "x", "VDD", "VDD"], true);
    add("MI2N", "followers.n", n, ["DsChFin", "y1", "VSS", "VSS"], true);
    add("MI2P", "followers.p", p, ["DsChFin", "y1", "VDD", "VDD"], true);

    // inverter, NAND2 and the set PMOS
    add("MLSENN", "logic.n", n, ["senb", "DsChSen", "VSS", "VSS"], true);
    add("MLSENP", "logic.p", p, ["senb", "DsChSen", "VDD", "VDD"], true);
    add("MLSETNA", "logic.n", n, ["setb", "DsChSLSet", "lset_mid", "VSS"], true);
    add("MLSETNB", "logic.n", n, ["lset_mid", "senb", "VSS", "VSS"], true);
    add("MLSETPA", "logic.p", p, ["setb", "DsChSLSet", "VDD", "VDD"], true);
    add("MLSETPB", "logic.p", p, ["setb", "senb", "VDD", "VDD"], true);
    add("MSET", "control.set", p, ["DsChSL", "setb", "VDD", "VDD"], true);

    // NOR2 and the idle pull-down, two devices whatever its series entry
    add("MLIDLENA", "logic.n", n, ["idle", "DsChSen", "VSS", "VSS"], true);
    add("MLIDLENB", "logic.n", n, ["idle", "DsChSLSet", "VSS", "VSS"], true);
    add("MLIDLEPA", "logic.p", p, ["lidle_mid", "DsChSen", "VDD", "VDD"], true);
    add("MLIDLEPB", "logic.p", p, ["idle", "DsChSLSet", "lidle_mid", "VDD"], true);
    add("MIDLEA", "control.idle", n, ["DsChSL", "idle", "idle_mid", "VSS"], false);
    add("MIDLEB", "control.idle", n, ["idle_mid", "DsChFin", "VSS", "VSS"], false);
    devices.sort();
    devices
}

fn declared(cell: &Cell) -> Vec<Mos> {
    let mut devices: Vec<Mos> = cell
        .devices
        .iter()
        .map(|d| (d.kind.model(), [d.drain.clone(), d.gate.clone(), d.source.clone(), d.bulk.clone()], d.w, d.l, d.fingers))
        .collect();
    devices.sort();
    devices
}

#[test]
fn declared_devices_are_those_of_the_sizing_file() {
    assert_eq!(declared(&sensor()), expected());
}

#[test]
fn stacks_and_fingers_of_the_file_are_followed() {
    let folder = edited(|table| {
        set(table, "core.pref", "series", toml::Value::Integer(3));
        set(table, "logic.p", "series", toml::Value::Integer(2));
        set(table, "core.nref", "fingers", toml::Value::Integer(3));
        set(table, "core.nref", "w_um", toml::Value::Float(3.0));
    });
    let cell = build(folder.path()).unwrap();
    let pref = cell.devices.iter().filter(|d| d.name.starts_with("MPREF")).count();
    let nor_pmos = cell.devices.iter().filter(|d| d.name.starts_with("MLIDLEP")).count();
    let nref = cell.devices.iter().find(|d| d.name == "MNREF").unwrap();
    assert_eq!((pref, nor_pmos, nref.fingers, nref.w), (3, 4, 3, 3000));
}

// ----------------------------------------------------------------- layout --
#[test]
fn ports_follow_the_study_netlist() {
    let cell = sensor();
    assert_eq!(cell.name, "sensor_fall");
    let ports: Vec<(&str, Direction)> = cell.ports.iter().map(|port| (port.name.as_str(), port.direction)).collect();
    assert_eq!(
        ports,
        [
            ("DsChSL", Direction::InOut),
            ("DsChSLSet", Direction::Input),
            ("DsChSen", Direction::Input),
            ("DsChFin", Direction::Output),
            ("VDD", Direction::Power),
            ("VSS", Direction::Ground),
        ]
    );
    for pin in &cell.pins {
        let layer = if ["VDD", "VSS"].contains(&pin.port.as_str()) { "Metal1" } else { "Metal3" };
        assert_eq!(pin.layer, layer, "{}", pin.port);
    }
}

#[test]
fn every_mos_lies_inside_the_guard_ring() {
    common::assert_guard_ring(&sensor());
}

#[test]
fn every_shape_is_on_the_grid_and_inside_the_boundary() {
    let cell = sensor();
    let outline = cell.boundary.unwrap();
    for shape in &cell.shapes {
        assert!(shape.rect.on_grid(5), "{shape:?} off grid");
        assert!(outline.contains(&shape.rect), "{shape:?} outside");
    }
}

// ----------------------------------------------------------------- limits --
#[test]
fn nref_of_the_nref_long_fault_is_drawn() {
    let folder = edited(|table| set(table, "core.nref", "l_um", toml::Value::Float(24.0)));
    let cell = build(folder.path()).unwrap();
    assert_eq!(cell.devices.iter().find(|d| d.name == "MNREF").unwrap().l, 24_000);
}

#[test]
fn nref_past_40_um_is_refused() {
    let at_end = edited(|table| set(table, "core.nref", "l_um", toml::Value::Float(40.0)));
    assert!(build(at_end.path()).is_ok());
    let past = edited(|table| set(table, "core.nref", "l_um", toml::Value::Float(40.005)));
    assert_eq!(rule_of(build(past.path()).unwrap_err()), "pitchbank nRef length range");
}

#[test]
fn other_devices_keep_the_10_um_length_range() {
    let past = edited(|table| set(table, "logic.n", "l_um", toml::Value::Float(10.005)));
    assert_eq!(rule_of(build(past.path()).unwrap_err()), "pitchbank length range");
}

#[test]
fn a_narrow_finger_in_the_file_names_cnt_c() {
    let narrow = edited(|table| set(table, "control.idle", "w_um", toml::Value::Float(0.295)));
    assert_eq!(rule_of(build(narrow.path()).unwrap_err()), "Cnt.c");
}

// ------------------------------------------------------------ sizing file --
fn names_make_sizing(error: Error) -> String {
    let text = error.to_string();
    assert!(matches!(error, Error::Sizing { .. }), "{text}");
    assert!(text.contains("`make sizing`"), "{text}");
    text
}

#[test]
fn the_committed_file_is_read() {
    let sizing = FallingSizing::read(&committed(), trip()).unwrap();
    assert_eq!(sizing.path, committed());
}

#[test]
fn both_sensor_files_hold_one_threshold_core() {
    let falling = FallingSizing::read(&committed(), trip()).unwrap();
    let path = sizing_file(Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing").as_path(), Edge::Rising);
    let rising_trip = std::fs::read_to_string(&path).unwrap().parse::<toml::Table>().unwrap()["trip_v"].as_float().unwrap();
    let rising = RisingSizing::read(&path, rising_trip, true).unwrap();
    assert_eq!(falling.core, rising.core);
    let keys = falling.core.entries().map(|(key, _)| key);
    let expected = ["core.pref", "core.nref", "core.n1", "core.p1", "followers.n", "followers.p", "logic.n", "logic.p"];
    assert_eq!(keys, expected);
}

#[test]
fn a_missing_file_names_make_sizing() {
    let folder = tempfile::tempdir().unwrap();
    let text = names_make_sizing(read(folder.path(), 0.4).unwrap_err());
    assert!(text.contains("sensor_falling.toml is missing"), "{text}");
}

#[test]
fn a_garbled_file_names_make_sizing() {
    let whole = std::fs::read_to_string(committed()).unwrap();
    let cut = whole.find("[core.nref]").unwrap();
    let folder = folder_with(&format!("{}[core.nref\nw_um = ", &whole[..cut]));
    let text = names_make_sizing(read(folder.path(), trip()).unwrap_err());
    assert!(text.contains("is not TOML"), "{text}");
}

#[test]
fn a_file_of_the_other_edge_is_refused() {
    let folder = edited(|table| {
        table.insert("edge".to_string(), toml::Value::String("rising".to_string()));
    });
    let text = names_make_sizing(read(folder.path(), trip()).unwrap_err());
    assert!(text.contains("rising edge"), "{text}");
}

#[test]
fn a_trip_with_no_sized_design_is_refused() {
    let folder = edited(|_| {});
    assert!(read(folder.path(), trip()).is_ok());
    let text = names_make_sizing(read(folder.path(), trip() + 0.05).unwrap_err());
    assert!(text.contains("no design is sized for"), "{text}");
}

#[test]
fn a_missing_entry_is_named() {
    let folder = edited(|table| {
        table["control"].as_table_mut().unwrap().remove("idle");
    });
    let text = names_make_sizing(read(folder.path(), trip()).unwrap_err());
    assert!(text.contains("control.idle"), "{text}");
}

#[test]
fn a_width_off_the_nanometre_is_refused() {
    let folder = edited(|table| set(table, "logic.n", "w_um", toml::Value::Float(0.3333)));
    let text = names_make_sizing(read(folder.path(), trip()).unwrap_err());
    assert!(text.contains("logic.n.w_um"), "{text}");
}

#[test]
fn an_entry_of_the_wrong_model_is_refused() {
    let folder = edited(|table| set(table, "control.set", "model", toml::Value::String("sg13_lv_nmos".to_string())));
    let text = names_make_sizing(read(folder.path(), trip()).unwrap_err());
    assert!(text.contains("control.set"), "{text}");
}
