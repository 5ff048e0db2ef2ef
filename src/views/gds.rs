// ============================================================================
// views/gds.rs             GDS stream of one cell and the cells below it
// ============================================================================

use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{Nm, Orientation, Rect};
use crate::kit::Kit;

// One structure for each distinct child, ahead of the structures that place
// it, and the top cell last.
pub fn library(kit: &Kit, cell: &Cell) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new("pitchbank");
    library.units = GdsUnits::new(1.0e-3, 1.0e-9);
    for child in cell.children() {
        library.structs.push(structure(kit, &child, false)?);
    }
    library.structs.push(structure(kit, cell, true)?);
    Ok(library)
}

// Only the top cell carries port labels and the prBoundary outline.
fn structure(kit: &Kit, cell: &Cell, top: bool) -> Result<GdsStruct> {
    let mut structure = GdsStruct::new(cell.name.clone());
    let point = |x: Nm, y: Nm| -> Result<GdsPoint> {
        let convert = |value: Nm| i32::try_from(value).map_err(|_| Error::BadValue {
            what: format!("cell {}", cell.name),
            reason: format!("coordinate {value} nm does not fit a GDS record"),
        });
        Ok(GdsPoint::new(convert(x)?, convert(y)?))
    };
    let boundary = |layer: (i16, i16), rect: &Rect| -> Result<GdsElement> {
        Ok(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: vec![
                point(rect.x0, rect.y0)?,
                point(rect.x1, rect.y0)?,
                point(rect.x1, rect.y1)?,
                point(rect.x0, rect.y1)?,
                point(rect.x0, rect.y0)?,
            ],
            ..Default::default()
        }))
    };

    for shape in &cell.shapes {
        let layer = kit.layer(&format!("{}.drawing", shape.layer))?;
        structure.elems.push(boundary(layer, &shape.rect)?);
    }
    for instance in &cell.instances {
        let orientation = instance.transform.orientation;
        let strans = (orientation != Orientation::R0).then(|| {
            let (reflected, angle) = orientation.reflection_and_angle();
            GdsStrans { reflected, angle: (angle != 0).then_some(f64::from(angle)), ..Default::default() }
        });
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: point(instance.transform.dx, instance.transform.dy)?,
            strans,
            ..Default::default()
        }));
    }
    if !top {
        return Ok(structure);
    }

    // Each port is labelled twice at the centre of its pin. Magic takes the
    // label on the pin purpose, while the kit's KLayout LVS and klayout-pex
    // name nets only from the text purpose.
    for pin in &cell.pins {
        let pin_layer = kit.layer(&format!("{}.pin", pin.layer))?;
        structure.elems.push(boundary(pin_layer, &pin.rect)?);
        let centre = point((pin.rect.x0 + pin.rect.x1) / 2, (pin.rect.y0 + pin.rect.y1) / 2)?;
        for layer in [pin_layer, kit.layer(&format!("{}.text", pin.layer))?] {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.port.clone(),
                layer: layer.0,
                texttype: layer.1,
                xy: centre.clone(),
                ..Default::default()
            }));
        }
    }
    if let Some(outline) = &cell.boundary {
        structure.elems.push(boundary(kit.layer("prBoundary.drawing")?, outline)?);
    }
    Ok(structure)
}

pub fn render(kit: &Kit, cell: &Cell) -> Result<Vec<u8>> {
    let library = library(kit, cell)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| Error::View { path: format!("{}.gds", cell.name).into(), reason: format!("{error:?}") })?;
    Ok(bytes)
}
