// ============================================================================
// prim/capgrid.rs          cap_cmim unit grid inside dummy rings
// ============================================================================

use std::collections::BTreeSet;

use crate::cell::{Capacitor, Cell, Direction};
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, um2, um_tag, Length, Nm, Rect};
use crate::kit::{Cmim, Kit};
use crate::prim::{below, on_grid};

// The generator's own ranges, not kit rules
pub const GRID_SIDE_MAX: u32 = 32;
pub const DUMMY_RINGS_MAX: u32 = 4;
pub const CAPACITORS_MAX: usize = 8;

pub const DEFAULT_CAPS: [&str; 3] = ["CapA", "CapB1", "CapB2"];

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapGridSize {
    pub rows: u32,
    pub columns: u32,
    pub dummies: u32,
    pub side: Length,
    pub caps: Vec<String>,
}

// Every bottom plate is one Metal5 sheet on VSS. Dummy plates merge into one
// TopMetal1 band, tied to the sheet by TopVia1 beyond the outer MIM edge.
#[derive(Clone, Debug)]
pub struct CapGrid {
    rules: Rules,
    pub rows: u32,
    pub columns: u32,
    pub dummies: u32,
    pub side: Nm,
    pub caps: Vec<String>,
    pub pitch: Nm,
    // Plate edge inside the MIM edge, negative where the plate overhangs
    pub inset: Nm,
    owner: Vec<Vec<Option<usize>>>,
    outlets: Vec<(u32, u32)>,
}

impl CapGrid {
    pub fn new(kit: &Kit, size: CapGridSize) -> Result<CapGrid> {
        let rules = Rules::from_kit(kit)?;
        check_caps(&size.caps)?;
        check_count("pitchbank dummy ring range", "capgrid dummies", size.dummies, 0, DUMMY_RINGS_MAX)?;
        for (what, count, line) in [("capgrid rows", size.rows, "row"), ("capgrid columns", size.columns, "column")] {
            check_count("pitchbank capgrid range", what, count, 1, GRID_SIDE_MAX)?;
            let least = 2 * size.dummies + 1;
            if count < least {
                return Err(Error::CountRule {
                    rule: "pitchbank capgrid range".to_string(),
                    what: what.to_string(),
                    value: count.to_string(),
                    relation: "below",
                    limit: format!(
                        "{least}, which holds {} dummy ring{} on each side and one active {line}",
                        size.dummies,
                        if size.dummies == 1 { "" } else { "s" }
                    ),
                });
            }
        }
        let side = check_side(&rules, size.side)?;

        let active_rows = size.rows - 2 * size.dummies;
        let active_columns = size.columns - 2 * size.dummies;
        let actives = (active_rows * active_columns) as usize;
        if !actives.is_multiple_of(size.caps.len()) {
            return Err(Error::BadValue {
                what: "capgrid caps".to_string(),
                reason: format!("{actives} active units do not split evenly among {} capacitors", size.caps.len()),
            });
        }

        // Plates are inset so that plates of different nets are TM1.b apart
        // at the Mim.b pitch. Small units get a wider plate, which must
        // still land a TopVia2, and a wider pitch.
        let plate_least = rules.tm1_a.max(rules.tv2_a + 2 * rules.tv2_c).max(rules.tv1_a + 2 * rules.tv1_d);
        let mut inset = snap_up((rules.tm1_b - rules.mim_b) / 2, rules.grid);
        if side - 2 * inset < plate_least {
            inset = snap_down((side - plate_least) / 2, rules.grid);
        }
        let plate = side - 2 * inset;
        let overhang = (-inset).max(0);
        let pitch = (side + rules.mim_b)
            .max(plate + rules.tm1_b)
            .max(strip_width(&rules) + rules.tm2_b)
            .max(side + overhang + rules.mim_e);

        let mut grid = CapGrid {
            rules,
            rows: size.rows,
            columns: size.columns,
            dummies: size.dummies,
            side,
            caps: size.caps,
            pitch,
            inset,
            owner: vec![vec![None; size.rows as usize]; size.columns as usize],
            outlets: Vec::new(),
        };
        grid.assign(active_rows, active_columns);
        grid.outlets = grid.choose_outlets()?;
        Ok(grid)
    }

    pub fn name(&self) -> String {
        let mut name = format!("capgrid_r{}_c{}_d{}_s{}", self.rows, self.columns, self.dummies, um_tag(self.side));
        if self.caps != DEFAULT_CAPS {
            name += &format!("_{}", self.caps.join("_"));
        }
        name
    }

    pub fn rules(&self) -> &Rules {
        &self.rules
    }

    // ---------------------------------------------------------- assignment --
    // Actives are taken column by column, up the first active column, down
    // the next and so on, and each capacitor gets the next run of its share.
    // A share of whole columns gives each capacitor whole columns, and any
    // run is a chain of abutting units that TopMetal1 can join.
    fn assign(&mut self, active_rows: u32, active_columns: u32) {
        let share = (active_rows * active_columns) as usize / self.caps.len();
        let mut index = 0;
        for step in 0..active_columns {
            for climb in 0..active_rows {
                let row = if step % 2 == 0 { climb } else { active_rows - 1 - climb };
                let (column, row) = (self.dummies + step, self.dummies + row);
                self.owner[column as usize][row as usize] = Some(index / share);
                index += 1;
            }
        }
    }

    // The capacitor of an active unit, None for a dummy
    pub fn owner(&self, column: u32, row: u32) -> Option<usize> {
        self.owner[column as usize][row as usize]
    }

    pub fn net(&self, column: u32, row: u32) -> &str {
        match self.owner(column, row) {
            Some(index) => &self.caps[index],
            None => "VSS",
        }
    }

    pub fn units_of(&self, index: usize) -> usize {
        self.owner.iter().flatten().filter(|owner| **owner == Some(index)).count()
    }

    pub fn dummy_count(&self) -> usize {
        self.owner.iter().flatten().filter(|owner| owner.is_none()).count()
    }

    // Each capacitor leaves on TopMetal2 from its top unit in a column of its
    // own. Columns are handed out left to right, and a capacitor that has no
    // column left is refused.
    fn choose_outlets(&self) -> Result<Vec<(u32, u32)>> {
        let mut outlets: Vec<(u32, u32)> = Vec::new();
        for index in 0..self.caps.len() {
            let columns: BTreeSet<u32> = (0..self.columns)
                .filter(|column| (0..self.rows).any(|row| self.owner(*column, row) == Some(index)))
                .collect();
            let taken = outlets.last().map(|(column, _)| *column);
            let Some(&column) = columns.iter().find(|column| taken.is_none_or(|taken| **column > taken)) else {
                return Err(Error::BadValue {
                    what: "capgrid caps".to_string(),
                    reason: format!(
                        "{} has no column left to leave the grid in, because {} already leaves from its only column",
                        self.caps[index],
                        self.caps[index - 1]
                    ),
                });
            };
            let row = (0..self.rows).filter(|row| self.owner(column, *row) == Some(index)).max().unwrap_or(0);
            outlets.push((column, row));
        }
        Ok(outlets)
    }

    pub fn outlets(&self) -> &[(u32, u32)] {
        &self.outlets
    }

    // Each capacitor at cap_typ, in farads
    pub fn capacitance(&self, cmim: &Cmim) -> Vec<(String, f64)> {
        let unit = cmim.unit(self.side, self.side);
        self.caps.iter().enumerate().map(|(index, cap)| (cap.clone(), self.units_of(index) as f64 * unit)).collect()
    }

    // ------------------------------------------------------------ geometry --
    pub fn mim(&self, column: u32, row: u32) -> Rect {
        let (x, y) = (column as Nm * self.pitch, row as Nm * self.pitch);
        Rect::new(x, y, x + self.side, y + self.side)
    }

    pub fn plate(&self, column: u32, row: u32) -> Rect {
        self.mim(column, row).grow(-self.inset)
    }

    // Outline of every MIM of the grid
    pub fn mim_outline(&self) -> Rect {
        self.mim(0, 0).union(&self.mim(self.columns - 1, self.rows - 1))
    }

    // TopVia1 of the band stands Mim.c and a Metal5 space (Mn.b) beyond the
    // outer MIM edge, as if on a Metal5 of its own. That keeps it 1.17 um
    // from every Vmim, the kit's Magic rule, which KLayout does not check.
    pub fn tie_offset(&self) -> Nm {
        self.rules.mim_c + self.rules.m5_b
    }

    // TopMetal1 of the dummy band beyond the outer MIM edge
    pub fn frame(&self) -> Nm {
        self.tie_offset() + self.rules.tv1_a + self.rules.tv1_d
    }

    // Metal5 beyond the outer MIM edge
    pub fn sheet_margin(&self) -> Nm {
        let r = &self.rules;
        if self.dummies == 0 {
            r.mim_c
        } else {
            r.mim_c.max(self.tie_offset() + r.tv1_a + r.tv1_c)
        }
    }

    // Edge of the drawing beyond the outer MIM edge
    pub fn margin(&self) -> Nm {
        if self.dummies == 0 {
            self.sheet_margin().max(-self.inset)
        } else {
            self.frame()
        }
    }

    // Vmim cuts of one unit, spaced 0.84 um as in the kit's cmim PCell, where
    // the value is a literal. It is taken here as twice TV1.b, and Magic's
    // cifin merges cuts this close into one contact.
    fn vmim_cuts(&self, column: u32, row: u32) -> Vec<Rect> {
        let r = &self.rules;
        let mim = self.mim(column, row);
        let margin = r.mim_d.max(self.inset + r.tv1_d);
        let xs = r.cuts(mim.x0 + margin, mim.x1 - margin, r.tv1_a, 2 * r.tv1_b);
        let ys = r.cuts(mim.y0 + margin, mim.y1 - margin, r.tv1_a, 2 * r.tv1_b);
        ys.iter().flat_map(|y| xs.iter().map(move |x| Rect::new(*x, *y, *x + r.tv1_a, *y + r.tv1_a))).collect()
    }

    // --------------------------------------------------------------- build --
    pub fn build(&self) -> Result<Cell> {
        let r = &self.rules;
        let mut cell = Cell::new(&self.name());
        for cap in &self.caps {
            cell.port(cap, Direction::InOut);
        }
        cell.port("VSS", Direction::Ground);

        // one cap_cmim per unit, up each column from the lower left
        for column in 0..self.columns {
            for row in 0..self.rows {
                let name = format!("C{}", column * self.rows + row);
                cell.capacitor(Capacitor::cmim(&name, self.net(column, row), "VSS", self.side, self.side));
            }
        }

        // units
        for column in 0..self.columns {
            for row in 0..self.rows {
                cell.draw("MIM", self.mim(column, row), None);
                let cuts = self.vmim_cuts(column, row);
                if cuts.is_empty() {
                    return Err(Error::BadValue {
                        what: format!("cell {}", cell.name),
                        reason: "no room for a Vmim inside Mim.d".to_string(),
                    });
                }
                for cut in cuts {
                    cell.draw("Vmim", cut, None);
                }
                if let Some(index) = self.owner(column, row) {
                    cell.draw("TopMetal1", self.plate(column, row), Some(&self.caps[index]));
                }
            }
        }

        // plates of one capacitor joined across the gaps
        for column in 0..self.columns {
            for row in 0..self.rows {
                let Some(index) = self.owner(column, row) else {
                    continue;
                };
                let same = |c: u32, r: u32| c < self.columns && r < self.rows && self.owner(c, r) == Some(index);
                let here = self.plate(column, row);
                let net = Some(self.caps[index].as_str());
                if same(column + 1, row) {
                    let right = self.plate(column + 1, row);
                    cell.draw("TopMetal1", Rect::new(here.x1, here.y0, right.x0, here.y1), net);
                }
                if same(column, row + 1) {
                    let above = self.plate(column, row + 1);
                    cell.draw("TopMetal1", Rect::new(here.x0, here.y1, here.x1, above.y0), net);
                }
                if same(column + 1, row) && same(column, row + 1) && same(column + 1, row + 1) {
                    let corner = self.plate(column + 1, row + 1);
                    cell.draw("TopMetal1", Rect::new(here.x1, here.y1, corner.x0, corner.y0), net);
                }
            }
        }

        // Metal5 sheet, its bottom margin held apart as the VSS pin
        let outline = self.mim_outline();
        let sheet = outline.grow(self.sheet_margin());
        let vss_pin = Rect::new(sheet.x0, sheet.y0, sheet.x1, outline.y0);
        cell.draw("Metal5", vss_pin, Some("VSS"));
        cell.draw("Metal5", Rect::new(sheet.x0, outline.y0, sheet.x1, sheet.y1), Some("VSS"));
        cell.pin("VSS", "Metal5", vss_pin);

        if self.dummies > 0 {
            self.draw_band(&mut cell, &outline);
        }

        // outlets
        let width = strip_width(r);
        let top = outline.y1 + self.margin();
        for (index, (column, row)) in self.outlets.iter().enumerate() {
            let plate = self.plate(*column, *row);
            let left = plate.x0 + snap_down((plate.width() - r.tv2_a) / 2, r.grid);
            let cuts = r.cuts(plate.y0 + r.tv2_c, plate.y1 - r.tv2_c, r.tv2_a, r.tv2_b);
            for y in &cuts {
                cell.draw("TopVia2", Rect::new(left, *y, left + r.tv2_a, *y + r.tv2_a), None);
            }
            let strip_left = left - snap_down((width - r.tv2_a) / 2, r.grid);
            let bottom = plate.y0.min(cuts.first().copied().unwrap_or(plate.y0) - r.tv2_d);
            let pin = Rect::new(strip_left, (top - width).max(bottom), strip_left + width, top);
            let net = Some(self.caps[index].as_str());
            if pin.y0 > bottom {
                cell.draw("TopMetal2", Rect::new(strip_left, bottom, strip_left + width, pin.y0), net);
            }
            cell.draw("TopMetal2", pin, net);
            cell.pin(&self.caps[index], "TopMetal2", pin);
        }
        cell.finish()
    }

    // TopMetal1 over every dummy ring and out to a frame of TopVia1 down to
    // the sheet. Its inner edge is the inner edge of the innermost dummy
    // plates.
    fn draw_band(&self, cell: &mut Cell, outline: &Rect) {
        let r = &self.rules;
        let outer = outline.grow(self.frame());
        let ring = self.dummies - 1;
        let inner_low = self.plate(ring, ring);
        let inner_high = self.plate(self.columns - 1 - ring, self.rows - 1 - ring);
        let hole = Rect::new(inner_low.x1, inner_low.y1, inner_high.x0, inner_high.y0);
        for side in [
            Rect::new(outer.x0, outer.y0, outer.x1, hole.y0),
            Rect::new(outer.x0, hole.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, hole.y0, hole.x0, hole.y1),
            Rect::new(hole.x1, hole.y0, outer.x1, hole.y1),
        ] {
            cell.draw("TopMetal1", side, Some("VSS"));
        }

        // TopVia1 along the bottom and top, then up the sides between them
        let offset = self.tie_offset();
        let (low, high) = (outline.y0 - offset - r.tv1_a, outline.y1 + offset);
        for x in r.cuts(outer.x0 + r.tv1_d, outer.x1 - r.tv1_d, r.tv1_a, r.tv1_b) {
            for y in [low, high] {
                cell.draw("TopVia1", Rect::new(x, y, x + r.tv1_a, y + r.tv1_a), None);
            }
        }
        let (left, right) = (outline.x0 - offset - r.tv1_a, outline.x1 + offset);
        for y in r.cuts(low + r.tv1_a + r.tv1_b, high - r.tv1_b, r.tv1_a, r.tv1_b) {
            for x in [left, right] {
                cell.draw("TopVia1", Rect::new(x, y, x + r.tv1_a, y + r.tv1_a), None);
            }
        }
    }
}

// TopMetal2 strip that holds one column of TopVia2
pub fn strip_width(r: &Rules) -> Nm {
    r.tm2_a.max(r.tv2_a + 2 * r.tv2_d)
}

// ----------------------------------------------------------------- checks --
fn check_count(rule: &str, what: &str, value: u32, least: u32, most: u32) -> Result<u32> {
    if value < least || value > most {
        return Err(Error::CountRule {
            rule: rule.to_string(),
            what: what.to_string(),
            value: value.to_string(),
            relation: "outside",
            limit: format!("{least} to {most}"),
        });
    }
    Ok(value)
}

fn check_side(r: &Rules, side: Length) -> Result<Nm> {
    let what = "capgrid unit side";
    on_grid(r, what, side.0)?;
    if side.0 < r.mim_a {
        return Err(below("Mim.a", what, side.0, r.mim_a));
    }
    let area = side.0 as i128 * side.0 as i128;
    let area_rule = |rule: &str, relation: &'static str, limit: i128| Error::AreaRule {
        rule: rule.to_string(),
        what: "capgrid unit area".to_string(),
        value: um2(area),
        relation,
        limit: um2(limit),
    };
    if area < r.mim_f {
        return Err(area_rule("Mim.f", "below", r.mim_f));
    }
    if area > r.mim_g {
        return Err(area_rule("Mim.g", "above", r.mim_g));
    }
    Ok(side.0)
}

// Names become nets and ports, so they must be SPICE names that differ from
// each other and from VSS in any case.
fn check_caps(caps: &[String]) -> Result<()> {
    let fault = |reason: String| Error::BadValue { what: "capgrid caps".to_string(), reason };
    if caps.is_empty() || caps.len() > CAPACITORS_MAX {
        return Err(fault(format!("{} capacitors named, where 1 to {CAPACITORS_MAX} are drawn", caps.len())));
    }
    let mut seen = BTreeSet::new();
    for cap in caps {
        let mut characters = cap.chars();
        let starts = characters.next().is_some_and(|first| first.is_ascii_alphabetic());
        if !starts || !characters.all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(fault(format!("'{cap}' is not a name of a letter followed by letters, digits or _")));
        }
        if cap.eq_ignore_ascii_case("VSS") {
            return Err(fault("VSS is the bottom plate and can't name a capacitor".to_string()));
        }
        if !seen.insert(cap.to_ascii_lowercase()) {
            return Err(fault(format!("'{cap}' is named twice")));
        }
    }
    Ok(())
}
