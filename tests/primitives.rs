// ============================================================================
// tests/primitives.rs      rule arithmetic and size limits of the primitives
// ============================================================================

mod common;

use pitchbank::draw::Rules;
use pitchbank::geom::Length;
use pitchbank::prim::{Inverter, InverterSize, Tgate, TgateSize, FINGERS_MAX};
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
        Error::Rule { rule, .. } => rule,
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
fn default_tgate_is_2_96_by_3_46_um() {
    let cell = tgate(2000, 130, 4).unwrap().build().unwrap();
    let outline = cell.boundary.unwrap();
    // active 2 x 0.07 + 4 x 0.51 + 0.16 = 2.34, well 0.31 on each side
    assert_eq!(outline.width(), 2960);
    // tie 0.30, EN bar 0.18 + 0.16 + 0.145, nmos 0.5, gap 0.62, pmos 0.5,
    // ENB bar 0.145 + 0.16 + 0.18, tie 0.30, well 0.24, tie implant 0.03
    assert_eq!(outline.height(), 3460);
    let contacts = cell.shapes.iter().filter(|shape| shape.layer == "Cont").count();
    // 2 rows x 5 strips x 1, two ties x 7, and two bars of 1.66 um of poly
    // (first gate at 0.34, last ends at 2.0) that hold 5 each
    assert_eq!(contacts, 10 + 14 + 10);
}

#[test]
fn default_inverter_is_1_94_by_3_65_um() {
    let cell = inverter(1000, 2000, 130, 2).unwrap().build().unwrap();
    let outline = cell.boundary.unwrap();
    // active 2 x 0.07 + 2 x 0.51 + 0.16 = 1.32, well 0.31 on each side
    assert_eq!(outline.width(), 1940);
    // tie 0.30, 0.33, nmos 0.5, gap 0.62, pmos 1.0, 0.33, tie 0.30, 0.24, 0.03
    assert_eq!(outline.height(), 3650);
    let contacts = cell.shapes.iter().filter(|shape| shape.layer == "Cont").count();
    // nmos 3 strips x 1, pmos 3 strips x 3, ties 2 x 4, bar of 0.64 um 2
    assert_eq!(contacts, 3 + 9 + 8 + 2);
}

#[test]
fn inverter_floor_has_the_well_gap() {
    let floor = inverter(1000, 2000, 130, 2).unwrap().floor();
    assert_eq!(floor.nmos_bottom, 630);
    // NW.d + NW.c = 0.62 between the rows
    assert_eq!(floor.pmos_bottom - (floor.nmos_bottom + 500), 620);
    assert_eq!(floor.well_tie_bottom, 1750 + 1000 + 330);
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
