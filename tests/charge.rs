// ============================================================================
// tests/charge.rs          charge sensor and its divider against the file
// ============================================================================

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use pitchbank::block::ChargeSensor;
use pitchbank::cell::{Cell, Direction};
use pitchbank::geom::Rect;
use pitchbank::prim::capgrid::common_centroid;
use pitchbank::sizing::RisingSizing;
use pitchbank::{views, Error};

fn committed() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing/sensor_rising.toml")
}

fn design() -> toml::Table {
    std::fs::read_to_string(committed()).unwrap().parse().unwrap()
}

fn trip() -> f64 {
    design()["trip_v"].as_float().unwrap()
}

// A folder holding text as a rising sizing file, and the file's path.
fn file_with(text: &str) -> (tempfile::TempDir, PathBuf) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("candidate.toml");
    std::fs::write(&path, text).unwrap();
    (folder, path)
}

fn edited(edit: impl FnOnce(&mut toml::Table)) -> (tempfile::TempDir, PathBuf) {
    let mut table = design();
    edit(&mut table);
    file_with(&table.to_string())
}

fn set(table: &mut toml::Table, key: &str, field: &str, value: toml::Value) {
    let (group, name) = key.split_once('.').unwrap_or((key, ""));
    let group = table[group].as_table_mut().unwrap();
    let entry = if name.is_empty() { group } else { group[name].as_table_mut().unwrap() };
    entry.insert(field.to_string(), value);
}

fn divider(table: &mut toml::Table, side: f64, top: i64, bottom: i64) {
    set(table, "divider", "unit_w_um", toml::Value::Float(side));
    set(table, "divider", "unit_l_um", toml::Value::Float(side));
    set(table, "divider", "top_units", toml::Value::Integer(top));
    set(table, "divider", "bottom_units", toml::Value::Integer(bottom));
}

fn build(path: &Path) -> Result<Cell, Error> {
    ChargeSensor::new(&common::kit(), RisingSizing::read(path, trip(), true)?)?.build()
}

fn sensor() -> ChargeSensor {
    ChargeSensor::new(&common::kit(), RisingSizing::read(&committed(), trip(), true).unwrap()).unwrap()
}

fn rule_of(error: Error) -> String {
    match error {
        Error::Rule { rule, .. } | Error::AreaRule { rule, .. } | Error::CountRule { rule, .. } => rule,
        other => panic!("expected a rule error, got {other}"),
    }
}

fn on_net<'a>(cell: &'a Cell, layer: &str, net: &str) -> Vec<&'a Rect> {
    cell.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| &s.rect).collect()
}

// ---------------------------------------------------------------- devices --
type Mos = (&'static str, [String; 4], i64, i64, u32);

// The sensor as the sizing study's netlist has it, from the committed file.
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
    let mut add = |name: &str, key: &str, model: &'static str, [drain, gate, source, bulk]: [&str; 4]| {
        let (w, l, fingers, series) = entry(key);
        let mut nodes = vec![drain.to_string()];
        nodes.extend((1..series).map(|index| format!("{}_s{index}", name.to_lowercase())));
        nodes.push(source.to_string());
        for index in 0..series as usize {
            let terminals = [nodes[index].clone(), gate.to_string(), nodes[index + 1].clone(), bulk.to_string()];
            devices.push((model, terminals, w, l, fingers));
        }
    };
    let (n, p) = ("sg13_lv_nmos", "sg13_lv_pmos");

    // enable of the ChSen gate and its complement
    add("MLSENN", "logic.n", n, ["senb", "ChSen", "VSS", "VSS"]);
    add("MLSENP", "logic.p", p, ["senb", "ChSen", "VDD", "VDD"]);
    add("MLENNA", "logic.n", n, ["ChSenEn", "senb", "VSS", "VSS"]);
    add("MLENNB", "logic.n", n, ["ChSenEn", "ChSLRes", "VSS", "VSS"]);
    add("MLENPA", "logic.p", p, ["len_mid", "senb", "VDD", "VDD"]);
    add("MLENPB", "logic.p", p, ["ChSenEn", "ChSLRes", "len_mid", "VDD"]);
    add("MLENBN", "logic.n", n, ["enb", "ChSenEn", "VSS", "VSS"]);
    add("MLENBP", "logic.p", p, ["enb", "ChSenEn", "VDD", "VDD"]);

    // reset of ChSL and the two-high clamp of the tap
    add("MRES", "control.reset", n, ["ChSL", "enb", "VSS", "VSS"]);
    add("MCLAMP", "control.clamp", n, ["tap", "enb", "VSS", "VSS"]);

    // core on the tap and three inverters
    add("MPREF", "core.pref", p, ["x", "tap", "VDD", "VDD"]);
    add("MNREF", "core.nref", n, ["x", "tap", "VSS", "VSS"]);
    add("MI1N", "core.n1", n, ["y1", "x", "VSS", "VSS"]);
    add("MI1P", "core.p1", p, ["y1", "x", "VDD", "VDD"]);
    add("MI2N", "followers.n", n, ["y2", "y1", "VSS", "VSS"]);
    add("MI2P", "followers.p", p, ["y2", "y1", "VDD", "VDD"]);
    add("MI3N", "followers.n", n, ["ChFin", "y2", "VSS", "VSS"]);
    add("MI3P", "followers.p", p, ["ChFin", "y2", "VDD", "VDD"]);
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
fn declared_transistors_are_those_of_the_sizing_file() {
    assert_eq!(declared(&sensor().build().unwrap()), expected());
}

#[test]
fn declared_units_are_those_of_the_sizing_file() {
    let table = design();
    let side = (table["divider"]["unit_w_um"].as_float().unwrap() * 1000.0).round() as i64;
    let top = table["divider"]["top_units"].as_integer().unwrap() as usize;
    let bottom = table["divider"]["bottom_units"].as_integer().unwrap() as usize;
    let cell = sensor().build().unwrap();
    let count = |minus: &str| {
        cell.capacitors.iter().filter(|c| c.plus == "tap" && c.minus == minus && c.w == side && c.l == side).count()
    };
    assert_eq!((count("ChSL"), count("VSS"), cell.capacitors.len()), (top, bottom, top + bottom));

    // 24 and 25 units of 5 um, no dummy and no m=
    let text = views::spice::render(&cell);
    assert_eq!(text.lines().filter(|line| line.ends_with(" tap ChSL cap_cmim w=5u l=5u")).count(), 24);
    assert_eq!(text.lines().filter(|line| line.ends_with(" tap VSS cap_cmim w=5u l=5u")).count(), 25);
    assert!(!text.contains("VSS VSS cap_cmim") && !text.contains("m="));
}

#[test]
fn stacks_and_fingers_of_the_file_are_followed() {
    let (_folder, path) = edited(|table| {
        set(table, "control.clamp", "series", toml::Value::Integer(3));
        set(table, "control.reset", "fingers", toml::Value::Integer(4));
    });
    let cell = build(&path).unwrap();
    let clamp = cell.devices.iter().filter(|d| d.name.starts_with("MCLAMP")).count();
    let reset = cell.devices.iter().find(|d| d.name == "MRES").unwrap();
    assert_eq!((clamp, reset.fingers, reset.w), (3, 4, 4000));
}

// ---------------------------------------------------------------- divider --
#[test]
fn divider_holds_24_and_25_units_inside_32_dummies() {
    let grid = sensor().grid;
    assert_eq!((grid.columns, grid.rows, grid.dummies, grid.side), (9, 9, 1, 5_000));
    assert_eq!((grid.units_of(0), grid.units_of(1), grid.dummy_count()), (24, 25, 32));
    // 5 + 2 Mim.c + Mn.e: 5 + 1.2 + 0.24
    assert_eq!(grid.pitch, 6_440);
    // plates of TV2.a + 2 TV2.c, the ChSL bus under the split column's lowest ChSL unit
    assert_eq!((grid.plate(1, 1).width(), grid.bus_net(), grid.bus_row()), (1_900, Some("ChSL"), Some(3)));
}

// Columns from the left: ChSL, VSS, VSS, the split column, ChSL, ChSL,
// VSS. The split column holds ChSL in its middle three units.
#[test]
fn divider_columns_pair_across_a_split_middle_column() {
    let grid = sensor().grid;
    let column = |c: u32| -> String { (1..8).map(|r| if grid.bottom(c, r) == "ChSL" { 'C' } else { 'V' }).collect() };
    let columns: Vec<String> = (1..8).map(column).collect();
    assert_eq!(columns, ["CCCCCCC", "VVVVVVV", "VVVVVVV", "VVCCCVV", "CCCCCCC", "CCCCCCC", "VVVVVVV"]);
    for c in 0..9 {
        for r in 0..9 {
            let inner = (1..8).contains(&c) && (1..8).contains(&r);
            assert_eq!(grid.owner(c, r).is_some(), inner, "{c}, {r}");
            assert_eq!(grid.net(c, r), if inner { "tap" } else { "VSS" });
        }
    }
}

// Centroid of each capacitor from the grid centre, in nm.
fn centroid_offsets(grid: &pitchbank::prim::CapGrid) -> [f64; 2] {
    let centre = |rect: Rect| ((rect.x0 + rect.x1) as f64 / 2.0, (rect.y0 + rect.y1) as f64 / 2.0);
    let middle = centre(grid.mim_outline());
    [0, 1].map(|index| {
        let (mut x, mut y, mut count) = (0.0, 0.0, 0.0);
        for c in 0..grid.columns {
            for r in 0..grid.rows {
                if grid.owner(c, r) == Some(index) {
                    let (cx, cy) = centre(grid.mim(c, r));
                    (x, y, count) = (x + cx, y + cy, count + 1.0);
                }
            }
        }
        ((x / count - middle.0).powi(2) + (y / count - middle.1).powi(2)).sqrt()
    })
}

#[test]
fn both_capacitors_centre_on_the_grid_centre() {
    for offset in centroid_offsets(&sensor().grid) {
        assert!(offset < 1.0, "{offset} nm from the centre");
    }
}

// Near-even splits of 30 to 100 units, wherever the units fill a rectangle
#[test]
fn near_even_splits_keep_within_a_quarter_pitch() {
    for total in 30..=100_i64 {
        for top in (total - 9) / 2..=(total + 9) / 2 {
            let Ok(active) = common_centroid(top as u32, (total - top) as u32, 30) else {
                continue;
            };
            let (columns, rows) = (active.len() as f64, active[0].len() as f64);
            for owner in [0, 1] {
                let mut units: Vec<(f64, f64)> = Vec::new();
                for (c, column) in active.iter().enumerate() {
                    for (r, _) in column.iter().enumerate().filter(|(_, o)| **o == owner) {
                        units.push((c as f64, r as f64));
                    }
                }
                let x = units.iter().map(|u| u.0).sum::<f64>() / units.len() as f64 - (columns - 1.0) / 2.0;
                let y = units.iter().map(|u| u.1).sum::<f64>() / units.len() as f64 - (rows - 1.0) / 2.0;
                assert!(x.hypot(y) <= 0.25, "{top} and {}: {x}, {y}", total - top);
            }
        }
    }
}

#[test]
fn bottom_plates_split_on_metal5_with_mn_e() {
    let grid = sensor().grid;
    let r = grid.rules().clone();
    let cell = grid.build().unwrap();
    let shift = grid.margin();
    for c in 1..8 {
        for r_ in 1..8 {
            let pad = grid.mim(c, r_).grow(r.mim_c).shift(shift, shift);
            let net = grid.bottom(c, r_);
            assert!(on_net(&cell, "Metal5", net).iter().any(|m5| m5.contains(&pad)), "{c}, {r_} on {net}");
            let under: Vec<_> = cell.shapes.iter().filter(|s| s.layer == "Metal5" && s.rect.overlaps(&pad)).collect();
            assert!(under.iter().all(|s| s.net.as_deref() == Some(net)), "{c}, {r_}");
        }
    }
    let line = on_net(&cell, "Metal5", "ChSL");
    let ground = on_net(&cell, "Metal5", "VSS");
    assert!(!line.is_empty());
    for one in &line {
        for other in &ground {
            assert!(one.clear_of(other, r.m5_e), "{one:?} {other:?}");
        }
    }

    // every Via4 on ChSL Metal5, under the Metal4 bus
    let vias: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == "Via4").map(|s| s.rect).collect();
    let bus = on_net(&cell, "Metal4", "ChSL");
    assert!(!vias.is_empty());
    for via in &vias {
        assert!(line.iter().any(|m5| m5.contains(via)) && bus.iter().any(|m4| m4.contains(via)), "{via:?}");
    }
}

#[test]
fn top_plates_are_all_on_the_tap() {
    let grid = sensor().grid;
    let cell = grid.build().unwrap();
    let shift = grid.margin();
    for c in 1..8 {
        for r in 1..8 {
            let mim = grid.mim(c, r).shift(shift, shift);
            let over: Vec<_> = cell.shapes.iter().filter(|s| s.layer == "TopMetal1" && s.rect.overlaps(&mim)).collect();
            assert!(!over.is_empty() && over.iter().all(|s| s.net.as_deref() == Some("tap")), "{c}, {r}");
        }
    }
    let plates = on_net(&cell, "TopMetal1", "tap");
    for via in cell.shapes.iter().filter(|s| s.layer == "TopVia1") {
        assert!(plates.iter().all(|plate| !plate.overlaps(&via.rect)), "TopVia1 on a tap plate");
    }
}

// ----------------------------------------------------------------- layout --
#[test]
fn ports_follow_the_study_netlist() {
    let cell = sensor().build().unwrap();
    assert_eq!(cell.name, "sensor_rise");
    let ports: Vec<(&str, Direction)> = cell.ports.iter().map(|port| (port.name.as_str(), port.direction)).collect();
    assert_eq!(
        ports,
        [
            ("ChSL", Direction::InOut),
            ("ChSLRes", Direction::Input),
            ("ChSen", Direction::Input),
            ("ChFin", Direction::Output),
            ("ChSenEn", Direction::Output),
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
fn every_mos_and_every_unit_lies_inside_the_guard_ring() {
    let cell = sensor().build().unwrap();
    common::assert_guard_ring(&cell);
    let clear = cell.boundary.unwrap().grow(-360);
    let mims: Vec<&Rect> = cell.shapes.iter().filter(|s| s.layer == "MIM").map(|s| &s.rect).collect();
    assert_eq!(mims.len(), 81);
    assert!(mims.iter().all(|mim| clear.contains(mim)));
}

#[test]
fn outline_is_61_16_by_66_535_um() {
    let cell = sensor().build().unwrap();
    let outline = cell.boundary.unwrap();
    assert_eq!((outline.width(), outline.height()), (61_160, 66_535));
    for shape in &cell.shapes {
        assert!(shape.rect.on_grid(5), "{shape:?} off grid");
        assert!(outline.contains(&shape.rect), "{shape:?} outside");
    }
}

// ----------------------------------------------------------------- limits --
#[test]
fn unit_sides_end_at_mim_f_and_mim_g() {
    let smallest = edited(|table| divider(table, 1.145, 24, 25));
    assert!(build(&smallest.1).is_ok());
    let below = edited(|table| divider(table, 1.14, 24, 25));
    assert_eq!(rule_of(build(&below.1).unwrap_err()), "Mim.f");
    let largest = edited(|table| divider(table, 75.0, 24, 25));
    assert!(build(&largest.1).is_ok());
    let above = edited(|table| divider(table, 75.005, 24, 25));
    assert_eq!(rule_of(build(&above.1).unwrap_err()), "Mim.g");
}

#[test]
fn units_end_at_a_30_by_30_rectangle() {
    let most = edited(|table| divider(table, 5.0, 450, 450));
    let cell = build(&most.1).unwrap();
    assert_eq!(cell.capacitors.len(), 900);
    let past = edited(|table| divider(table, 5.0, 451, 450));
    let error = build(&past.1).unwrap_err();
    assert!(error.to_string().contains("901"), "{error}");
    assert_eq!(rule_of(error), "pitchbank capgrid range");
}

#[test]
fn units_that_are_not_square_are_refused() {
    let (_folder, path) = edited(|table| set(table, "divider", "unit_l_um", toml::Value::Float(5.005)));
    let error = build(&path).unwrap_err();
    assert!(matches!(&error, Error::BadValue { what, .. } if what == "sensor divider unit"), "{error}");
}

#[test]
fn device_ranges_are_those_of_the_falling_sensor() {
    let at_end = edited(|table| set(table, "core.nref", "l_um", toml::Value::Float(40.0)));
    assert!(build(&at_end.1).is_ok());
    let past = edited(|table| set(table, "core.nref", "l_um", toml::Value::Float(40.005)));
    assert_eq!(rule_of(build(&past.1).unwrap_err()), "pitchbank nRef length range");
    let long = edited(|table| set(table, "logic.n", "l_um", toml::Value::Float(10.005)));
    assert_eq!(rule_of(build(&long.1).unwrap_err()), "pitchbank length range");
    let narrow = edited(|table| set(table, "control.reset", "w_um", toml::Value::Float(0.59)));
    assert_eq!(rule_of(build(&narrow.1).unwrap_err()), "Cnt.c");
    let eight = edited(|table| set(table, "control.clamp", "series", toml::Value::Integer(8)));
    assert!(build(&eight.1).is_ok());
    let nine = edited(|table| set(table, "control.clamp", "series", toml::Value::Integer(9)));
    assert_eq!(rule_of(build(&nine.1).unwrap_err()), "pitchbank series range");
}

// ------------------------------------------------------------ sizing file --
fn names_make_sizing(error: Error) -> String {
    let text = error.to_string();
    assert!(matches!(error, Error::Sizing { .. }), "{text}");
    assert!(text.contains("`make sizing`"), "{text}");
    text
}

#[test]
fn a_missing_file_names_make_sizing() {
    let folder = tempfile::tempdir().unwrap();
    let error = RisingSizing::read(&folder.path().join("sensor_rising.toml"), 1.0, true).unwrap_err();
    assert!(names_make_sizing(error).contains("sensor_rising.toml is missing"));
}

#[test]
fn a_garbled_file_names_make_sizing() {
    let whole = std::fs::read_to_string(committed()).unwrap();
    let cut = whole.find("[divider]").unwrap();
    let (_folder, path) = file_with(&format!("{}[divider\ntop_units = ", &whole[..cut]));
    let text = names_make_sizing(RisingSizing::read(&path, trip(), true).unwrap_err());
    assert!(text.contains("is not TOML"), "{text}");
}

#[test]
fn a_file_of_the_other_edge_is_refused() {
    let falling = Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing/sensor_falling.toml");
    let text = names_make_sizing(RisingSizing::read(&falling, 0.4, true).unwrap_err());
    assert!(text.contains("is for the falling edge, not the rising edge"), "{text}");
}

#[test]
fn a_sensor_without_reset_is_refused() {
    let text = names_make_sizing(RisingSizing::read(&committed(), trip(), false).unwrap_err());
    assert!(text.contains("control.reset"), "{text}");
}

#[test]
fn a_trip_with_no_sized_design_is_refused() {
    let text = names_make_sizing(RisingSizing::read(&committed(), trip() + 0.05, true).unwrap_err());
    assert!(text.contains("no design is sized for"), "{text}");
}

#[test]
fn a_missing_or_empty_divider_entry_is_named() {
    let (_folder, path) = edited(|table| {
        table["divider"].as_table_mut().unwrap().remove("bottom_units");
    });
    let text = names_make_sizing(RisingSizing::read(&path, trip(), true).unwrap_err());
    assert!(text.contains("divider.bottom_units"), "{text}");
    let (_folder, path) = edited(|table| set(table, "divider", "top_units", toml::Value::Integer(0)));
    let text = names_make_sizing(RisingSizing::read(&path, trip(), true).unwrap_err());
    assert!(text.contains("divider.top_units"), "{text}");
}

#[test]
fn a_missing_core_entry_is_named() {
    let (_folder, path) = edited(|table| {
        table["followers"].as_table_mut().unwrap().remove("p");
    });
    let text = names_make_sizing(RisingSizing::read(&path, trip(), true).unwrap_err());
    assert!(text.contains("followers.p"), "{text}");
}

#[test]
fn the_core_is_read_from_the_rising_file_itself() {
    let (_folder, path) = edited(|table| set(table, "core.n1", "w_um", toml::Value::Float(0.7)));
    let sizing = RisingSizing::read(&path, trip(), true).unwrap();
    assert_eq!(sizing.core.n1.w.0, 700);
    let cell = ChargeSensor::new(&common::kit(), sizing).unwrap().build().unwrap();
    assert_eq!(cell.devices.iter().find(|d| d.name == "MI1N").unwrap().w, 700);
}

// ----------------------------------------------------------- command line --
fn pitchbank(arguments: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pitchbank"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["block", "sensor"])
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
fn rising_sensor_is_drawn_from_the_committed_file_by_default() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["--edge", "rising", "--reset", "yes", "--trip", "1.0"], &out);
    assert!(output.status.success(), "{}", stderr(&output));
    for extension in ["spice", "gds", "lef"] {
        assert!(out.join(format!("sensor_rise.{extension}")).is_file(), "{extension}");
    }
}

#[test]
fn sizing_names_a_candidate_file() {
    let folder = tempfile::tempdir().unwrap();
    let (_candidate, path) = edited(|table| divider(table, 5.0, 20, 29));
    let out = folder.path().join("prim");
    let output = pitchbank(&["--edge", "rising", "--trip", "1.0", "--sizing", path.to_str().unwrap()], &out);
    assert!(output.status.success(), "{}", stderr(&output));
    let text = std::fs::read_to_string(out.join("sensor_rise.spice")).unwrap();
    assert_eq!(text.lines().filter(|line| line.contains(" tap ChSL cap_cmim ")).count(), 20);
    assert_eq!(text.lines().filter(|line| line.contains(" tap VSS cap_cmim ")).count(), 29);
}

#[test]
fn falling_sensor_is_the_same_from_its_default_and_named_file() {
    let folder = tempfile::tempdir().unwrap();
    let (default, named) = (folder.path().join("default"), folder.path().join("named"));
    assert!(pitchbank(&["--edge", "falling", "--trip", "0.4"], &default).status.success());
    let file = ["--sizing", "sizing/sensor_falling.toml"];
    assert!(pitchbank(&["--edge", "falling", "--trip", "0.4", file[0], file[1]], &named).status.success());
    let read = |folder: &Path| std::fs::read_to_string(folder.join("sensor_fall.spice")).unwrap();
    assert_eq!(read(&default), read(&named));
}

#[test]
fn refused_sensors_name_make_sizing_and_write_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let missing = folder.path().join("sensor_rising.toml");
    let cases: [&[&str]; 4] = [
        &["--edge", "rising", "--reset", "no", "--trip", "1.0"],
        &["--edge", "rising", "--trip", "0.9"],
        &["--edge", "rising", "--trip", "1.0", "--sizing", "sizing/sensor_falling.toml"],
        &["--edge", "rising", "--trip", "1.0", "--sizing", missing.to_str().unwrap()],
    ];
    for arguments in cases {
        let output = pitchbank(arguments, &out);
        assert!(!output.status.success(), "{arguments:?}");
        assert!(stderr(&output).contains("`make sizing`"), "{arguments:?}: {}", stderr(&output));
        assert!(!out.exists(), "{arguments:?}");
    }
}

#[test]
fn reset_is_refused_for_the_falling_sensor() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&["--edge", "falling", "--reset", "yes", "--trip", "0.4"], &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("--edge rising"), "{}", stderr(&output));
    assert!(!out.exists());
}
