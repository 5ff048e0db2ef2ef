// ============================================================================
// tests/labels.rs          port labels on the pin and text purposes
// ============================================================================

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsTextElem};
use pitchbank::cell::METALS;

// ------------------------------------------------------------- the check --
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Purpose {
    Pin,
    Text,
}

impl std::fmt::Display for Purpose {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        formatter.write_str(match self {
            Purpose::Pin => "pin",
            Purpose::Text => "text",
        })
    }
}

type Layers = BTreeMap<(i16, i16), (&'static str, Purpose)>;

// Metal and purpose of each pin and text layer of the kit
fn purposes() -> Layers {
    let kit = common::kit();
    let mut layers = BTreeMap::new();
    for metal in METALS {
        layers.insert(kit.layer(&format!("{metal}.pin")).unwrap(), (*metal, Purpose::Pin));
        layers.insert(kit.layer(&format!("{metal}.text")).unwrap(), (*metal, Purpose::Text));
    }
    layers
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Bounds {
    x0: i32,
    y0: i32,
    x1: i32,
    y1: i32,
}

impl Bounds {
    // A label on a pin's edge counts as outside, which keeps the check on
    // the safe side of every tool that reads the labels.
    fn holds(&self, point: &GdsPoint) -> bool {
        self.x0 < point.x && point.x < self.x1 && self.y0 < point.y && point.y < self.y1
    }
}

fn rectangle(shape: &GdsBoundary) -> Option<Bounds> {
    let xy = &shape.xy;
    if xy.len() != 5 || xy[0] != xy[4] {
        return None;
    }
    let xs: BTreeSet<i32> = xy.iter().map(|point| point.x).collect();
    let ys: BTreeSet<i32> = xy.iter().map(|point| point.y).collect();
    let steps_are_straight = xy.windows(2).all(|pair| (pair[0].x == pair[1].x) != (pair[0].y == pair[1].y));
    if xs.len() != 2 || ys.len() != 2 || !steps_are_straight {
        return None;
    }
    let (x0, x1) = (*xs.first()?, *xs.last()?);
    let (y0, y1) = (*ys.first()?, *ys.last()?);
    Some(Bounds { x0, y0, x1, y1 })
}

// Every pin shape of the cell carries one port's label on the pin purpose
// and the same label on the text purpose of its metal, both strictly inside
// it, and every port has at least one such pin. Returns the pins checked.
fn check_labels(library: &GdsLibrary, cell: &str, ports: &[String]) -> Result<usize, String> {
    let layers = purposes();
    let structure = library.structs.iter().find(|item| item.name == cell).ok_or(format!("no cell {cell}"))?;

    // pin shapes and labels
    let mut pins: Vec<(&str, Bounds)> = Vec::new();
    let mut labels: Vec<(&str, Purpose, &GdsTextElem)> = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(shape) => {
                if let Some((metal, Purpose::Pin)) = layers.get(&(shape.layer, shape.datatype)) {
                    let found = rectangle(shape).ok_or(format!("a {metal} pin of {cell} is not a rectangle"))?;
                    pins.push((metal, found));
                }
            }
            GdsElement::GdsTextElem(text) => {
                let (metal, purpose) = layers.get(&(text.layer, text.texttype)).ok_or(format!(
                    "label {} of {cell} is on {}/{}, neither a pin nor a text purpose",
                    text.string, text.layer, text.texttype
                ))?;
                labels.push((metal, *purpose, text));
            }
            _ => {}
        }
    }

    for (metal, purpose, text) in &labels {
        if !ports.contains(&text.string) {
            return Err(format!("label {} of {cell} names no port", text.string));
        }
        if !pins.iter().any(|(on, pin)| on == metal && pin.holds(&text.xy)) {
            return Err(format!(
                "label {} of {cell} on {metal}.{purpose} at ({}, {}) lies outside every {metal} pin",
                text.string, text.xy.x, text.xy.y
            ));
        }
    }

    let mut labelled: BTreeSet<&str> = BTreeSet::new();
    for (metal, pin) in &pins {
        let inside = |wanted: Purpose| -> BTreeSet<&str> {
            labels
                .iter()
                .filter(|(on, purpose, text)| on == metal && *purpose == wanted && pin.holds(&text.xy))
                .map(|(_, _, text)| text.string.as_str())
                .collect()
        };
        let (on_pin, on_text) = (inside(Purpose::Pin), inside(Purpose::Text));
        let place = format!("{metal} pin of {cell} at ({}, {})", pin.x0, pin.y0);
        if on_pin.len() != 1 {
            return Err(format!("{place} holds {} pin labels {on_pin:?}, where one is needed", on_pin.len()));
        }
        if on_text != on_pin {
            return Err(format!("{place} holds text labels {on_text:?}, where {on_pin:?} is needed"));
        }
        labelled.extend(on_pin);
    }
    if let Some(port) = ports.iter().find(|port| !labelled.contains(port.as_str())) {
        return Err(format!("port {port} of {cell} has no labelled pin"));
    }
    Ok(pins.len())
}

// Ports of the subcircuit in a SPICE view
fn spice_ports(path: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let line = text
        .lines()
        .find(|line| line.split_whitespace().take(2).eq([".subckt", cell]))
        .ok_or(format!("{} has no subcircuit {cell}", path.display()))?;
    Ok(line.split_whitespace().skip(2).map(str::to_string).collect())
}

// The check on the views of one cell in a folder
fn check_views(folder: &Path, cell: &str) -> Result<usize, String> {
    let ports = spice_ports(&folder.join(format!("{cell}.spice")), cell)?;
    let path = folder.join(format!("{cell}.gds"));
    let bytes = std::fs::read(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    let library = GdsLibrary::from_bytes(bytes).map_err(|error| format!("{}: {error:?}", path.display()))?;
    check_labels(&library, cell, &ports)
}

// ---------------------------------------------------------- view commands --
// The pitchbank command lines of the views target, with the output folder
// put in place of $(PRIM). The switch block is drawn from the sizing test
// case, which holds every entry that the block reads.
fn view_commands(out: &Path) -> Vec<Vec<String>> {
    let switch_sizing = common::case("switches.toml").display().to_string();
    let makefile = Path::new(env!("CARGO_MANIFEST_DIR")).join("Makefile");
    let text = std::fs::read_to_string(&makefile).unwrap();
    let recipe = text
        .lines()
        .skip_while(|line| !line.starts_with("views:"))
        .skip(1)
        .take_while(|line| line.starts_with('\t'));
    let commands: Vec<Vec<String>> = recipe
        .filter_map(|line| line.trim().strip_prefix("$(PITCHBANK) "))
        .map(|command| {
            let words = command.split_whitespace().map(|word| {
                word.replace("$(PRIM)", &out.display().to_string()).replace("$(SWITCH_SIZING)", &switch_sizing)
            });
            let words: Vec<String> = words.collect();
            assert!(words.iter().all(|word| !word.contains("$(")), "unknown variable in '{command}'");
            words
        })
        .collect();
    assert!(commands.len() >= 14, "{} pitchbank commands in the views target", commands.len());
    commands
}

fn pitchbank(arguments: &[String]) {
    let output = Command::new(env!("CARGO_BIN_EXE_pitchbank"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    assert!(output.status.success(), "{arguments:?}: {}", String::from_utf8_lossy(&output.stderr));
}

fn cells_in(folder: &Path) -> Vec<String> {
    let mut cells: Vec<String> = std::fs::read_dir(folder)
        .unwrap()
        .filter_map(|entry| {
            let path = entry.unwrap().path();
            (path.extension()? == "gds").then(|| path.file_stem()?.to_str().map(str::to_string))?
        })
        .collect();
    cells.sort();
    cells
}

#[test]
fn every_port_of_every_view_cell_is_labelled_on_pin_and_text() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let commands = view_commands(&out);
    for command in &commands {
        pitchbank(command);
    }
    let cells = cells_in(&out);
    assert_eq!(cells.len(), commands.len(), "{cells:?}");

    let mut faults = Vec::new();
    for cell in &cells {
        match check_views(&out, cell) {
            Ok(pins) => assert!(pins > 0, "{cell}"),
            Err(fault) => faults.push(fault),
        }
    }
    assert!(faults.is_empty(), "{faults:#?}");
}

// ------------------------------------------------------------ broken GDS --
// The default transmission gate, as the binary writes it
fn tgate() -> (tempfile::TempDir, PathBuf, String) {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let arguments = ["prim", "tgate", "--w", "2.0", "--l", "0.13", "--fingers", "4", "--out"];
    let mut command: Vec<String> = arguments.iter().map(|word| word.to_string()).collect();
    command.push(out.display().to_string());
    pitchbank(&command);
    let cell = cells_in(&out).pop().unwrap();
    (folder, out, cell)
}

// The tgate's library with one edit applied, and the check's answer
fn edited(edit: impl FnOnce(&mut Vec<GdsElement>, &Layers)) -> Result<usize, String> {
    let (_folder, out, cell) = tgate();
    let ports = spice_ports(&out.join(format!("{cell}.spice")), &cell).unwrap();
    let mut library = GdsLibrary::load(out.join(format!("{cell}.gds"))).unwrap();
    edit(&mut library.structs[0].elems, &purposes());
    check_labels(&library, &cell, &ports)
}

// Index of a port's label on one purpose, and the pin that holds it
fn find(elements: &[GdsElement], layers: &Layers, port: &str, wanted: Purpose) -> (usize, Bounds) {
    let at = elements
        .iter()
        .position(|element| match element {
            GdsElement::GdsTextElem(text) => text.string == port && layers[&(text.layer, text.texttype)].1 == wanted,
            _ => false,
        })
        .unwrap();
    let GdsElement::GdsTextElem(text) = &elements[at] else { unreachable!() };
    let metal = layers[&(text.layer, text.texttype)].0;
    let pin = elements
        .iter()
        .filter_map(|element| pin_of(layers, element).filter(|(on, _)| *on == metal))
        .map(|(_, pin)| pin)
        .find(|pin| pin.holds(&text.xy))
        .unwrap();
    (at, pin)
}

// Metal and outline of a rectangular pin shape
fn pin_of(layers: &Layers, element: &GdsElement) -> Option<(&'static str, Bounds)> {
    let GdsElement::GdsBoundary(shape) = element else { return None };
    match layers.get(&(shape.layer, shape.datatype)) {
        Some((metal, Purpose::Pin)) => Some((*metal, rectangle(shape)?)),
        _ => None,
    }
}

fn layer_of(layers: &Layers, metal: &str, purpose: Purpose) -> (i16, i16) {
    *layers.iter().find(|(_, value)| **value == (metal, purpose)).unwrap().0
}

fn move_label(elements: &mut [GdsElement], at: usize, x: i32) {
    if let GdsElement::GdsTextElem(text) = &mut elements[at] {
        text.xy.x = x;
    }
}

#[test]
fn the_tgate_as_written_passes() {
    let (_folder, out, cell) = tgate();
    assert_eq!(check_views(&out, &cell), Ok(6));
}

#[test]
fn a_label_one_grid_step_inside_its_pin_passes() {
    for purpose in [Purpose::Pin, Purpose::Text] {
        let answer = edited(|elements, layers| {
            let (at, pin) = find(elements, layers, "A", purpose);
            move_label(elements, at, pin.x1 - 5);
        });
        assert_eq!(answer, Ok(6), "{purpose:?}");
    }
}

#[test]
fn a_label_on_the_edge_of_its_pin_is_refused() {
    for purpose in [Purpose::Pin, Purpose::Text] {
        let answer = edited(|elements, layers| {
            let (at, pin) = find(elements, layers, "A", purpose);
            move_label(elements, at, pin.x1);
        });
        let fault = answer.unwrap_err();
        assert!(fault.contains("label A of") && fault.contains("outside every Metal3 pin"), "{purpose:?}: {fault}");
    }
}

#[test]
fn a_label_one_grid_step_outside_its_pin_is_refused() {
    for purpose in [Purpose::Pin, Purpose::Text] {
        let answer = edited(|elements, layers| {
            let (at, pin) = find(elements, layers, "VDD", purpose);
            move_label(elements, at, pin.x0 - 5);
        });
        let fault = answer.unwrap_err();
        assert!(fault.contains("label VDD of") && fault.contains("outside every Metal1 pin"), "{purpose:?}: {fault}");
    }
}

#[test]
fn a_pin_without_its_text_label_is_refused() {
    let answer = edited(|elements, layers| {
        let (at, _) = find(elements, layers, "EN", Purpose::Text);
        elements.remove(at);
    });
    let fault = answer.unwrap_err();
    assert!(fault.contains("holds text labels {}, where {\"EN\"} is needed"), "{fault}");
}

#[test]
fn a_text_label_on_the_wrong_metal_is_refused() {
    let answer = edited(|elements, layers| {
        let (at, _) = find(elements, layers, "EN", Purpose::Text);
        let (layer, texttype) = layer_of(layers, "Metal2", Purpose::Text);
        if let GdsElement::GdsTextElem(text) = &mut elements[at] {
            (text.layer, text.texttype) = (layer, texttype);
        }
    });
    let fault = answer.unwrap_err();
    assert!(fault.contains("label EN of") && fault.contains("outside every Metal2 pin"), "{fault}");
}

#[test]
fn a_label_off_the_metal_purposes_is_refused() {
    let answer = edited(|elements, layers| {
        let (at, _) = find(elements, layers, "EN", Purpose::Text);
        if let GdsElement::GdsTextElem(text) = &mut elements[at] {
            text.texttype = 1;
        }
    });
    assert!(answer.unwrap_err().contains("on 30/1, neither a pin nor a text purpose"));
}

#[test]
fn a_label_that_names_no_port_is_refused() {
    let answer = edited(|elements, layers| {
        let (at, _) = find(elements, layers, "B", Purpose::Text);
        if let GdsElement::GdsTextElem(text) = &mut elements[at] {
            text.string = "BB".to_string();
        }
    });
    assert!(answer.unwrap_err().contains("label BB of"));
}

#[test]
fn a_port_without_any_pin_is_refused() {
    let answer = edited(|elements, layers| {
        let (_, pin) = find(elements, layers, "ENB", Purpose::Pin);
        elements.retain(|element| match element {
            GdsElement::GdsTextElem(text) => text.string != "ENB",
            other => pin_of(layers, other).is_none_or(|(_, found)| found != pin),
        });
    });
    assert!(answer.unwrap_err().contains("port ENB of"));
}

#[test]
fn a_pin_that_is_not_a_rectangle_is_refused() {
    let answer = edited(|elements, layers| {
        let at = elements.iter().position(|element| pin_of(layers, element).is_some()).unwrap();
        if let GdsElement::GdsBoundary(shape) = &mut elements[at] {
            shape.xy[2].x += 5;
        }
    });
    assert!(answer.unwrap_err().contains("is not a rectangle"));
}

#[test]
fn a_truncated_gds_is_refused() {
    let (_folder, out, cell) = tgate();
    let path = out.join(format!("{cell}.gds"));
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    assert!(check_views(&out, &cell).unwrap_err().contains(&format!("{cell}.gds")));
}

#[test]
fn a_missing_gds_or_spice_view_is_refused() {
    let (_folder, out, cell) = tgate();
    std::fs::remove_file(out.join(format!("{cell}.gds"))).unwrap();
    assert!(check_views(&out, &cell).unwrap_err().contains(".gds"));
    let (_folder, out, cell) = tgate();
    std::fs::write(out.join(format!("{cell}.spice")), "* empty\n").unwrap();
    assert!(check_views(&out, &cell).unwrap_err().contains("has no subcircuit"));
}
