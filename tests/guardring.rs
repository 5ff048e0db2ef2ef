// ============================================================================
// tests/guardring.rs       guard ring arithmetic, limits and wrapping
// ============================================================================

mod common;

use pitchbank::cell::Cell;
use pitchbank::draw::{Rules, Tie};
use pitchbank::geom::{Length, Rect};
use pitchbank::prim::guardring::{wrap, wrap_clearance, wrap_reach};
use pitchbank::prim::{GuardRing, GuardRingSize, Inverter, InverterSize, RING_SIDE_MAX};
use pitchbank::Error;

fn rules() -> Rules {
    Rules::from_kit(&common::kit()).unwrap()
}

fn ring(width: i64, height: i64, tie: Tie) -> Result<GuardRing, Error> {
    GuardRing::new(&common::kit(), GuardRingSize { width: Length(width), height: Length(height), tie })
}

fn rule_of(error: Error) -> String {
    match error {
        Error::Rule { rule, .. } | Error::AreaRule { rule, .. } => rule,
        other => panic!("expected a rule error, got {other}"),
    }
}

fn on(cell: &Cell, layer: &str) -> Vec<Rect> {
    cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
}

// ------------------------------------------------------------- arithmetic --
// Kit values: Cnt.a 0.16, Cnt.b 0.18, Cnt.c 0.07, pSD.c1 0.03, NW.e 0.24.

#[test]
fn substrate_ring_of_10_um_is_10_72_um_square() {
    let cell = ring(10_000, 10_000, Tie::Substrate).unwrap().build().unwrap();
    let outline = cell.boundary.unwrap();
    // 10 + 2 x (0.03 implant + 0.30 tap + 0.03 implant)
    assert_eq!((outline.width(), outline.height()), (10_720, 10_720));
    // bottom and top: Activ 10.66 long, (10.52 - 0.16) / 0.34 + 1 = 31
    // contacts; sides: 10.06 - 2 x 0.11 = 9.84 between them, 29 contacts
    assert_eq!(on(&cell, "Cont").len(), 2 * 31 + 2 * 29);
    assert_eq!(cell.name, "guardring_substrate_w10p0_h10p0");
}

#[test]
fn well_ring_of_10_um_is_11_56_um_square() {
    let cell = ring(10_000, 10_000, Tie::Well).unwrap().build().unwrap();
    let outline = cell.boundary.unwrap();
    // 10 + 2 x (0.24 + 0.30 + 0.24)
    assert_eq!((outline.width(), outline.height()), (11_560, 11_560));
    assert_eq!(cell.ports[0].name, "VDD");
    assert!(on(&cell, "pSD").is_empty());
}

// Signoff's LVS refuses an analog cell with no device, so this test stands
// in for it: the ring is one closed, contacted Metal1 net on its port, and
// nothing of it lies over the clear area.
#[test]
fn ring_is_one_closed_contacted_net_around_a_clear_area() {
    for tie in [Tie::Substrate, Tie::Well] {
        let cell = ring(3_000, 5_000, tie).unwrap().build().unwrap();
        let net = &cell.ports[0].name;
        let metal: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == "Metal1").map(|s| s.rect).collect();
        assert!(cell.shapes.iter().filter(|s| s.layer == "Metal1").all(|s| s.net.as_ref() == Some(net)));
        assert_eq!(on(&cell, "Activ"), metal, "Metal1 covers the taps exactly");
        assert_eq!(metal.len(), 4);
        let [bottom, top, left, right] = [metal[0], metal[1], metal[2], metal[3]];
        for side in [left, right] {
            assert_eq!((side.y0, side.y1), (bottom.y1, top.y0), "sides meet the bottom and top");
        }
        assert_eq!((left.x0, right.x1), (bottom.x0, bottom.x1));
        let clear = Rect::new(left.x1, bottom.y1, right.x0, top.y0);
        let inset = if tie == Tie::Substrate { 30 } else { 240 };
        assert_eq!((clear.width(), clear.height()), (3_000 + 2 * inset, 5_000 + 2 * inset));
        for side in [bottom, top, left, right] {
            assert!(on(&cell, "Cont").iter().any(|contact| side.contains(contact)), "contact on every side");
        }
        for contact in on(&cell, "Cont") {
            assert!(metal.iter().any(|side| side.contains(&contact)));
        }
        let area = clear.grow(-inset);
        for shape in &cell.shapes {
            assert!(!shape.rect.overlaps(&area), "{:?} over the clear area", shape);
        }
        assert!(cell.pins.iter().all(|pin| pin.port == *net && metal.contains(&pin.rect)));
    }
}

// ----------------------------------------------------------------- limits --
#[test]
fn substrate_side_below_psd_b_is_refused() {
    assert!(ring(310, 1000, Tie::Substrate).is_ok());
    assert_eq!(rule_of(ring(305, 1000, Tie::Substrate).unwrap_err()), "pSD.b");
    assert_eq!(rule_of(ring(1000, 305, Tie::Substrate).unwrap_err()), "pSD.b");
}

#[test]
fn substrate_clear_area_below_psd_l_is_refused() {
    // 0.31 x 0.81 = 0.2511 um2; 0.31 x 0.80 = 0.248, under pSD.l 0.25
    assert!(ring(310, 810, Tie::Substrate).is_ok());
    let error = ring(310, 800, Tie::Substrate).unwrap_err();
    assert!(error.to_string().contains("0.248 um2"), "{error}");
    assert_eq!(rule_of(error), "pSD.l");
}

#[test]
fn well_side_below_nw_b_is_refused() {
    assert!(ring(620, 620, Tie::Well).is_ok());
    assert_eq!(rule_of(ring(615, 620, Tie::Well).unwrap_err()), "NW.b");
    assert_eq!(rule_of(ring(620, 615, Tie::Well).unwrap_err()), "NW.b");
}

#[test]
fn side_at_the_range_end_passes_and_5_nm_over_fails() {
    assert!(ring(RING_SIDE_MAX, 1000, Tie::Substrate).is_ok());
    assert_eq!(rule_of(ring(RING_SIDE_MAX + 5, 1000, Tie::Substrate).unwrap_err()), "pitchbank guard ring range");
    assert_eq!(rule_of(ring(1000, RING_SIDE_MAX + 5, Tie::Well).unwrap_err()), "pitchbank guard ring range");
}

#[test]
fn sides_off_the_5_nm_grid_are_refused() {
    assert!(matches!(ring(10_002, 10_000, Tie::Substrate).unwrap_err(), Error::OffGrid { .. }));
}

#[test]
fn every_shape_is_on_the_grid() {
    for tie in [Tie::Substrate, Tie::Well] {
        let cell = ring(1_235, 7_770, tie).unwrap().build().unwrap();
        assert!(cell.shapes.iter().all(|shape| shape.rect.on_grid(5)));
    }
}

// ------------------------------------------------------------------- wrap --
#[test]
fn wrap_clearance_is_psd_b() {
    // pSD.b 0.31 is the largest of the spaces to the ring's layers
    assert_eq!(wrap_clearance(&rules()), 310);
}

#[test]
fn wrap_keeps_the_cell_and_straps_its_vss_rail() {
    let r = rules();
    let inner = Inverter::new(&common::kit(), InverterSize::default()).unwrap().build().unwrap();
    let wrapped = wrap(&r, &inner).unwrap();
    let (before, after) = (inner.boundary.unwrap(), wrapped.boundary.unwrap());
    // 0.31 clearance, then implant, tap and implant, 0.36, on each side
    assert_eq!(after.width(), before.width() + 2 * (310 + 360));
    assert_eq!(after.height(), before.height() + 2 * (310 + 360));
    assert_eq!(wrapped.devices, inner.devices);
    assert_eq!(wrapped.ports, inner.ports);
    let vss = wrapped.pins.iter().find(|pin| pin.port == "VSS").unwrap().rect;
    let straps: Vec<Rect> = wrapped
        .shapes
        .iter()
        .filter(|s| s.layer == "Metal1" && s.rect.y0 == vss.y0 && s.rect.y1 == vss.y1 && s.rect != vss)
        .map(|s| s.rect)
        .collect();
    assert_eq!(straps.len(), 2, "a strap each side");
    // out to the outer edge of the ring's Metal1, inside its 0.03 implant
    assert!(straps.iter().any(|strap| strap.x0 == 30) && straps.iter().any(|strap| strap.x1 == after.width() - 30));
}

#[test]
fn wrapping_a_cell_without_vss_adds_the_port() {
    let ring_cell = ring(2_000, 2_000, Tie::Well).unwrap().build().unwrap();
    let wrapped = wrap(&rules(), &ring_cell).unwrap();
    let names: Vec<&str> = wrapped.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(names, ["VDD", "VSS"]);
}

#[test]
fn wrap_reach_is_how_far_the_outline_grows() {
    let r = rules();
    let inner = Inverter::new(&common::kit(), InverterSize::default()).unwrap().build().unwrap();
    let wrapped = wrap(&r, &inner).unwrap();
    assert_eq!(wrap_reach(&r), 670);
    assert_eq!(wrapped.boundary.unwrap().width(), inner.boundary.unwrap().width() + 2 * wrap_reach(&r));
}
