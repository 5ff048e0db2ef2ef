// ============================================================================
// tests/primitives.rs      rule arithmetic and size limits of the primitives
// ============================================================================

mod common;

use pitchbank::draw::Rules;
use pitchbank::geom::Length;
use pitchbank::prim::{Inverter, InverterSize, Tgate, TgateSize, FINGERS_MAX};
use pitchbank::row::Floor;
use pitchbank::Error;

fn rules() -> Rules {
    Rules::from_kit(&common::kit()).unwrap()
}

fn tgate(w: i64, l: i64, fingers: u32) -> Result<Tgate, Error> {
    Tgate::new(&common::kit(), TgateSize { w: Length(w), l: Length(l), fingers })
}

fn inverter(wn: i64, wp: i64, l: i64, fingers: u32) -> Result<Inverter, Error> {
    Inverter::new(&common::kit(), InverterSize { wn: Length(wn), wp: Length(wp), l: Length(l), fingers })
}

fn rule_of(error: Error) -> String {
    match error {
        Error::Rule { rule, .. } | Error::CountRule { rule, .. } => rule,
        other => panic!("expected a rule error, got {other}"),
    }
}

// ------------------------------------------------------------- arithmetic --
// Kit values: Cnt.a 0.16, Cnt.b 0.18, Cnt.c 0.07, Cnt.f 0.11, Act.c 0.23,
// NW.c 0.31, NW.e 0.24.

#[test]
fn finger_pitch_is_gate_two_spaces_and_a_contact() {
    let r = rules();
    // 0.13 + 2 x 0.11 + 0.16
    assert_eq!(r.finger_pitch(130), 510);
    // 10 + 0.22 + 0.16
    assert_eq!(r.finger_pitch(10_000), 10_380);
    // max(0.07, 0.23 - 0.11 - 0.16)
    assert_eq!(r.end_extension(), 70);
}

#[test]
fn contacts_per_finger_follow_cnt_a_and_cnt_b() {
    let r = rules();
    // (w - 2 x 0.07 - 0.16) / 0.34 + 1, rounded down
    assert_eq!(r.contact_count(300), 1);
    assert_eq!(r.contact_count(500), 1);
    assert_eq!(r.contact_count(639), 1);
    assert_eq!(r.contact_count(640), 2);
    assert_eq!(r.contact_count(1000), 3);
    assert_eq!(r.contact_count(10_000), 29);
}

#[test]
fn default_tgate_is_4_2_by_3_73_um() {
    let cell = tgate(2000, 130, 4).unwrap().build().unwrap();
    let outline = cell.boundary.unwrap();
    // both rows 2 x 0.07 + 4 x 0.82 + 0.16 = 3.58, one over the other, then
    // 0.07 of tie and NW.e 0.24 on each side
    assert_eq!(outline.width(), 4200);
    // implant 0.03, tie 0.30, 0.33, nmos 0.5, gap 1.2, pmos 0.5, 0.33, tie
    // 0.30, NW.e 0.24. The gap holds the EN and ENB bars Gat.b apart, each
    // landing (0.43) M1.b from its row's strips: 0.36 + 0.48 + 0.36.
    assert_eq!(outline.height(), 3730);
    let contacts = cell.shapes.iter().filter(|shape| shape.layer == "Cont").count();
    // 2 rows x 5 strips x 1, two ties of 3.72 um x 11, a pad on each bar
    assert_eq!(contacts, 10 + 22 + 2);
}

#[test]
fn tgate_bars_are_a_poly_space_apart() {
    let cell = tgate(2000, 130, 4).unwrap().build().unwrap();
    let actives: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == "Activ" && shape.rect.height() == 500).collect();
    let (nmos, pmos) = (actives[0].rect, actives[1].rect);
    assert_eq!((nmos.x0, nmos.x1), (pmos.x0, pmos.x1));
    let bars: Vec<_> = cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == "GatPoly" && shape.rect.y0 > nmos.y1 && shape.rect.y1 < pmos.y0)
        .map(|shape| shape.rect)
        .collect();
    let low = bars.iter().map(|bar| bar.y1).min().unwrap();
    let high = bars.iter().map(|bar| bar.y0).max().unwrap();
    // Gat.b 0.18
    assert_eq!(high - low, 180);
}

#[test]
fn default_inverter_is_2_56_by_3_755_um() {
    let cell = inverter(1000, 2000, 130, 2).unwrap().build().unwrap();
    let outline = cell.boundary.unwrap();
    // rows 2 x 0.07 + 2 x 0.82 + 0.16 = 1.94, 0.07 of tie and NW.e 0.24 on
    // each side
    assert_eq!(outline.width(), 2560);
    // implant 0.03, tie 0.30, 0.33, nmos 0.5, gap 0.725, pmos 1.0, 0.33,
    // tie 0.30, NW.e 0.24
    assert_eq!(outline.height(), 3755);
    let contacts = cell.shapes.iter().filter(|shape| shape.layer == "Cont").count();
    // nmos 3 strips x 1, pmos 3 strips x 3, ties 2 x 6, one pad
    assert_eq!(contacts, 3 + 9 + 12 + 1);
}

#[test]
fn inverter_floor_keeps_the_well_gap() {
    let floor = Floor::new(&rules(), &[500], &[1000], false);
    // tie 0.30, then pSD.j 0.30 past the tie implant 0.03
    assert_eq!(floor.nmos_top, 300 + 330 + 500);
    // the gate landing, 0.43 tall, M1.b from each row's strips, more than
    // the NW.d + NW.c of 0.62 that the well needs
    assert_eq!(floor.pmos_bottom - floor.nmos_top, 725);
    assert_eq!(floor.well_tie_bottom, 1855 + 1000 + 330);

    let r = rules();
    let cell = inverter(1000, 2000, 130, 2).unwrap().build().unwrap();
    let well = cell.shapes.iter().find(|shape| shape.layer == "NWell").unwrap().rect;
    let rows: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == "Activ" && shape.rect.height() >= 500).collect();
    assert!(well.y0 - rows[0].rect.y1 >= r.nw_d);
    assert!(rows[1].rect.y0 - well.y0 >= r.nw_c);
}

#[test]
fn every_shape_is_on_the_grid_and_inside_the_boundary() {
    let cells = vec![
        inverter(300, 300, 130, 1).unwrap().build().unwrap(),
        inverter(1000, 2000, 130, 2).unwrap().build().unwrap(),
        inverter(3000, 4500, 350, 3).unwrap().build().unwrap(),
        inverter(160_000, 160_000, 10_000, 16).unwrap().build().unwrap(),
        tgate(300, 130, 1).unwrap().build().unwrap(),
        tgate(2000, 130, 4).unwrap().build().unwrap(),
        tgate(7000, 200, 5).unwrap().build().unwrap(),
        tgate(160_000, 10_000, 16).unwrap().build().unwrap(),
    ];
    for cell in cells {
        let outline = cell.boundary.unwrap();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(5), "{} {:?} off grid", cell.name, shape);
            assert!(outline.contains(&shape.rect), "{} {:?} outside", cell.name, shape);
        }
    }
}

#[test]
fn cell_names_encode_the_sizes() {
    assert_eq!(tgate(2000, 130, 4).unwrap().name(), "tgate_w2p0_l0p13_f4");
    assert_eq!(inverter(1000, 2000, 130, 2).unwrap().name(), "inverter_wn1p0_wp2p0_l0p13_f2");
}

// ----------------------------------------------------------------- limits --
#[test]
fn length_at_gat_a_passes_and_5_nm_below_fails() {
    assert!(tgate(2000, 130, 4).is_ok());
    assert_eq!(rule_of(tgate(2000, 125, 4).unwrap_err()), "Gat.a");
    assert!(inverter(1000, 2000, 130, 2).is_ok());
    assert_eq!(rule_of(inverter(1000, 2000, 125, 2).unwrap_err()), "Gat.a");
}

#[test]
fn length_at_the_range_end_passes_and_5_nm_over_fails() {
    assert!(tgate(2000, 10_000, 4).is_ok());
    assert_eq!(rule_of(tgate(2000, 10_005, 4).unwrap_err()), "pitchbank length range");
}

#[test]
fn smallest_finger_holds_one_contact() {
    // Cnt.a + 2 x Cnt.c = 0.30
    assert!(tgate(300, 130, 1).is_ok());
    assert_eq!(rule_of(tgate(295, 130, 1).unwrap_err()), "Cnt.c");
    assert!(inverter(300, 300, 130, 1).is_ok());
    assert_eq!(rule_of(inverter(295, 300, 130, 1).unwrap_err()), "Cnt.c");
    assert_eq!(rule_of(inverter(300, 295, 130, 1).unwrap_err()), "Cnt.c");
}

#[test]
fn a_finger_below_act_a_names_act_a() {
    // 0.15 is Act.a, 0.145 is 5 nm below
    assert_eq!(rule_of(tgate(145, 130, 1).unwrap_err()), "Act.a");
    assert_eq!(rule_of(tgate(100, 130, 4).unwrap_err()), "Act.a");
}

#[test]
fn widest_finger_passes_and_5_nm_over_fails() {
    assert!(tgate(10_000, 130, 1).is_ok());
    assert_eq!(rule_of(tgate(10_005, 130, 1).unwrap_err()), "pitchbank width range");
}

#[test]
fn finger_count_from_one_to_the_range_end() {
    assert_eq!(rule_of(tgate(2000, 130, 0).unwrap_err()), "pitchbank finger range");
    assert!(tgate(2000, 130, 1).is_ok());
    assert!(tgate(16 * 500, 130, FINGERS_MAX).is_ok());
    assert_eq!(rule_of(tgate(17 * 500, 130, FINGERS_MAX + 1).unwrap_err()), "pitchbank finger range");
    assert_eq!(rule_of(inverter(17 * 500, 17 * 500, 130, FINGERS_MAX + 1).unwrap_err()), "pitchbank finger range");
}

#[test]
fn sizes_off_the_5_nm_grid_are_refused() {
    assert!(matches!(tgate(2000, 132, 4).unwrap_err(), Error::OffGrid { .. }));
    assert!(matches!(tgate(2002, 130, 1).unwrap_err(), Error::OffGrid { .. }));
    assert!(matches!(inverter(1000, 2000, 131, 2).unwrap_err(), Error::OffGrid { .. }));
    // 1.0 um over 3 fingers is 333.3 nm each
    assert!(matches!(tgate(1000, 130, 3).unwrap_err(), Error::BadValue { .. }));
    // 1.01 um over 2 fingers is 505 nm, on the grid
    assert!(tgate(1010, 130, 2).is_ok());
    // 0.61 over 2 is 305 nm, on the grid; 0.62 over 4 is 155, on the grid
    assert!(tgate(620, 130, 2).is_ok());
}
