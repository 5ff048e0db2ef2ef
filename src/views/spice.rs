// ============================================================================
// views/spice.rs           subcircuit from the cell declaration
// ============================================================================

use crate::cell::{Capacitor, Cell};
use crate::geom::um;

// Written from the declared ports and devices alone, never from the drawing.
// Repeated devices stay separate instances: no m= is written.
pub fn render(cell: &Cell) -> String {
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    let mut text = format!("* {}: written by pitchbank from the cell declaration\n", cell.name);
    text += &format!(".subckt {} {}\n", cell.name, ports.join(" "));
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
    text += &format!(".ends {}\n", cell.name);
    text
}
