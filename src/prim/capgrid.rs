// ============================================================================
// prim/capgrid.rs          cap_cmim unit grid inside dummy rings
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::rc::Rc;

use crate::cell::{Capacitor, Cell, Direction};
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, um2, um_tag, Length, Nm, Rect, Transform};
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

// One capacitor of an assigned grid, with the nets of its top plate (plus)
// and of its bottom plate (minus).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GridCap {
    pub name: String,
    pub plus: String,
    pub minus: String,
}

impl GridCap {
    pub fn new(name: &str, plus: &str, minus: &str) -> GridCap {
        GridCap { name: name.to_string(), plus: plus.to_string(), minus: minus.to_string() }
    }
}

// Plates of one top net are joined across every gap over their whole width
// (Full), or by strips of TM1.a up each column and along the middle active
// row (Spine), which keeps the wiring of a sensitive top net small.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Joins {
    Full,
    Spine,
}

// The bottom plates are one Metal5 sheet on VSS, or, once a capacitor has
// another bottom net, one Metal5 pad per unit with the units of a column
// joined where their bottom nets agree. Dummy plates merge into one
// TopMetal1 band, tied to VSS Metal5 by TopVia1 beyond the outer MIM edge.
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
    plus: Vec<String>,
    minus: Vec<String>,
    joins: Joins,
    bus_row: Option<u32>,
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

        let (inset, pitch) = spacing(&rules, side, rules.mim_b);
        let mut grid = CapGrid {
            rules,
            rows: size.rows,
            columns: size.columns,
            dummies: size.dummies,
            side,
            plus: size.caps.clone(),
            minus: vec!["VSS".to_string(); size.caps.len()],
            caps: size.caps,
            pitch,
            inset,
            owner: vec![vec![None; size.rows as usize]; size.columns as usize],
            outlets: Vec::new(),
            joins: Joins::Full,
            bus_row: None,
        };
        grid.assign(active_rows, active_columns);
        grid.outlets = grid.choose_outlets()?;
        Ok(grid)
    }

    // A grid whose active units are handed out by the caller: active[c][r]
    // is the capacitor of active column c, row r, counted from the lower
    // left. One bottom net besides VSS is allowed. Its units are gathered
    // on one Metal4 bus under a single active row, so every vertical run of
    // them must cross that row, and every run of VSS units must reach the
    // dummy ring.
    pub fn assigned(kit: &Kit, side: Length, dummies: u32, caps: Vec<GridCap>, active: &[Vec<usize>]) -> Result<CapGrid> {
        let rules = Rules::from_kit(kit)?;
        let names: Vec<String> = caps.iter().map(|cap| cap.name.clone()).collect();
        check_caps(&names)?;
        check_nets(&caps)?;
        check_count("pitchbank dummy ring range", "capgrid dummies", dummies, 0, DUMMY_RINGS_MAX)?;
        let active_columns = active.len() as u32;
        let active_rows = active.first().map_or(0, |column| column.len()) as u32;
        let fault = |reason: String| Error::BadValue { what: "capgrid assignment".to_string(), reason };
        if active.iter().any(|column| column.len() as u32 != active_rows) {
            return Err(fault("columns differ in length".to_string()));
        }
        let (columns, rows) = (active_columns + 2 * dummies, active_rows + 2 * dummies);
        for (what, count) in [("capgrid rows", rows), ("capgrid columns", columns)] {
            check_count("pitchbank capgrid range", what, count, 2 * dummies + 1, GRID_SIDE_MAX)?;
        }
        let side = check_side(&rules, side)?;
        for (index, cap) in caps.iter().enumerate() {
            if !active.iter().flatten().any(|owner| *owner == index) {
                return Err(fault(format!("{} has no unit", cap.name)));
            }
        }
        if let Some(owner) = active.iter().flatten().find(|owner| **owner >= caps.len()) {
            return Err(fault(format!("unit of capacitor {owner}, where {} are named", caps.len())));
        }

        let split = caps.iter().any(|cap| cap.minus != "VSS");
        if split && dummies == 0 {
            return Err(Error::BadValue {
                what: "capgrid dummies".to_string(),
                reason: "a grid with a bottom net other than VSS needs a dummy ring to carry VSS".to_string(),
            });
        }
        let gap = if split { 2 * rules.mim_c + bottom_space(&rules, side, dummies) } else { rules.mim_b };
        let (inset, pitch) = spacing(&rules, side, gap);

        // Extraction puts the fringe of a plate edge over the bottom plate's
        // Mim.c margin on the top net, so the plates shrink to the least
        // that lands a TopVia2. On 5 um units that took the tap's wiring
        // from 56 fF to 32 fF.
        let inset = inset.max(snap_down((side - plate_least(&rules)) / 2, rules.grid));

        let mut owner = vec![vec![None; rows as usize]; columns as usize];
        for (column, units) in active.iter().enumerate() {
            for (row, index) in units.iter().enumerate() {
                owner[column + dummies as usize][row + dummies as usize] = Some(*index);
            }
        }
        let mut grid = CapGrid {
            rules,
            rows,
            columns,
            dummies,
            side,
            caps: names,
            pitch,
            inset,
            owner,
            outlets: Vec::new(),
            plus: caps.iter().map(|cap| cap.plus.clone()).collect(),
            minus: caps.iter().map(|cap| cap.minus.clone()).collect(),
            joins: Joins::Spine,
            bus_row: None,
        };
        grid.check_plates()?;
        if split {
            grid.bus_row = Some(grid.choose_bus_row()?);
        }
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

    // Net of the top plate
    pub fn net(&self, column: u32, row: u32) -> &str {
        match self.owner(column, row) {
            Some(index) => &self.plus[index],
            None => "VSS",
        }
    }

    // Net of the bottom plate
    pub fn bottom(&self, column: u32, row: u32) -> &str {
        match self.owner(column, row) {
            Some(index) => &self.minus[index],
            None => "VSS",
        }
    }

    // Top nets, each once, in the order of the capacitors
    pub fn plus_nets(&self) -> Vec<&str> {
        let mut nets: Vec<&str> = Vec::new();
        for net in &self.plus {
            if !nets.contains(&net.as_str()) {
                nets.push(net);
            }
        }
        nets
    }

    // The bottom net other than VSS, gathered on Metal4
    pub fn bus_net(&self) -> Option<&str> {
        self.minus.iter().map(String::as_str).find(|net| *net != "VSS")
    }

    pub fn bus_row(&self) -> Option<u32> {
        self.bus_row
    }

    pub fn units_of(&self, index: usize) -> usize {
        self.owner.iter().flatten().filter(|owner| **owner == Some(index)).count()
    }

    pub fn dummy_count(&self) -> usize {
        self.owner.iter().flatten().filter(|owner| owner.is_none()).count()
    }

    fn is_active(&self, column: u32, row: u32) -> bool {
        column < self.columns && row < self.rows && self.owner(column, row).is_some()
    }

    fn spine_row(&self) -> u32 {
        self.dummies + (self.rows - 2 * self.dummies) / 2
    }

    // The plates that TopMetal1 joins: to the right and above, where the
    // top nets agree.
    fn joined(&self, column: u32, row: u32) -> (bool, bool) {
        let here = self.is_active(column, row);
        let same = |c: u32, r: u32| here && self.is_active(c, r) && self.net(c, r) == self.net(column, row);
        let right = same(column + 1, row) && (self.joins == Joins::Full || row == self.spine_row());
        (right, same(column, row + 1))
    }

    // Spine joins leave a top net in pieces when its units do not meet the
    // middle row in one run.
    fn check_plates(&self) -> Result<()> {
        let mut group: BTreeMap<(u32, u32), (u32, u32)> = BTreeMap::new();
        fn root(group: &mut BTreeMap<(u32, u32), (u32, u32)>, mut at: (u32, u32)) -> (u32, u32) {
            while group[&at] != at {
                at = group[&at];
            }
            at
        }
        for column in 0..self.columns {
            for row in 0..self.rows {
                if self.is_active(column, row) {
                    group.insert((column, row), (column, row));
                }
            }
        }
        for column in 0..self.columns {
            for row in 0..self.rows {
                let (right, above) = self.joined(column, row);
                for (on, other) in [(right, (column + 1, row)), (above, (column, row + 1))] {
                    if on {
                        let (a, b) = (root(&mut group, (column, row)), root(&mut group, other));
                        group.insert(a, b);
                    }
                }
            }
        }
        for net in self.plus_nets() {
            let units: Vec<(u32, u32)> = group.keys().copied().filter(|(c, r)| self.net(*c, *r) == net).collect();
            let roots: BTreeSet<(u32, u32)> = units.iter().map(|unit| root(&mut group, *unit)).collect();
            if roots.len() > 1 {
                return Err(Error::BadValue {
                    what: "capgrid assignment".to_string(),
                    reason: format!("the top plates of {net} are not joined up their columns and along the middle row"),
                });
            }
        }
        Ok(())
    }

    // Vertical runs of active units on one bottom net, as (column, first
    // row, last row).
    fn runs(&self, net: &str) -> Vec<(u32, u32, u32)> {
        let mut runs = Vec::new();
        for column in 0..self.columns {
            let mut start: Option<u32> = None;
            for row in 0..=self.rows {
                let on = row < self.rows && self.is_active(column, row) && self.bottom(column, row) == net;
                match (on, start) {
                    (true, None) => start = Some(row),
                    (false, Some(first)) => {
                        runs.push((column, first, row - 1));
                        start = None;
                    }
                    _ => {}
                }
            }
        }
        runs
    }

    // The active row under whose lower edge the bus runs: one that every
    // run of the bus net crosses. Runs of VSS must reach the dummy ring.
    fn choose_bus_row(&self) -> Result<u32> {
        let fault = |reason: String| Error::BadValue { what: "capgrid assignment".to_string(), reason };
        let others: BTreeSet<&str> = self.minus.iter().map(String::as_str).filter(|net| *net != "VSS").collect();
        if others.len() > 1 {
            return Err(fault(format!("{} bottom nets besides VSS, where one is drawn", others.len())));
        }
        let net = self.bus_net().unwrap_or("VSS");
        let (low, high) = (self.dummies, self.rows - 1 - self.dummies);
        for (column, first, last) in self.runs("VSS") {
            if first != low && last != high {
                return Err(fault(format!("VSS units of column {column}, rows {first} to {last}, miss the dummy ring")));
            }
        }
        let runs = self.runs(net);
        let row = runs.iter().map(|(_, first, _)| *first).max().unwrap_or(low);
        if let Some((column, first, last)) = runs.iter().find(|(_, first, last)| row < *first || row > *last) {
            return Err(fault(format!("{net} units of column {column}, rows {first} to {last}, miss row {row} of the bus")));
        }
        Ok(row)
    }

    // Each top net leaves on TopMetal2 from its top unit in a column of its
    // own. Columns are handed out left to right, and a net that has no
    // column left is refused.
    fn choose_outlets(&self) -> Result<Vec<(u32, u32)>> {
        let nets = self.plus_nets();
        let mut outlets: Vec<(u32, u32)> = Vec::new();
        for (at, net) in nets.iter().enumerate() {
            let on = |column: u32, row: u32| self.is_active(column, row) && self.net(column, row) == *net;
            let columns: BTreeSet<u32> =
                (0..self.columns).filter(|column| (0..self.rows).any(|row| on(*column, row))).collect();
            let taken = outlets.last().map(|(column, _)| *column);
            let Some(&column) = columns.iter().find(|column| taken.is_none_or(|taken| **column > taken)) else {
                return Err(Error::BadValue {
                    what: "capgrid caps".to_string(),
                    reason: format!(
                        "{net} has no column left to leave the grid in, because {} already leaves from its only column",
                        nets[at - 1]
                    ),
                });
            };
            let row = (0..self.rows).filter(|row| on(column, *row)).max().unwrap_or(0);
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

    // --------------------------------------------------------------- units --
    // A unit cell is one cap_cmim: the MIM, its Vmim and, on an active unit,
    // its TopMetal1 plate. The plates of dummies are part of the band. The
    // MIM is the cell's first shape, drawn where unit (0, 0) stands.
    fn unit(&self, active: bool) -> Result<Cell> {
        let name = format!("{}_{}", self.name(), if active { "unit" } else { "dummy" });
        let mut cell = Cell::new(&name);
        cell.port("PLUS", Direction::InOut);
        cell.port("MINUS", Direction::InOut);
        cell.capacitor(Capacitor::cmim("C", "PLUS", "MINUS", self.side, self.side));
        cell.draw("MIM", self.mim(0, 0), None);
        let cuts = self.vmim_cuts(0, 0);
        if cuts.is_empty() {
            let reason = "no room for a Vmim inside Mim.d".to_string();
            return Err(Error::BadValue { what: format!("cell {name}"), reason });
        }
        for cut in cuts {
            cell.draw("Vmim", cut, None);
        }
        if active {
            cell.draw("TopMetal1", self.plate(0, 0), Some("PLUS"));
        }
        cell.finish_child()
    }

    // --------------------------------------------------------------- build --
    pub fn build(&self) -> Result<Cell> {
        let r = &self.rules;
        let mut cell = Cell::new(&self.name());
        let nets = self.plus_nets();
        for net in &nets {
            cell.port(net, Direction::InOut);
        }
        if let Some(net) = self.bus_net() {
            cell.port(net, Direction::InOut);
        }
        cell.port("VSS", Direction::Ground);

        // units by reference, up each column from the lower left
        let active = Rc::new(self.unit(true)?);
        let dummy = if self.dummies > 0 { Some(Rc::new(self.unit(false)?)) } else { None };
        for column in 0..self.columns {
            for row in 0..self.rows {
                let unit = match &dummy {
                    Some(dummy) if !self.is_active(column, row) => dummy,
                    _ => &active,
                };
                let name = format!("C{}", column * self.rows + row);
                let place = self.mim(column, row);
                let origin = unit.shapes[0].rect;
                let transform = Transform::at(place.x0 - origin.x0, place.y0 - origin.y0);
                let nets = [("PLUS", self.net(column, row)), ("MINUS", self.bottom(column, row))];
                cell.instance(&name, unit, transform, &nets);
            }
        }

        // plates of one top net joined across the gaps
        for column in 0..self.columns {
            for row in 0..self.rows {
                if !self.is_active(column, row) {
                    continue;
                }
                let (right, above) = self.joined(column, row);
                let here = self.plate(column, row);
                let net = Some(self.net(column, row));
                if self.joins == Joins::Spine {
                    let half = r.tm1_a / 2;
                    let x = snap_down((here.x0 + here.x1) / 2, r.grid);
                    let y = snap_down((here.y0 + here.y1) / 2, r.grid);
                    if right {
                        cell.draw("TopMetal1", Rect::new(here.x1, y - half, self.plate(column + 1, row).x0, y + half), net);
                    }
                    if above {
                        cell.draw("TopMetal1", Rect::new(x - half, here.y1, x + half, self.plate(column, row + 1).y0), net);
                    }
                    continue;
                }
                if right {
                    let right = self.plate(column + 1, row);
                    cell.draw("TopMetal1", Rect::new(here.x1, here.y0, right.x0, here.y1), net);
                }
                if above {
                    let above = self.plate(column, row + 1);
                    cell.draw("TopMetal1", Rect::new(here.x0, here.y1, here.x1, above.y0), net);
                }
                if right && above && self.joined(column + 1, row).1 {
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
        if self.bus_row.is_some() {
            self.draw_pads(&mut cell, &outline);
        } else {
            cell.draw("Metal5", Rect::new(sheet.x0, outline.y0, sheet.x1, sheet.y1), Some("VSS"));
        }
        cell.pin("VSS", "Metal5", vss_pin);

        if self.dummies > 0 {
            self.draw_band(&mut cell, &outline);
        }

        // outlets
        let width = strip_width(r);
        let top = outline.y1 + self.margin();
        for (net, (column, row)) in nets.iter().zip(&self.outlets) {
            let plate = self.plate(*column, *row);
            let left = plate.x0 + snap_down((plate.width() - r.tv2_a) / 2, r.grid);
            let cuts = r.cuts(plate.y0 + r.tv2_c, plate.y1 - r.tv2_c, r.tv2_a, r.tv2_b);
            for y in &cuts {
                cell.draw("TopVia2", Rect::new(left, *y, left + r.tv2_a, *y + r.tv2_a), None);
            }
            let strip_left = left - snap_down((width - r.tv2_a) / 2, r.grid);
            let bottom = plate.y0.min(cuts.first().copied().unwrap_or(plate.y0) - r.tv2_d);
            let pin = Rect::new(strip_left, (top - width).max(bottom), strip_left + width, top);
            if pin.y0 > bottom {
                cell.draw("TopMetal2", Rect::new(strip_left, bottom, strip_left + width, pin.y0), Some(net));
            }
            cell.draw("TopMetal2", pin, Some(net));
            cell.pin(net, "TopMetal2", pin);
        }

        if let (Some(net), Some(row)) = (self.bus_net(), self.bus_row) {
            self.draw_bus(&mut cell, net, row, top);
        }
        cell.finish()
    }

    // ---------------------------------------------------- split bottom plates --
    // Dummy ring: one VSS sheet from the outer margin to Mim.c inside the
    // innermost dummies. Each active unit: a pad of Mim.c around its MIM,
    // joined to the pad above on the same bottom net, and VSS pads of the
    // outer active rows joined to the ring. Pads of neighbouring columns are
    // never joined, so no Metal5 is wide enough for Mn.f.
    fn draw_pads(&self, cell: &mut Cell, outline: &Rect) {
        let r = &self.rules;
        let sheet = outline.grow(self.sheet_margin());
        let low = self.mim(self.dummies, self.dummies);
        let high = self.mim(self.columns - 1 - self.dummies, self.rows - 1 - self.dummies);
        let hole = low.union(&high).grow(self.pitch - self.side - r.mim_c);
        for side in [
            Rect::new(sheet.x0, outline.y0, sheet.x1, hole.y0),
            Rect::new(sheet.x0, hole.y1, sheet.x1, sheet.y1),
            Rect::new(sheet.x0, hole.y0, hole.x0, hole.y1),
            Rect::new(hole.x1, hole.y0, sheet.x1, hole.y1),
        ] {
            cell.draw("Metal5", side, Some("VSS"));
        }
        let (bottom_row, top_row) = (self.dummies, self.rows - 1 - self.dummies);
        for column in self.dummies..self.columns - self.dummies {
            for row in bottom_row..=top_row {
                let net = Some(self.bottom(column, row));
                let pad = self.mim(column, row).grow(r.mim_c);
                cell.draw("Metal5", pad, net);
                if row < top_row && self.bottom(column, row + 1) == self.bottom(column, row) {
                    let above = self.mim(column, row + 1).grow(r.mim_c);
                    cell.draw("Metal5", Rect::new(pad.x0, pad.y1, pad.x1, above.y0), net);
                }
                if self.bottom(column, row) == "VSS" && row == bottom_row {
                    cell.draw("Metal5", Rect::new(pad.x0, hole.y0, pad.x1, pad.y0), net);
                }
                if self.bottom(column, row) == "VSS" && row == top_row {
                    cell.draw("Metal5", Rect::new(pad.x0, pad.y1, pad.x1, hole.y1), net);
                }
            }
        }
    }

    // Via4 cuts in the lower Mim.c margin of every unit of the bus row on the
    // bus net, a Metal4 bus along them, and a riser up the outer edge of the
    // innermost dummy column on the left to a pin on the top edge. The riser
    // runs under VSS Metal5 all the way, away from the top plates.
    fn draw_bus(&self, cell: &mut Cell, net: &str, row: u32, top: Nm) {
        let r = &self.rules;
        let width = r.v2_a + 2 * r.v2_c1;
        let middle = self.mim(0, row).y0 - r.mim_c / 2;
        let bus_bottom = snap_down(middle - width / 2, r.grid);
        let via_bottom = bus_bottom + (width - r.v2_a) / 2;
        let riser_left = self.mim(self.dummies - 1, 0).x0;
        let mut right = riser_left + width;
        for column in 0..self.columns {
            if !self.is_active(column, row) || self.bottom(column, row) != net {
                continue;
            }
            let mim = self.mim(column, row);
            for x in r.cuts(mim.x0, mim.x1, r.v2_a, r.v2_b) {
                cell.draw("Via4", Rect::new(x, via_bottom, x + r.v2_a, via_bottom + r.v2_a), None);
                right = right.max(x + r.v2_a + r.v2_c1);
            }
        }
        cell.draw("Metal4", Rect::new(riser_left, bus_bottom, right, bus_bottom + width), Some(net));
        let riser = Rect::new(riser_left, bus_bottom, riser_left + width, top);
        cell.draw("Metal4", riser, Some(net));
        let length = r.min_length(width, r.m2_d);
        cell.pin(net, "Metal4", Rect::new(riser.x0, top - length, riser.x1, top));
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

// -------------------------------------------------------- common centroid --
// Active units of two capacitors, active[column][row] being 0 for the first
// and 1 for the second, in whole columns around one split column. The units
// fill R rows by C columns, R the largest divisor of the count that is not
// above its square root, and at most `most` of either. The split column
// stands in the middle, the first capacitor's units in the middle of it and
// the second's at both ends. The whole columns are those that bring the
// first capacitor's moment about the centre closest to zero, and of those
// the ones that alternate most often.
pub fn common_centroid(first: u32, second: u32, most: u32) -> Result<Vec<Vec<usize>>> {
    let total = first + second;
    let rows = (1..=total).filter(|rows| total.is_multiple_of(*rows) && rows * rows <= total).max().unwrap_or(1);
    let columns = total / rows;
    if total == 0 || columns > most {
        return Err(Error::CountRule {
            rule: "pitchbank capgrid range".to_string(),
            what: "divider units".to_string(),
            value: total.to_string(),
            relation: "outside",
            limit: format!("the counts that fill a rectangle of 1 to {most} rows and columns"),
        });
    }
    let (whole_first, split) = (first / rows, first % rows);
    let middle = (split > 0).then_some((columns - 1) / 2);
    let offset = |column: u32| 2 * column as i64 - (columns as i64 - 1);

    // whole columns, left to right, by moment and then alternations
    type State = (u32, i64, Option<usize>);
    let mut states: BTreeMap<State, (u32, Vec<usize>)> = BTreeMap::new();
    states.insert((0, 0, None), (0, Vec::new()));
    let whole: Vec<u32> = (0..columns).filter(|column| Some(*column) != middle).collect();
    for column in &whole {
        let mut next: BTreeMap<State, (u32, Vec<usize>)> = BTreeMap::new();
        for ((count, moment, last), (turns, path)) in &states {
            for owner in [0, 1] {
                let count = count + (owner == 0) as u32;
                if count > whole_first || path.len() as u32 + 1 - count > whole.len() as u32 - whole_first {
                    continue;
                }
                let moment = moment + if owner == 0 { offset(*column) } else { 0 };
                let turns = turns + last.is_some_and(|last| last != owner) as u32;
                let key = (count, moment, Some(owner));
                if next.get(&key).is_none_or(|(best, _)| turns > *best) {
                    let mut path = path.clone();
                    path.push(owner);
                    next.insert(key, (turns, path));
                }
            }
        }
        states = next;
    }
    let split_moment = middle.map_or(0, |column| split as i64 * offset(column));
    let (_, path) = states
        .iter()
        .filter(|((count, ..), _)| *count == whole_first)
        .map(|((_, moment, _), (turns, path))| ((rows as i64 * moment + split_moment).abs(), u32::MAX - turns, path))
        .min()
        .map(|(moment, turns, path)| ((moment, turns), path.clone()))
        .unwrap_or_default();

    let mut active = vec![vec![1; rows as usize]; columns as usize];
    for (column, owner) in whole.iter().zip(path) {
        active[*column as usize] = vec![owner; rows as usize];
    }
    if let Some(column) = middle {
        let low = (rows - split).div_ceil(2);
        for row in low..low + split {
            active[column as usize][row as usize] = 0;
        }
    }
    Ok(active)
}

// TopMetal2 strip that holds one column of TopVia2
pub fn strip_width(r: &Rules) -> Nm {
    r.tm2_a.max(r.tv2_a + 2 * r.tv2_d)
}

// Plate inset and pitch for MIMs at least gap apart. Plates are inset so
// that plates of different nets are TM1.b apart. Small units get a wider
// plate, which must still land a TopVia2, and a wider pitch.
fn spacing(r: &Rules, side: Nm, gap: Nm) -> (Nm, Nm) {
    let plate_least = plate_least(r);
    let mut inset = snap_up((r.tm1_b - gap) / 2, r.grid).max(0);
    if side - 2 * inset < plate_least {
        inset = snap_down((side - plate_least) / 2, r.grid);
    }
    let plate = side - 2 * inset;
    let overhang = (-inset).max(0);
    let pitch = (side + gap)
        .max(plate + r.tm1_b)
        .max(strip_width(r) + r.tm2_b)
        .max(side + overhang + r.mim_e);
    (inset, pitch)
}

// Narrowest plate: TM1.a, and wide enough to land a TopVia2
fn plate_least(r: &Rules) -> Nm {
    r.tm1_a.max(r.tv2_a + 2 * r.tv2_c).max(r.tv1_a + 2 * r.tv1_d)
}

// Metal5 space between bottom plates of different nets: Mn.e, or Mn.f once
// a unit's pad or the dummy ring's sheet is as wide as Mn.f's width.
fn bottom_space(r: &Rules, side: Nm, dummies: u32) -> Nm {
    let margin = r.mim_c.max(r.mim_c + r.m5_b + r.tv1_a + r.tv1_c);
    let pad = side + 2 * r.mim_c;
    let ring = margin + side + r.mim_c + (dummies.max(1) as Nm - 1) * (pad + r.m5_e);
    if pad >= r.m5_f_w || ring >= r.m5_f_w {
        r.m5_f
    } else {
        r.m5_e.max(r.m5_b)
    }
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

// Top nets can't be VSS, and a bottom net can't be a top net.
fn check_nets(caps: &[GridCap]) -> Result<()> {
    let fault = |reason: String| Error::BadValue { what: "capgrid caps".to_string(), reason };
    for cap in caps {
        for net in [&cap.plus, &cap.minus] {
            let mut characters = net.chars();
            let starts = characters.next().is_some_and(|first| first.is_ascii_alphabetic());
            if !starts || !characters.all(|c| c.is_ascii_alphanumeric() || c == '_') {
                let reason = format!("net '{net}' of {} is not a letter followed by letters, digits or _", cap.name);
                return Err(fault(reason));
            }
        }
        if cap.plus.eq_ignore_ascii_case("VSS") {
            return Err(fault(format!("{} has its top plate on VSS", cap.name)));
        }
        if caps.iter().any(|other| other.plus.eq_ignore_ascii_case(&cap.minus)) {
            return Err(fault(format!("{} has its bottom plate on {}, a top net", cap.name, cap.minus)));
        }
    }
    Ok(())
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
