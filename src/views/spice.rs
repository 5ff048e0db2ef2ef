// ============================================================================
// views/spice.rs           subcircuits from the cell declaration
// ============================================================================

use crate::cell::{Capacitor, Cell};
use crate::geom::um;

// Written from the declared ports, devices and instances alone, never from
// the drawing. Each child cell is one subcircuit ahead of the cells that
// place it. Repeated devices stay separate instances: no m= is written.
pub fn render(cell: &Cell) -> String {
    let mut text = format!("* {}: written by pitchbank from the cell declaration\n", cell.name);
    for child in cell.children() {
        text += &subcircuit(&child);
    }
    text + &subcircuit(cell)
}

fn subcircuit(cell: &Cell) -> String {
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    let mut text = format!(".subckt {} {}\n", cell.name, ports.join(" "));
    for device in &cell.devices {
        text += &format!(
            "X{} {} {} {} {} {} w={}u l={}u ng={}\n",
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.bulk,
            device.kind.model(),
            um(device.w),
            um(device.l),
            device.fingers
        );
    }
    for capacitor in &cell.capacitors {
        text += &format!(
            "X{} {} {} {} w={}u l={}u\n",
            capacitor.name,
            capacitor.plus,
            capacitor.minus,
            Capacitor::MODEL,
            um(capacitor.w),
            um(capacitor.l)
        );
    }
    for instance in &cell.instances {
        let nets: Vec<&str> = instance.nets().into_iter().map(|net| net.unwrap_or("?")).collect();
        text += &format!("X{} {} {}\n", instance.name, nets.join(" "), instance.cell.name);
    }
    text += &format!(".ends {}\n", cell.name);
    text
}
