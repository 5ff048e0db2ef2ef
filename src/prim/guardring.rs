// ============================================================================
// prim/guardring.rs        guard rings of contacted taps, and the wrapper
// ============================================================================

use crate::cell::{Cell, Direction};
use crate::draw::{Rules, Tie};
use crate::error::{Error, Result};
use crate::geom::{um2, um_tag, Length, Nm, Rect};
use crate::kit::Kit;
use crate::prim::{above, below, on_grid, RING_SIDE_MAX};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GuardRingSize {
    pub width: Length,
    pub height: Length,
    pub tie: Tie,
}

impl Default for GuardRingSize {
    fn default() -> Self {
        GuardRingSize { width: Length(10_000), height: Length(10_000), tie: Tie::Substrate }
    }
}

// A substrate ring is P+ Activ in pSD on VSS, a well ring N+ Activ in NWell
// on VDD. Nothing of the ring, implant and well included, lies over the clear
// area of width x height.
#[derive(Clone, Debug)]
pub struct GuardRing {
    rules: Rules,
    pub width: Nm,
    pub height: Nm,
    pub tie: Tie,
}

impl GuardRing {
    pub fn new(kit: &Kit, size: GuardRingSize) -> Result<GuardRing> {
        let rules = Rules::from_kit(kit)?;
        let (rule, least) = match size.tie {
            Tie::Substrate => ("pSD.b", rules.psd_b),
            Tie::Well => ("NW.b", rules.nw_b),
        };
        for (what, side) in [("guard ring width", size.width.0), ("guard ring height", size.height.0)] {
            on_grid(&rules, what, side)?;
            if side < least {
                return Err(below(rule, what, side, least));
            }
            if side > RING_SIDE_MAX {
                return Err(above("pitchbank guard ring range", what, side, RING_SIDE_MAX));
            }
        }
        let area = size.width.0 as i128 * size.height.0 as i128;
        if size.tie == Tie::Substrate && area < rules.psd_l {
            return Err(Error::AreaRule {
                rule: "pSD.l".to_string(),
                what: "guard ring clear area".to_string(),
                value: um2(area),
                relation: "below",
                limit: um2(rules.psd_l),
            });
        }
        Ok(GuardRing { rules, width: size.width.0, height: size.height.0, tie: size.tie })
    }

    pub fn name(&self) -> String {
        let tie = match self.tie {
            Tie::Substrate => "substrate",
            Tie::Well => "well",
        };
        format!("guardring_{tie}_w{}_h{}", um_tag(self.width), um_tag(self.height))
    }

    pub fn net(&self) -> &'static str {
        match self.tie {
            Tie::Substrate => "VSS",
            Tie::Well => "VDD",
        }
    }

    pub fn rules(&self) -> &Rules {
        &self.rules
    }

    pub fn build(&self) -> Result<Cell> {
        let mut cell = Cell::new(&self.name());
        let net = self.net();
        let direction = if self.tie == Tie::Substrate { Direction::Ground } else { Direction::Power };
        cell.port(net, direction);
        let sides = draw_ring(&self.rules, &mut cell, self.tie, Rect::new(0, 0, self.width, self.height), net);
        cell.pin(net, "Metal1", sides[0]);
        cell.finish()
    }
}

// -------------------------------------------------------------------- ring --
// Distance from the clear area to the tie's Activ.
fn ring_inset(r: &Rules, tie: Tie) -> Nm {
    match tie {
        Tie::Substrate => r.tie_implant(),
        Tie::Well => r.nw_e,
    }
}

// Draws the ring around clear and returns the Metal1 of its bottom, top, left
// and right sides. The bottom and top run the full width.
pub fn draw_ring(r: &Rules, cell: &mut Cell, tie: Tie, clear: Rect, net: &str) -> [Rect; 4] {
    let inner = clear.grow(ring_inset(r, tie));
    let outer = inner.grow(r.tap_height());
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in sides {
        cell.draw("Activ", side, None);
        cell.draw("Metal1", side, Some(net));
        match tie {
            Tie::Substrate => cell.draw("pSD", side.grow(r.tie_implant()), None),
            Tie::Well => cell.draw("NWell", side.grow(r.nw_e), None),
        }
    }

    // contacts along the bottom and top, then up the sides between them
    for side in &sides[..2] {
        for x in r.cuts(side.x0 + r.cnt_c, side.x1 - r.cnt_c, r.cnt_a, r.cnt_b) {
            cell.draw("Cont", Rect::new(x, side.y0 + r.cnt_c, x + r.cnt_a, side.y0 + r.cnt_c + r.cnt_a), None);
        }
    }
    for side in &sides[2..] {
        for y in r.cuts(side.y0 - r.cnt_c + r.cnt_b, side.y1 + r.cnt_c - r.cnt_b, r.cnt_a, r.cnt_b) {
            cell.draw("Cont", Rect::new(side.x0 + r.cnt_c, y, side.x0 + r.cnt_c + r.cnt_a, y + r.cnt_a), None);
        }
    }
    sides
}

// ------------------------------------------------------------------- wrap --
// Space from a wrapped cell's outline to the clear area of its ring, for
// whatever layer lies on the outline.
pub fn wrap_clearance(r: &Rules) -> Nm {
    let implant = r.tie_implant();
    let space = [
        r.psd_b,
        r.psd_d,
        r.nw_f - implant,
        r.act_b - implant,
        r.m1_b.max(r.m1_e) - implant,
        r.gat_d - implant,
    ];
    r.up(space.into_iter().max().unwrap_or(0))
}

// How far the outline of a wrapped cell lies outside the child's outline:
// the clearance, then the ring's implant, tap and implant.
pub fn wrap_reach(r: &Rules) -> Nm {
    wrap_clearance(r) + 2 * r.tie_implant() + r.tap_height()
}

// The cell inside a substrate ring on VSS. Every Metal1 pin of VSS is
// strapped out to the ring on each side where no other Metal1 is in the way.
// A cell without VSS gains the port, pinned on the ring.
pub fn wrap(r: &Rules, child: &Cell) -> Result<Cell> {
    let fault = |reason: &str| Error::BadValue { what: format!("cell {}", child.name), reason: reason.to_string() };
    let outline = child.boundary.or_else(|| child.bbox()).ok_or_else(|| fault("nothing to wrap"))?;
    let mut cell = Cell::new(&child.name);
    for port in &child.ports {
        cell.port(&port.name, port.direction);
    }
    let has_vss = child.ports.iter().any(|port| port.name == "VSS");
    if !has_vss {
        cell.port("VSS", Direction::Ground);
    }
    for net in &child.nets {
        cell.net(net);
    }
    for device in &child.devices {
        cell.device(device.clone());
    }
    for capacitor in &child.capacitors {
        cell.capacitor(capacitor.clone());
    }
    cell.copy_drawing(child, 0, 0);

    let sides = draw_ring(r, &mut cell, Tie::Substrate, outline.grow(wrap_clearance(r)), "VSS");

    // straps
    let space = r.m1_b.max(r.m1_e);
    let others: Vec<Rect> = child
        .shapes
        .iter()
        .filter(|shape| shape.layer == "Metal1" && shape.net.as_deref() != Some("VSS"))
        .map(|shape| shape.rect)
        .collect();
    let mut straps = 0;
    for pin in child.pins.iter().filter(|pin| pin.port == "VSS" && pin.layer == "Metal1") {
        let left = Rect::new(sides[2].x0, pin.rect.y0, pin.rect.x0, pin.rect.y1);
        let right = Rect::new(pin.rect.x1, pin.rect.y0, sides[3].x1, pin.rect.y1);
        for strap in [left, right] {
            if others.iter().all(|other| strap.clear_of(other, space)) {
                cell.draw("Metal1", strap, Some("VSS"));
                straps += 1;
            }
        }
    }
    if has_vss && straps == 0 {
        return Err(fault("no VSS pin on Metal1 can be strapped to the guard ring"));
    }
    if !has_vss {
        cell.pin("VSS", "Metal1", sides[0]);
    }
    cell.finish()
}
