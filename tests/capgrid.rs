// ============================================================================
// tests/capgrid.rs         cap_cmim grid arithmetic, limits and views
// ============================================================================

mod common;

use std::collections::BTreeMap;
use std::path::Path;
use std::process::{Command, Output};

use pitchbank::cell::Cell;
use pitchbank::geom::{Length, Rect};
use pitchbank::prim::capgrid::{CAPACITORS_MAX, DUMMY_RINGS_MAX, GRID_SIDE_MAX};
use pitchbank::prim::{CapGrid, CapGridSize};
use pitchbank::{views, Error};

fn names(caps: &[&str]) -> Vec<String> {
    caps.iter().map(|cap| cap.to_string()).collect()
}

fn grid(rows: u32, columns: u32, dummies: u32, side: i64, caps: &[&str]) -> Result<CapGrid, Error> {
    CapGrid::new(&common::kit(), CapGridSize { rows, columns, dummies, side: Length(side), caps: names(caps) })
}

fn bank() -> CapGrid {
    grid(18, 14, 1, 14_380, &["CapA", "CapB1", "CapB2"]).unwrap()
}

fn rule_of(error: Error) -> String {
    match error {
        Error::Rule { rule, .. } | Error::AreaRule { rule, .. } | Error::CountRule { rule, .. } => rule,
        other => panic!("expected a rule error, got {other}"),
    }
}

fn on(cell: &Cell, layer: &str) -> Vec<Rect> {
    cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
}

fn on_net(cell: &Cell, layer: &str, net: &str) -> Vec<Rect> {
    cell.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
}

fn touch(one: &Rect, other: &Rect) -> bool {
    one.x0 <= other.x1 && other.x0 <= one.x1 && one.y0 <= other.y1 && other.y0 <= one.y1
}

// Rectangles that touch or overlap, grouped.
fn pieces(rects: &[Rect]) -> usize {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut [usize], mut at: usize) -> usize {
        while group[at] != at {
            at = group[at];
        }
        at
    }
    for first in 0..rects.len() {
        for second in first + 1..rects.len() {
            if touch(&rects[first], &rects[second]) {
                let (a, b) = (root(&mut group, first), root(&mut group, second));
                group[a] = b;
            }
        }
    }
    (0..rects.len()).filter(|at| root(&mut group, *at) == *at).count()
}

// ------------------------------------------------------------- arithmetic --
// Kit values: Mim.b 0.6, Mim.c 0.6, Mim.d 0.36, Mn.b 0.21, TV1.a 0.42,
// TV1.b 0.42, TV1.c 0.1, TV1.d 0.42, TM1.a 1.64, TM1.b 1.64, TV2.a 0.9,
// TV2.c 0.5, TM2.a 2.0, TM2.b 2.0.

#[test]
fn bank_pitch_is_the_unit_and_mim_b() {
    let grid = bank();
    // plates inset (1.64 - 0.6) / 2 = 0.52, so 13.34 wide and 1.64 apart
    assert_eq!(grid.inset, 520);
    assert_eq!(grid.plate(0, 0).width(), 13_340);
    assert_eq!(grid.pitch, 14_380 + 600);
}

#[test]
fn bank_outline_is_212_42_by_272_34_um() {
    let grid = bank();
    // 13 x 14.98 + 14.38 by 17 x 14.98 + 14.38 of MIM
    let mim = grid.mim_outline();
    assert_eq!((mim.width(), mim.height()), (209_120, 269_040));
    // band past the MIM: Mim.c 0.6, Mn.b 0.21, TV1.a 0.42, TV1.d 0.42
    assert_eq!(grid.frame(), 1_650);
    // Metal5 past the MIM: 0.6 + 0.21 + 0.42 + TV1.c 0.1
    assert_eq!(grid.sheet_margin(), 1_330);
    let cell = grid.build().unwrap().flatten();
    let outline = cell.boundary.unwrap();
    assert_eq!((outline.width(), outline.height()), (212_420, 272_340));
    assert_eq!(outline.area(), 57_850_462_800);
}

#[test]
fn bank_ring_holds_60_dummies_around_192_actives() {
    let grid = bank();
    // 18 x 14 units less 16 x 12 actives
    assert_eq!(grid.dummy_count(), 252 - 192);
    for index in 0..3 {
        assert_eq!(grid.units_of(index), 64);
    }
    // 64 units are four whole columns of 16: columns 1-4, 5-8 and 9-12
    for column in 1..13 {
        for row in 1..17 {
            assert_eq!(grid.owner(column, row), Some(((column - 1) / 4) as usize));
        }
    }
    for row in 0..18 {
        assert_eq!((grid.owner(0, row), grid.owner(13, row)), (None, None));
    }
}

#[test]
fn bank_unit_has_10_by_10_vmim() {
    let cell = bank().build().unwrap().flatten();
    // cuts between 0.52 + 0.42 and 14.38 - 0.94, a span of 12.5 um:
    // (12.5 - 0.42) / (0.42 + 0.84) + 1, rounded down
    assert_eq!(on(&cell, "Vmim").len(), 252 * 100);
    assert_eq!(on(&cell, "MIM").len(), 252);
}

#[test]
fn smallest_grid_widens_its_pitch_for_the_outlet() {
    let grid = grid(3, 3, 1, 1_145, &["Cap"]).unwrap();
    // plate max(TM1.a 1.64, 0.9 + 2 x 0.5) = 1.9, on the grid 1.905 around
    // 1.145; pitch max(1.745, 1.905 + 1.64, TM2.a + TM2.b 4.0)
    assert_eq!(grid.inset, -380);
    assert_eq!(grid.plate(0, 0).width(), 1_905);
    assert_eq!(grid.pitch, 4_000);
    let cell = grid.build().unwrap().flatten();
    let outline = cell.boundary.unwrap();
    // 2 x 4.0 + 1.145 + 2 x 1.65
    assert_eq!((outline.width(), outline.height()), (12_445, 12_445));
    assert_eq!(on(&cell, "Vmim").len(), 9);
    assert_eq!(cell.name, "capgrid_r3_c3_d1_s1p145_Cap");
}

// ------------------------------------------------------------ capacitance --
// cap_typ: 1.5 fF/um2 of area and 0.04 fF/um of perimeter.

#[test]
fn bank_capacitors_are_19_9986_pf_each() {
    let cmim = common::kit().cmim().unwrap();
    // 64 x (1.5 x 14.38^2 + 0.04 x 4 x 14.38) fF = 64 x 312.4774 fF
    for (cap, farads) in bank().capacitance(&cmim) {
        assert!((farads / 19.998_553_6e-12 - 1.0).abs() < 1e-9, "{cap}: {farads}");
    }
}

#[test]
fn bank_unit_side_is_the_closest_to_20_pf() {
    let cmim = common::kit().cmim().unwrap();
    let error = |side: i64| (64.0 * cmim.unit(side, side) - 20e-12).abs();
    // 14.375 gives 19.985 pF and 14.385 gives 20.012 pF
    assert!(error(14_380) < error(14_375));
    assert!(error(14_380) < error(14_385));
    assert!(error(14_380) < 0.002e-12);
}

#[test]
fn smallest_grid_is_one_unit_of_2_1497_ff() {
    let cmim = common::kit().cmim().unwrap();
    let found = grid(3, 3, 1, 1_145, &["Cap"]).unwrap().capacitance(&cmim);
    // 1.5 x 1.145^2 + 0.04 x 4 x 1.145 fF
    assert_eq!(found.len(), 1);
    assert!((found[0].1 / 2.149_737_5e-15 - 1.0).abs() < 1e-9, "{}", found[0].1);
}

// ----------------------------------------------------------------- limits --
#[test]
fn side_below_mim_a_and_area_below_mim_f_are_refused() {
    // 1.14 meets Mim.a, but 1.2996 um2 is under Mim.f 1.3 um2
    assert!(grid(3, 3, 1, 1_145, &["Cap"]).is_ok());
    let error = grid(3, 3, 1, 1_140, &["Cap"]).unwrap_err();
    assert!(error.to_string().contains("1.2996 um2"), "{error}");
    assert_eq!(rule_of(error), "Mim.f");
    assert_eq!(rule_of(grid(3, 3, 1, 1_135, &["Cap"]).unwrap_err()), "Mim.a");
}

#[test]
fn area_above_mim_g_is_refused() {
    // 75.0^2 is exactly 5625 um2
    assert!(grid(3, 3, 1, 75_000, &["Cap"]).is_ok());
    let error = grid(3, 3, 1, 75_005, &["Cap"]).unwrap_err();
    assert!(error.to_string().contains("above 5625 um2"), "{error}");
    assert_eq!(rule_of(error), "Mim.g");
}

#[test]
fn side_off_the_grid_is_refused() {
    assert!(matches!(grid(18, 14, 1, 14_382, &["CapA", "CapB1", "CapB2"]).unwrap_err(), Error::OffGrid { .. }));
}

#[test]
fn rows_and_columns_must_hold_the_rings_and_one_active() {
    assert!(grid(3, 3, 1, 2_000, &["Cap"]).is_ok());
    assert!(grid(5, 5, 2, 2_000, &["Cap"]).is_ok());
    for (rows, columns, dummies) in [(2, 3, 1), (3, 2, 1), (4, 5, 2), (5, 4, 2)] {
        let error = grid(rows, columns, dummies, 2_000, &["Cap"]).unwrap_err();
        assert_eq!(rule_of(error), "pitchbank capgrid range", "{rows} x {columns}, {dummies} rings");
    }
    assert_eq!(rule_of(grid(0, 3, 0, 2_000, &["Cap"]).unwrap_err()), "pitchbank capgrid range");
}

// One row or one column is the least grid, and no grid drawn elsewhere has
// one, so these cases hold the lower end of the range.
#[test]
fn one_row_of_three_units_without_dummies_is_drawn() {
    let grid = grid(1, 3, 0, 2_000, &["CapA", "CapB1", "CapB2"]).unwrap();
    assert_eq!((grid.rows, grid.columns, grid.dummy_count()), (1, 3, 0));
    for index in 0..3 {
        assert_eq!((grid.units_of(index), grid.owner(index as u32, 0)), (1, Some(index)));
    }
    let cell = grid.build().unwrap().flatten();
    assert_eq!(cell.name, "capgrid_r1_c3_d0_s2p0");
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(ports, ["CapA", "CapB1", "CapB2", "VSS"]);
    let units: Vec<(&str, &str)> =
        cell.capacitors.iter().map(|unit| (unit.plus.as_str(), unit.minus.as_str())).collect();
    assert_eq!(units, [("CapA", "VSS"), ("CapB1", "VSS"), ("CapB2", "VSS")]);
    assert_eq!(on(&cell, "MIM").len(), 3);
    assert!(on(&cell, "TopVia1").is_empty());
    let pins: Vec<(&str, &str)> = cell.pins.iter().map(|pin| (pin.port.as_str(), pin.layer)).collect();
    assert_eq!(pins, [("VSS", "Metal5"), ("CapA", "TopMetal2"), ("CapB1", "TopMetal2"), ("CapB2", "TopMetal2")]);
}

#[test]
fn one_row_of_three_units_of_one_capacitor_is_joined() {
    let cell = grid(1, 3, 0, 2_000, &["Cap"]).unwrap().build().unwrap().flatten();
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(ports, ["Cap", "VSS"]);
    assert_eq!(cell.capacitors.len(), 3);
    assert!(cell.capacitors.iter().all(|unit| (unit.plus.as_str(), unit.minus.as_str()) == ("Cap", "VSS")));
    assert_eq!(pieces(&on_net(&cell, "TopMetal1", "Cap")), 1);
}

#[test]
fn one_column_of_three_units_is_drawn() {
    let cell = grid(3, 1, 0, 2_000, &["Cap"]).unwrap().build().unwrap().flatten();
    assert_eq!(cell.name, "capgrid_r3_c1_d0_s2p0_Cap");
    assert_eq!(on(&cell, "MIM").len(), 3);
    assert_eq!(pieces(&on_net(&cell, "TopMetal1", "Cap")), 1);
}

#[test]
fn rows_and_columns_start_at_1() {
    assert!(grid(1, 1, 0, 2_000, &["Cap"]).is_ok());
    for (rows, columns, what) in [(0, 3, "rows"), (3, 0, "columns")] {
        let error = grid(rows, columns, 0, 2_000, &["Cap"]).unwrap_err();
        assert_eq!(error.to_string(), format!("rule pitchbank capgrid range: capgrid {what} is 0, outside 1 to 32"));
    }
}

#[test]
fn rows_and_columns_end_at_32() {
    let max = GRID_SIDE_MAX;
    assert!(grid(max, max, 1, 2_000, &["Cap"]).is_ok());
    assert_eq!(rule_of(grid(max + 1, 3, 1, 2_000, &["Cap"]).unwrap_err()), "pitchbank capgrid range");
    assert_eq!(rule_of(grid(3, max + 1, 1, 2_000, &["Cap"]).unwrap_err()), "pitchbank capgrid range");
}

#[test]
fn dummy_rings_end_at_4() {
    let side = 2 * DUMMY_RINGS_MAX + 1;
    assert!(grid(side, side, DUMMY_RINGS_MAX, 2_000, &["Cap"]).is_ok());
    let error = grid(side + 2, side + 2, DUMMY_RINGS_MAX + 1, 2_000, &["Cap"]).unwrap_err();
    assert_eq!(rule_of(error), "pitchbank dummy ring range");
}

#[test]
fn actives_must_split_evenly() {
    // 192 actives among 5
    let error = grid(18, 14, 1, 14_380, &["A", "B", "C", "D", "E"]).unwrap_err();
    assert!(error.to_string().contains("192 active units do not split evenly among 5"), "{error}");
}

#[test]
fn bad_cap_lists_are_refused() {
    let cases: [&[&str]; 7] = [
        &["CapA", "", "CapB"],
        &["CapA", "capa"],
        &["CapA", "vss"],
        &["1Cap"],
        &["Cap-A"],
        &[],
        &["A", "B", "C", "D", "E", "F", "G", "H", "I"],
    ];
    for caps in cases {
        let error = grid(18, 14, 1, 14_380, caps).unwrap_err();
        assert!(matches!(&error, Error::BadValue { what, .. } if what == "capgrid caps"), "{caps:?}: {error}");
    }
    let eight = ["A", "B", "C", "D", "E", "F", "G", "H"];
    assert_eq!(eight.len(), CAPACITORS_MAX);
    assert!(grid(10, 10, 1, 2_000, &eight).is_ok());
}

#[test]
fn capacitors_that_share_their_only_column_are_refused() {
    // one active column of three units for three capacitors
    let error = grid(5, 3, 1, 2_000, &["CapA", "CapB1", "CapB2"]).unwrap_err();
    assert!(error.to_string().contains("CapB1 has no column left"), "{error}");
}

// ------------------------------------------------------------------ views --
#[test]
fn runs_snake_up_and_down_the_columns() {
    // 3 x 4 actives, four units each: up column 1, down column 2, up column 3
    let grid = grid(5, 6, 1, 3_000, &["CapA", "CapB1", "CapB2"]).unwrap();
    let mut owners: BTreeMap<usize, Vec<(u32, u32)>> = BTreeMap::new();
    for column in 0..6 {
        for row in 0..5 {
            if let Some(index) = grid.owner(column, row) {
                owners.entry(index).or_default().push((column, row));
            }
        }
    }
    assert_eq!(owners[&0], [(1, 1), (1, 2), (1, 3), (2, 3)]);
    assert_eq!(owners[&1], [(2, 1), (2, 2), (3, 1), (3, 2)]);
    assert_eq!(owners[&2], [(3, 3), (4, 1), (4, 2), (4, 3)]);
    assert_eq!(grid.outlets(), [(1, 3), (2, 2), (3, 3)]);

    let cell = grid.build().unwrap().flatten();
    for cap in &grid.caps {
        assert_eq!(pieces(&on_net(&cell, "TopMetal1", cap)), 1, "{cap} is one piece of TopMetal1");
    }
}

#[test]
fn dummies_tie_their_top_plate_to_the_sheet_and_actives_do_not() {
    for grid in [bank(), grid(7, 8, 2, 5_000, &["CapA", "CapB"]).unwrap()] {
        let cell = grid.build().unwrap().flatten();
        let band = on_net(&cell, "TopMetal1", "VSS");
        let sheet = on(&cell, "Metal5").into_iter().reduce(|all, rect| all.union(&rect)).unwrap();
        let ties = on(&cell, "TopVia1");
        let mims = on(&cell, "MIM");
        assert!(!ties.is_empty());
        let outer = band.iter().copied().reduce(|all, rect| all.union(&rect)).unwrap();
        let (ring, shift) = (grid.dummies - 1, grid.margin());
        let low = grid.plate(ring, ring).shift(shift, shift);
        let high = grid.plate(grid.columns - 1 - ring, grid.rows - 1 - ring).shift(shift, shift);
        let hole = Rect::new(low.x1, low.y1, high.x0, high.y0);
        for tie in &ties {
            assert!(outer.contains(&tie.grow(grid.rules().tv1_d)) && !hole.overlaps(tie), "TopVia1 under the band");
            assert!(sheet.grow(-grid.rules().tv1_c).contains(tie), "TopVia1 on the sheet");
            assert!(mims.iter().all(|mim| !mim.overlaps(tie)), "TopVia1 off every MIM");
        }
        assert_eq!(pieces(&band), 1, "the band is one piece");
        for cap in &grid.caps {
            let plates = on_net(&cell, "TopMetal1", cap);
            assert!(ties.iter().all(|tie| plates.iter().all(|plate| !touch(plate, tie))), "{cap} touches no TopVia1");
        }

        // every MIM under TopMetal1 of the net that the declaration gives it
        let shift = grid.margin();
        for column in 0..grid.columns {
            for row in 0..grid.rows {
                let mim = grid.mim(column, row).shift(shift, shift);
                assert!(mims.contains(&mim));
                let net = grid.net(column, row);
                let over: Vec<_> = cell.shapes.iter().filter(|s| s.layer == "TopMetal1" && s.rect.overlaps(&mim)).collect();
                assert!(!over.is_empty() && over.iter().all(|s| s.net.as_deref() == Some(net)), "{column}, {row}");
                let capacitor = &cell.capacitors[(column * grid.rows + row) as usize];
                assert_eq!((capacitor.plus.as_str(), capacitor.minus.as_str()), (net, "VSS"));
            }
        }
    }
}

#[test]
fn plates_of_different_nets_keep_tm1_b_and_mims_keep_mim_b() {
    let grid = grid(6, 7, 1, 5_000, &["CapA", "CapB"]).unwrap();
    let r = grid.rules().clone();
    let cell = grid.build().unwrap().flatten();
    let metal: Vec<_> = cell.shapes.iter().filter(|s| s.layer == "TopMetal1").collect();
    for one in &metal {
        for other in &metal {
            if one.net != other.net {
                assert!(one.rect.clear_of(&other.rect, r.tm1_b), "{one:?} {other:?}");
            }
        }
    }
    let mims = on(&cell, "MIM");
    for (at, one) in mims.iter().enumerate() {
        for other in &mims[at + 1..] {
            assert!(one.clear_of(other, r.mim_b));
        }
        let sheet = on(&cell, "Metal5").into_iter().reduce(|all, rect| all.union(&rect)).unwrap();
        assert!(sheet.contains(&one.grow(r.mim_c)), "Mim.c");
    }
}

#[test]
fn every_shape_is_on_the_grid_and_inside_the_boundary() {
    let cells = [
        bank().build().unwrap().flatten(),
        grid(3, 3, 1, 1_145, &["Cap"]).unwrap().build().unwrap().flatten(),
        grid(4, 4, 0, 75_000, &["X", "Y"]).unwrap().build().unwrap().flatten(),
        grid(9, 9, 4, 3_335, &["Cap"]).unwrap().build().unwrap().flatten(),
    ];
    for cell in cells {
        let outline = cell.boundary.unwrap();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(5), "{} {:?}", cell.name, shape);
            assert!(outline.contains(&shape.rect), "{} {:?}", cell.name, shape);
        }
    }
}

#[test]
fn spice_places_one_unit_subcircuit_per_unit_top_plate_first() {
    let cell = bank().build().unwrap();
    let text = views::spice::render(&cell);
    let lines: Vec<&str> = text.lines().collect();
    // the dummy first, as unit 0 is one
    assert_eq!(lines[1], ".subckt capgrid_r18_c14_d1_s14p38_dummy PLUS MINUS");
    assert_eq!(lines[2], "XC PLUS MINUS cap_cmim w=14.38u l=14.38u");
    assert_eq!(lines[4], ".subckt capgrid_r18_c14_d1_s14p38_unit PLUS MINUS");
    assert_eq!(lines[5], lines[2]);
    assert_eq!(lines[7], ".subckt capgrid_r18_c14_d1_s14p38 CapA CapB1 CapB2 VSS");
    // column 0 is dummies; column 1 starts with a dummy at row 0
    assert_eq!(lines[8], "XC0 VSS VSS capgrid_r18_c14_d1_s14p38_dummy");
    assert_eq!(lines[8 + 19], "XC19 CapA VSS capgrid_r18_c14_d1_s14p38_unit");
    assert_eq!(lines.iter().filter(|line| line.contains(" cap_cmim ")).count(), 2);
    assert_eq!(lines.iter().filter(|line| line.ends_with("_unit") && line.starts_with("XC")).count(), 192);
    assert_eq!(lines.iter().filter(|line| line.ends_with("_dummy") && line.starts_with("XC")).count(), 60);
    assert_eq!(lines.iter().filter(|line| line.starts_with("XC") && line.contains(" CapB2 VSS ")).count(), 64);
    assert!(!text.contains("m="));
}

#[test]
fn pins_are_capacitors_on_topmetal2_then_vss_on_metal5() {
    let grid = bank();
    let cell = grid.build().unwrap().flatten();
    let outline = cell.boundary.unwrap();
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(ports, ["CapA", "CapB1", "CapB2", "VSS"]);
    for pin in &cell.pins {
        if pin.port == "VSS" {
            // the bottom margin of the sheet, inside the band's 1.65 um
            assert_eq!((pin.layer, pin.rect.y0, pin.rect.height()), ("Metal5", 1_650 - 1_330, 1_330));
        } else {
            assert_eq!((pin.layer, pin.rect.y1), ("TopMetal2", outline.y1), "{} on the top edge", pin.port);
        }
    }
    let lef = views::lef::render(&cell).unwrap();
    assert!(lef.contains("SIZE 212.42 BY 272.34"), "{lef}");
}

// ----------------------------------------------------------- command line --
fn pitchbank(arguments: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pitchbank")).args(arguments).arg("--out").arg(out).output().unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

const BANK: [&str; 12] =
    ["prim", "capgrid", "--unit", "cap_cmim", "--rows", "18", "--cols", "14", "--dummies", "1", "--unit-um", "14.38"];

#[test]
fn capgrid_writes_three_views_named_by_size() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let output = pitchbank(&BANK, &out);
    assert!(output.status.success(), "{}", stderr(&output));
    for extension in ["spice", "gds", "lef"] {
        assert!(out.join(format!("capgrid_r18_c14_d1_s14p38.{extension}")).is_file(), "{extension}");
    }
}

#[test]
fn one_row_grid_writes_three_views() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let mut arguments = BANK.to_vec();
    arguments[5] = "1";
    arguments[7] = "3";
    arguments[9] = "0";
    arguments[11] = "2.0";
    let output = pitchbank(&arguments, &out);
    assert!(output.status.success(), "{}", stderr(&output));
    let spice = std::fs::read_to_string(out.join("capgrid_r1_c3_d0_s2p0.spice")).unwrap();
    assert!(spice.contains(".subckt capgrid_r1_c3_d0_s2p0 CapA CapB1 CapB2 VSS\n"), "{spice}");
    let units = spice.lines().filter(|line| line.starts_with("XC") && line.ends_with(" capgrid_r1_c3_d0_s2p0_unit"));
    assert_eq!(units.count(), 3);
    for extension in ["gds", "lef"] {
        assert!(out.join(format!("capgrid_r1_c3_d0_s2p0.{extension}")).is_file(), "{extension}");
    }
}

#[test]
fn a_bad_caps_list_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let mut arguments = BANK.to_vec();
    arguments.extend(["--caps", "CapA,CapB1,CapA"]);
    let output = pitchbank(&arguments, &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("'CapA' is named twice"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn a_large_unit_names_mim_g_and_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let mut arguments = BANK.to_vec();
    arguments[11] = "75.005";
    let output = pitchbank(&arguments, &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("rule Mim.g"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn capgrid_with_nokit_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("prim");
    let mut arguments = BANK.to_vec();
    arguments.extend(["--kit", "nokit"]);
    let output = pitchbank(&arguments, &out);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nokit"), "{}", stderr(&output));
    assert!(!out.exists());
}
