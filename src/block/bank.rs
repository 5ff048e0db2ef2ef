// ============================================================================
// block/bank.rs            the capacitor-bank tile, cbank
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;
use std::rc::Rc;

use crate::cell::{Cell, Direction, Instance, Shape};
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, um, Length, Nm, Orientation, Rect, Transform};
use crate::kit::Kit;
use crate::prim::capgrid::{CapGrid, CapGridSize, DEFAULT_CAPS};
use crate::sizing::{sizing_file, Edge, FallingSizing, RisingSizing, SwitchSizing};

use super::switches::STRAP;
use super::{ChargeSensor, DischargeSensor, Switches};

pub const NAME: &str = "cbank";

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
    ("ChSen", Direction::Input),
    ("DsChSen", Direction::Input),
    ("ChSLRes", Direction::Input),
    ("DsChSLSet", Direction::Input),
    ("ChFin", Direction::Output),
    ("DsChFin", Direction::Output),
];

// Nets between the children that leave the tile nowhere
pub const INNER_NETS: [&str; 5] = ["CapB1", "CapB2", "ChSenEn", "ChSL", "DsChSL"];

// Instance names of the children
pub const GRID: &str = "GRID";
pub const SWITCHES: &str = "SWITCHES";
pub const FALL: &str = "FALL";
pub const RISE: &str = "RISE";

// ------------------------------------------------------------------ sizes --
// The one bank that is drawn: three capacitors of 20 pF on the grid of
// 18 x 14 units of 14.38 um with one dummy ring, and the trips of both
// sensors' sizing files.
pub const SUBCAPS: u32 = 3;
pub const UNIT_PF: f64 = 20.0;
pub const GRID_ROWS: u32 = 18;
pub const GRID_COLUMNS: u32 = 14;
pub const GRID_DUMMIES: u32 = 1;
pub const UNIT_SIDE: Nm = 14_380;
pub const FALLING_TRIP: f64 = 0.4;
pub const RISING_TRIP: f64 = 1.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BankSize {
    pub subcaps: u32,
    pub unit_pf: f64,
}

impl Default for BankSize {
    fn default() -> Self {
        BankSize { subcaps: SUBCAPS, unit_pf: UNIT_PF }
    }
}

impl BankSize {
    pub fn check(&self) -> Result<()> {
        let refuse = |what: &str, value: String, limit: &str| Error::CountRule {
            rule: "pitchbank bank range".to_string(),
            what: what.to_string(),
            value,
            relation: "not",
            limit: limit.to_string(),
        };
        if self.subcaps != SUBCAPS {
            let limit = "3, the capacitors CapA, CapB1 and CapB2 that the switch block joins";
            return Err(refuse("bank subcaps", self.subcaps.to_string(), limit));
        }
        if self.unit_pf != UNIT_PF {
            let limit = "20 pF, the capacitor that the bank grid of 64 units of 14.38 um holds";
            return Err(refuse("bank unit-pf", format!("{} pF", self.unit_pf), limit));
        }
        Ok(())
    }
}

// The three sizing files of the children.
#[derive(Clone, Debug)]
pub struct BankSizing {
    pub switches: SwitchSizing,
    pub falling: FallingSizing,
    pub rising: RisingSizing,
}

impl BankSizing {
    pub fn read(folder: &Path) -> Result<BankSizing> {
        Ok(BankSizing {
            switches: SwitchSizing::read(&folder.join("switches.toml"))?,
            falling: FallingSizing::read(&sizing_file(folder, Edge::Falling), FALLING_TRIP)?,
            rising: RisingSizing::read(&sizing_file(folder, Edge::Rising), RISING_TRIP, true)?,
        })
    }
}

// ------------------------------------------------------------------- tile --
#[derive(Clone, Debug)]
pub struct Bank {
    rules: Rules,
    pub size: BankSize,
    pub grid: CapGrid,
    pub switches: Switches,
    pub falling: DischargeSensor,
    pub rising: ChargeSensor,
}

impl Bank {
    pub fn new(kit: &Kit, size: BankSize, sizing: BankSizing) -> Result<Bank> {
        size.check()?;
        let grid_size = CapGridSize {
            rows: GRID_ROWS,
            columns: GRID_COLUMNS,
            dummies: GRID_DUMMIES,
            side: Length(UNIT_SIDE),
            caps: DEFAULT_CAPS.iter().map(|cap| cap.to_string()).collect(),
        };
        Ok(Bank {
            rules: Rules::from_kit(kit)?,
            size,
            grid: CapGrid::new(kit, grid_size)?,
            switches: Switches::new(kit, sizing.switches)?,
            falling: DischargeSensor::new(kit, sizing.falling)?,
            rising: ChargeSensor::new(kit, sizing.rising)?,
        })
    }

    pub fn name(&self) -> String {
        NAME.to_string()
    }

    pub fn build(&self) -> Result<Cell> {
        self.assemble([self.grid.build()?, self.switches.build()?, self.falling.build()?, self.rising.build()?])
    }

    // The tile around children drawn elsewhere, given as grid, switch
    // block, discharge sensor and charge sensor.
    pub fn assemble(&self, children: [Cell; 4]) -> Result<Cell> {
        Floor::new(&self.rules, children.map(Rc::new))?.draw()
    }
}

// ------------------------------------------------------------- floor plan --
// Widths of the tile's own wiring. VSRC, VOUT and VSS carry the bank
// current, as the switch block's straps do. VBANK runs on TopMetal2.
const VBANK_RUN: Nm = 4_000;
const VDD_WIDTH: Nm = 1_000;
const SWITCH_VSS_SIDE: Nm = 1_000;
const PIN_LENGTH: Nm = 1_000;

// Gap from the tops of the children to the band, and from the switch
// block's top edge to the DsChSL jog above it
const BAND_GAP: Nm = 500;
const JOG_GAP: Nm = 600;

// A Metal4 column of one net that reaches the band from below.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Riser {
    net: String,
    x0: Nm,
    x1: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Prefer {
    Left,
    Right,
    At(Nm),
}

struct Floor<'a> {
    r: &'a Rules,
    cell: Cell,
    // every shape of the children, in the tile's coordinates
    fixed: Vec<Shape>,
    risers: Vec<Riser>,
    // grid top, switch block's lower and upper edges, lower edge of the band
    grid_top: Nm,
    switch_low: Nm,
    switch_high: Nm,
    band_low: Nm,
}

impl<'a> Floor<'a> {
    // Grid at the origin. The switch block is mirrored (MX) above it, a
    // top-metal space away, so that its VBANK, CapB1 and CapB2 pins face
    // the grid's pins, with its CapB1 pin over the grid's. The discharge
    // sensor stands right of the switch block with its top edge in line,
    // and the charge sensor at the right end of the grid, a space above it,
    // or further right where the discharge sensor has grown.
    fn new(r: &'a Rules, children: [Rc<Cell>; 4]) -> Result<Floor<'a>> {
        let [grid, switches, fall, rise] = children;
        let outline = |child: &Cell| child.boundary.ok_or_else(|| fault(&format!("{} has no outline", child.name)));
        let (grid_box, switch_box, fall_box, rise_box) = (outline(&grid)?, outline(&switches)?, outline(&fall)?, outline(&rise)?);
        let space = r.tm1_b.max(r.tm2_b);

        let local = |child: &Cell, port: &str, layer: &str| -> Result<Rect> {
            let found = child.pins.iter().find(|pin| pin.port == port && pin.layer == layer);
            found.map(|pin| pin.rect).ok_or_else(|| fault(&format!("{} has no {layer} pin {port}", child.name)))
        };
        let grid_top = grid_box.y1;
        let switch_low = grid_top + space;
        let switch_high = switch_low + switch_box.height();
        let switch_x = local(&grid, "CapB1", "TopMetal2")?.x1 - local(&switches, "CapB1", "Metal4")?.x1;
        let fall_x = switch_x + switch_box.width() + space;
        let rise_x = rise_left(r, &grid_box, rise_box.width(), fall_x + fall_box.width());
        let rise_y = grid_top + space;
        let top = switch_high.max(rise_y + rise_box.height());

        let mut cell = Cell::new(NAME);
        for (port, direction) in PORTS {
            cell.port(port, direction);
        }
        for net in INNER_NETS {
            cell.net(net);
        }
        let same = |ports: &[(&str, Direction)]| -> Vec<(String, String)> {
            ports.iter().map(|(port, _)| (port.to_string(), port.to_string())).collect()
        };
        let grid_nets = [("CapA", "VBANK"), ("CapB1", "CapB1"), ("CapB2", "CapB2"), ("VSS", "VSS")];
        let placed = [
            (GRID, &grid, Transform::at(-grid_box.x0, -grid_box.y0), grid_nets.map(|(port, net)| (port.to_string(), net.to_string())).to_vec()),
            (SWITCHES, &switches, Transform::new(switch_x, switch_high, Orientation::MX), same(&super::switches::PORTS)),
            (FALL, &fall, Transform::at(fall_x, switch_high - fall_box.height()), same(&super::discharge::PORTS)),
            (RISE, &rise, Transform::at(rise_x, rise_y), same(&super::charge::PORTS)),
        ];
        for (name, child, transform, connections) in placed {
            let pairs: Vec<(&str, &str)> = connections.iter().map(|(port, net)| (port.as_str(), net.as_str())).collect();
            cell.instance(name, child, transform, &pairs);
        }

        // The tile's wiring keeps above the grid, so only the grid's top
        // 5 um are kept of it.
        let fixed = cell.flatten().shapes.into_iter().filter(|shape| shape.rect.y1 > grid_top - 5_000).collect();
        Ok(Floor {
            r,
            cell,
            fixed,
            risers: Vec::new(),
            grid_top,
            switch_low,
            switch_high,
            band_low: top + BAND_GAP,
        })
    }

    fn instance(&self, name: &str) -> &Instance {
        self.cell.instances.iter().find(|instance| instance.name == name).expect("placed child")
    }

    // Pins of a child's port on one metal, in the tile's coordinates
    fn pins(&self, child: &str, port: &str, layer: &str) -> Vec<Rect> {
        let instance = self.instance(child);
        let pins = instance.cell.pins.iter().filter(|pin| pin.port == port && pin.layer == layer);
        pins.map(|pin| instance.transform.rect(&pin.rect)).collect()
    }

    fn pin(&self, child: &str, port: &str, layer: &str) -> Result<Rect> {
        let pins = self.pins(child, port, layer);
        pins.first().copied().ok_or_else(|| fault(&format!("instance {child} has no {layer} pin {port}")))
    }

    fn outline(&self, child: &str) -> Rect {
        self.instance(child).bbox().unwrap_or(Rect::new(0, 0, 0, 0))
    }

    // --------------------------------------------------------------- draw --
    fn draw(mut self) -> Result<Cell> {
        let vbank = self.bank_runs()?;
        self.discharge_line()?;
        self.grid_vss()?;
        self.sensor_terminals(FALL, &["DsChFin", "DsChSLSet", "DsChSen"], Prefer::Right)?;
        self.sensor_terminals(RISE, &["ChSL", "ChSenEn", "ChSLRes", "ChSen", "ChFin"], Prefer::Left)?;
        self.switch_terminals()?;
        let top = self.band(vbank)?;

        // VBANK on up to its pin
        let column = Rect::new(vbank.x0, vbank.y1, vbank.x1, top);
        self.place("TopMetal2", column, "VBANK")?;
        self.cell.pin("VBANK", "TopMetal2", Rect::new(column.x0, top - PIN_LENGTH, column.x1, top));
        self.check()?;
        self.cell.finish()
    }

    // ---------------------------------------------------------- bank runs --
    // CapA to the switch block's VBANK pin, and CapB1 and CapB2 to theirs,
    // on TopMetal2 from the grid's pins, with a stack down to the Metal4 pin
    // of the switch block. A grid pin under its switch pin rises straight,
    // and the other takes a jog along the grid's top edge. Returns the
    // VBANK run, whose column goes on to the tile's VBANK pin.
    fn bank_runs(&mut self) -> Result<Rect> {
        let low = self.grid_top;
        let mut vbank = Rect::new(0, 0, 0, 0);
        for (grid_net, net, switch_port) in [("CapA", "VBANK", "VBANK"), ("CapB1", "CapB1", "CapB1"), ("CapB2", "CapB2", "CapB2")] {
            let outlet = self.pin(GRID, grid_net, "TopMetal2")?;
            let target = self.edge_pin(switch_port, self.switch_low)?;
            let mut pieces = vec![outlet];
            let landing = if net == "VBANK" {
                let column = Rect::new(outlet.x0, low, outlet.x0 + VBANK_RUN, target.y1);
                if column.x0 < target.x0 || column.x1 > target.x1 {
                    return Err(fault("the VBANK run from CapA misses the switch block's VBANK pin"));
                }
                pieces.push(column);
                vbank = column;
                Rect::new(column.x0, target.y0, column.x1, target.y1)
            } else if outlet.x0 < target.x1 && target.x0 < outlet.x1 {
                pieces.push(Rect::new(outlet.x0.min(target.x0), low, outlet.x1.max(target.x1), target.y1));
                target
            } else {
                let width = target.width();
                let rise = if target.x1 < outlet.x0 { outlet.x1 - width } else { outlet.x0 };
                pieces.push(Rect::new(rise, low, rise + width, low + width));
                pieces.push(Rect::new(target.x0.min(rise), low, target.x1.max(rise + width), low + width));
                pieces.push(Rect::new(target.x0, low, target.x1, target.y1));
                target
            };
            for piece in pieces {
                self.place("TopMetal2", piece, net)?;
            }
            self.bank_stack(landing, net)?;
        }
        Ok(vbank)
    }

    // A switch block pin on the edge at y, in the tile's coordinates.
    fn edge_pin(&self, port: &str, y: Nm) -> Result<Rect> {
        let pins = self.pins(SWITCHES, port, "Metal4");
        let found = pins.into_iter().find(|pin| pin.y0 == y || pin.y1 == y);
        found.ok_or_else(|| fault(&format!("the switch block has no Metal4 pin {port} on its edge at {} um", um(y))))
    }

    // Via4, Metal5, TopVia1, TopMetal1 and TopVia2 over area.
    fn bank_stack(&mut self, area: Rect, net: &str) -> Result<()> {
        let r = self.r;
        self.cuts("Via4", area.grow(-r.v2_c1), r.v2_a, r.v2_b1);
        self.place("Metal5", area, net)?;
        self.cuts("TopVia1", area.grow(-r.tv1_c.max(r.tv1_d)), r.tv1_a, r.tv1_b);
        self.place("TopMetal1", area, net)?;
        self.cuts("TopVia2", area.grow(-r.tv2_c.max(r.tv2_d)), r.tv2_a, r.tv2_b);
        Ok(())
    }

    // ------------------------------------------------------ discharge line --
    // DsChSL is the switch block's last pin on its top edge, so it leaves
    // upward, turns right over the discharge sensor and lands on the
    // sensor's DsChSL track without crossing another riser.
    fn discharge_line(&mut self) -> Result<()> {
        let r = self.r;
        let half = signal_width(r) / 2;
        let from = self.edge_pin("DsChSL", self.switch_high)?;
        let track = self.pin(FALL, "DsChSL", "Metal3")?;
        let x = from.x0 + snap_down(from.width() / 2, r.grid);
        let jog = self.switch_high + JOG_GAP;
        let y = track.y0 + snap_down(track.height() / 2, r.grid);
        for landing in self.along(&track, Prefer::Left) {
            let pad = square(landing, y, r.stack_pad(3));
            let shapes = [
                Rect::new(x - half, from.y0, x + half, jog + half),
                Rect::new(x.min(landing) - half, jog - half, x.max(landing) + half, jog + half),
                Rect::new(landing - half, pad.y0, landing + half, jog + half),
                pad,
            ];
            let via = square(landing, y, r.v2_a);
            if self.blocked("Via3", &via, None) || shapes.iter().any(|shape| self.blocked("Metal4", shape, Some("DsChSL"))) {
                continue;
            }
            self.cell.draw("Via3", via, None);
            for shape in shapes {
                self.cell.draw("Metal4", shape, Some("DsChSL"));
            }
            return Ok(());
        }
        Err(fault("no room to land DsChSL on the discharge sensor"))
    }

    // ----------------------------------------------------------- grid VSS --
    // The grid's VSS sheet joins the band through a Metal5 tab and a
    // Metal4 riser between the two sensors.
    fn grid_vss(&mut self) -> Result<()> {
        let r = self.r;
        let sheet = self
            .fixed
            .iter()
            .filter(|shape| shape.layer == "Metal5" && shape.net.as_deref() == Some("VSS") && shape.rect.y1 < self.grid_top)
            .map(|shape| shape.rect)
            .max_by_key(|rect| rect.y1)
            .ok_or_else(|| fault("the grid has no Metal5 sheet on VSS"))?;
        let width = STRAP;
        let (left, right) = (self.outline(FALL).x1, self.outline(RISE).x0);
        let middle = snap_down((left + right - width) / 2, r.grid);
        let low = self.grid_top;
        let mut candidates: Vec<Nm> = (sheet.x0..=sheet.x1 - width).step_by(r.grid as usize).collect();
        candidates.sort_by_key(|x| ((x - middle).abs(), *x));
        for x in candidates {
            let tab = Rect::new(x, sheet.y1 - width, x + width, low + width);
            let riser = Rect::new(x, low, x + width, self.band_low);
            if self.blocked("Metal5", &tab, Some("VSS")) || self.blocked("Metal4", &riser, Some("VSS")) {
                continue;
            }
            self.cell.draw("Metal5", tab, Some("VSS"));
            self.cuts("Via4", Rect::new(x, low, x + width, low + width).grow(-r.v2_c1), r.v2_a, r.v2_b1);
            self.cell.draw("Metal4", riser, Some("VSS"));
            self.risers.push(Riser { net: "VSS".to_string(), x0: x, x1: x + width });
            return Ok(());
        }
        Err(fault("no room for the grid's VSS riser"))
    }

    // ------------------------------------------------------------ sensors --
    // A riser from each signal track, then VDD from its rail and VSS from
    // the ring's top side, toward ring_end.
    fn sensor_terminals(&mut self, child: &str, signals: &[&str], ring_end: Prefer) -> Result<()> {
        for net in signals {
            let track = self.pin(child, net, "Metal3")?;
            self.land(net, &track)?;
        }
        let rail = self.pin(child, "VDD", "Metal1")?;
        self.rail_stack("VDD", &rail)?;

        // A sensor drawn without its guard ring still gets VSS, from its
        // rail, so that the tile builds and the structure check can report
        // the missing ring.
        let Some(ring) = self.ring_top(child)? else {
            let rail = self.pin(child, "VSS", "Metal1")?;
            return self.rail_stack("VSS", &rail);
        };
        let top = self.outline(child).y1;
        self.ring_stack(&ring, top, self.r.stack_pad(3), ring_end)
    }

    // Via3 on a Metal3 track and a riser on its pad.
    fn land(&mut self, net: &str, track: &Rect) -> Result<()> {
        let r = self.r;
        let half = signal_width(r) / 2;
        let y = track.y0 + snap_down(track.height() / 2, r.grid);
        for x in self.along(track, Prefer::Left) {
            let (via, pad) = (square(x, y, r.v2_a), square(x, y, r.stack_pad(3)));
            let riser = Rect::new(x - half, pad.y0, x + half, self.band_low);
            if self.blocked("Via3", &via, None) || self.blocked("Metal4", &pad, Some(net)) || self.blocked("Metal4", &riser, Some(net)) {
                continue;
            }
            self.cell.draw("Via3", via, None);
            self.cell.draw("Metal4", pad, Some(net));
            self.cell.draw("Metal4", riser, Some(net));
            self.risers.push(Riser { net: net.to_string(), x0: riser.x0, x1: riser.x1 });
            return Ok(());
        }
        Err(fault(&format!("no room for a riser of {net}")))
    }

    // Via centres along a horizontal track, Vn.c1 inside its ends, nearest
    // to the preferred end first.
    fn along(&self, track: &Rect, prefer: Prefer) -> Vec<Nm> {
        let r = self.r;
        let reach = r.v2_a / 2 + r.v2_c1;
        let (low, high) = (track.x0 + reach, track.x1 - reach);
        self.candidates(low, high, prefer)
    }

    fn candidates(&self, low: Nm, high: Nm, prefer: Prefer) -> Vec<Nm> {
        let grid = self.r.grid;
        let (low, high) = (snap_up(low, grid), snap_down(high, grid));
        let mut found: Vec<Nm> = (low..=high).step_by(grid as usize).collect();
        let target = match prefer {
            Prefer::Left => low,
            Prefer::Right => high,
            Prefer::At(x) => x,
        };
        found.sort_by_key(|x| ((x - target).abs(), *x));
        found
    }

    // A single-cut stack from a Metal1 rail up to Metal4, and its riser.
    fn rail_stack(&mut self, net: &str, rail: &Rect) -> Result<()> {
        let r = self.r;
        let y = rail.y0 + snap_down(rail.height() / 2, r.grid);
        let reach = r.v1_a / 2 + r.v1_c1;
        let side = r.stack_pad(3);
        for x in self.candidates(rail.x0 + reach, rail.x1 - reach, Prefer::Right) {
            let metals = [("Metal2", square(x, y, r.stack_pad(1))), ("Metal3", square(x, y, r.stack_pad(2))), ("Metal4", square(x, y, side))];
            let cuts = [("Via1", square(x, y, r.v1_a)), ("Via2", square(x, y, r.v2_a)), ("Via3", square(x, y, r.v2_a))];
            let riser = Rect::new(x - side / 2, y, x + side / 2, self.band_low);
            let blocked = metals.iter().any(|(layer, rect)| self.blocked(layer, rect, Some(net)))
                || cuts.iter().any(|(layer, rect)| self.blocked(layer, rect, None))
                || self.blocked("Metal4", &riser, Some(net));
            if blocked {
                continue;
            }
            for (layer, rect) in metals {
                self.cell.draw(layer, rect, Some(net));
            }
            for (layer, rect) in cuts {
                self.cell.draw(layer, rect, None);
            }
            self.cell.draw("Metal4", riser, Some(net));
            self.risers.push(Riser { net: net.to_string(), x0: riser.x0, x1: riser.x1 });
            return Ok(());
        }
        Err(fault(&format!("no room for a stack on the {net} rail")))
    }

    // The Metal1 of a child's guard ring along its top edge, or None where
    // the highest wide VSS shape has Metal1 of another net above it, as a
    // VSS rail has.
    fn ring_top(&self, child: &str) -> Result<Option<Rect>> {
        let instance = self.instance(child);
        let outline = self.outline(child);
        let metal: Vec<(Rect, bool)> = instance
            .cell
            .flatten()
            .shapes
            .iter()
            .filter(|shape| shape.layer == "Metal1")
            .map(|shape| (instance.transform.rect(&shape.rect), shape.net.as_deref() == Some("VSS")))
            .collect();
        let sides = metal.iter().filter(|(rect, vss)| *vss && 2 * rect.width() > outline.width());
        let top = sides.map(|(rect, _)| *rect).max_by_key(|rect| rect.y1);
        let top = top.ok_or_else(|| fault(&format!("instance {child} has no guard ring or rail on VSS")))?;
        let covered = metal.iter().any(|(rect, vss)| !*vss && rect.y1 > top.y0);
        Ok(if covered { None } else { Some(top) })
    }

    // A Metal1 tab up from a ring's top side, a square stack of side on
    // it just above the child's top edge, and a riser on to the band.
    fn ring_stack(&mut self, ring: &Rect, top: Nm, side: Nm, prefer: Prefer) -> Result<()> {
        let r = self.r;
        let net = "VSS";
        for x in self.candidates(ring.x0 + side / 2, ring.x1 - side / 2, prefer) {
            let area = Rect::new(x - side / 2, top, x + side / 2, top + side);
            let tab = Rect::new(area.x0, ring.y0, area.x1, area.y1);
            let riser = Rect::new(area.x0, area.y0, area.x1, self.band_low);
            let blocked = self.blocked("Metal1", &tab, Some(net))
                || ["Metal2", "Metal3"].iter().any(|layer| self.blocked(layer, &area, Some(net)))
                || self.blocked("Metal4", &riser, Some(net))
                || ["Via1", "Via2", "Via3"].iter().any(|layer| self.blocked(layer, &area.grow(-r.v1_c1), None));
            if blocked {
                continue;
            }
            self.cell.draw("Metal1", tab, Some(net));
            self.cuts("Via1", area.grow(-r.v1_c1), r.v1_a, r.v1_b1);
            for (cut, metal) in [("Via2", "Metal2"), ("Via3", "Metal3")] {
                self.cell.draw(metal, area, Some(net));
                self.cuts(cut, area.grow(-r.v2_c1), r.v2_a, r.v2_b1);
            }
            self.cell.draw("Metal4", riser, Some(net));
            self.risers.push(Riser { net: net.to_string(), x0: riser.x0, x1: riser.x1 });
            return Ok(());
        }
        Err(fault("no room for a VSS stack on a guard ring"))
    }

    // ----------------------------------------------------------- switches --
    // A riser on each pin of the switch block's top edge, in its net's
    // width where the pin is wider, and a VSS stack on the guard ring in
    // the widest gap between those pins.
    fn switch_terminals(&mut self) -> Result<()> {
        let r = self.r;
        let mut taken: Vec<Rect> = Vec::new();
        for (port, _) in super::switches::PORTS {
            let Ok(pin) = self.edge_pin(port, self.switch_high) else {
                continue;
            };
            taken.push(pin);
            if port == "DsChSL" {
                continue;
            }
            let width = band_width(r, port).min(pin.width());
            let x0 = pin.x0 + snap_down((pin.width() - width) / 2, r.grid);
            let riser = Rect::new(x0, pin.y0, x0 + width, self.band_low);
            self.place("Metal4", riser, port)?;
            self.risers.push(Riser { net: port.to_string(), x0, x1: x0 + width });
        }
        taken.sort_by_key(|pin| pin.x0);
        let widest = taken.windows(2).max_by_key(|pair| pair[1].x0 - pair[0].x1);
        let middle = widest.map(|pair| (pair[0].x1 + pair[1].x0) / 2).unwrap_or(0);
        let ring = self.ring_top(SWITCHES)?.ok_or_else(|| fault("the switch block has no guard ring on VSS"))?;
        self.ring_stack(&ring, self.switch_high, SWITCH_VSS_SIDE, Prefer::At(snap_down(middle, r.grid)))
    }

    // --------------------------------------------------------------- band --
    // The band along the top edge joins the risers and carries every port
    // but VBANK to its pin. The pins stand in port order. A net with one
    // riser has its pin over it where that is free and in order, and every
    // other pin takes the next free place.
    // A pin column never comes near another net's riser, so each net takes
    // one Metal5 track from its leftmost to its rightmost column, on rows
    // packed by their left ends, with Via4 where its columns cross it.
    // Returns the top edge.
    fn band(&mut self, vbank: Rect) -> Result<Nm> {
        let r = self.r;
        let space = r.m3_e;
        let right = self.outline(GRID).x1.max(self.outline(RISE).x1);
        let risers = self.risers.clone();

        // pins
        let mut pins: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
        let mut cursor = 0;
        let mut limit = vbank.x0;
        for (port, _) in PORTS {
            if port == "VBANK" {
                cursor = vbank.x1 + space;
                limit = right;
                continue;
            }
            let width = band_width(r, port);
            let free = |x: Nm| risers.iter().all(|riser| riser.net == port || x + width + space <= riser.x0 || riser.x1 + space <= x);
            let single = risers.iter().filter(|riser| riser.net == port).count() == 1;
            let own = risers.iter().filter(|riser| {
                single && riser.net == port && riser.x0 >= cursor && riser.x1 <= limit && riser.x1 - riser.x0 == width
            });
            let x = match own.map(|riser| riser.x0).find(|x| free(*x)) {
                Some(x) => x,
                None => {
                    let mut x = snap_up(cursor, r.grid);
                    while !free(x) {
                        let next = risers.iter().filter(|riser| riser.net != port && riser.x1 + space > x && riser.x0 < x + width + space);
                        x = next.map(|riser| riser.x1 + space).max().unwrap_or(x + r.grid);
                    }
                    x
                }
            };
            if x + width > limit {
                return Err(fault(&format!("the pin of {port} does not fit on the top edge")));
            }
            pins.insert(port.to_string(), (x, x + width));
            cursor = x + width + space;
        }

        // tracks
        struct Track {
            net: String,
            x0: Nm,
            x1: Nm,
            width: Nm,
            row: usize,
        }
        let mut nets: Vec<String> = PORTS.iter().map(|(port, _)| port.to_string()).filter(|port| port != "VBANK").collect();
        nets.extend(INNER_NETS.iter().map(|net| net.to_string()).filter(|net| risers.iter().any(|riser| riser.net == *net)));
        let mut tracks: Vec<Track> = Vec::new();
        for net in &nets {
            let mut columns: Vec<(Nm, Nm)> = risers.iter().filter(|riser| riser.net == *net).map(|riser| (riser.x0, riser.x1)).collect();
            if let Some(pin) = pins.get(net) {
                if !columns.contains(pin) {
                    columns.push(*pin);
                }
            }
            let reaching = risers.iter().filter(|riser| riser.net == *net).count();
            if reaching == 0 {
                return Err(fault(&format!("net {net} has no riser to the band")));
            }
            if columns.len() < 2 {
                if pins.contains_key(net) {
                    continue;
                }
                return Err(fault(&format!("net {net} reaches the band in one place only")));
            }
            let width = band_width(r, net);
            let low = columns.iter().map(|column| column.0).min().unwrap_or(0) - r.v2_c1;
            let high = columns.iter().map(|column| column.1).max().unwrap_or(0) + r.v2_c1;
            let (x0, x1) = r.stretch(low, high, r.min_length(width, r.m3_d));
            tracks.push(Track { net: net.clone(), x0, x1, width, row: 0 });
        }
        let mut order: Vec<usize> = (0..tracks.len()).collect();
        order.sort_by_key(|index| (tracks[*index].x0, tracks[*index].x1));
        let mut rows: Vec<(Nm, Nm)> = Vec::new();
        for index in order {
            let track = &mut tracks[index];
            let row = rows.iter().position(|(end, _)| end + space <= track.x0);
            let row = row.unwrap_or_else(|| {
                rows.push((Nm::MIN / 2, 0));
                rows.len() - 1
            });
            rows[row] = (track.x1, rows[row].1.max(track.width));
            track.row = row;
        }
        let mut bottoms = Vec::new();
        let mut y = self.band_low + space;
        for (_, height) in &rows {
            bottoms.push(y);
            y += height + space;
        }
        let top = y + PIN_LENGTH;

        // columns, tracks, cuts and pins
        let mut drawn: Vec<(String, Rect)> = Vec::new();
        for net in &nets {
            let track = tracks.iter().find(|track| track.net == *net).map(|track| {
                let bottom = bottoms[track.row] + snap_down((rows[track.row].1 - track.width) / 2, r.grid);
                Rect::new(track.x0, bottom, track.x1, bottom + track.width)
            });
            let pin = pins.get(net).copied();
            let own: Vec<&Riser> = risers.iter().filter(|riser| riser.net == *net).collect();
            let mut columns: Vec<Rect> = Vec::new();
            for riser in &own {
                let high = match (track, pin) {
                    (_, Some(pin)) if pin == (riser.x0, riser.x1) => top,
                    (Some(track), _) => track.y1 + r.v2_c1,
                    (None, _) => top,
                };
                columns.push(Rect::new(riser.x0, self.band_low, riser.x1, high));
            }
            if let Some((x0, x1)) = pin {
                if !own.iter().any(|riser| (riser.x0, riser.x1) == (x0, x1)) {
                    let low = track.map(|track| track.y0 - r.v2_c1).unwrap_or(self.band_low);
                    columns.push(Rect::new(x0, low, x1, top));
                }
                self.cell.pin(net, "Metal4", Rect::new(x0, top - PIN_LENGTH, x1, top));
            }
            if let Some(track) = track {
                self.cell.draw("Metal5", track, Some(net));
                drawn.push((net.clone(), track));
                for column in &columns {
                    let narrow = |length: Nm| if length < r.v2_a + 2 * r.v2_c1 { r.v2_c } else { r.v2_c1 };
                    let (inset_x, inset_y) = (narrow(column.width()), narrow(track.height()));
                    let area = Rect::new(column.x0 + inset_x, track.y0 + inset_y, column.x1 - inset_x, track.y1 - inset_y);
                    self.cuts("Via4", area, r.v2_a, r.v2_b1);
                }
            }
            for column in columns {
                self.cell.draw("Metal4", column, Some(net));
            }
        }
        Ok(top)
    }

    // ------------------------------------------------------------- checks --
    // Each shape of the tile's own keeps its space to the shapes of other
    // nets on its layer. Shapes of one net are left to DRC, because they
    // merge.
    fn check(&self) -> Result<()> {
        for (index, shape) in self.cell.shapes.iter().enumerate() {
            let others = self.fixed.iter().chain(self.cell.shapes[..index].iter());
            if let Some(other) = others.filter(|other| other.layer == shape.layer).find(|other| self.conflict(shape, other)) {
                return Err(fault(&format!(
                    "{} of {} at {:?} and of {} at {:?} are too close",
                    shape.layer,
                    shape.net.as_deref().unwrap_or("a cut"),
                    shape.rect,
                    other.net.as_deref().unwrap_or("a cut"),
                    other.rect
                )));
            }
        }
        Ok(())
    }

    fn conflict(&self, shape: &Shape, other: &Shape) -> bool {
        let filled = |gap: &Rect| {
            self.fixed.iter().chain(self.cell.shapes.iter()).any(|fill| {
                fill.layer == shape.layer && fill.net == shape.net && fill.rect.contains(gap)
            })
        };
        conflict(self.r, shape, other, &filled)
    }

    // True where rect on layer, of net, would meet another net or come
    // closer than the space to any shape.
    fn blocked(&self, layer: &str, rect: &Rect, net: Option<&str>) -> bool {
        let probe = Shape { layer: static_layer(layer), rect: *rect, net: net.map(str::to_string) };
        self.fixed.iter().chain(self.cell.shapes.iter()).filter(|other| other.layer == layer).any(|other| self.conflict(&probe, other))
    }

    fn place(&mut self, layer: &'static str, rect: Rect, net: &str) -> Result<()> {
        if self.blocked(layer, &rect, Some(net)) {
            return Err(fault(&format!("{layer} of {net} at {rect:?} meets another shape")));
        }
        self.cell.draw(layer, rect, Some(net));
        Ok(())
    }

    fn cuts(&mut self, cut: &'static str, area: Rect, side: Nm, gap: Nm) {
        let r = self.r;
        for x in r.cuts(area.x0, area.x1, side, gap) {
            for y in r.cuts(area.y0, area.y1, side, gap) {
                self.cell.draw(cut, Rect::new(x, y, x + side, y + side), None);
            }
        }
    }
}

// ---------------------------------------------------------------- helpers --
// True where shape meets other of another net, or comes closer to it than
// their space. A cut may only repeat another exactly. filled tells whether
// one shape of shape's own net covers a gap.
pub fn conflict(r: &Rules, shape: &Shape, other: &Shape, filled: &dyn Fn(&Rect) -> bool) -> bool {
    let (one, two) = (&shape.rect, &other.rect);
    let touching = one.x0 <= two.x1 && two.x0 <= one.x1 && one.y0 <= two.y1 && two.y0 <= one.y1;
    let corner = (one.x0 == two.x1 || two.x0 == one.x1) && (one.y0 == two.y1 || two.y0 == one.y1);
    if is_cut(shape.layer) {
        return one != two && !one.clear_of(two, space(r, shape.layer, one, two));
    }
    let near = !one.clear_of(two, space(r, shape.layer, one, two));
    if shape.net.is_none() || shape.net != other.net {
        return (touching && !corner) || near;
    }
    if (touching && !corner) || !near {
        return false;
    }

    // Shapes of one net closer than the space are fine where one shape
    // of that net fills the gap between them, as a pad under two wires.
    let gap = if one.x1 <= two.x0 || two.x1 <= one.x0 {
        Rect::new(one.x1.min(two.x1), one.y0.max(two.y0), one.x0.max(two.x0), one.y1.min(two.y1))
    } else {
        Rect::new(one.x0.max(two.x0), one.y1.min(two.y1), one.x1.min(two.x1), one.y0.max(two.y0))
    };
    let diagonal = (one.x1 <= two.x0 || two.x1 <= one.x0) && (one.y1 <= two.y0 || two.y1 <= one.y0);
    diagonal || !filled(&gap)
}

// Left edge of the charge sensor: flush with the grid's right edge, unless
// the discharge sensor ends too close to it. The tile then grows wider, so
// that the grid's VSS riser keeps a space to each sensor.
pub fn rise_left(r: &Rules, grid: &Rect, rise_width: Nm, fall_right: Nm) -> Nm {
    let space = r.tm1_b.max(r.tm2_b);
    (grid.x1 - rise_width).max(fall_right + space + STRAP + space)
}

pub fn signal_width(r: &Rules) -> Nm {
    r.m2_a.max(r.v2_a + 2 * r.v2_c)
}

// Width of a net's columns, tracks and pin in the band
pub fn band_width(r: &Rules, net: &str) -> Nm {
    match net {
        "VSRC" | "VOUT" | "VSS" => STRAP,
        "VDD" => VDD_WIDTH,
        _ => signal_width(r),
    }
}

fn square(x: Nm, y: Nm, side: Nm) -> Rect {
    Rect::new(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
}

fn is_cut(layer: &str) -> bool {
    matches!(layer, "Via1" | "Via2" | "Via3" | "Via4" | "TopVia1" | "TopVia2")
}

fn static_layer(layer: &str) -> &'static str {
    const LAYERS: [&str; 13] = [
        "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "Via1", "Via2", "Via3", "Via4", "TopVia1",
        "TopVia2",
    ];
    LAYERS.iter().find(|known| **known == layer).copied().unwrap_or("Metal1")
}

// Space between two shapes on one layer. Metal2 to Metal5 share the Mn
// rules, and a shape past a rule's width takes that rule's larger space.
fn space(r: &Rules, layer: &str, one: &Rect, other: &Rect) -> Nm {
    let least = |rect: &Rect| rect.width().min(rect.height());
    let wide = least(one).max(least(other));
    match layer {
        "Metal1" if wide > r.m1_e_w => r.m1_e,
        "Metal1" => r.m1_b,
        "Metal2" | "Metal3" | "Metal4" | "Metal5" if wide >= r.m5_f_w => r.m5_f,
        "Metal2" | "Metal3" | "Metal4" | "Metal5" if wide > r.m3_e_w => r.m3_e,
        "Metal2" | "Metal3" | "Metal4" | "Metal5" => r.m3_b,
        "TopMetal1" => r.tm1_b,
        "TopMetal2" => r.tm2_b,
        "Via1" => r.v1_b,
        "Via2" | "Via3" | "Via4" => r.v2_b,
        "TopVia1" => r.tv1_b,
        _ => r.tv2_b,
    }
}

fn fault(reason: &str) -> Error {
    Error::BadValue { what: format!("cell {NAME}"), reason: reason.to_string() }
}
