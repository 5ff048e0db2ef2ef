// ============================================================================
// tests/switches.rs        switch sizing and the switch block
// ============================================================================

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use pitchbank::block::gates::stack;
use pitchbank::block::switches::{Supply, Switches, PORTS, TOP_PORTS};
use pitchbank::cell::{Cell, MosKind};
use pitchbank::geom::{um, Length, Rect};
use pitchbank::row::Part;
use pitchbank::sizing::{Driver, Mos, SwitchSizing};
use pitchbank::views::spice;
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
    assert_eq!(sizing.clamp.nmos, Some(mos(MosKind::Nmos, 1000, 1, 2)));
    assert_eq!(sizing.clamp.pmos, None);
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
    let (_folder, path) = edited(|table| {
        let half = table["discharge"]["p"].clone();
        table["clamp"].as_table_mut().unwrap().insert("p".to_string(), half);
    });
    let text = refusal(&path);
    assert!(text.contains("clamp.p"), "{text}");
}

#[test]
fn a_file_without_the_clamp_is_refused() {
    let (_folder, path) = edited(|table| {
        table.remove("clamp");
    });
    let text = refusal(&path);
    assert!(text.contains("clamp"), "{text}");
    let (_folder, path) = edited(|table| {
        table["clamp_logic"].as_table_mut().unwrap().remove("p");
    });
    let text = refusal(&path);
    assert!(text.contains("clamp_logic.p"), "{text}");
}

// ---------------------------------------------------------------- drivers --
#[test]
fn every_driver_size_is_read() {
    let sizing = SwitchSizing::read(&fixture()).unwrap();
    let driver = |wn: i64, wp: i64, fingers: u32| Driver { n: mos(MosKind::Nmos, wn, fingers, 1), p: mos(MosKind::Pmos, wp, fingers, 1) };
    assert_eq!(sizing.logic, driver(300, 500, 1));
    assert_eq!(sizing.drive, driver(500, 1000, 1));
    assert_eq!(sizing.drive_mid, driver(1000, 2000, 1));
    assert_eq!(sizing.drive_large, driver(2000, 4000, 2));
    let long = Mos { l: Length(1000), ..mos(MosKind::Pmos, 300, 1, 1) };
    assert_eq!(sizing.clamp_logic, Driver { n: mos(MosKind::Nmos, 1000, 1, 1), p: long });
    assert_eq!(sizing.entries().len(), 21);
}

#[test]
fn a_missing_driver_entry_is_named() {
    let (_folder, path) = edited(|table| {
        table["drive_mid"].as_table_mut().unwrap().remove("p");
    });
    assert!(refusal(&path).contains("has no drive_mid.p"));
    let (_folder, path) = edited(|table| {
        table.remove("drive_large");
    });
    assert!(refusal(&path).contains("has no drive_large.n"));
}

#[test]
fn a_garbled_driver_entry_is_refused() {
    let (_folder, path) = edited(|table| {
        table["logic"]["n"].as_table_mut().unwrap().insert("w_um".to_string(), toml::Value::String("wide".to_string()));
    });
    assert!(refusal(&path).contains("logic.n.w_um"));
    let (_folder, path) = edited(|table| {
        let model = toml::Value::String("sg13_lv_nmos".to_string());
        table["drive"]["p"].as_table_mut().unwrap().insert("model".to_string(), model);
    });
    assert!(refusal(&path).contains("drive.p"));
}

// ------------------------------------------------------------------ block --
fn block_from(path: &Path) -> Result<Switches, Error> {
    Switches::new(&common::kit(), SwitchSizing::read(path)?)
}

fn block() -> Cell {
    block_from(&fixture()).unwrap().build().unwrap()
}

fn entry(table: &toml::Table, key: &str) -> (i64, i64, u32, u32) {
    let (group, name) = key.split_once('.').unwrap();
    let item = &table[group][name];
    let nm = |field: &str| {
        let value = item[field].as_float().or_else(|| item[field].as_integer().map(|whole| whole as f64)).unwrap();
        (value * 1000.0).round() as i64
    };
    let count = |field: &str| item.get(field).and_then(|value| value.as_integer()).unwrap_or(1) as u32;
    (nm("w_um"), nm("l_um"), count("fingers"), count("series"))
}

// The netlist lines of the block in their order, from the fixture.
fn expected_lines() -> Vec<String> {
    let table: toml::Table = text().parse().unwrap();
    let mut lines = Vec::new();
    let mut add = |name: &str, key: &str, [drain, gate, source, bulk]: [&str; 4]| {
        let (w, l, fingers, series) = entry(&table, key);
        let model = if key.ends_with(".n") { "sg13_lv_nmos" } else { "sg13_lv_pmos" };
        let mut nodes = vec![drain.to_string()];
        nodes.extend((1..series).map(|index| format!("{}_s{index}", name.to_lowercase())));
        nodes.push(source.to_string());
        for index in 0..series as usize {
            let device = if series > 1 { format!("{name}_{index}") } else { name.to_string() };
            lines.push(format!(
                "X{device} {} {gate} {} {bulk} {model} w={}u l={}u ng={fingers}",
                nodes[index],
                nodes[index + 1],
                um(w),
                um(l)
            ));
        }
    };
    let inverter = |add: &mut dyn FnMut(&str, &str, [&str; 4]), name: &str, size: &str, output: &str, input: &str| {
        add(&format!("M{name}N"), &format!("{size}.n"), [output, input, "VSS", "VSS"]);
        add(&format!("M{name}P"), &format!("{size}.p"), [output, input, "VDD", "VDD"]);
    };

    // interlock and discharge gate
    add("MCHARGEENABLENA", "logic.n", ["chg_en", "chsw_b", "VSS", "VSS"]);
    add("MCHARGEENABLENB", "logic.n", ["chg_en", "dsw_on", "VSS", "VSS"]);
    add("MCHARGEENABLEPA", "logic.p", ["chargeenable_mid", "chsw_b", "VDD", "VDD"]);
    add("MCHARGEENABLEPB", "logic.p", ["chg_en", "dsw_on", "chargeenable_mid", "VDD"]);
    inverter(&mut add, "CHARGEBAR", "logic", "chsw_b", "ChSwOn");
    add("MDISCHARGEENABLENA", "logic.n", ["dsw_ok", "ChSwOn", "VSS", "VSS"]);
    add("MDISCHARGEENABLENB", "logic.n", ["dsw_ok", "chg_en", "VSS", "VSS"]);
    add("MDISCHARGEENABLEPA", "logic.p", ["dischargeenable_mid", "ChSwOn", "VDD", "VDD"]);
    add("MDISCHARGEENABLEPB", "logic.p", ["dsw_ok", "chg_en", "dischargeenable_mid", "VDD"]);
    add("MINTERLOCKNA", "logic.n", ["dsw_b", "DsChSwOn", "interlock_mid", "VSS"]);
    add("MINTERLOCKNB", "logic.n", ["interlock_mid", "dsw_ok", "VSS", "VSS"]);
    add("MINTERLOCKPA", "logic.p", ["dsw_b", "DsChSwOn", "VDD", "VDD"]);
    add("MINTERLOCKPB", "logic.p", ["dsw_b", "dsw_ok", "VDD", "VDD"]);
    inverter(&mut add, "DISCHARGEON", "drive", "dsw_on", "dsw_b");
    inverter(&mut add, "DISCHARGEDRIVE", "drive_large", "dsw_pg", "dsw_on");
    add("MDISCHARGEN", "discharge.n", ["VBANK", "dsw_on", "VOUT", "VSS"]);
    add("MDISCHARGEP", "discharge.p", ["VBANK", "dsw_pg", "VOUT", "VDD"]);

    // SW1 and SW2
    for (name, key, cap, [bar, on, pg]) in
        [("SW1", "sw1", "CapB1", ["sw1_b", "sw1_on", "sw1_pg"]), ("SW2", "sw2", "CapB2", ["sw2_b", "sw2_on", "sw2_pg"])]
    {
        inverter(&mut add, &format!("{name}BAR"), "logic", bar, name);
        inverter(&mut add, &format!("{name}ON"), "drive", on, bar);
        inverter(&mut add, &format!("{name}DRIVE"), "drive_mid", pg, on);
        add(&format!("M{name}N"), &format!("{key}.n"), ["VBANK", on, cap, "VSS"]);
        add(&format!("M{name}P"), &format!("{key}.p"), ["VBANK", pg, cap, "VDD"]);
    }

    // empty-bank clamp
    add("MCLAMPENABLENA", "clamp_logic.n", ["clamp_on", "VSRC", "VSS", "VSS"]);
    add("MCLAMPENABLENB", "clamp_logic.n", ["clamp_on", "VBANK", "VSS", "VSS"]);
    add("MCLAMPENABLEPA", "clamp_logic.p", ["clampenable_mid", "VSRC", "VDD", "VDD"]);
    add("MCLAMPENABLEPB", "clamp_logic.p", ["clamp_on", "VBANK", "clampenable_mid", "VDD"]);
    add("MCLAMPN", "clamp.n", ["VBANK", "clamp_on", "VSS", "VSS"]);

    // sense-line gates
    inverter(&mut add, "CHARGESENSEDRIVE", "logic", "chsen_pg", "ChSenEn");
    add("MCHARGESENSEN", "charge_sense.n", ["VBANK", "ChSenEn", "ChSL", "VSS"]);
    add("MCHARGESENSEP", "charge_sense.p", ["VBANK", "chsen_pg", "ChSL", "VDD"]);
    inverter(&mut add, "DISCHARGESENSEBAR", "logic", "dschsen_b", "DsChSen");
    inverter(&mut add, "DISCHARGESENSEON", "logic", "dschsen_on", "dschsen_b");
    add("MDISCHARGESENSEN", "discharge_sense.n", ["VBANK", "dschsen_on", "DsChSL", "VSS"]);

    // charge switch and its driver on VSRC
    add("MCHARGEDRIVEN", "drive.n", ["charge_gate", "chg_en", "VSS", "VSS"]);
    add("MCHARGEDRIVEP", "drive.p", ["charge_gate", "chg_en", "VSRC", "VSRC"]);
    add("MCHARGEP", "charge.p", ["VBANK", "charge_gate", "VSRC", "VSRC"]);
    lines
}

#[test]
fn the_spice_view_holds_exactly_the_declared_devices_and_ports_in_order() {
    let cell = block();
    let text = spice::render(&cell);
    let lines: Vec<&str> = text.lines().collect();
    let ports = "VSRC VOUT VBANK VDD VSS ChSwOn DsChSwOn SW1 SW2 DsChSen ChSenEn CapB1 CapB2 ChSL DsChSL";
    assert_eq!(lines[1], format!(".subckt switches {ports}"));
    assert_eq!(lines[2..lines.len() - 1].to_vec(), expected_lines());
    assert_eq!(lines[lines.len() - 1], ".ends switches");
    assert!(!text.contains(" m="));
    assert!(cell.capacitors.is_empty());
}

#[test]
fn every_mos_lies_inside_the_guard_ring() {
    common::assert_guard_ring(&block());
}

#[test]
fn every_shape_is_on_the_grid_and_inside_the_boundary() {
    let cell = block();
    let outline = cell.boundary.unwrap();
    for shape in &cell.shapes {
        assert!(shape.rect.on_grid(5), "{shape:?} off grid");
        assert!(outline.contains(&shape.rect), "{shape:?} outside");
    }
}

#[test]
fn bank_ports_leave_on_the_top_edge_and_the_others_on_the_bottom_edge() {
    let cell = block();
    let outline = cell.boundary.unwrap();
    for (port, _) in PORTS {
        let pins: Vec<_> = cell.pins.iter().filter(|pin| pin.port == port).collect();
        assert_eq!(pins.len(), 1, "{port}");
        let pin = pins[0];
        let layer = if port == "VSS" { "Metal1" } else { "Metal4" };
        assert_eq!(pin.layer, layer, "{port}");
        if TOP_PORTS.contains(&port) {
            assert_eq!(pin.rect.y1, outline.y1, "{port}");
        } else {
            assert_eq!(pin.rect.y0, outline.y0, "{port}");
        }
    }
}

// VSRC has a Metal3 plate where the others have tracks, and a narrow
// branch to the gates of the clamp's NOR, tested below
#[test]
fn bank_current_straps_are_3_um_wide() {
    let cell = block();
    let vsrc = cell.pins.iter().find(|pin| pin.port == "VSRC").unwrap();
    assert!(vsrc.rect.width().min(vsrc.rect.height()) >= 3000, "{:?}", vsrc.rect);
    let on_vsrc = |layer: &str| -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some("VSRC")).map(|s| s.rect).collect()
    };
    assert!(on_vsrc("Metal3").iter().any(|rect| rect.width().min(rect.height()) >= 3000));
    assert!(on_vsrc("Metal4").iter().any(|rect| rect.contains(&vsrc.rect) && rect.width() >= 3000));
    for port in ["VBANK", "VOUT", "CapB1", "CapB2"] {
        let pin = cell.pins.iter().find(|pin| pin.port == port).unwrap();
        assert!(pin.rect.width().min(pin.rect.height()) >= 3000, "{port} {:?}", pin.rect);
        let metal3: Vec<_> = cell.shapes.iter().filter(|s| s.layer == "Metal3" && s.net.as_deref() == Some(port)).collect();
        assert!(!metal3.is_empty(), "{port}");
        assert!(metal3.iter().all(|s| s.rect.height() >= 3000), "{port}");
        let mut straps = cell.shapes.iter().filter(|s| s.layer == "Metal4" && s.net.as_deref() == Some(port));
        assert!(straps.clone().count() > 0 && straps.all(|s| s.rect.width() >= 3000), "{port}");
    }
}

// The clamp's NOR in the bank row takes VSRC from the plate's strap over a
// Metal5 run inside the bottom edge, with Via4 at both ends
#[test]
fn the_clamp_takes_vsrc_over_metal5_from_the_plate() {
    let cell = block();
    let outline = cell.boundary.unwrap();
    let runs: Vec<_> = cell.shapes.iter().filter(|s| s.layer == "Metal5").collect();
    assert_eq!(runs.len(), 1);
    assert_eq!(runs[0].net.as_deref(), Some("VSRC"));
    let run = runs[0].rect;
    assert!(run.y0 > outline.y0 && run.y1 < outline.y0 + 2000, "{run:?}");
    let vsrc = cell.pins.iter().find(|pin| pin.port == "VSRC").unwrap().rect;
    let straps: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == "Metal4" && s.net.as_deref() == Some("VSRC") && s.rect.y0 == outline.y0)
        .map(|s| s.rect)
        .collect();
    assert_eq!(straps.len(), 2, "{straps:?}");
    assert!(straps.iter().any(|strap| strap.contains(&vsrc)));
    let cuts: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == "Via4").map(|s| s.rect).collect();
    for strap in &straps {
        assert!(cuts.iter().any(|cut| strap.contains(cut) && run.contains(cut)), "{strap:?}");
    }
    assert!(cuts.iter().all(|cut| run.contains(cut)));
    let gates: Vec<_> = cell.devices.iter().filter(|device| device.gate == "VSRC").map(|device| device.name.as_str()).collect();
    assert_eq!(gates, ["MCLAMPENABLENA", "MCLAMPENABLEPA"]);
}

#[test]
fn the_wells_of_vdd_and_vsrc_are_nw_b1_apart() {
    let cell = block();
    let wells: Vec<_> = cell.shapes.iter().filter(|s| s.layer == "NWell").map(|s| s.rect).collect();
    assert_eq!(wells.len(), 2);
    assert!(wells[0].clear_of(&wells[1], 1800));
    assert!(!wells[0].clear_of(&wells[1], 1805));
    for net in ["VDD", "VSRC"] {
        let rails = cell.shapes.iter().filter(|s| s.layer == "Metal1" && s.net.as_deref() == Some(net));
        assert_eq!(rails.filter(|s| wells.iter().any(|well| well.contains(&s.rect)) && s.rect.height() == 300).count(), 1, "{net}");
    }
}

// ----------------------------------------------------------------- wells --
#[test]
fn a_pmos_half_on_the_wrong_well_is_refused() {
    let switches = block_from(&fixture()).unwrap();
    let moved = |name: &str, row: Supply| {
        let mut parts = switches.parts().unwrap();
        parts.iter_mut().find(|placed| placed.part.name == name).unwrap().row = row;
        switches.draw(&parts).unwrap_err().to_string()
    };
    let error = moved("CHARGE", Supply::Bank);
    assert!(error.contains("part CHARGE: has its PMOS half on VSRC, and the row's n-well is on VDD"), "{error}");
    let error = moved("CHARGESENSE", Supply::Source);
    assert!(error.contains("part CHARGESENSE: has its PMOS half on VDD, and the row's n-well is on VSRC"), "{error}");
}

// ----------------------------------------------------------------- limits --
fn set(table: &mut toml::Table, key: &str, w_um: f64, fingers: i64) {
    let (group, name) = key.split_once('.').unwrap();
    let item = table[group][name].as_table_mut().unwrap();
    item.insert("w_um".to_string(), toml::Value::Float(w_um));
    item.insert("fingers".to_string(), toml::Value::Integer(fingers));
}

fn limit_of(key: &str, w_um: f64, fingers: i64) -> Result<Switches, Error> {
    let (_folder, path) = edited(|table| set(table, key, w_um, fingers));
    block_from(&path)
}

#[test]
fn the_discharge_pmos_ends_at_40_fingers_and_the_others_at_16() {
    assert!(limit_of("discharge.p", 200.0, 40).is_ok());
    let error = limit_of("discharge.p", 205.0, 41).unwrap_err().to_string();
    assert!(error.contains("switches discharge.p fingers") && error.contains("1 to 40"), "{error}");
    assert!(limit_of("sw1.p", 80.0, 16).is_ok());
    let error = limit_of("sw1.p", 85.0, 17).unwrap_err().to_string();
    assert!(error.contains("switches sw1.p fingers") && error.contains("1 to 16"), "{error}");
}

#[test]
fn finger_widths_end_at_cnt_c_and_10_um() {
    assert!(limit_of("logic.n", 0.3, 1).is_ok());
    let error = limit_of("logic.n", 0.295, 1).unwrap_err().to_string();
    assert!(error.contains("rule Cnt.c: switches logic.n w per finger"), "{error}");
    assert!(limit_of("charge.p", 10.0, 1).is_ok());
    let error = limit_of("charge.p", 10.005, 1).unwrap_err().to_string();
    assert!(error.contains("pitchbank width range"), "{error}");
}

#[test]
fn lengths_end_at_10_um_and_stacks_at_8() {
    let edit = |field: &str, value: toml::Value| {
        let (_folder, path) = edited(|table| {
            table["sw2"]["n"].as_table_mut().unwrap().insert(field.to_string(), value);
        });
        block_from(&path)
    };
    assert!(edit("l_um", toml::Value::Float(10.0)).is_ok());
    let error = edit("l_um", toml::Value::Float(10.005)).unwrap_err().to_string();
    assert!(error.contains("pitchbank length range"), "{error}");
    assert!(edit("series", toml::Value::Integer(8)).is_ok());
    let error = edit("series", toml::Value::Integer(9)).unwrap_err().to_string();
    assert!(error.contains("switches sw2.n series") && error.contains("1 to 8"), "{error}");
}

// ----------------------------------------------------------- command line --
fn pitchbank(arguments: &[&str], folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pitchbank"))
        .current_dir(folder)
        .args(["block", "switches"])
        .args(arguments)
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn the_block_is_written_from_a_named_file() {
    let folder = tempfile::tempdir().unwrap();
    let output = pitchbank(&["--sizing", fixture().to_str().unwrap(), "--out", "views"], folder.path());
    assert!(output.status.success(), "{}", stderr(&output));
    for extension in ["spice", "gds", "lef"] {
        assert!(folder.path().join(format!("views/switches.{extension}")).is_file(), "{extension}");
    }
    let text = std::fs::read_to_string(folder.path().join("views/switches.spice")).unwrap();
    assert_eq!(text, spice::render(&block()));
}

#[test]
fn a_refused_file_names_make_sizing_and_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let (_garbled, garbled) = edited(|table| {
        table["logic"].as_table_mut().unwrap().remove("n");
    });
    for arguments in [vec!["--out", "views"], vec!["--sizing", garbled.to_str().unwrap(), "--out", "views"]] {
        let output = pitchbank(&arguments, folder.path());
        assert!(!output.status.success(), "{arguments:?}");
        let text = stderr(&output);
        assert!(text.contains("`make sizing`"), "{arguments:?}: {text}");
        assert!(!folder.path().join("views").exists(), "{arguments:?}");
    }
    let output = pitchbank(&["--out", "views"], folder.path());
    assert!(stderr(&output).contains("sizing/switches.toml is missing"), "{}", stderr(&output));
}
