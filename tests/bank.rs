// ============================================================================
// tests/bank.rs            the tile cbank and its command line
// ============================================================================

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use pitchbank::block::bank::{conflict, rise_left, BankSize, BankSizing, Bank, FALL, GRID, INNER_NETS, PORTS, RISE, SWITCHES};
use pitchbank::block::discharge;
use pitchbank::block::switches::STRAP;
use pitchbank::cell::{Cell, Shape};
use pitchbank::draw::Rules;
use pitchbank::geom::{Orientation, Rect};
use pitchbank::row;
use pitchbank::sizing::{sizing_file, Edge};
use pitchbank::views::spice;
use pitchbank::Error;

fn sizing_folder() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing")
}

fn bank(folder: &Path) -> Result<Bank, Error> {
    Bank::new(&common::kit(), BankSize::default(), BankSizing::read(folder)?)
}

fn tile() -> Cell {
    bank(&sizing_folder()).unwrap().build().unwrap()
}

// A copy of the committed sizing files with nRef of the discharge sensor
// set to length_um.
fn sizing_with_nref(length_um: f64) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    let files = [PathBuf::from("switches.toml"), sizing_file(Path::new(""), Edge::Falling), sizing_file(Path::new(""), Edge::Rising)];
    for file in &files {
        std::fs::copy(sizing_folder().join(file), folder.path().join(file)).unwrap();
    }
    let path = sizing_file(folder.path(), Edge::Falling);
    let mut table: toml::Table = std::fs::read_to_string(&path).unwrap().parse().unwrap();
    let nref = table.get_mut("core").and_then(|core| core.get_mut("nref")).and_then(|nref| nref.as_table_mut()).unwrap();
    nref.insert("l_um".to_string(), toml::Value::Float(length_um));
    std::fs::write(&path, table.to_string()).unwrap();
    folder
}

fn outline(cell: &Cell, name: &str) -> Rect {
    cell.instances.iter().find(|instance| instance.name == name).unwrap().bbox().unwrap()
}

fn pitchbank(arguments: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pitchbank"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["block", "bank"])
        .args(arguments)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

// Shortest distance between two rectangles, 0 where they meet
fn distance(one: &Rect, other: &Rect) -> f64 {
    let dx = (one.x0.max(other.x0) - one.x1.min(other.x1)).max(0) as f64;
    let dy = (one.y0.max(other.y0) - one.y1.min(other.y1)).max(0) as f64;
    dx.hypot(dy)
}

// ----------------------------------------------------------------- limits --
fn refusal(size: BankSize) -> String {
    let error = size.check().unwrap_err();
    assert!(matches!(error, Error::CountRule { .. }), "{error}");
    let sizing = BankSizing::read(&sizing_folder()).unwrap();
    let built = Bank::new(&common::kit(), size, sizing);
    assert_eq!(built.unwrap_err().to_string(), error.to_string());
    error.to_string()
}

#[test]
fn three_capacitors_of_20_pf_are_the_one_bank() {
    assert!(BankSize { subcaps: 3, unit_pf: 20.0 }.check().is_ok());
    for subcaps in [2, 4, 0] {
        let text = refusal(BankSize { subcaps, unit_pf: 20.0 });
        assert!(text.contains("pitchbank bank range") && text.contains(&format!("subcaps is {subcaps}, not 3")), "{text}");
    }
    for unit_pf in [19.999, 20.001, 10.0, f64::NAN, f64::INFINITY] {
        let text = refusal(BankSize { subcaps: 3, unit_pf });
        assert!(text.contains("pitchbank bank range") && text.contains("not 20 pF"), "{text}");
    }
}

#[test]
fn a_refused_bank_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("cb");
    for (arguments, says) in [
        (["--subcaps", "4", "--unit-pf", "20"], "subcaps is 4, not 3"),
        (["--subcaps", "2", "--unit-pf", "20"], "subcaps is 2, not 3"),
        (["--subcaps", "3", "--unit-pf", "20.5"], "unit-pf is 20.5 pF, not 20 pF"),
        (["--subcaps", "3", "--unit-pf", "twenty"], "invalid value 'twenty'"),
        (["--subcaps", "-3", "--unit-pf", "20"], "unexpected argument '-3'"),
    ] {
        let output = pitchbank(&arguments, &out);
        assert!(!output.status.success(), "{arguments:?}");
        assert!(stderr(&output).contains(says), "{arguments:?}: {}", stderr(&output));
        assert!(!out.exists(), "{arguments:?}");
    }
}

#[test]
fn a_missing_sizing_folder_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("cb");
    let nowhere = folder.path().join("nowhere");
    let output = pitchbank(&["--subcaps", "3", "--unit-pf", "20", "--sizing", nowhere.to_str().unwrap()], &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("`make sizing`"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn the_bank_writes_three_views() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("cb");
    let output = pitchbank(&["--subcaps", "3", "--unit-pf", "20"], &out);
    assert!(output.status.success(), "{}", stderr(&output));
    for extension in ["spice", "gds", "lef"] {
        assert!(out.join(format!("cbank.{extension}")).is_file(), "{extension}");
    }
}

// ------------------------------------------------------------------ ports --
#[test]
fn the_ports_stand_in_order_on_the_top_edge() {
    ports_on_the_top_edge(&tile());
}

fn ports_on_the_top_edge(cell: &Cell) {
    let names: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    let wanted: Vec<&str> = PORTS.iter().map(|(port, _)| *port).collect();
    assert_eq!(names, wanted);
    let outline = cell.boundary.unwrap();
    let mut last = i64::MIN;
    for (port, _) in PORTS {
        let pins: Vec<_> = cell.pins.iter().filter(|pin| pin.port == port).collect();
        assert_eq!(pins.len(), 1, "{port}");
        let pin = pins[0].rect;
        assert_eq!(pin.y1, outline.y1, "{port}");
        assert!(pin.x0 >= last && pin.x0 >= outline.x0 && pin.x1 <= outline.x1, "{port} at {pin:?}");
        last = pin.x1;
    }
}

// ------------------------------------------------------------------ views --
#[test]
fn the_spice_view_holds_the_four_children_and_nothing_else() {
    let text = spice::render(&tile());
    let body: Vec<&str> = text
        .lines()
        .skip_while(|line| !line.starts_with(".subckt cbank "))
        .skip(1)
        .take_while(|line| !line.starts_with(".ends"))
        .collect();
    let wanted = [
        "XGRID VBANK CapB1 CapB2 VSS capgrid_r18_c14_d1_s14p38",
        "XSWITCHES VSRC VOUT VBANK VDD VSS ChSwOn DsChSwOn SW1 SW2 DsChSen ChSenEn CapB1 CapB2 ChSL DsChSL switches",
        "XFALL DsChSL DsChSLSet DsChSen DsChFin VDD VSS sensor_fall",
        "XRISE ChSL ChSLRes ChSen ChFin ChSenEn VDD VSS sensor_rise",
    ];
    assert_eq!(body, wanted);
    for child in ["capgrid_r18_c14_d1_s14p38", "switches", "sensor_fall", "sensor_rise", "cbank"] {
        assert_eq!(text.matches(&format!(".subckt {child} ")).count(), 1, "{child}");
    }
    assert!(!text.to_lowercase().contains(" m="));
}

#[test]
fn the_tile_holds_no_repeated_name() {
    let cell = tile();
    let flat = cell.flatten();
    let mut names: Vec<String> = flat.devices.iter().map(|device| device.name.to_lowercase()).collect();
    names.extend(flat.capacitors.iter().map(|capacitor| capacitor.name.to_lowercase()));
    let count = names.len();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), count);
    let mut children: Vec<String> = cell.children().iter().map(|child| child.name.to_lowercase()).collect();
    let count = children.len();
    children.sort();
    children.dedup();
    assert_eq!(children.len(), count);
    for net in INNER_NETS {
        assert!(cell.nets.iter().any(|known| known == net), "{net}");
    }
}

// ------------------------------------------------------------- floor plan --
#[test]
fn the_switch_block_stands_mirrored_over_the_grid() {
    let cell = tile();
    let instance = cell.instances.iter().find(|instance| instance.name == SWITCHES).unwrap();
    assert_eq!(instance.transform.orientation, Orientation::MX);
    let (grid, rise) = children_apart(&cell);
    assert_eq!(rise.x1, grid.x1);
    assert_eq!(cell.boundary.unwrap().width(), grid.width());

    // VBANK: one TopMetal2 column from CapA to the switch block, 4 um wide
    // and under 10 um long
    let runs: Vec<&Shape> = cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == "TopMetal2" && shape.net.as_deref() == Some("VBANK") && shape.rect.y0 == grid.y1)
        .collect();
    assert_eq!(runs.len(), 1);
    assert!(runs[0].rect.width() >= 4_000 && runs[0].rect.height() < 10_000, "{:?}", runs[0].rect);
}

// Each child inside the outline and clear of the others, the switch block
// a space above the grid and the discharge sensor's top edge in line with
// it. Returns the outlines of the grid and of the charge sensor.
fn children_apart(cell: &Cell) -> (Rect, Rect) {
    let (grid, switches, fall, rise) = (outline(cell, GRID), outline(cell, SWITCHES), outline(cell, FALL), outline(cell, RISE));
    assert_eq!(cell.instances.len(), 4);
    assert_eq!(switches.y0, grid.y1 + 2_000);
    assert_eq!(fall.y1, switches.y1);
    let boxes = [grid, switches, fall, rise];
    for (index, one) in boxes.iter().enumerate() {
        assert!(cell.boundary.unwrap().contains(one));
        for other in &boxes[index + 1..] {
            assert!(!one.overlaps(other), "{one:?} {other:?}");
        }
    }
    (grid, rise)
}

#[test]
fn the_sense_lines_keep_away_from_vbank() {
    sense_lines_apart(&tile());
}

fn sense_lines_apart(cell: &Cell) {
    let flat = cell.flatten();
    let bank: Vec<&Shape> = flat.shapes.iter().filter(|shape| shape.net.as_deref() == Some("VBANK")).collect();
    let lines = cell.shapes.iter().filter(|shape| matches!(shape.net.as_deref(), Some("ChSL") | Some("DsChSL")));
    let mut count = 0;
    for line in lines {
        count += 1;
        for other in bank.iter().filter(|other| other.layer == line.layer) {
            let gap = distance(&line.rect, &other.rect);
            assert!(gap >= 5_000.0, "{} {:?} is {gap} nm from VBANK at {:?}", line.layer, line.rect, other.rect);
        }
    }
    assert!(count > 0);
}

// ---------------------------------------------------------------- spacing --
fn shape(layer: &'static str, rect: Rect, net: Option<&str>) -> Shape {
    Shape { layer, rect, net: net.map(str::to_string) }
}

#[test]
fn spacing_holds_other_nets_apart() {
    let r = Rules::from_kit(&common::kit()).unwrap();
    let none = |_: &Rect| false;
    let wire = shape("Metal4", Rect::new(0, 0, 200, 5_000), Some("A"));
    let at = |x: i64, net: &str| shape("Metal4", Rect::new(x, 0, x + 200, 5_000), Some(net));
    assert!(!conflict(&r, &at(410, "B"), &wire, &none));
    assert!(conflict(&r, &at(405, "B"), &wire, &none));
    assert!(conflict(&r, &at(100, "B"), &wire, &none));
    assert!(conflict(&r, &at(200, "B"), &wire, &none));
    assert!(!conflict(&r, &at(200, "A"), &wire, &none));

    // wider than Mn.e's width, Mn.e
    let wide = shape("Metal4", Rect::new(0, 0, 1_000, 5_000), Some("A"));
    assert!(conflict(&r, &at(1_230, "B"), &wide, &none));
    assert!(!conflict(&r, &at(1_240, "B"), &wide, &none));
    assert!(conflict(&r, &wide, &at(1_230, "B"), &none));
}

#[test]
fn shapes_of_one_net_close_only_over_a_fill() {
    let r = Rules::from_kit(&common::kit()).unwrap();
    let wire = shape("Metal4", Rect::new(0, 0, 200, 5_000), Some("A"));
    let near = shape("Metal4", Rect::new(250, 0, 450, 5_000), Some("A"));
    let filled = |gap: &Rect| Rect::new(0, 0, 450, 400).contains(gap);
    let empty = |_: &Rect| false;
    assert!(conflict(&r, &near, &wire, &empty));
    assert!(!conflict(&r, &shape("Metal4", Rect::new(250, 0, 450, 400), Some("A")), &wire, &filled));
    assert!(conflict(&r, &near, &wire, &filled));
    let corner = shape("Metal4", Rect::new(200, 5_000, 400, 6_000), Some("A"));
    assert!(conflict(&r, &corner, &wire, &|_: &Rect| true));
}

#[test]
fn a_cut_repeats_another_exactly_or_keeps_its_space() {
    let r = Rules::from_kit(&common::kit()).unwrap();
    let none = |_: &Rect| false;
    let cut = |x: i64| shape("Via3", Rect::new(x, 0, x + 190, 190), None);
    assert!(!conflict(&r, &cut(0), &cut(0), &none));
    assert!(conflict(&r, &cut(100), &cut(0), &none));
    assert!(conflict(&r, &cut(405), &cut(0), &none));
    assert!(!conflict(&r, &cut(410), &cut(0), &none));
}

// -------------------------------------------------------------- long nRef --
#[test]
fn the_charge_sensor_moves_right_only_past_the_riser_room() {
    let r = Rules::from_kit(&common::kit()).unwrap();
    let grid = Rect::new(0, 0, 212_420, 272_340);
    let room = 2_000 + STRAP + 2_000;
    assert_eq!(rise_left(&r, &grid, 61_160, 135_985), 151_260);
    assert_eq!(rise_left(&r, &grid, 61_160, 151_260 - room), 151_260);
    assert_eq!(rise_left(&r, &grid, 61_160, 151_260 - room + 5), 151_265);
    assert_eq!(rise_left(&r, &grid, 40_000, 180_000), 180_000 + room);
    assert_eq!(rise_left(&r, &grid, 80_000, 120_000), 132_420);
}

#[test]
fn a_longer_nref_widens_the_tile_to_the_right() {
    let default = tile();
    let (default_fall, default_rise) = (outline(&default, FALL), outline(&default, RISE));
    let mut last_right = default.boundary.unwrap().x1;
    for length_um in [14.0, 24.0, 40.0] {
        let folder = sizing_with_nref(length_um);
        let cell = bank(folder.path()).unwrap().build().unwrap();
        ports_on_the_top_edge(&cell);
        sense_lines_apart(&cell);
        let (grid, rise) = children_apart(&cell);
        let fall = outline(&cell, FALL);
        assert_eq!((fall.x0, fall.y0), (default_fall.x0, default_fall.y0), "{length_um}");
        assert!(fall.width() > default_fall.width(), "{length_um}");
        assert_eq!(rise.x0, fall.x1 + 7_000, "{length_um}");
        assert_eq!(rise.y0, default_rise.y0, "{length_um}");
        assert!(rise.x1 > grid.x1, "{length_um}");
        assert_eq!(cell.boundary.unwrap().height(), default.boundary.unwrap().height(), "{length_um}");
        assert!(cell.boundary.unwrap().x1 > last_right, "{length_um}");
        last_right = cell.boundary.unwrap().x1;
    }
}

#[test]
fn an_nref_past_40_um_refuses_the_tile() {
    let folder = sizing_with_nref(40.005);
    let error = bank(folder.path()).unwrap_err().to_string();
    assert!(error.contains("pitchbank nRef length range"), "{error}");
}

// --------------------------------------------------------- no guard ring --
fn bare_discharge_sensor(bank: &Bank) -> Cell {
    let r = Rules::from_kit(&common::kit()).unwrap();
    let (cell, _) = row::cell(&r, "sensor_fall", &discharge::PORTS, &bank.falling.parts().unwrap()).unwrap();
    cell.finish().unwrap()
}

fn children(bank: &Bank, fall: Cell) -> [Cell; 4] {
    [bank.grid.build().unwrap(), bank.switches.build().unwrap(), fall, bank.rising.build().unwrap()]
}

#[test]
fn a_discharge_sensor_without_its_ring_takes_vss_from_its_rail() {
    let bank = bank(&sizing_folder()).unwrap();
    let fall = bare_discharge_sensor(&bank);
    let rail = fall.pins.iter().find(|pin| pin.port == "VSS" && pin.layer == "Metal1").unwrap().rect;
    let cell = bank.assemble(children(&bank, fall)).unwrap();
    ports_on_the_top_edge(&cell);
    sense_lines_apart(&cell);
    children_apart(&cell);

    // a Via1 on the rail under a VSS riser that leaves the sensor
    let placed = cell.instances.iter().find(|instance| instance.name == FALL).unwrap();
    let rail = placed.transform.rect(&rail);
    let cut = cell.shapes.iter().find(|shape| shape.layer == "Via1" && rail.contains(&shape.rect)).expect("a Via1 on the VSS rail");
    let riser = cell.shapes.iter().find(|shape| {
        let over = shape.rect.x0 <= cut.rect.x0 && cut.rect.x1 <= shape.rect.x1 && shape.rect.y0 <= cut.rect.y1;
        shape.layer == "Metal4" && shape.net.as_deref() == Some("VSS") && over && shape.rect.y1 > outline(&cell, FALL).y1
    });
    assert!(riser.is_some());
}

#[test]
fn a_discharge_sensor_without_ring_or_vss_rail_is_refused() {
    let bank = bank(&sizing_folder()).unwrap();
    let mut fall = bare_discharge_sensor(&bank);
    fall.shapes.retain(|shape| !(shape.layer == "Metal1" && shape.net.as_deref() == Some("VSS")));
    fall.pins.retain(|pin| pin.port != "VSS");
    let error = bank.assemble(children(&bank, fall)).unwrap_err().to_string();
    assert!(error.contains("has no guard ring or rail on VSS"), "{error}");
}
