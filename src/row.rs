// ============================================================================
// row.rs                   gate parts side by side on one tied row
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::{tie_row, MosRow, Rules, Tie};
use crate::error::{Error, Result};
use crate::geom::{snap_down, Nm, Rect};
use crate::prim::{check_fingers, FINGERS_MAX};
use crate::route::{column_x, route, Pin};

// ------------------------------------------------------------------ parts --
// The devices of one gate, an NMOS half and a PMOS half. Each half becomes
// one chain of fingers in a single active, in any order in which each device
// shares a node with the next, so a stack of series devices shares one
// chain. Every finger of a half has the same width and length, and the two
// halves may differ. Either half may be empty. The NMOS half is on VSS, and
// the PMOS half on one n-well net, which the row must have.
#[derive(Clone, Debug)]
pub struct Part {
    pub name: String,
    pub nmos: Vec<Device>,
    pub pmos: Vec<Device>,
    pub finger_limit: u32,
}

impl Part {
    pub fn new(name: &str, nmos: Vec<Device>, pmos: Vec<Device>) -> Result<Part> {
        Part::limited(name, nmos, pmos, FINGERS_MAX)
    }

    // As new, with no device of more than finger_limit fingers.
    pub fn limited(name: &str, nmos: Vec<Device>, pmos: Vec<Device>, finger_limit: u32) -> Result<Part> {
        let part = Part { name: name.to_string(), nmos, pmos, finger_limit };
        if part.nmos.is_empty() && part.pmos.is_empty() {
            return Err(part.fault("has no devices"));
        }
        if finger_limit == 0 {
            return Err(part.fault("has a finger limit of 0"));
        }
        for (devices, kind) in [(&part.nmos, MosKind::Nmos), (&part.pmos, MosKind::Pmos)] {
            let Some(first) = devices.first() else {
                continue;
            };
            let bulk = match kind {
                MosKind::Nmos => "VSS",
                MosKind::Pmos => first.bulk.as_str(),
            };
            for device in devices {
                let what = format!("part {} device {} fingers", part.name, device.name);
                check_fingers(&what, device.fingers, finger_limit)?;
                if device.kind != kind || device.bulk != bulk {
                    return Err(part.fault(&format!("device {} is not a {} on {bulk}", device.name, kind.model())));
                }
                if device.w <= 0 || device.l <= 0 || device.w % device.fingers as Nm != 0 {
                    let reason = format!("device {} is {} by {} nm over {} fingers", device.name, device.w, device.l, device.fingers);
                    return Err(part.fault(&format!("{reason}, not a whole finger of positive size")));
                }
                if finger_of(device) != finger_of(first) || device.l != first.l {
                    return Err(part.fault(&format!("device {} differs in finger size from {}", device.name, first.name)));
                }
            }
            if chains(devices).is_empty() {
                return Err(part.fault("devices do not form one chain of fingers"));
            }
        }
        Ok(part)
    }

    // Each half on a gate net of its own, as in a transmission gate. Such a
    // part gets a gate bar for each half.
    pub fn is_split(&self) -> bool {
        let gate = |devices: &[Device]| {
            let first = devices.first()?;
            devices.iter().all(|device| device.gate == first.gate).then(|| first.gate.clone())
        };
        matches!((gate(&self.nmos), gate(&self.pmos)), (Some(nmos), Some(pmos)) if nmos != pmos)
    }

    // The n-well net of the PMOS half, if there is one.
    pub fn well(&self) -> Option<&str> {
        self.pmos.first().map(|device| device.bulk.as_str())
    }

    fn fault(&self, reason: &str) -> Error {
        Error::BadValue { what: format!("part {}", self.name), reason: reason.to_string() }
    }
}

fn finger_of(device: &Device) -> Nm {
    device.w / device.fingers.max(1) as Nm
}

// ----------------------------------------------------------------- chains --
#[derive(Clone, Debug, PartialEq, Eq)]
struct Chain {
    kind: MosKind,
    finger: Nm,
    l: Nm,
    strips: Vec<String>,
    gates: Vec<String>,
}

// Every order and direction in which the devices make one chain, each
// neighbour sharing a node with the next, up to CHAINS_MAX of them. The
// fingers of a device stay together where they can. A stack of three or
// more devices with an even finger count has no such chain, so there the
// fingers are walked one at a time, and a device's fingers may lie apart.
const CHAINS_MAX: usize = 32;

// Steps of the walk one finger at a time, before it gives up.
const WALK_MAX: usize = 100_000;

fn chains(devices: &[Device]) -> Vec<Chain> {
    let Some(first) = devices.first() else {
        return Vec::new();
    };
    let mut starts: Vec<&String> = Vec::new();
    for device in devices {
        for node in [&device.drain, &device.source] {
            if !starts.contains(&node) {
                starts.push(node);
            }
        }
    }
    let empty = |start: &String| Chain {
        kind: first.kind,
        finger: finger_of(first),
        l: first.l,
        strips: vec![start.clone()],
        gates: Vec::new(),
    };
    let mut found = Vec::new();
    let mut used = vec![false; devices.len()];
    for start in &starts {
        extend(devices, start, &mut used, &mut empty(start), &mut found);
    }
    if found.is_empty() {
        let mut left: Vec<u32> = devices.iter().map(|device| device.fingers).collect();
        let mut steps = 0;
        for start in &starts {
            walk(devices, start, &mut left, &mut empty(start), &mut found, &mut steps);
        }
    }
    found
}

fn extend(devices: &[Device], node: &str, used: &mut [bool], chain: &mut Chain, found: &mut Vec<Chain>) {
    if found.len() >= CHAINS_MAX {
        return;
    }
    if used.iter().all(|done| *done) {
        if !found.contains(chain) {
            found.push(chain.clone());
        }
        return;
    }
    for (index, device) in devices.iter().enumerate() {
        let other = if used[index] {
            continue;
        } else if device.drain == node {
            &device.source
        } else if device.source == node {
            &device.drain
        } else {
            continue;
        };
        let mark = chain.strips.len();
        let mut here = node.to_string();
        for _ in 0..device.fingers {
            here = if here == node { other.clone() } else { node.to_string() };
            chain.gates.push(device.gate.clone());
            chain.strips.push(here.clone());
        }
        used[index] = true;
        extend(devices, &here, used, chain, found);
        used[index] = false;
        chain.strips.truncate(mark);
        chain.gates.truncate(mark - 1);
    }
}

fn walk(devices: &[Device], node: &str, left: &mut [u32], chain: &mut Chain, found: &mut Vec<Chain>, steps: &mut usize) {
    *steps += 1;
    if found.len() >= CHAINS_MAX || *steps > WALK_MAX {
        return;
    }
    if left.iter().all(|fingers| *fingers == 0) {
        if !found.contains(chain) {
            found.push(chain.clone());
        }
        return;
    }
    for (index, device) in devices.iter().enumerate() {
        let other = if left[index] == 0 {
            continue;
        } else if device.drain == node {
            &device.source
        } else if device.source == node {
            &device.drain
        } else {
            continue;
        };
        left[index] -= 1;
        chain.gates.push(device.gate.clone());
        chain.strips.push(other.clone());
        walk(devices, other, left, chain, found, steps);
        chain.strips.pop();
        chain.gates.pop();
        left[index] += 1;
    }
}

// Columns from one strip to the next: an even number, so that the gate
// between them sits on a column of its own.
pub fn finger_columns(r: &Rules, l: Nm) -> i64 {
    let pitch = 2 * r.column_pitch();
    let least = l + 2 * r.cnt_f + r.cnt_a + r.grid;
    2 * ((least + pitch - 1) / pitch)
}

// ------------------------------------------------------------------ floor --
// Heights shared by every part of a row, from the substrate tie at y = 0.
// NMOS chains hang from nmos_top and PMOS chains stand on pmos_bottom, so
// the gate pads between them line up at pad_middle. In a row with split
// parts, bars holds the middles of their NMOS and PMOS gate bars.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Floor {
    pub nmos_top: Nm,
    pub pad_middle: Nm,
    pub bars: Option<[Nm; 2]>,
    pub pmos_bottom: Nm,
    pub pmos_top: Nm,
    pub well_tie_bottom: Nm,
}

fn landing_height(r: &Rules) -> Nm {
    r.min_length(r.landing_width(), r.m1_d).max(r.v1_a + 2 * r.v1_c1).max(r.cnt_a + 2 * r.m1_c1)
}

// Poly of a gate pad or bar beyond its middle.
fn pad_reach(r: &Rules) -> Nm {
    r.cnt_a / 2 + r.cnt_d
}

fn largest(values: impl IntoIterator<Item = Nm>) -> Nm {
    values.into_iter().max().unwrap_or(0)
}

impl Floor {
    pub fn new(r: &Rules, nmos_fingers: &[Nm], pmos_fingers: &[Nm], split: bool) -> Floor {
        let probe = |kind: MosKind, finger: Nm| MosRow::new(r, kind, finger, r.gat_a, 1, 0, 0);
        let tap = r.tap_height();
        let implant = r.tie_implant();
        let implant_end = r.psd_i.max(r.psd_c);

        // substrate tie to the nmos chains
        let below = nmos_fingers.iter().map(|finger| {
            let row = probe(MosKind::Nmos, *finger);
            let space = [r.act_b, implant + r.psd_j, implant + r.psd_d, r.gat_c + r.gat_d, r.m1_b + row.metal_below()];
            finger + largest(space)
        });
        let nmos_top = r.up(tap + largest(below));

        // gap with the gate pads, and two bars a poly space apart
        let over = largest(nmos_fingers.iter().map(|finger| probe(MosKind::Nmos, *finger).metal_above()));
        let under = largest(pmos_fingers.iter().map(|finger| probe(MosKind::Pmos, *finger).metal_below()));
        let half = r.up((landing_height(r) + 1) / 2);
        let pad = (r.cnt_e + r.cnt_a / 2).max(r.gat_d + r.cnt_d + r.cnt_a / 2);
        let low = r.up(pad.max(over + r.m1_b + half));
        let high = r.up(pad.max(under + r.m1_b + half));
        let bar_pitch = if split { r.up(2 * pad_reach(r) + r.gat_b) } else { 0 };
        let pads = low + bar_pitch + high;
        let gap = r.up(largest([pads, r.nw_c + r.nw_d, implant_end + r.psd_j, implant_end + r.psd_d, r.act_b]));
        let first_pad = nmos_top + low + snap_down((gap - pads) / 2, r.grid);
        let pad_middle = first_pad + snap_down(bar_pitch / 2, r.grid);
        let bars = split.then_some([first_pad, first_pad + bar_pitch]);
        let pmos_bottom = nmos_top + gap;
        let pmos_top = pmos_bottom + largest(pmos_fingers.iter().copied());

        // pmos chains to the well tie
        let above = pmos_fingers.iter().map(|finger| {
            let row = probe(MosKind::Pmos, *finger);
            let space = [
                r.act_b,
                implant_end + r.psd_d1,
                implant_end + r.cnt_g1 - r.cnt_c,
                r.gat_c + r.gat_d,
                row.metal_above() + r.m1_b,
            ];
            finger + largest(space)
        });
        let well_tie_bottom = r.up(pmos_bottom + largest(above));
        Floor { nmos_top, pad_middle, bars, pmos_bottom, pmos_top, well_tie_bottom }
    }
}

// ---------------------------------------------------------------- drawing --
#[derive(Clone, Debug)]
struct Arrangement {
    nmos: Option<(Chain, i64)>,
    pmos: Option<(Chain, i64)>,
}

#[derive(Clone, Debug, Default)]
struct Drawing {
    shapes: Vec<(&'static str, Rect, Option<String>)>,
    pins: Vec<Pin>,
    poly: Vec<(String, Rect)>,
}

impl Drawing {
    fn shape(&mut self, layer: &'static str, rect: Rect, net: Option<&str>) {
        self.shapes.push((layer, rect, net.map(str::to_string)));
    }

    fn extent(&self) -> (Nm, Nm) {
        let left = self.shapes.iter().map(|(_, rect, _)| rect.x0).min().unwrap_or(0);
        let right = self.shapes.iter().map(|(_, rect, _)| rect.x1).max().unwrap_or(0);
        (left, right)
    }

    fn pin_count(&self) -> usize {
        self.pins.iter().map(|pin| (&pin.net, pin.column)).collect::<BTreeSet<_>>().len()
    }

    // One net for each pin column, and poly of unlike nets apart.
    fn is_clean(&self, r: &Rules) -> bool {
        let mut owner: BTreeMap<i64, &str> = BTreeMap::new();
        for pin in &self.pins {
            if owner.insert(pin.column, &pin.net).is_some_and(|other| other != pin.net) {
                return false;
            }
        }
        self.poly.iter().enumerate().all(|(index, (net, rect))| {
            self.poly[index + 1..].iter().all(|(other_net, other)| net == other_net || rect.clear_of(other, r.gat_b))
        })
    }
}

type Gate = (String, Rect, MosKind, i64);

// A gate contact on a poly pad in the gap, with a Metal1 landing for Via1.
fn pad(r: &Rules, drawing: &mut Drawing, column: i64, middle: Nm, net: &str) -> Rect {
    let x = column_x(r, column);
    let reach = pad_reach(r);
    let poly = Rect::new(x - reach, middle - reach, x + reach, middle + reach);
    drawing.shape("GatPoly", poly, None);
    drawing.poly.push((net.to_string(), poly));
    let contact = Rect::new(x - r.cnt_a / 2, middle - r.cnt_a / 2, x + r.cnt_a / 2, middle + r.cnt_a / 2);
    drawing.shape("Cont", contact, None);
    let width = r.landing_width();
    let left = snap_down(x - width / 2, r.grid);
    let bottom = middle - r.up((landing_height(r) + 1) / 2);
    let top = bottom + landing_height(r);
    drawing.shape("Metal1", Rect::new(left, bottom, left + width, top), Some(net));
    let via_bottom = snap_down(middle - r.v1_a / 2, r.grid);
    drawing.pins.push(Pin { net: net.to_string(), column, via_bottom, span: (bottom, top) });
    poly
}

// Poly from a gate to the pad or bar at middle: the whole run, and the
// piece outside the active.
fn extension(r: &Rules, gate: &Rect, kind: MosKind, middle: Nm) -> (Rect, Rect) {
    let reach = pad_reach(r);
    match kind {
        MosKind::Nmos => {
            let top = middle + reach;
            (Rect::new(gate.x0, gate.y0 - r.gat_c, gate.x1, top), Rect::new(gate.x0, gate.y1, gate.x1, top))
        }
        MosKind::Pmos => {
            let bottom = middle - reach;
            (Rect::new(gate.x0, bottom, gate.x1, gate.y1 + r.gat_c), Rect::new(gate.x0, bottom, gate.x1, gate.y0))
        }
    }
}

// A poly bar at middle across gates of one net, with its pad on the first
// gate column, or column under the bar, that no other net has pinned.
fn bar(r: &Rules, drawing: &mut Drawing, gates: &[&Gate], middle: Nm) -> Option<()> {
    let pitch = r.column_pitch();
    let reach = pad_reach(r);
    let net = gates.first()?.0.clone();
    let left = gates.iter().map(|(_, gate, ..)| gate.x0).min()?;
    let right = gates.iter().map(|(_, gate, ..)| gate.x1).max()?;
    let under_bar = (left.div_euclid(pitch)..=right.div_euclid(pitch) + 1).filter(|column| {
        let x = column_x(r, *column);
        x - reach >= left - r.gat_b && x + reach <= right + r.gat_b
    });
    let mut choices: Vec<i64> = gates.iter().map(|(.., column)| *column).collect();
    choices.extend(under_bar);
    let taken = |column: &i64| drawing.pins.iter().any(|pin| pin.column == *column && pin.net != net);
    let column = *choices.iter().find(|column| !taken(column))?;
    let poly = pad(r, drawing, column, middle, &net);
    let whole = Rect::new(left.min(poly.x0), middle - reach, right.max(poly.x1), middle + reach);
    drawing.shape("GatPoly", whole, None);
    drawing.poly.push((net.clone(), whole));
    for (_, gate, kind, _) in gates {
        let (run, outside) = extension(r, gate, *kind, middle);
        drawing.shape("GatPoly", run, None);
        drawing.poly.push((net.clone(), outside));
    }
    Some(())
}

// The part with the first strip of each chain at column column0 + offset,
// or None where two nets would meet. A strip gets a pin when its net is
// shared with other parts or lies on more than one strip here.
fn layout(r: &Rules, floor: &Floor, arrangement: &Arrangement, column0: i64, shared: &BTreeSet<String>, well: &str) -> Option<Drawing> {
    let pitch = r.column_pitch();
    let mut drawing = Drawing::default();
    let mut strips: BTreeMap<&str, usize> = BTreeMap::new();
    for (chain, _) in [&arrangement.nmos, &arrangement.pmos].into_iter().flatten() {
        for net in &chain.strips {
            *strips.entry(net).or_default() += 1;
        }
    }
    let routed = |net: &str| shared.contains(net) || strips.get(net).is_some_and(|count| *count > 1);
    let mut gates: Vec<Gate> = Vec::new();
    for (chain, offset) in [&arrangement.nmos, &arrangement.pmos].into_iter().flatten() {
        let columns = finger_columns(r, chain.l);
        let first = column0 + offset;
        let x = column_x(r, first) - r.cnt_a / 2 - r.end_extension();
        let y = match chain.kind {
            MosKind::Nmos => floor.nmos_top - chain.finger,
            MosKind::Pmos => floor.pmos_bottom,
        };
        let fingers = chain.gates.len() as u32;
        let row = MosRow::spaced(r, chain.kind, chain.finger, chain.l, fingers, x, y, columns * pitch);
        drawing.shape("Activ", row.active, None);

        // strips, rails dropped to their ties and shared nets pinned
        for (index, strip) in row.strips.iter().enumerate() {
            let net = chain.strips[index].as_str();
            for contact in &strip.contacts {
                drawing.shape("Cont", *contact, None);
            }
            drawing.shape("Metal1", strip.metal, Some(net));
            let metal = strip.metal;
            match chain.kind {
                MosKind::Nmos if net == "VSS" => {
                    drawing.shape("Metal1", Rect::new(metal.x0, 0, metal.x1, metal.y1), Some(net));
                }
                MosKind::Pmos if net == well => {
                    let top = floor.well_tie_bottom + r.tap_height();
                    drawing.shape("Metal1", Rect::new(metal.x0, metal.y0, metal.x1, top), Some(net));
                }
                _ if routed(net) => {
                    let via_bottom = snap_down((metal.y0 + metal.y1) / 2 - r.v1_a / 2, r.grid);
                    let column = first + index as i64 * columns;
                    drawing.pins.push(Pin { net: net.to_string(), column, via_bottom, span: (metal.y0, metal.y1) });
                }
                _ => {}
            }
        }
        for (index, gate) in row.gates.iter().enumerate() {
            let column = first + index as i64 * columns + columns / 2;
            gates.push((chain.gates[index].clone(), *gate, chain.kind, column));
        }
    }

    // gate poly to one bar when every gate is on one net, to a bar for each
    // half when each half has a net of its own, or else to a pad for each
    let nets = |kind: Option<MosKind>| -> BTreeSet<&String> {
        gates.iter().filter(|gate| kind.is_none_or(|kind| gate.2 == kind)).map(|gate| &gate.0).collect()
    };
    let halves = (nets(Some(MosKind::Nmos)).len(), nets(Some(MosKind::Pmos)).len());
    if nets(None).len() == 1 {
        let all: Vec<&Gate> = gates.iter().collect();
        bar(r, &mut drawing, &all, floor.pad_middle)?;
    } else if let (Some([low, high]), (1, 1)) = (floor.bars, halves) {
        for (kind, middle) in [(MosKind::Nmos, low), (MosKind::Pmos, high)] {
            let half: Vec<&Gate> = gates.iter().filter(|gate| gate.2 == kind).collect();
            bar(r, &mut drawing, &half, middle)?;
        }
    } else {
        let mut at_column: BTreeMap<i64, &String> = BTreeMap::new();
        for (net, _, _, column) in &gates {
            if at_column.insert(*column, net).is_some_and(|other| other != net) {
                return None;
            }
        }
        for (column, net) in at_column {
            pad(r, &mut drawing, column, floor.pad_middle, net);
        }
        for (net, gate, kind, _) in &gates {
            let (run, outside) = extension(r, gate, *kind, floor.pad_middle);
            drawing.shape("GatPoly", run, None);
            drawing.poly.push((net.clone(), outside));
        }
    }
    drawing.is_clean(r).then_some(drawing)
}

// The narrowest clean arrangement, then the one with the fewest pins.
fn arrange(r: &Rules, floor: &Floor, part: &Part, shared: &BTreeSet<String>, well: &str) -> Result<Arrangement> {
    let options = |devices: &[Device]| -> Vec<Option<Chain>> {
        if devices.is_empty() {
            vec![None]
        } else {
            chains(devices).into_iter().map(Some).collect()
        }
    };
    let span = |chain: &Option<Chain>| {
        chain.as_ref().map_or(0, |chain| chain.gates.len() as i64 * finger_columns(r, chain.l))
    };
    let mut best: Option<((i64, usize, i64), Arrangement)> = None;
    for nmos in options(&part.nmos) {
        for pmos in options(&part.pmos) {
            let offsets = if nmos.is_some() && pmos.is_some() { -span(&pmos) - 2..=span(&nmos) + 2 } else { 0..=0 };
            for offset in offsets {
                let arrangement = Arrangement { nmos: nmos.clone().map(|chain| (chain, 0)), pmos: pmos.clone().map(|chain| (chain, offset)) };
                let Some(drawing) = layout(r, floor, &arrangement, 0, shared, well) else {
                    continue;
                };
                let first = if nmos.is_some() && pmos.is_some() { offset.min(0) } else { 0 };
                let last = (span(&nmos)).max(offset + span(&pmos));
                let score = (last - first, drawing.pin_count(), offset.abs());
                if best.as_ref().is_none_or(|(least, _)| score < *least) {
                    best = Some((score, arrangement));
                }
            }
        }
    }
    best.map(|(_, arrangement)| arrangement).ok_or_else(|| part.fault("no arrangement keeps its nets apart"))
}

// -------------------------------------------------------------------- row --
// The rails, the n-well and the Metal3 track of every routed net. The upper
// rail and the well are on the row's well net.
#[derive(Clone, Debug)]
pub struct Row {
    pub vss: Rect,
    pub upper: Rect,
    pub well: Rect,
    pub tracks: BTreeMap<String, Rect>,
}

// The net of a row's upper rail and n-well, on which every PMOS half of the
// row must lie, and the nets whose Metal3 tracks are drawn wider than the
// least, with their widths.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowOptions {
    pub well: String,
    pub wide: BTreeMap<String, Nm>,
}

impl Default for RowOptions {
    fn default() -> Self {
        RowOptions { well: "VDD".to_string(), wide: BTreeMap::new() }
    }
}

// Parts placed left to right at the kit's spacing, on one substrate tie and
// one well tie, with every net of more than one pin routed. Ports other than
// the supplies always get a track, which carries their pin.
pub fn draw(r: &Rules, cell: &mut Cell, parts: &[Part], ports: &[&str]) -> Result<Row> {
    draw_with(r, cell, parts, ports, &RowOptions::default())
}

pub fn draw_with(r: &Rules, cell: &mut Cell, parts: &[Part], ports: &[&str], options: &RowOptions) -> Result<Row> {
    let well_net = options.well.as_str();
    if well_net == "VSS" {
        return Err(Error::BadValue { what: format!("row of cell {}", cell.name), reason: "has its n-well on VSS".to_string() });
    }
    for part in parts {
        if let Some(bulk) = part.well().filter(|bulk| *bulk != well_net) {
            return Err(part.fault(&format!("has its PMOS half on {bulk}, and the row's n-well is on {well_net}")));
        }
    }
    let rails = [well_net, "VSS"];

    // nets that need pins wherever they are drawn
    let mut parts_of: BTreeMap<&str, BTreeSet<&str>> = BTreeMap::new();
    let mut shared: BTreeSet<String> = ports.iter().map(|port| port.to_string()).collect();
    for part in parts {
        for device in part.nmos.iter().chain(&part.pmos) {
            for net in [&device.drain, &device.source] {
                parts_of.entry(net).or_default().insert(&part.name);
            }
            shared.insert(device.gate.clone());
        }
    }
    shared.extend(parts_of.into_iter().filter(|(_, owners)| owners.len() > 1).map(|(net, _)| net.to_string()));
    shared.retain(|net| !rails.contains(&net.as_str()));

    let fingers = |kind: MosKind| -> Vec<Nm> {
        parts
            .iter()
            .flat_map(|part| part.nmos.iter().chain(&part.pmos))
            .filter(|device| device.kind == kind)
            .map(finger_of)
            .collect()
    };
    let split = parts.iter().any(Part::is_split);
    let floor = Floor::new(r, &fingers(MosKind::Nmos), &fingers(MosKind::Pmos), split);

    // parts beside each other
    let pitch = r.column_pitch();
    let spacing = largest([r.act_b, r.gat_b, r.m1_b, r.cnt_b]);
    let mut edge: Option<Nm> = None;
    let mut pins = Vec::new();
    let (mut left, mut right) = (Nm::MAX, Nm::MIN);
    for part in parts {
        let arrangement = arrange(r, &floor, part, &shared, well_net)?;
        let lost = || part.fault("arrangement lost");
        let alone = layout(r, &floor, &arrangement, 0, &shared, well_net).ok_or_else(lost)?;
        let (part_left, part_right) = alone.extent();
        let column0 = match edge {
            None => 0,
            Some(edge) => (edge + spacing - part_left + pitch - 1).div_euclid(pitch),
        };
        let placed = layout(r, &floor, &arrangement, column0, &shared, well_net).ok_or_else(lost)?;
        for (layer, rect, net) in &placed.shapes {
            cell.draw(layer, *rect, net.as_deref());
        }
        pins.extend(placed.pins);
        edge = Some(column0 * pitch + part_right);
        left = left.min(column0 * pitch + part_left);
        right = right.max(column0 * pitch + part_right);
    }

    // ties, well and the pmos implant over the whole row. The ties run on
    // past the parts so that the well, NW.e beyond them, keeps NW.c around
    // every PMOS.
    let margin = (r.nw_c - r.nw_e).max(0);
    let (left, right) = (left - margin, right + margin);
    let vss = tie_row(r, cell, Tie::Substrate, left, right, 0, "VSS");
    let upper = tie_row(r, cell, Tie::Well, left, right, floor.well_tie_bottom, well_net);
    let well = Rect::new(left - r.nw_e, floor.pmos_bottom - r.nw_c, right + r.nw_e, upper.y1 + r.nw_e);
    cell.draw("NWell", well, None);
    let implant_end = r.psd_i.max(r.psd_c);
    cell.draw("pSD", Rect::new(well.x0, floor.pmos_bottom - implant_end, well.x1, floor.pmos_top + implant_end), None);

    let tracks = route(r, cell, &pins, (vss.y0 + upper.y1) / 2, &options.wide)?;
    Ok(Row { vss, upper, well, tracks })
}

// ------------------------------------------------------------------- cell --
// A cell of parts on one row, unfinished so that a block can add to it.
// Devices are declared part by part, NMOS half first, which is the order of
// the netlist. Signal ports are pinned on their Metal3 tracks and the
// supplies on their rails.
pub fn cell(r: &Rules, name: &str, ports: &[(&str, Direction)], parts: &[Part]) -> Result<(Cell, Row)> {
    let mut cell = Cell::new(name);
    for (port, direction) in ports {
        cell.port(port, *direction);
    }
    let devices = parts.iter().flat_map(|part| part.nmos.iter().chain(&part.pmos));
    for device in devices.clone() {
        for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
            cell.net(net);
        }
    }
    for device in devices {
        cell.device(device.clone());
    }

    let rails = ["VDD", "VSS"];
    let signals: Vec<&str> = ports.iter().map(|(port, _)| *port).filter(|port| !rails.contains(port)).collect();
    let drawn = draw(r, &mut cell, parts, &signals)?;
    for port in signals {
        let track = drawn.tracks.get(port).copied().ok_or_else(|| Error::BadValue {
            what: format!("cell {name}"),
            reason: format!("port {port} has no track"),
        })?;
        cell.pin(port, "Metal3", track);
    }
    cell.pin("VDD", "Metal1", drawn.upper);
    cell.pin("VSS", "Metal1", drawn.vss);
    Ok((cell, drawn))
}
