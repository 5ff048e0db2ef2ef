// ============================================================================
// cell.rs                  declared ports, devices, instances and shapes
// ============================================================================

use std::collections::BTreeSet;
use std::rc::Rc;

use crate::error::{Error, Result};
use crate::geom::{Nm, Rect, Transform};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    InOut,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn model(&self) -> &'static str {
        match self {
            MosKind::Nmos => "sg13_lv_nmos",
            MosKind::Pmos => "sg13_lv_pmos",
        }
    }
}

// One transistor as the schematic has it: w is the total width of all
// fingers, as the kit's model takes it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

impl Device {
    // Terminals in SPICE order: drain, gate, source, bulk.
    pub fn mos(name: &str, kind: MosKind, terminals: [&str; 4], w: Nm, l: Nm, fingers: u32) -> Device {
        let [drain, gate, source, bulk] = terminals.map(str::to_string);
        Device { name: name.to_string(), kind, drain, gate, source, bulk, w, l, fingers }
    }

    // Devices of one size in series from drain to source on one gate, named
    // NAME_0, NAME_1 ... with inner nodes name_s1, name_s2 ... A stack of one
    // is the plain device. Returns the devices and the inner nodes.
    pub fn stack(name: &str, kind: MosKind, terminals: [&str; 4], w: Nm, l: Nm, fingers: u32, series: u32) -> (Vec<Device>, Vec<String>) {
        let [drain, gate, source, bulk] = terminals;
        if series <= 1 {
            return (vec![Device::mos(name, kind, terminals, w, l, fingers)], Vec::new());
        }
        let inner: Vec<String> = (1..series).map(|index| format!("{}_s{index}", name.to_lowercase())).collect();
        let mut nodes = vec![drain.to_string()];
        nodes.extend(inner.iter().cloned());
        nodes.push(source.to_string());
        let devices = (0..series as usize)
            .map(|index| {
                Device::mos(&format!("{name}_{index}"), kind, [&nodes[index], gate, &nodes[index + 1], bulk], w, l, fingers)
            })
            .collect();
        (devices, inner)
    }
}

// One cap_cmim: plus is the top plate, minus the bottom plate.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Capacitor {
    pub name: String,
    pub plus: String,
    pub minus: String,
    pub w: Nm,
    pub l: Nm,
}

impl Capacitor {
    pub const MODEL: &'static str = "cap_cmim";

    pub fn cmim(name: &str, plus: &str, minus: &str, w: Nm, l: Nm) -> Capacitor {
        Capacitor { name: name.to_string(), plus: plus.to_string(), minus: minus.to_string(), w, l }
    }
}

// Layers by the kit's names, without purpose: Activ, GatPoly, Metal1 ...
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub port: String,
    pub layer: &'static str,
    pub rect: Rect,
}

pub const METALS: &[&str] = &["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"];

// A child cell placed by reference. Connections pair each port of the child
// with a net of the cell that places it.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub transform: Transform,
    pub connections: Vec<(String, String)>,
}

impl Instance {
    // Net of the placing cell on each port of the child, in port order
    pub fn nets(&self) -> Vec<Option<&str>> {
        self.cell
            .ports
            .iter()
            .map(|port| self.connections.iter().find(|(name, _)| *name == port.name).map(|(_, net)| net.as_str()))
            .collect()
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.cell.boundary.or_else(|| self.cell.bbox()).map(|outline| self.transform.rect(&outline))
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub nets: Vec<String>,
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub boundary: Option<Rect>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    // ---------------------------------------------------------- declaration --
    pub fn port(&mut self, name: &str, direction: Direction) {
        self.ports.push(Port { name: name.to_string(), direction });
        self.net(name);
    }

    pub fn net(&mut self, name: &str) {
        if !self.nets.iter().any(|net| net == name) {
            self.nets.push(name.to_string());
        }
    }

    pub fn device(&mut self, device: Device) {
        self.devices.push(device);
    }

    pub fn capacitor(&mut self, capacitor: Capacitor) {
        self.capacitors.push(capacitor);
    }

    // Connections are (child port, net of this cell).
    pub fn instance(&mut self, name: &str, child: &Rc<Cell>, transform: Transform, connections: &[(&str, &str)]) {
        self.instances.push(Instance {
            name: name.to_string(),
            cell: Rc::clone(child),
            transform,
            connections: connections.iter().map(|(port, net)| (port.to_string(), net.to_string())).collect(),
        });
    }

    // ------------------------------------------------------------- drawing --
    pub fn draw(&mut self, layer: &'static str, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn pin(&mut self, port: &str, layer: &'static str, rect: Rect) {
        self.pins.push(Pin { port: port.to_string(), layer, rect });
    }

    // Every shape, pin and instance of another cell, moved by (dx, dy). The
    // nets keep their names, so the caller declares them first.
    pub fn copy_drawing(&mut self, other: &Cell, dx: Nm, dy: Nm) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.shift(dx, dy), net: shape.net.clone() });
        }
        for pin in &other.pins {
            self.pins.push(Pin { port: pin.port.clone(), layer: pin.layer, rect: pin.rect.shift(dx, dy) });
        }
        for instance in &other.instances {
            self.instances.push(Instance { transform: instance.transform.shift(dx, dy), ..instance.clone() });
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        let placed = self.instances.iter().filter_map(Instance::bbox);
        self.shapes.iter().map(|shape| shape.rect).chain(placed).reduce(|all, rect| all.union(&rect))
    }

    // Moves the drawing so that its lower left corner is the origin, sets the
    // boundary and holds the drawing to its declaration.
    pub fn finish(self) -> Result<Cell> {
        self.close(true)
    }

    // As finish, for a cell that is only ever placed inside another. Its
    // ports are joined by the drawing of the cell above and carry no pins,
    // because only the top cell's ports are labelled.
    pub fn finish_child(self) -> Result<Cell> {
        self.close(false)
    }

    fn close(mut self, labelled: bool) -> Result<Cell> {
        let bbox = self.bbox().ok_or_else(|| self.fault("nothing is drawn"))?;
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.shift(dx, dy);
        }
        for instance in &mut self.instances {
            instance.transform = instance.transform.shift(dx, dy);
        }
        self.boundary = Some(bbox.shift(dx, dy));
        self.validate(labelled)?;
        Ok(self)
    }

    // ------------------------------------------------------------ hierarchy --
    // Every distinct cell placed below this one, each once and ahead of the
    // cells that place it, which is the order of the SPICE and GDS views.
    pub fn children(&self) -> Vec<Rc<Cell>> {
        let mut found: Vec<Rc<Cell>> = Vec::new();
        self.gather(&mut found);
        found
    }

    fn gather(&self, found: &mut Vec<Rc<Cell>>) {
        for instance in &self.instances {
            let child = &instance.cell;
            if found.iter().any(|known| Rc::ptr_eq(known, child) || known.name.eq_ignore_ascii_case(&child.name)) {
                continue;
            }
            child.gather(found);
            found.push(Rc::clone(child));
        }
    }

    // The cell with each instance replaced by the child's own contents, put
    // in place. A child's inner nets and its devices are named after the
    // instance (x1 and n give x1_n), and its ports take the nets they are
    // joined to. Pins of children are dropped. The children's shapes come
    // ahead of the cell's own, as a block places its parts before it wires
    // them.
    pub fn flatten(&self) -> Cell {
        let mut flat = Cell {
            name: self.name.clone(),
            ports: self.ports.clone(),
            nets: self.nets.clone(),
            pins: self.pins.clone(),
            boundary: self.boundary,
            ..Default::default()
        };
        for instance in &self.instances {
            let child = instance.cell.flatten();
            let joined = |net: &str| {
                instance.connections.iter().find(|(port, _)| port == net).map(|(_, outer)| outer.clone())
            };
            let rename = |net: &str| joined(net).unwrap_or_else(|| format!("{}_{net}", instance.name));
            for net in &child.nets {
                if joined(net).is_none() {
                    flat.net(&rename(net));
                }
            }
            for device in &child.devices {
                flat.devices.push(Device {
                    name: format!("{}_{}", instance.name, device.name),
                    drain: rename(&device.drain),
                    gate: rename(&device.gate),
                    source: rename(&device.source),
                    bulk: rename(&device.bulk),
                    ..device.clone()
                });
            }
            for capacitor in &child.capacitors {
                flat.capacitors.push(Capacitor {
                    name: format!("{}_{}", instance.name, capacitor.name),
                    plus: rename(&capacitor.plus),
                    minus: rename(&capacitor.minus),
                    ..capacitor.clone()
                });
            }
            for shape in &child.shapes {
                let net = shape.net.as_deref().map(rename);
                flat.shapes.push(Shape { layer: shape.layer, rect: instance.transform.rect(&shape.rect), net });
            }
        }
        flat.devices.extend(self.devices.iter().cloned());
        flat.capacitors.extend(self.capacitors.iter().cloned());
        flat.shapes.extend(self.shapes.iter().cloned());
        flat
    }

    // ----------------------------------------------------------- validation --
    fn validate(&self, labelled: bool) -> Result<()> {
        self.check_names()?;
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                if !self.nets.contains(net) {
                    return Err(self.fault(&format!("device {} names undeclared net {net}", device.name)));
                }
            }
        }
        for capacitor in &self.capacitors {
            for net in [&capacitor.plus, &capacitor.minus] {
                if !self.nets.contains(net) {
                    return Err(self.fault(&format!("capacitor {} names undeclared net {net}", capacitor.name)));
                }
            }
        }
        for shape in &self.shapes {
            if let Some(net) = &shape.net {
                if !self.nets.contains(net) {
                    return Err(self.fault(&format!("a {} shape is on undeclared net {net}", shape.layer)));
                }
            }
        }
        self.check_instances()?;
        if !labelled {
            return Ok(());
        }
        for port in &self.ports {
            let pins: Vec<&Pin> = self.pins.iter().filter(|pin| pin.port == port.name).collect();
            if pins.is_empty() {
                return Err(self.fault(&format!("port {} has no pin", port.name)));
            }
            for pin in pins {
                let on_metal = self.shapes.iter().any(|shape| {
                    shape.layer == pin.layer
                        && shape.net.as_deref() == Some(port.name.as_str())
                        && shape.rect.contains(&pin.rect)
                });
                if !on_metal {
                    return Err(self.fault(&format!("pin {} is not on {} of its own net", port.name, pin.layer)));
                }
            }
        }
        for pin in &self.pins {
            if !self.ports.iter().any(|port| port.name == pin.port) {
                return Err(self.fault(&format!("pin {} has no port", pin.port)));
            }
        }
        Ok(())
    }

    // SPICE reads names without case, so names that differ only in case
    // are one name. Devices, capacitors and instances share the X lines.
    fn check_names(&self) -> Result<()> {
        let mut ports = BTreeSet::new();
        for port in &self.ports {
            if !ports.insert(port.name.to_ascii_lowercase()) {
                return Err(self.fault(&format!("port {} is declared twice", port.name)));
            }
        }
        let mut nets = BTreeSet::new();
        for net in &self.nets {
            if !nets.insert(net.to_ascii_lowercase()) {
                return Err(self.fault(&format!("net {net} is declared twice")));
            }
        }
        let devices = self.devices.iter().map(|device| ("device", &device.name));
        let capacitors = self.capacitors.iter().map(|capacitor| ("capacitor", &capacitor.name));
        let instances = self.instances.iter().map(|instance| ("instance", &instance.name));
        let mut names = BTreeSet::new();
        for (kind, name) in devices.chain(capacitors).chain(instances) {
            if !names.insert(name.to_ascii_lowercase()) {
                return Err(self.fault(&format!("{kind} name {name} is used twice")));
            }
        }
        Ok(())
    }

    // Every port of a child is joined exactly once, to a declared net, and
    // the cells below carry names of their own.
    fn check_instances(&self) -> Result<()> {
        for instance in &self.instances {
            let child = &instance.cell;
            for (port, net) in &instance.connections {
                if !child.ports.iter().any(|known| known.name == *port) {
                    let reason = format!("instance {} joins {port}, which {} has no port of", instance.name, child.name);
                    return Err(self.fault(&reason));
                }
                if !self.nets.contains(net) {
                    return Err(self.fault(&format!("instance {} names undeclared net {net}", instance.name)));
                }
            }
            for port in &child.ports {
                let joins = instance.connections.iter().filter(|(name, _)| *name == port.name).count();
                if joins != 1 {
                    let reason = format!("port {} of instance {} is joined {joins} times", port.name, instance.name);
                    return Err(self.fault(&reason));
                }
            }
        }
        let mut named: Vec<&Cell> = vec![self];
        self.check_children(&mut named)
    }

    fn check_children<'a>(&'a self, named: &mut Vec<&'a Cell>) -> Result<()> {
        for instance in &self.instances {
            let child: &Cell = &instance.cell;
            match named.iter().find(|known| known.name.eq_ignore_ascii_case(&child.name)) {
                Some(known) if std::ptr::eq(*known, child) || **known == *child => continue,
                Some(_) => return Err(self.fault(&format!("two different cells below it are named {}", child.name))),
                None => {
                    named.push(child);
                    child.check_children(named)?;
                }
            }
        }
        Ok(())
    }

    fn fault(&self, reason: &str) -> Error {
        Error::BadValue { what: format!("cell {}", self.name), reason: reason.to_string() }
    }
}
