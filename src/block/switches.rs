// ============================================================================
// block/switches.rs        bank switches, gate drivers and the interlock
// ============================================================================

use std::collections::BTreeMap;

use crate::cell::{Cell, Device, Direction, Shape};
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, Nm, Rect};
use crate::kit::Kit;
use crate::prim::guardring::{wrap, wrap_clearance, wrap_reach};
use crate::prim::FINGERS_MAX;
use crate::row::{self, Part, Row, RowOptions};
use crate::sizing::{Mos, SwitchSize, SwitchSizing};

use super::check_entry;
use super::gates::{inverter, inverter_on, nand, nor, stack};

pub const NAME: &str = "switches";

pub const PORTS: [(&str, Direction); 15] = [
    ("VSRC", Direction::Power),
    ("VOUT", Direction::Output),
    ("VBANK", Direction::InOut),
    ("VDD", Direction::Power),
    ("VSS", Direction::Ground),
    ("ChSwOn", Direction::Input),
    ("DsChSwOn", Direction::Input),
    ("SW1", Direction::Input),
    ("SW2", Direction::Input),
    ("DsChSen", Direction::Input),
    ("ChSenEn", Direction::Input),
    ("CapB1", Direction::InOut),
    ("CapB2", Direction::InOut),
    ("ChSL", Direction::InOut),
    ("DsChSL", Direction::InOut),
];

// Ports pinned on the top edge, toward the cap grid. Every other port but
// VSS is pinned on the bottom edge, and VSS on the guard ring's bottom side.
pub const TOP_PORTS: [&str; 3] = ["VBANK", "CapB1", "CapB2"];

// The one net between the two rows.
const CROSSING: &str = "chg_en";

// Gate of the empty-bank clamp.
const CLAMP_ON: &str = "clamp_on";

// Nets of the bank current, on tracks and straps of this width, and VSRC on
// a plate and strap of it
pub const BANK_NETS: [&str; 4] = ["VBANK", "VOUT", "CapB1", "CapB2"];
pub const STRAP: Nm = 3_000;

// The discharge PMOS is one device of 40 fingers, past the 16 of the
// primitives, which every other entry keeps
pub const GATE_FINGERS_MAX: u32 = 40;

// ------------------------------------------------------------------ parts --
// The two rows of the block: the bank row with its n-well on VDD, and the
// source row, whose upper rail and n-well are on VSRC.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Supply {
    Bank,
    Source,
}

impl Supply {
    pub fn well(&self) -> &'static str {
        match self {
            Supply::Bank => "VDD",
            Supply::Source => "VSRC",
        }
    }
}

#[derive(Clone, Debug)]
pub struct Placed {
    pub row: Supply,
    pub part: Part,
}

#[derive(Clone, Debug)]
pub struct Switches {
    rules: Rules,
    pub sizing: SwitchSizing,
}

impl Switches {
    pub fn new(kit: &Kit, sizing: SwitchSizing) -> Result<Switches> {
        let rules = Rules::from_kit(kit)?;
        for (key, mos) in sizing.entries() {
            let limit = if key == "discharge.p" { GATE_FINGERS_MAX } else { FINGERS_MAX };
            check_entry(&rules, &format!("switches {key}"), &mos, limit)?;
        }
        Ok(Switches { rules, sizing })
    }

    pub fn name(&self) -> String {
        NAME.to_string()
    }

    // Parts in the order of the netlist, each with its row. The bank row is
    // placed in this order from left to right, and the source row to its
    // left in the reverse order, so that both ends of chg_en meet across
    // the gap.
    //
    // The interlock breaks before it makes in both directions. The charge
    // PMOS is enabled (chg_en) only once dsw_on has fallen, and the
    // discharge gate (dsw_ok) only once chg_en has fallen, so neither
    // switch turns on while the other is still conducting.
    pub fn parts(&self) -> Result<Vec<Placed>> {
        let s = &self.sizing;
        let (logic, drive) = (&s.logic, &s.drive);
        let bank = |part: Part| Placed { row: Supply::Bank, part };

        // charge interlock and discharge gate
        let mut parts = vec![
            bank(nor("CHARGEENABLE", "chg_en", ["chsw_b", "dsw_on"], &logic.n, &logic.p)?),
            bank(inverter("CHARGEBAR", "chsw_b", "ChSwOn", &logic.n, &logic.p)?),
            bank(nor("DISCHARGEENABLE", "dsw_ok", ["ChSwOn", "chg_en"], &logic.n, &logic.p)?),
            bank(nand("INTERLOCK", "dsw_b", ["DsChSwOn", "dsw_ok"], &logic.n, &logic.p)?),
            bank(inverter("DISCHARGEON", "dsw_on", "dsw_b", &drive.n, &drive.p)?),
            bank(inverter("DISCHARGEDRIVE", "dsw_pg", "dsw_on", &s.drive_large.n, &s.drive_large.p)?),
            bank(Self::gate("DISCHARGE", &s.discharge, "VOUT", "VDD", [Some("dsw_on"), Some("dsw_pg")])?),
        ];

        // SW1 and SW2
        for (name, size, cap) in [("SW1", &s.sw1, "CapB1"), ("SW2", &s.sw2, "CapB2")] {
            let net = |suffix: &str| format!("{}_{suffix}", name.to_lowercase());
            let (bar, on, pg) = (net("b"), net("on"), net("pg"));
            parts.push(bank(inverter(&format!("{name}BAR"), &bar, name, &logic.n, &logic.p)?));
            parts.push(bank(inverter(&format!("{name}ON"), &on, &bar, &drive.n, &drive.p)?));
            parts.push(bank(inverter(&format!("{name}DRIVE"), &pg, &on, &s.drive_mid.n, &s.drive_mid.p)?));
            parts.push(bank(Self::gate(name, size, cap, "VDD", [Some(&on), Some(&pg)])?));
        }

        // Empty-bank clamp. While VSRC and VBANK are both low the NOR turns
        // on stacked NMOS halves from VBANK to VSS, so that VDD coming up
        // before VSRC cannot lift the bank through the PMOS gates and wells
        // that rise with it. Either input high lets the bank go.
        let clamp = &s.clamp_logic;
        parts.push(bank(nor("CLAMPENABLE", CLAMP_ON, ["VSRC", "VBANK"], &clamp.n, &clamp.p)?));
        parts.push(bank(Self::gate("CLAMP", &s.clamp, "VSS", "VDD", [Some(CLAMP_ON), None])?));

        // sense-line gates, the DsChSen gate without a PMOS half
        parts.push(bank(inverter("CHARGESENSEDRIVE", "chsen_pg", "ChSenEn", &logic.n, &logic.p)?));
        parts.push(bank(Self::gate("CHARGESENSE", &s.charge_sense, "ChSL", "VDD", [Some("ChSenEn"), Some("chsen_pg")])?));
        parts.push(bank(inverter("DISCHARGESENSEBAR", "dschsen_b", "DsChSen", &logic.n, &logic.p)?));
        parts.push(bank(inverter("DISCHARGESENSEON", "dschsen_on", "dschsen_b", &logic.n, &logic.p)?));
        parts.push(bank(Self::gate("DISCHARGESENSE", &s.discharge_sense, "DsChSL", "VDD", [Some("dschsen_on"), None])?));

        // charge switch and its driver, both on VSRC
        let source = |part: Part| Placed { row: Supply::Source, part };
        parts.push(source(inverter_on("CHARGEDRIVE", "charge_gate", "chg_en", &drive.n, &drive.p, "VSRC")?));
        parts.push(source(Self::gate("CHARGE", &s.charge, "VSRC", "VSRC", [None, Some("charge_gate")])?));
        Ok(parts)
    }

    // The halves of one switch from VBANK to far, the NMOS half on gates[0]
    // and the PMOS half on gates[1] in an n-well on well.
    fn gate(name: &str, size: &SwitchSize, far: &str, well: &str, gates: [Option<&str>; 2]) -> Result<Part> {
        let half = |mos: Option<Mos>, suffix: &str, gate: Option<&str>, bulk: &str| -> Result<Vec<Device>> {
            match (mos, gate) {
                (None, _) => Ok(Vec::new()),
                (Some(mos), Some(gate)) => Ok(stack(&format!("M{name}{suffix}"), &mos, ["VBANK", gate, far, bulk])),
                (Some(_), None) => Err(fault(&format!("switch {name} has no gate net for its {suffix} half"))),
            }
        };
        let nmos = half(size.nmos, "N", gates[0], "VSS")?;
        let pmos = half(size.pmos, "P", gates[1], well)?;
        Part::limited(name, nmos, pmos, GATE_FINGERS_MAX)
    }

    pub fn build(&self) -> Result<Cell> {
        self.draw(&self.parts()?)
    }

    // ------------------------------------------------------------ drawing --
    // Both rows, the straps to the block edges and the guard ring. A part
    // whose PMOS half is on another net than its row's n-well is refused.
    pub fn draw(&self, parts: &[Placed]) -> Result<Cell> {
        let r = &self.rules;
        let mut cell = Cell::new(NAME);
        for (port, direction) in PORTS {
            cell.port(port, direction);
        }
        let devices = parts.iter().flat_map(|placed| placed.part.nmos.iter().chain(&placed.part.pmos));
        for device in devices.clone() {
            for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                cell.net(net);
            }
        }
        for device in devices {
            cell.device(device.clone());
        }

        // rows, the source row to the left of the bank row
        let mut signals: Vec<&str> =
            PORTS.iter().map(|(port, _)| *port).filter(|port| !["VSRC", "VDD", "VSS"].contains(port)).collect();
        signals.push(CROSSING);
        let in_row = |row: Supply| -> Vec<Part> {
            parts.iter().filter(|placed| placed.row == row).map(|placed| placed.part.clone()).collect()
        };
        let mut source_parts = in_row(Supply::Source);
        source_parts.reverse();
        // VSRC is the source row's rail and a gate input of the bank row,
        // where it runs on a track of its own
        let mut bank_signals = signals.clone();
        bank_signals.push("VSRC");
        let (bank_drawing, bank) = self.row(&in_row(Supply::Bank), &bank_signals, Supply::Bank)?;
        let (source_drawing, source) = self.row(&source_parts, &signals, Supply::Source)?;

        // Each outline holds its row's n-well, so NW.b1 between the outlines
        // keeps the wells of VDD and VSRC apart.
        let outline = |drawing: &Cell| drawing.bbox().ok_or_else(|| fault("a row is empty"));
        let gap = r.nw_b1.max(wrap_clearance(r));
        let shift = snap_down(outline(&bank_drawing)?.x0 - gap - outline(&source_drawing)?.x1, r.grid);
        cell.copy_drawing(&bank_drawing, 0, 0);
        cell.copy_drawing(&source_drawing, shift, 0);
        let source = Row {
            vss: source.vss.shift(shift, 0),
            upper: source.upper.shift(shift, 0),
            well: source.well.shift(shift, 0),
            tracks: source.tracks.iter().map(|(net, track)| (net.clone(), track.shift(shift, 0))).collect(),
        };

        let wiring = cell.shapes.len();
        let outline = Straps { r, cell: &mut cell, top: 0, bottom: 0 }.draw(&bank, &source)?;
        check_spacing(r, &cell, wiring)?;

        // VSS on both rails, strapped out to the ring, then pinned on the
        // ring's bottom side, carried over its implant to the edge
        cell.pin("VSS", "Metal1", bank.vss);
        cell.pin("VSS", "Metal1", source.vss);
        cell.boundary = Some(outline);
        let mut wrapped = wrap(r, &cell)?;
        wrapped.pins.retain(|pin| pin.port != "VSS");
        let width = wrapped.boundary.map(|boundary| boundary.width()).unwrap_or(0);
        let implant = r.tie_implant();
        let ring = wrapped.shapes.iter().find(|shape| {
            let side = shape.rect;
            shape.layer == "Metal1" && shape.net.as_deref() == Some("VSS") && side.y0 == implant && side.width() == width - 2 * implant
        });
        let ring = ring.map(|shape| shape.rect).ok_or_else(|| fault("the guard ring has no bottom side"))?;
        let side = Rect::new(ring.x0, 0, ring.x1, ring.y1);
        wrapped.draw("Metal1", side, Some("VSS"));
        wrapped.pin("VSS", "Metal1", side);
        wrapped.finish()
    }

    // One row in a drawing of its own, with wide tracks for the bank nets.
    fn row(&self, parts: &[Part], ports: &[&str], supply: Supply) -> Result<(Cell, Row)> {
        let mut drawing = Cell::new(NAME);
        let wide: BTreeMap<String, Nm> = BANK_NETS.iter().map(|net| (net.to_string(), STRAP)).collect();
        let options = RowOptions { well: supply.well().to_string(), wide };
        let drawn = row::draw_with(&self.rules, &mut drawing, parts, ports, &options)?;
        Ok((drawing, drawn))
    }
}

// ----------------------------------------------------------------- straps --
// Metal4 from the rows to the block edges. Every port is brought to the top
// or bottom edge of the outline that the guard ring will have, so that its
// pin lies on the edge of the finished block. top and bottom are those
// edges.
struct Straps<'a> {
    r: &'a Rules,
    cell: &'a mut Cell,
    top: Nm,
    bottom: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Edge {
    Top,
    Bottom,
}

impl Straps<'_> {
    // Draws every strap and returns the outline inside the ring.
    fn draw(&mut self, bank: &Row, source: &Row) -> Result<Rect> {
        let r = self.r;
        let track = |row: &Row, net: &str| -> Result<Rect> {
            row.tracks.get(net).copied().ok_or_else(|| fault(&format!("net {net} has no track")))
        };
        let narrow = r.stack_pad(3);

        // VSRC plate left of the source row and clear of its VBANK strap,
        // joined to the row's upper rail
        let source_vbank = track(source, "VBANK")?;
        let source_left = snap_down((source_vbank.x0 + source_vbank.x1 - STRAP) / 2, r.grid);
        let rows = self.cell.bbox().ok_or_else(|| fault("nothing is drawn"))?;
        let rail = source.upper;
        let right = rows.x0.min(source_left) - r.m3_e.max(r.m1_e);
        let plate = Rect::new(right - STRAP, rail.y1 - STRAP, right, rail.y1);
        self.cell.draw("Metal1", Rect::new(plate.x1 - r.grid, rail.y0, rail.x0 + r.grid, rail.y1), Some("VSRC"));
        self.cell.draw("Metal1", plate, Some("VSRC"));
        for (cut, metal) in [("Via1", "Metal2"), ("Via2", "Metal3")] {
            self.cuts(cut, plate.grow(-r.v2_c1));
            self.cell.draw(metal, plate, Some("VSRC"));
        }

        let outline = self.cell.bbox().ok_or_else(|| fault("nothing is drawn"))?;
        let reach = wrap_reach(r);
        (self.top, self.bottom) = (outline.y1 + reach, outline.y0 - reach);
        let plate_strap = self.strap_at("VSRC", plate, plate.x0, STRAP, Edge::Bottom, true);

        // VBANK from both rows to one pin along the top edge
        let bank_vbank = track(bank, "VBANK")?;
        let bank_left = self.place("VBANK", bank_vbank, STRAP, Edge::Top, bank_vbank.x0)?;
        let left_strap = self.strap_at("VBANK", source_vbank, source_left, STRAP, Edge::Top, false);
        let right_strap = self.strap_at("VBANK", bank_vbank, bank_left, STRAP, Edge::Top, false);
        let join = Rect::new(left_strap.x0, self.top - STRAP, right_strap.x1, self.top);
        self.cell.draw("Metal4", join, Some("VBANK"));
        self.cell.pin("VBANK", "Metal4", join);

        // chg_en from the interlock to the charge driver, joined along the
        // bottom edge without a pin
        let (source_on, bank_on) = (track(source, CROSSING)?, track(bank, CROSSING)?);
        let source_x = self.place(CROSSING, source_on, narrow, Edge::Bottom, source_on.x1)?;
        let left_strap = self.strap_at(CROSSING, source_on, source_x, narrow, Edge::Bottom, false);
        let bank_x = self.place(CROSSING, bank_on, narrow, Edge::Bottom, bank_on.x0)?;
        let right_strap = self.strap_at(CROSSING, bank_on, bank_x, narrow, Edge::Bottom, false);
        let join = Rect::new(left_strap.x0, self.bottom, right_strap.x1, self.bottom + narrow);
        self.cell.draw("Metal4", join, Some(CROSSING));

        // bank-current ports, then the controls and sense lines
        for (net, edge) in [("CapB1", Edge::Top), ("CapB2", Edge::Top), ("VOUT", Edge::Bottom)] {
            let on = track(bank, net)?;
            let x = self.place(net, on, STRAP, edge, (on.x0 + on.x1 - STRAP) / 2)?;
            self.strap_at(net, on, x, STRAP, edge, true);
        }
        for net in ["ChSwOn", "DsChSwOn", "SW1", "SW2", "ChSenEn", "DsChSen", "ChSL", "DsChSL"] {
            let on = track(bank, net)?;
            let x = self.place(net, on, narrow, Edge::Bottom, (on.x0 + on.x1 - narrow) / 2)?;
            self.strap_at(net, on, x, narrow, Edge::Bottom, true);
        }
        self.supply(bank.upper, "VDD")?;

        // VSRC to the clamp's NOR: a strap from the bank row's track and a
        // Metal5 run one space inside the bottom edge, over every strap
        // between, to the plate's strap
        let on = track(bank, "VSRC")?;
        let x = self.place("VSRC", on, narrow, Edge::Bottom, (on.x0 + on.x1 - narrow) / 2)?;
        let strap = self.strap_at("VSRC", on, x, narrow, Edge::Bottom, false);
        let y0 = self.bottom + r.m3_e;
        let run = Rect::new(plate_strap.x0, y0, strap.x1, y0 + narrow);
        self.cell.draw("Metal5", run, Some("VSRC"));
        for column in [plate_strap, strap] {
            let across = Rect::new(column.x0.max(run.x0), run.y0, column.x1.min(run.x1), run.y1);
            self.cuts("Via4", across.grow(-r.v2_c1));
        }
        Ok(outline)
    }

    // The left edge of the nearest strap to preferred that is clear of the
    // Metal4 of other nets, on a track from which it leaves toward edge.
    fn place(&self, net: &str, track: Rect, width: Nm, edge: Edge, preferred: Nm) -> Result<Nm> {
        let (low, high) = if track.width() >= width { (track.x0, track.x1 - width) } else { (track.x1 - width, track.x0) };
        let candidates = self.candidates(low, high, preferred);
        let found = candidates.into_iter().find(|x| {
            let strap = self.strap_rect(track, *x, width, edge);
            clear(self.r, self.cell, "Metal4", &strap, net)
        });
        found.ok_or_else(|| fault(&format!("no room for a Metal4 strap of {net}")))
    }

    fn candidates(&self, low: Nm, high: Nm, preferred: Nm) -> Vec<Nm> {
        let grid = self.r.grid;
        let (low, high) = (snap_up(low, grid), snap_down(high, grid));
        let mut candidates: Vec<Nm> = (low..=high).step_by(grid as usize).collect();
        candidates.sort_by_key(|x| ((x - preferred).abs(), *x));
        candidates
    }

    fn strap_rect(&self, track: Rect, x: Nm, width: Nm, edge: Edge) -> Rect {
        let end = self.r.v2_c1;
        match edge {
            Edge::Top => Rect::new(x, track.y0 - end, x + width, self.top),
            Edge::Bottom => Rect::new(x, self.bottom, x + width, track.y1 + end),
        }
    }

    // A strap from track to edge with its left edge at x, Via3 cuts where it
    // crosses the track and, if pinned, its pin at the edge. Returns the
    // strap.
    fn strap_at(&mut self, net: &str, track: Rect, x: Nm, width: Nm, edge: Edge, pinned: bool) -> Rect {
        let r = self.r;
        let strap = self.strap_rect(track, x, width, edge);
        self.cell.draw("Metal4", strap, Some(net));
        let across = Rect::new(strap.x0.max(track.x0), track.y0, strap.x1.min(track.x1), track.y1);
        let inset = if track.height() >= r.v2_a + 2 * r.v2_c1 { r.v2_c1 } else { (track.height() - r.v2_a) / 2 };
        self.cuts("Via3", Rect::new(across.x0 + r.v2_c1, across.y0 + inset, across.x1 - r.v2_c1, across.y1 - inset));
        if pinned {
            let length = width.min(strap.height());
            let pin = match edge {
                Edge::Top => Rect::new(strap.x0, strap.y1 - length, strap.x1, strap.y1),
                Edge::Bottom => Rect::new(strap.x0, strap.y0, strap.x1, strap.y0 + length),
            };
            self.cell.pin(net, "Metal4", pin);
        }
        strap
    }

    // A via stack from a Metal1 rail up to a strap to the bottom edge.
    fn supply(&mut self, rail: Rect, net: &str) -> Result<()> {
        let r = self.r;
        let pads = [r.stack_pad(1), r.stack_pad(2), r.stack_pad(3)];
        let y = rail.y0 + snap_down(rail.height() / 2, r.grid);
        let bottom = self.bottom;
        let square = |x: Nm, side: Nm| Rect::new(x - side / 2, y - side / 2, x + side / 2, y + side / 2);
        let shapes = |x: Nm| {
            [
                ("Metal2", square(x, pads[0])),
                ("Metal3", square(x, pads[1])),
                ("Metal4", Rect::new(x - pads[2] / 2, bottom, x + pads[2] / 2, y + pads[2] / 2)),
            ]
        };
        let reach = pads.iter().max().copied().unwrap_or(0) / 2;
        let candidates = self.candidates(rail.x0 + reach, rail.x1 - reach, rail.x1);
        let x = candidates.into_iter().find(|x| shapes(*x).iter().all(|(layer, rect)| clear(r, self.cell, layer, rect, net)));
        let x = x.ok_or_else(|| fault(&format!("no room for a via stack of {net}")))?;
        for (cut, (layer, rect)) in ["Via1", "Via2", "Via3"].into_iter().zip(shapes(x)) {
            self.cuts(cut, square(x, r.v2_a));
            self.cell.draw(layer, rect, Some(net));
        }
        let pin = Rect::new(x - pads[2] / 2, bottom, x + pads[2] / 2, bottom + pads[2]);
        self.cell.pin(net, "Metal4", pin);
        Ok(())
    }

    // Via1, Via2 or Via3 cuts filling area at the space of a large array.
    fn cuts(&mut self, cut: &'static str, area: Rect) {
        let r = self.r;
        let (side, space) = if cut == "Via1" { (r.v1_a, r.v1_b1) } else { (r.v2_a, r.v2_b1) };
        for x in r.cuts(area.x0, area.x1, side, space) {
            for y in r.cuts(area.y0, area.y1, side, space) {
                self.cell.draw(cut, Rect::new(x, y, x + side, y + side), None);
            }
        }
    }
}

// ---------------------------------------------------------------- spacing --
// Metal2 to Metal4 share the Mn rules. A shape wider than Mn.e's width
// (M1.e's on Metal1) takes the larger space of .e, whatever the parallel
// run, which is the safe side of the rule.
fn space(r: &Rules, layer: &str, one: &Rect, other: &Rect) -> Nm {
    let wider = |rect: &Rect, limit: Nm| rect.width().min(rect.height()) > limit;
    let (limit, least, wide) = match layer {
        "Metal1" => (r.m1_e_w, r.m1_b, r.m1_e),
        _ => (r.m3_e_w, r.m3_b, r.m3_e),
    };
    if wider(one, limit) || wider(other, limit) {
        wide
    } else {
        least
    }
}

fn clear(r: &Rules, cell: &Cell, layer: &str, rect: &Rect, net: &str) -> bool {
    cell.shapes.iter().filter(|shape| shape.layer == layer && shape.net.as_deref().is_some_and(|other| other != net)).all(
        |shape| rect.clear_of(&shape.rect, space(r, layer, rect, &shape.rect)),
    )
}

// The wiring from shape from on keeps its space on Metal1 to Metal4. The
// rows are left to DRC.
fn check_spacing(r: &Rules, cell: &Cell, from: usize) -> Result<()> {
    for shape in &cell.shapes[from..] {
        let (Some(net), true) = (&shape.net, ["Metal1", "Metal2", "Metal3", "Metal4"].contains(&shape.layer)) else {
            continue;
        };
        let near = |other: &&Shape| {
            other.layer == shape.layer
                && other.net.as_ref().is_some_and(|other_net| other_net != net)
                && !shape.rect.clear_of(&other.rect, space(r, shape.layer, &shape.rect, &other.rect))
        };
        if let Some(other) = cell.shapes.iter().find(near) {
            let other_net = other.net.as_deref().unwrap_or("");
            return Err(fault(&format!("{} of {net} and {other_net} closer than their space", shape.layer)));
        }
    }
    Ok(())
}

fn fault(reason: &str) -> Error {
    Error::BadValue { what: format!("cell {NAME}"), reason: reason.to_string() }
}
