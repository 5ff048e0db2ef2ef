// ============================================================================
// cell.rs                  declared ports, devices and drawn shapes
// ============================================================================

use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};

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

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub nets: Vec<String>,
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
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

    // ------------------------------------------------------------- drawing --
    pub fn draw(&mut self, layer: &'static str, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn pin(&mut self, port: &str, layer: &'static str, rect: Rect) {
        self.pins.push(Pin { port: port.to_string(), layer, rect });
    }

    // Every shape and pin of another cell, moved by (dx, dy). The nets keep
    // their names, so the caller declares them first.
    pub fn copy_drawing(&mut self, other: &Cell, dx: Nm, dy: Nm) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.shift(dx, dy), net: shape.net.clone() });
        }
        for pin in &other.pins {
            self.pins.push(Pin { port: pin.port.clone(), layer: pin.layer, rect: pin.rect.shift(dx, dy) });
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|all, rect| all.union(&rect))
    }

    // Moves the drawing so that its lower left corner is the origin, sets the
    // boundary and holds the drawing to its declaration.
    pub fn finish(mut self) -> Result<Cell> {
        let bbox = self.bbox().ok_or_else(|| self.fault("nothing is drawn"))?;
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.shift(dx, dy);
        }
        self.boundary = Some(bbox.shift(dx, dy));
        self.validate()?;
        Ok(self)
    }

    fn validate(&self) -> Result<()> {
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

    fn fault(&self, reason: &str) -> Error {
        Error::BadValue { what: format!("cell {}", self.name), reason: reason.to_string() }
    }
}
