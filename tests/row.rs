// ============================================================================
// tests/row.rs             gate parts, their finger limit and the floor
// ============================================================================

mod common;

use std::collections::BTreeMap;

use pitchbank::cell::{Cell, Device, Direction, MosKind};
use pitchbank::draw::Rules;
use pitchbank::geom::Rect;
use pitchbank::prim::FINGERS_MAX;
use pitchbank::row::{self, Floor, Part, RowOptions};
use pitchbank::Error;

fn rules() -> Rules {
    Rules::from_kit(&common::kit()).unwrap()
}

fn nmos(name: &str, terminals: [&str; 4], w: i64, fingers: u32) -> Device {
    Device::mos(name, MosKind::Nmos, terminals, w, 130, fingers)
}

fn pmos(name: &str, terminals: [&str; 4], w: i64, fingers: u32) -> Device {
    Device::mos(name, MosKind::Pmos, terminals, w, 130, fingers)
}

const SWITCH_PORTS: [(&str, Direction); 6] = [
    ("A", Direction::InOut),
    ("B", Direction::InOut),
    ("ON", Direction::Input),
    ("ONB", Direction::Input),
    ("VDD", Direction::Power),
    ("VSS", Direction::Ground),
];

// The discharge gate of the switch block: a 200 um PMOS in 40 fingers and
// two 6 um NMOS of 3 fingers each in series.
fn discharge_gate(limit: u32, pmos_fingers: u32) -> Result<Part, Error> {
    let (stack, _) = Device::stack("MN", MosKind::Nmos, ["B", "ON", "A", "VSS"], 6000, 130, 3, 2);
    let wide = pmos("MP", ["B", "ONB", "A", "VDD"], 5000 * pmos_fingers as i64, pmos_fingers);
    Part::limited("discharge", stack, vec![wide], limit)
}

fn drawn(name: &str, ports: &[(&str, Direction)], parts: &[Part]) -> Cell {
    let (cell, _) = row::cell(&rules(), name, ports, parts).unwrap();
    cell.finish().unwrap()
}

fn on(cell: &Cell, layer: &str) -> Vec<(Rect, Option<String>)> {
    cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| (shape.rect, shape.net.clone())).collect()
}

// Gate widths and lengths over each Activ, by the Activ's height.
fn gates(cell: &Cell) -> Vec<(i64, i64)> {
    let mut found = Vec::new();
    for (active, _) in on(cell, "Activ") {
        for (poly, _) in on(cell, "GatPoly") {
            if poly.overlaps(&active) && poly.y0 < active.y0 && poly.y1 > active.y1 {
                found.push((active.height(), poly.width()));
            }
        }
    }
    found.sort();
    found
}

// Shapes of unlike nets on a layer are space apart, and so are unnamed
// shapes that do not overlap.
fn assert_spaced(cell: &Cell, layer: &str, space: i64) {
    let shapes = on(cell, layer);
    for (index, (one, net)) in shapes.iter().enumerate() {
        for (other, other_net) in &shapes[index + 1..] {
            let apart = match (net, other_net) {
                (Some(net), Some(other_net)) => net == other_net || one.clear_of(other, space),
                _ => one.overlaps(other) || one.clear_of(other, space),
            };
            assert!(apart, "{layer} {one:?} {net:?} and {other:?} {other_net:?} closer than {space}");
        }
    }
}

fn limit_of(error: Error) -> (String, String) {
    match error {
        Error::CountRule { rule, limit, .. } => (rule, limit),
        other => panic!("expected a count rule, got {other}"),
    }
}

fn fault_of(result: Result<Part, Error>) -> String {
    match result.unwrap_err() {
        Error::BadValue { what, reason } => format!("{what}: {reason}"),
        other => panic!("expected a bad part, got {other}"),
    }
}

// ------------------------------------------------------------ wide switch --
#[test]
fn a_200_um_pmos_in_40_fingers_beside_stacked_nmos_draws() {
    let part = discharge_gate(40, 40).unwrap();
    assert!(part.is_split());
    let cell = drawn("discharge", &SWITCH_PORTS, &[part]);

    // 40 PMOS fingers of 5 um and the 6 stacked NMOS fingers of 2 um, each
    // half in one Activ
    let expected: Vec<(i64, i64)> = [(2000, 130); 6].into_iter().chain([(5000, 130); 40]).collect();
    assert_eq!(gates(&cell), expected);
    let chains = on(&cell, "Activ").into_iter().filter(|(active, _)| active.height() > 300).count();
    assert_eq!(chains, 2);

    let r = rules();
    assert_spaced(&cell, "Activ", r.act_b);
    for (layer, space) in [("Metal1", r.m1_b), ("Metal2", r.m2_b), ("Metal3", r.m3_b)] {
        assert_spaced(&cell, layer, space);
    }
    let outline = cell.boundary.unwrap();
    for shape in &cell.shapes {
        assert!(shape.rect.on_grid(5), "{shape:?} off grid");
        assert!(outline.contains(&shape.rect), "{shape:?} outside");
    }
}

#[test]
fn a_split_part_puts_a_poly_space_between_its_two_gate_bars() {
    let r = rules();
    let floor = Floor::new(&r, &[500], &[500], true);
    let [low, high] = floor.bars.unwrap();
    // two bars 0.30 high (Cnt.a and Cnt.d each side), Gat.b 0.18 apart
    assert_eq!(high - low, 480);
    assert_eq!(Floor::new(&r, &[500], &[500], false).bars, None);
}

// Three devices of two fingers each, in series: no chain keeps each
// device's fingers together.
#[test]
fn stacked_halves_share_one_chain_of_fingers() {
    let (stack, inner) = Device::stack("MN", MosKind::Nmos, ["Y", "A", "VSS", "VSS"], 2000, 130, 2, 3);
    assert_eq!(inner.len(), 2);
    let part = Part::new("stack", stack, vec![pmos("MP", ["Y", "A", "VDD", "VDD"], 1500, 1)]).unwrap();
    let ports = [("A", Direction::Input), ("Y", Direction::Output), ("VDD", Direction::Power), ("VSS", Direction::Ground)];
    let cell = drawn("stack", &ports, &[part]);
    let expected: Vec<(i64, i64)> = [(1000, 130); 6].into_iter().chain([(1500, 130)]).collect();
    assert_eq!(gates(&cell), expected);
    let chains = on(&cell, "Activ").into_iter().filter(|(active, _)| active.height() == 1000).count();
    assert_eq!(chains, 1);
    let r = rules();
    assert_spaced(&cell, "Activ", r.act_b);
    for (layer, space) in [("Metal1", r.m1_b), ("Metal2", r.m2_b), ("Metal3", r.m3_b)] {
        assert_spaced(&cell, layer, space);
    }
}

// ----------------------------------------------------------------- widths --
#[test]
fn halves_of_different_widths_draw_each_at_its_own_height() {
    let part = Part::new(
        "uneven",
        vec![nmos("MN", ["Y", "A", "VSS", "VSS"], 700, 1)],
        vec![pmos("MP", ["Y", "A", "VDD", "VDD"], 3000, 2)],
    )
    .unwrap();
    let ports = [("A", Direction::Input), ("Y", Direction::Output), ("VDD", Direction::Power), ("VSS", Direction::Ground)];
    let cell = drawn("uneven", &ports, &[part]);
    assert_eq!(gates(&cell), [(700, 130), (1500, 130), (1500, 130)]);
    let r = rules();
    assert_spaced(&cell, "Activ", r.act_b);
    assert_spaced(&cell, "Metal1", r.m1_b);
}

#[test]
fn floor_takes_the_widest_finger_of_each_kind_in_either_order() {
    let r = rules();
    let one = Floor::new(&r, &[500, 2000], &[3000, 300], false);
    let other = Floor::new(&r, &[2000, 500], &[300, 3000], false);
    assert_eq!(one, other);
    // the narrow fingers' strips reach further past their Activ, so only
    // the band heights follow the widest finger alone
    let widest = Floor::new(&r, &[2000], &[3000], false);
    assert_eq!(one.nmos_top, widest.nmos_top);
    assert_eq!(one.pmos_top - one.pmos_bottom, 3000);
}

// ----------------------------------------------------------------- limits --
#[test]
fn a_part_at_its_finger_limit_passes_and_one_past_fails() {
    assert!(discharge_gate(40, 40).is_ok());
    let (rule, limit) = limit_of(discharge_gate(40, 41).unwrap_err());
    assert_eq!((rule.as_str(), limit.as_str()), ("pitchbank finger range", "1 to 40"));

    // the default limit is that of the primitives
    assert_eq!(discharge_gate(FINGERS_MAX, 16).unwrap().finger_limit, FINGERS_MAX);
    let (_, limit) = limit_of(discharge_gate(FINGERS_MAX, 17).unwrap_err());
    assert_eq!(limit, "1 to 16");
    let wide = pmos("MP", ["Y", "A", "VDD", "VDD"], 17 * 500, 17);
    assert!(Part::new("wide", Vec::new(), vec![wide]).is_err());
}

#[test]
fn a_limit_of_zero_and_a_finger_count_of_zero_fail() {
    assert!(fault_of(discharge_gate(0, 40)).contains("finger limit of 0"));
    let none = nmos("MN", ["Y", "A", "VSS", "VSS"], 1000, 0);
    let (rule, _) = limit_of(Part::new("none", vec![none], Vec::new()).unwrap_err());
    assert_eq!(rule, "pitchbank finger range");
}

// -------------------------------------------------------------- bad input --
#[test]
fn a_part_without_devices_fails() {
    assert!(fault_of(Part::new("empty", Vec::new(), Vec::new())).contains("has no devices"));
}

#[test]
fn devices_in_the_wrong_half_or_on_the_wrong_bulk_fail() {
    let wrong_half = pmos("MP", ["Y", "A", "VDD", "VDD"], 1000, 1);
    assert!(fault_of(Part::new("swapped", vec![wrong_half], Vec::new())).contains("is not a sg13_lv_nmos on VSS"));
    let wrong_bulk = nmos("MN", ["Y", "A", "VSS", "VDD"], 1000, 1);
    assert!(fault_of(Part::new("bulk", vec![wrong_bulk], Vec::new())).contains("is not a sg13_lv_nmos on VSS"));
}

#[test]
fn a_half_of_unequal_fingers_fails() {
    let narrow = nmos("MNA", ["Y", "A", "VSS", "VSS"], 1000, 1);
    let wide = nmos("MNB", ["Y", "B", "VSS", "VSS"], 1500, 1);
    assert!(fault_of(Part::new("unequal", vec![narrow.clone(), wide], Vec::new())).contains("differs in finger size"));
    let long = Device::mos("MNB", MosKind::Nmos, ["Y", "B", "VSS", "VSS"], 1000, 260, 1);
    assert!(fault_of(Part::new("unequal", vec![narrow, long], Vec::new())).contains("differs in finger size"));
}

#[test]
fn devices_that_share_no_node_fail() {
    let one = nmos("MNA", ["Y", "A", "VSS", "VSS"], 1000, 1);
    let apart = nmos("MNB", ["Z", "B", "W", "VSS"], 1000, 1);
    assert!(fault_of(Part::new("apart", vec![one, apart], Vec::new())).contains("one chain of fingers"));
}

#[test]
fn a_width_that_does_not_split_into_fingers_fails() {
    let odd = nmos("MN", ["Y", "A", "VSS", "VSS"], 1001, 2);
    assert!(fault_of(Part::new("odd", vec![odd], Vec::new())).contains("not a whole finger"));
    let empty = nmos("MN", ["Y", "A", "VSS", "VSS"], 0, 1);
    assert!(fault_of(Part::new("zero", vec![empty], Vec::new())).contains("not a whole finger"));
}

// ------------------------------------------------------------------ wells --
fn inverter_on(supply: &str) -> Part {
    let nmos = nmos("MN", ["Y", "A", "VSS", "VSS"], 500, 1);
    let pmos = pmos("MP", ["Y", "A", supply, supply], 1000, 1);
    Part::new("driver", vec![nmos], vec![pmos]).unwrap()
}

fn well_row(well: &str) -> RowOptions {
    RowOptions { well: well.to_string(), wide: BTreeMap::new() }
}

#[test]
fn a_row_on_vsrc_has_its_upper_rail_and_well_on_vsrc() {
    let mut cell = Cell::new("source");
    let drawn = row::draw_with(&rules(), &mut cell, &[inverter_on("VSRC")], &["A", "Y"], &well_row("VSRC")).unwrap();
    let upper: Vec<(Rect, Option<String>)> = on(&cell, "Metal1").into_iter().filter(|(rect, _)| *rect == drawn.upper).collect();
    assert_eq!(upper, [(drawn.upper, Some("VSRC".to_string()))]);
    assert!(drawn.well.contains(&drawn.upper));
    assert!(on(&cell, "Metal1").iter().all(|(_, net)| net.as_deref() != Some("VDD")));

    // the PMOS source strip runs up onto the rail
    let source = on(&cell, "Metal1").into_iter().filter(|(rect, net)| net.as_deref() == Some("VSRC") && rect.y1 == drawn.upper.y1);
    assert_eq!(source.count(), 2);
}

#[test]
fn a_part_off_its_rows_well_is_refused_in_either_direction() {
    let refusal = |part: Part, well: &str| {
        let mut cell = Cell::new("rows");
        row::draw_with(&rules(), &mut cell, &[part], &["A", "Y"], &well_row(well)).unwrap_err().to_string()
    };
    let text = refusal(inverter_on("VSRC"), "VDD");
    assert!(text.contains("part driver: has its PMOS half on VSRC, and the row's n-well is on VDD"), "{text}");
    let text = refusal(inverter_on("VDD"), "VSRC");
    assert!(text.contains("has its PMOS half on VDD, and the row's n-well is on VSRC"), "{text}");
    let mut cell = Cell::new("rows");
    assert!(row::draw(&rules(), &mut cell, &[inverter_on("VSRC")], &["A", "Y"]).is_err());
    assert!(refusal(inverter_on("VDD"), "VSS").contains("n-well on VSS"));
}

#[test]
fn a_half_on_two_wells_fails() {
    let one = pmos("MPA", ["Y", "A", "VDD", "VDD"], 1000, 1);
    let other = pmos("MPB", ["Y", "B", "VDD", "VSRC"], 1000, 1);
    assert!(fault_of(Part::new("wells", Vec::new(), vec![one, other])).contains("device MPB is not a sg13_lv_pmos on VDD"));
}

// ------------------------------------------------------------ wide tracks --
#[test]
fn wide_nets_get_tracks_of_their_width_a_wide_space_apart() {
    let r = rules();
    let part = discharge_gate(40, 8).unwrap();
    let wide: BTreeMap<String, i64> = [("A".to_string(), 3000), ("B".to_string(), 2000)].into();
    let options = RowOptions { well: "VDD".to_string(), wide };
    let mut cell = Cell::new("wide");
    let drawn = row::draw_with(&r, &mut cell, &[part], &["A", "B", "ON", "ONB"], &options).unwrap();
    let (a, b, gate) = (drawn.tracks["A"], drawn.tracks["B"], drawn.tracks["ON"]);
    assert_eq!((a.height(), b.height(), gate.height()), (3000, 2000, 200));
    assert!(a.clear_of(&b, r.m3_e) && a.clear_of(&gate, r.m3_e) && b.clear_of(&gate, r.m3_e));
    assert!(gate.y1 < a.y0.min(b.y0), "wide tracks stand above the others");

    // a line of Via1 cuts along every strip of a wide net, a line of Via2
    // cuts up its track
    let cuts = |layer: &str, x: i64| on(&cell, layer).into_iter().filter(|(cut, _)| cut.x0 <= x && x <= cut.x1).count();
    let columns: Vec<Rect> = on(&cell, "Metal2").into_iter().filter(|(_, net)| net.as_deref() == Some("A")).map(|(rect, _)| rect).collect();
    assert!(!columns.is_empty());
    for column in columns {
        let x = (column.x0 + column.x1) / 2;
        assert!(cuts("Via1", x) > 3, "{column:?}");
        assert_eq!(cuts("Via2", x), r.cuts(a.y0 + r.m3_c1, a.y1 - r.m3_c1, r.v2_a, r.v2_b).len());
    }
    assert_spaced(&cell, "Metal2", r.m2_b);
    assert_spaced(&cell, "Metal3", r.m3_b);
}
