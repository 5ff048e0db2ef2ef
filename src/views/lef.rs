// ============================================================================
// views/lef.rs             LEF abstract of the top cell
// ============================================================================

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, Direction, METALS};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};

fn micrometres(nm: Nm) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micrometres(rect.x0), micrometres(rect.y0)),
        LefPoint::new(micrometres(rect.x1), micrometres(rect.y1)),
    ))
}

fn layer(name: &str, rects: Vec<&Rect>) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.to_string(), geometries: rects.into_iter().map(rect).collect(), ..Default::default() }
}

pub fn library(cell: &Cell) -> Result<LefLibrary> {
    let outline = cell.boundary.ok_or_else(|| Error::View { path: format!("{}.lef", cell.name).into(), reason: "cell has no boundary".into() })?;
    let mut pins = Vec::new();
    for port in &cell.ports {
        let mut layers = Vec::new();
        for metal in METALS {
            let rects: Vec<&Rect> = cell.pins.iter().filter(|pin| pin.port == port.name && pin.layer == *metal).map(|pin| &pin.rect).collect();
            if !rects.is_empty() {
                layers.push(layer(metal, rects));
            }
        }
        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::InOut => (LefPinDirection::Inout, LefPinUse::Signal),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { layers, ..Default::default() }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // every metal shape that is not itself a pin is an obstruction, children
    // included
    let flat = cell.flatten();
    let mut obstructions = Vec::new();
    for metal in METALS {
        let rects: Vec<&Rect> = flat
            .shapes
            .iter()
            .filter(|shape| shape.layer == *metal)
            .filter(|shape| !cell.pins.iter().any(|pin| pin.layer == *metal && pin.rect == shape.rect))
            .map(|shape| &shape.rect)
            .collect();
        if !rects.is_empty() {
            obstructions.push(layer(metal, rects));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(LefMacro {
        name: cell.name.clone(),
        class: Some(LefMacroClass::Block { tp: None }),
        origin: Some(LefPoint::new(micrometres(outline.x0), micrometres(outline.y0))),
        size: Some((micrometres(outline.width()), micrometres(outline.height()))),
        pins,
        obs: obstructions,
        ..Default::default()
    });
    Ok(library)
}

pub fn render(cell: &Cell) -> Result<String> {
    let text = library(cell)?
        .to_string()
        .map_err(|error| Error::View { path: format!("{}.lef", cell.name).into(), reason: format!("{error:?}") })?;

    // lef21 0.2.0 ends the MACRO line with a semicolon, which LEF does not
    // allow and which lef21's own reader refuses, so the line is rewritten.
    let wrong = format!("MACRO {} ; ", cell.name);
    let title = format!("# {}.lef: written by pitchbank from the cell drawing\n", cell.name);
    Ok(title + &text.lines().map(|line| if line == wrong { format!("MACRO {}", cell.name) } else { line.trim_end().to_string() }).collect::<Vec<_>>().join("\n") + "\n")
}
