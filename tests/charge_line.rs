// ============================================================================
// tests/charge_line.rs     ChSL riser of the divider onto its track
// ============================================================================

mod common;

use std::path::Path;

use pitchbank::block::ChargeSensor;
use pitchbank::cell::Cell;
use pitchbank::geom::Rect;
use pitchbank::sizing::RisingSizing;

fn sensor() -> Cell {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing/sensor_rising.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    let trip = text.parse::<toml::Table>().unwrap()["trip_v"].as_float().unwrap();
    let sizing = RisingSizing::read(&path, trip, true).unwrap();
    ChargeSensor::new(&common::kit(), sizing).unwrap().build().unwrap()
}

fn inside(inner: &Rect, outer: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

// The divider's ChSL leaves on a Metal4 riser, and a Via3 joins it to the
// ChSL track on Metal3. The via stands at the point of the track nearest
// the riser's centre line that keeps the Via3 endcap (Vn.c1) on the track.
#[test]
fn chsl_via_stands_on_the_track_nearest_the_riser_centre() {
    let kit = common::kit();
    let cell = sensor();
    let track = cell.pins.iter().find(|pin| pin.port == "ChSL").unwrap();
    assert_eq!(track.layer, "Metal3");
    let track = track.rect;

    // riser: the upright Metal4 of ChSL, all of one width
    let metal4: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == "Metal4" && shape.net.as_deref() == Some("ChSL"))
        .map(|shape| shape.rect)
        .collect();
    let upright: Vec<&Rect> = metal4.iter().filter(|rect| rect.height() > rect.width()).collect();
    assert!(!upright.is_empty());
    assert!(upright.iter().all(|rect| (rect.x0, rect.x1) == (upright[0].x0, upright[0].x1)), "{upright:?}");
    let centre = (upright[0].x0 + upright[0].x1) / 2;

    // the one Via3 under ChSL Metal4
    let vias: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == "Via3" && metal4.iter().any(|rect| inside(&shape.rect, rect)))
        .map(|shape| shape.rect)
        .collect();
    assert_eq!(vias.len(), 1, "{vias:?}");
    let via = vias[0];
    let cut = kit.rule("Vn_a").unwrap();
    assert_eq!((via.width(), via.height()), (cut, cut));

    let grid = kit.grid();
    let snap = |value: i64| value - value.rem_euclid(grid);
    let reach = cut / 2 + kit.rule("Vn_c1").unwrap();
    let nearest = centre.clamp(track.x0 + reach, track.x1 - reach);
    let expected = (snap(nearest), track.y0 + snap(track.height() / 2));
    let placed = ((via.x0 + via.x1) / 2, (via.y0 + via.y1) / 2);
    assert_eq!(placed, expected, "riser centre {centre}, track {track:?}");
    assert_eq!((placed.0 % grid, placed.1 % grid), (0, 0));
    assert!(inside(&via, &track));
}
