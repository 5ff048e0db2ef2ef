// ============================================================================
// block/charge.rs          charge sensor and its divider in a guard ring
// ============================================================================

use crate::cell::{Capacitor, Cell, Direction, Shape};
use crate::draw::{stack_level, via_stack, Rules};
use crate::error::{Error, Result};
use crate::geom::{snap_down, Nm, Rect};
use crate::kit::Kit;
use crate::prim::capgrid::{common_centroid, CapGrid, GridCap, GRID_SIDE_MAX};
use crate::prim::guardring::wrap;
use crate::row::{self, Part, Row};
use crate::sizing::RisingSizing;

use super::gates::{inverter, nor, stack};
use super::{check_entries, threshold};

pub const PORTS: [(&str, Direction); 7] = [
    ("ChSL", Direction::InOut),
    ("ChSLRes", Direction::Input),
    ("ChSen", Direction::Input),
    ("ChFin", Direction::Output),
    ("ChSenEn", Direction::Output),
    ("VDD", Direction::Power),
    ("VSS", Direction::Ground),
];

// Inner node of the divider, where the core reads the line
pub const TAP: &str = "tap";

// One dummy ring around the divider units
pub const DIVIDER_DUMMIES: u32 = 1;

// The rising-edge sensor of the sizing study: the divider from ChSL to the
// tap, the core on the tap with three inverters onto ChFin, the enable of
// the tile's ChSen gate, and the reset of ChSL and the clamp of the tap.
#[derive(Clone, Debug)]
pub struct ChargeSensor {
    rules: Rules,
    pub sizing: RisingSizing,
    pub grid: CapGrid,
}

impl ChargeSensor {
    pub fn new(kit: &Kit, sizing: RisingSizing) -> Result<ChargeSensor> {
        let rules = Rules::from_kit(kit)?;
        let mut entries = sizing.core.entries().to_vec();
        entries.extend([("control.reset", &sizing.reset), ("control.clamp", &sizing.clamp)]);
        check_entries(&rules, &entries)?;

        let divider = sizing.divider;
        if divider.unit_w != divider.unit_l {
            return Err(Error::BadValue {
                what: "sensor divider unit".to_string(),
                reason: format!("{} by {} um is not square, as the grid's units are", divider.unit_w, divider.unit_l),
            });
        }
        let most = GRID_SIDE_MAX - 2 * DIVIDER_DUMMIES;
        let active = common_centroid(divider.top_units, divider.bottom_units, most)?;
        let caps = vec![GridCap::new("CTOP", TAP, "ChSL"), GridCap::new("CBOT", TAP, "VSS")];
        let grid = CapGrid::assigned(kit, divider.unit_w, DIVIDER_DUMMIES, caps, &active)?;
        Ok(ChargeSensor { rules, sizing, grid })
    }

    pub fn name(&self) -> String {
        "sensor_rise".to_string()
    }

    // Parts from left to right. The reset stands at the far end from the
    // core, so ChSL and the tap meet no long parallel run.
    pub fn parts(&self) -> Result<Vec<Part>> {
        let s = &self.sizing;
        let core = &s.core;

        // ChSenEn = NOR2(senb, ChSLRes) and its complement enb, on which
        // the reset of ChSL and the clamp of the tap are on
        let reset = Part::new("reset", stack("MRES", &s.reset, ["ChSL", "enb", "VSS", "VSS"]), Vec::new())?;
        let enable_bar = inverter("LENB", "enb", "ChSenEn", &core.logic_n, &core.logic_p)?;
        let enable = nor("LEN", "ChSenEn", ["senb", "ChSLRes"], &core.logic_n, &core.logic_p)?;
        let sense = inverter("LSEN", "senb", "ChSen", &core.logic_n, &core.logic_p)?;
        let clamp = Part::new("clamp", stack("MCLAMP", &s.clamp, [TAP, "enb", "VSS", "VSS"]), Vec::new())?;

        // core on the tap and three inverters onto ChFin
        let [reference, first] = threshold(core, TAP)?;
        let second = inverter("I2", "y2", "y1", &core.follower_n, &core.follower_p)?;
        let third = inverter("I3", "ChFin", "y2", &core.follower_n, &core.follower_p)?;
        Ok(vec![reset, enable_bar, enable, sense, clamp, reference, first, second, third])
    }

    // The active units of the built divider, ChSL units first. The dummies
    // are drawn but not declared, so the SPICE view holds exactly the
    // study's devices, and LVS drops the drawn ones as shorted devices.
    fn units(grid: &Cell) -> Vec<Capacitor> {
        let mut units: Vec<Capacitor> =
            grid.capacitors.iter().filter(|unit| unit.plus != "VSS" || unit.minus != "VSS").cloned().collect();
        units.sort_by_key(|unit| unit.minus == "VSS");
        units
    }

    // ------------------------------------------------------------ build --
    pub fn build(&self) -> Result<Cell> {
        let r = &self.rules;
        let grid = self.grid.build()?.flatten();
        let (mut cell, drawn) = row::cell(r, &self.name(), &PORTS, &self.parts()?)?;
        for unit in Self::units(&grid) {
            cell.capacitor(unit);
        }
        let row_box = cell.bbox().ok_or_else(|| self.fault("the row is empty"))?;
        let track = |net: &str| drawn.tracks.get(net).copied().ok_or_else(|| self.fault(&format!("net {net} has no track")));
        let (tap_track, line_track) = (track(TAP)?, track("ChSL")?);

        // divider below the row, left edges aligned
        let outline = grid.boundary.ok_or_else(|| self.fault("the divider has no outline"))?;
        let vss = self.vss_stack(&drawn);
        let tap = Self::landing(r, &tap_track);
        let pad = |metal: &str| stack_level(metal).map(|level| r.stack_pad(level));
        let below_tap = tap.1 - pad("TopMetal1")? / 2 - r.tm1_b;
        let below_stack = vss.1 - pad("Metal5")? / 2 + (self.grid.frame() - self.grid.sheet_margin());
        let top = snap_down(below_tap.min(below_stack), r.grid);
        let (dx, dy) = (row_box.x0 - outline.x0, top - outline.y1);
        for shape in &grid.shapes {
            cell.draw(shape.layer, shape.rect.shift(dx, dy), shape.net.as_deref());
        }
        let wiring = cell.shapes.len();
        let pin = |net: &str| {
            let found = grid.pins.iter().find(|pin| pin.port == net);
            found.map(|pin| pin.rect.shift(dx, dy)).ok_or_else(|| self.fault(&format!("the divider has no pin {net}")))
        };

        // tap: TopMetal2 from the outlet to a stack down onto its track
        let outlet = pin(TAP)?;
        let half = pad("TopMetal2")? / 2;
        let (x, y) = (Self::nearest(r, &tap_track, (outlet.x0 + outlet.x1) / 2), tap.1);
        cell.draw("TopMetal2", Rect::new(outlet.x0, outlet.y0, outlet.x1, y + half), Some(TAP));
        cell.draw("TopMetal2", Rect::new(outlet.x0.min(x - half), y - half, outlet.x1.max(x + half), y + half), Some(TAP));
        via_stack(r, &mut cell, x, y, "Metal3", "TopMetal2", TAP)?;

        // ChSL: Metal4 from the riser to a Via3 on its track
        let riser = pin("ChSL")?;
        let (x, y) = (Self::nearest(r, &line_track, (riser.x0 + riser.x1) / 2), Self::landing(r, &line_track).1);
        let landing = via_stack(r, &mut cell, x, y, "Metal3", "Metal4", "ChSL")?;
        cell.draw("Metal4", Rect::new(riser.x0, riser.y0, riser.x1, landing.y1), Some("ChSL"));
        let across = Rect::new(riser.x0.min(landing.x0), landing.y0, riser.x1.max(landing.x1), landing.y1);
        cell.draw("Metal4", across, Some("ChSL"));

        // VSS: the rail down to the sheet of the dummy ring
        let rail = drawn.vss;
        let (x, y) = vss;
        let foot = via_stack(r, &mut cell, x, y, "Metal1", "Metal5", "VSS")?;
        let tab = r.stack_pad(0);
        cell.draw("Metal1", Rect::new(x - tab / 2, y - tab / 2, x + tab / 2, rail.y1), Some("VSS"));
        let sheet = outline.shift(dx, dy).y1 - (self.grid.frame() - self.grid.sheet_margin());
        cell.draw("Metal5", Rect::new(foot.x0, sheet.min(foot.y0), foot.x1, foot.y1), Some("VSS"));
        self.check_spacing(&cell, wiring)?;
        wrap(r, &cell.finish()?)
    }

    // Centre of a stack that lands on a Metal3 track.
    fn landing(r: &Rules, track: &Rect) -> (Nm, Nm) {
        let y = track.y0 + snap_down(track.height() / 2, r.grid);
        (track.x0 + snap_down(track.width() / 2, r.grid), y)
    }

    // The point of a track nearest to x at which a Via3 keeps its endcap.
    fn nearest(r: &Rules, track: &Rect, x: Nm) -> Nm {
        let reach = r.v2_a / 2 + r.v2_c1;
        snap_down(x.clamp(track.x0 + reach, track.x1 - reach), r.grid)
    }

    // The stack from the VSS rail to the dummy ring's sheet stands under
    // the rail, a Metal2 space below it, near the right end of the row and
    // of the divider.
    fn vss_stack(&self, drawn: &Row) -> (Nm, Nm) {
        let r = &self.rules;
        let rail = drawn.vss;
        let half = r.stack_pad(4) / 2;
        let right = rail.x1.min(rail.x0 + self.grid.mim_outline().width());
        let x = snap_down(right - half - r.m2_b, r.grid);
        let y = snap_down(rail.y0 - r.stack_pad(3) / 2 - r.m2_b, r.grid);
        (x, y)
    }

    // The wiring from shape `wiring` on, added between the row and the
    // divider, keeps every metal's space to other nets. The row and the
    // divider are left to DRC, where the faults of the cap grid are caught.
    fn check_spacing(&self, cell: &Cell, wiring: usize) -> Result<()> {
        let r = &self.rules;
        let spaces = [
            ("Metal1", "M1.b", r.m1_b),
            ("Metal2", "M2.b", r.m2_b),
            ("Metal3", "M3.b", r.m3_b),
            ("Metal4", "M4.b", r.m2_b),
            ("Metal5", "M5.e", r.m5_e),
            ("TopMetal1", "TM1.b", r.tm1_b),
            ("TopMetal2", "TM2.b", r.tm2_b),
        ];
        for (layer, rule, space) in spaces {
            let on_layer = |shape: &&Shape| shape.layer == layer && shape.net.is_some();
            let shapes: Vec<&Shape> = cell.shapes.iter().filter(on_layer).collect();
            for one in cell.shapes[wiring..].iter().filter(on_layer) {
                let near = |other: &&&Shape| other.net != one.net && !one.rect.clear_of(&other.rect, space);
                if let Some(other) = shapes.iter().find(near) {
                    return Err(self.fault(&format!(
                        "{layer} of {} and {} closer than {rule}",
                        one.net.as_deref().unwrap_or(""),
                        other.net.as_deref().unwrap_or("")
                    )));
                }
            }
        }
        Ok(())
    }

    fn fault(&self, reason: &str) -> Error {
        Error::BadValue { what: format!("cell {}", self.name()), reason: reason.to_string() }
    }
}
