// ============================================================================
// tests/divider.rs         rule arithmetic and size limits of the divider
// ============================================================================

mod common;

use pitchbank::cell::MosKind;
use pitchbank::draw::Rules;
use pitchbank::geom::Length;
use pitchbank::prim::{Divider, DividerSize, NREF_LENGTH_MAX, SERIES_MAX};
use pitchbank::row::{finger_columns, Floor};
use pitchbank::Error;

fn rules() -> Rules {
    Rules::from_kit(&common::kit()).unwrap()
}

fn divider(size: DividerSize) -> Result<Divider, Error> {
    Divider::new(&common::kit(), size)
}

fn sized(wp: i64, lp: i64, series: u32, wn: i64, ln: i64, fingers: u32) -> Result<Divider, Error> {
    divider(DividerSize { wp: Length(wp), lp: Length(lp), series, wn: Length(wn), ln: Length(ln), fingers })
}

fn rule_of(error: Error) -> String {
    match error {
        Error::Rule { rule, .. } | Error::CountRule { rule, .. } => rule,
        other => panic!("expected a rule error, got {other}"),
    }
}

// ------------------------------------------------------------- arithmetic --
// Kit values: Mn.a 0.20, Mn.b 0.21, V1.a 0.19, V1.b 0.22, V1.c 0.01,
// M1.b 0.18, Cnt.a 0.16, Cnt.f 0.11, grid 0.005.

#[test]
fn column_pitch_is_one_metal2_wire_and_its_space() {
    let r = rules();
    // max(0.20 + 0.21, 0.19 + 2 x 0.01 + 0.18, 0.19 + 0.22)
    assert_eq!(r.column_pitch(), 410);
}

#[test]
fn fingers_span_an_even_number_of_columns() {
    let r = rules();
    // l + 2 x 0.11 + 0.16 + 0.005 over 2 x 0.41, rounded up, doubled
    assert_eq!(finger_columns(&r, 130), 2);
    assert_eq!(finger_columns(&r, 400), 2);
    assert_eq!(finger_columns(&r, 435), 2);
    assert_eq!(finger_columns(&r, 440), 4);
    assert_eq!(finger_columns(&r, 4000), 12);
    assert_eq!(finger_columns(&r, 40_000), 100);
}

#[test]
fn default_floor_leaves_room_for_the_gate_pads() {
    let r = rules();
    let floor = Floor::new(&r, &[1000], &[300], false);
    // tie 0.30, then pSD.j 0.30 past the tie implant 0.03, nRef 1.0
    assert_eq!(floor.nmos_top, 1630);
    // landing 0.43 tall (M1.d 0.09 over 0.21), M1.b 0.18 each side, the
    // 0.3 um pRef strip 0.065 past its Activ: 0.365 + 0.46
    assert_eq!(floor.pad_middle, 1630 + 365);
    assert_eq!(floor.pmos_bottom, 1630 + 825);
    // pRef 0.30, pSD.i 0.30 and pSD.d1 0.03 to the well tie
    assert_eq!(floor.well_tie_bottom, 2455 + 300 + 330);
}

#[test]
fn default_divider_is_5_84_by_3_655_um() {
    let cell = divider(DividerSize::default()).unwrap().build().unwrap();
    let outline = cell.boundary.unwrap();
    // nRef 12 columns of 0.41 plus 2 x 0.15 of Activ, 0.07 of tie beyond
    // it and NW.e 0.24 on each side: 4.92 + 0.30 + 0.14 + 0.48
    assert_eq!(outline.width(), 5840);
    // tie implant 0.03, well tie top 3.385, NW.e 0.24
    assert_eq!(outline.height(), 3655);
}

#[test]
fn divider_declares_the_pref_stack_and_nref() {
    let cell = divider(DividerSize::default()).unwrap().build().unwrap();
    let names: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(names, ["IN", "X", "VDD", "VSS"]);
    let terminals: Vec<(MosKind, [&str; 4], i64, i64, u32)> = cell
        .devices
        .iter()
        .map(|d| (d.kind, [d.drain.as_str(), d.gate.as_str(), d.source.as_str(), d.bulk.as_str()], d.w, d.l, d.fingers))
        .collect();
    assert_eq!(
        terminals,
        [
            (MosKind::Nmos, ["X", "IN", "VSS", "VSS"], 1000, 4000, 1),
            (MosKind::Pmos, ["X", "IN", "mpref_s1", "VDD"], 300, 400, 1),
            (MosKind::Pmos, ["mpref_s1", "IN", "VDD", "VDD"], 300, 400, 1),
        ]
    );
}

#[test]
fn gates_over_activ_match_the_declared_sizes() {
    let cell = sized(300, 400, 3, 3000, 1000, 3).unwrap().build().unwrap();
    let actives: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == "Activ").map(|shape| shape.rect).collect();
    let mut gates: Vec<(i64, i64)> = Vec::new();
    for poly in cell.shapes.iter().filter(|shape| shape.layer == "GatPoly") {
        for active in &actives {
            if poly.rect.overlaps(active) && poly.rect.y0 < active.y0 && poly.rect.y1 > active.y1 {
                gates.push((poly.rect.width(), active.height()));
            }
        }
    }
    gates.sort();
    // three pRef fingers 0.4 by 0.3, three nRef fingers 1.0 by 1.0
    assert_eq!(gates, [(400, 300), (400, 300), (400, 300), (1000, 1000), (1000, 1000), (1000, 1000)]);
}

#[test]
fn every_shape_is_on_the_grid_and_inside_the_boundary() {
    let cells = vec![
        divider(DividerSize::default()).unwrap().build().unwrap(),
        sized(300, 400, 2, 1000, 40_000, 1).unwrap().build().unwrap(),
        sized(300, 130, 1, 300, 130, 1).unwrap().build().unwrap(),
        sized(10_000, 10_000, SERIES_MAX, 160_000, 40_000, 16).unwrap().build().unwrap(),
        sized(650, 135, 3, 2700, 455, 3).unwrap().build().unwrap(),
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
fn divider_name_encodes_the_sizes() {
    assert_eq!(divider(DividerSize::default()).unwrap().name(), "divider_wp0p3_lp0p4_s2_wn1p0_ln4p0_f1");
    assert_eq!(sized(300, 400, 2, 1000, 40_000, 1).unwrap().name(), "divider_wp0p3_lp0p4_s2_wn1p0_ln40p0_f1");
}

// ----------------------------------------------------------------- limits --
#[test]
fn series_from_one_to_the_range_end() {
    assert_eq!(rule_of(sized(300, 400, 0, 1000, 4000, 1).unwrap_err()), "pitchbank series range");
    assert!(sized(300, 400, 1, 1000, 4000, 1).is_ok());
    assert!(sized(300, 400, SERIES_MAX, 1000, 4000, 1).is_ok());
    assert_eq!(rule_of(sized(300, 400, SERIES_MAX + 1, 1000, 4000, 1).unwrap_err()), "pitchbank series range");
}

#[test]
fn pref_finger_holds_one_contact() {
    // Cnt.a + 2 x Cnt.c = 0.30, the pRef finger of the sized design
    assert!(sized(300, 400, 2, 1000, 4000, 1).is_ok());
    assert_eq!(rule_of(sized(295, 400, 2, 1000, 4000, 1).unwrap_err()), "Cnt.c");
    // Act.a 0.15
    assert_eq!(rule_of(sized(145, 400, 2, 1000, 4000, 1).unwrap_err()), "Act.a");
    assert!(sized(10_000, 400, 2, 1000, 4000, 1).is_ok());
    assert_eq!(rule_of(sized(10_005, 400, 2, 1000, 4000, 1).unwrap_err()), "pitchbank width range");
}

#[test]
fn pref_length_from_gat_a_to_the_range_end() {
    assert!(sized(300, 130, 2, 1000, 4000, 1).is_ok());
    assert_eq!(rule_of(sized(300, 125, 2, 1000, 4000, 1).unwrap_err()), "Gat.a");
    assert!(sized(300, 10_000, 2, 1000, 4000, 1).is_ok());
    assert_eq!(rule_of(sized(300, 10_005, 2, 1000, 4000, 1).unwrap_err()), "pitchbank length range");
}

#[test]
fn nref_width_is_checked_per_finger() {
    // 0.60 over 2 fingers is 0.30; 0.59 over 2 is 0.295
    assert!(sized(300, 400, 2, 600, 4000, 2).is_ok());
    assert_eq!(rule_of(sized(300, 400, 2, 590, 4000, 2).unwrap_err()), "Cnt.c");
    assert_eq!(rule_of(sized(300, 400, 2, 290, 4000, 2).unwrap_err()), "Act.a");
    assert!(sized(300, 400, 2, 20_000, 4000, 2).is_ok());
    assert_eq!(rule_of(sized(300, 400, 2, 20_010, 4000, 2).unwrap_err()), "pitchbank width range");
}

#[test]
fn nref_length_runs_to_its_own_40_um_end() {
    assert_eq!(NREF_LENGTH_MAX, 40_000);
    assert!(sized(300, 400, 2, 1000, 130, 1).is_ok());
    assert_eq!(rule_of(sized(300, 400, 2, 1000, 125, 1).unwrap_err()), "Gat.a");
    // past the 10 um of the other lengths, as the nref_long fault needs
    assert!(sized(300, 400, 2, 1000, 24_000, 1).is_ok());
    assert!(sized(300, 400, 2, 1000, 40_000, 1).is_ok());
    assert_eq!(rule_of(sized(300, 400, 2, 1000, 40_005, 1).unwrap_err()), "pitchbank nRef length range");
}

#[test]
fn nref_fingers_from_one_to_the_range_end() {
    assert_eq!(rule_of(sized(300, 400, 2, 1000, 4000, 0).unwrap_err()), "pitchbank finger range");
    assert!(sized(300, 400, 2, 16 * 300, 4000, 16).is_ok());
    assert_eq!(rule_of(sized(300, 400, 2, 17 * 300, 4000, 17).unwrap_err()), "pitchbank finger range");
}

#[test]
fn sizes_off_the_5_nm_grid_are_refused() {
    assert!(matches!(sized(300, 400, 2, 1000, 4002, 1).unwrap_err(), Error::OffGrid { .. }));
    assert!(matches!(sized(302, 400, 2, 1000, 4000, 1).unwrap_err(), Error::OffGrid { .. }));
    assert!(matches!(sized(300, 401, 2, 1000, 4000, 1).unwrap_err(), Error::OffGrid { .. }));
    // 1.0 um over 3 fingers is 333.3 nm each
    assert!(matches!(sized(300, 400, 2, 1000, 4000, 3).unwrap_err(), Error::BadValue { .. }));
}
