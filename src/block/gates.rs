// ============================================================================
// block/gates.rs           inverter, NAND2 and NOR2 parts from sizing entries
// ============================================================================

use crate::cell::Device;
use crate::error::Result;
use crate::row::Part;
use crate::sizing::Mos;

// The devices of one entry from drain to source, a stack where the entry
// has a series count.
pub fn stack(name: &str, mos: &Mos, terminals: [&str; 4]) -> Vec<Device> {
    Device::stack(name, mos.kind, terminals, mos.w.0, mos.l.0, mos.fingers, mos.series).0
}

// Devices MnameN and MnameP.
pub fn inverter(name: &str, output: &str, input: &str, n: &Mos, p: &Mos) -> Result<Part> {
    inverter_on(name, output, input, n, p, "VDD")
}

// As inverter, with the PMOS source and n-well on supply.
pub fn inverter_on(name: &str, output: &str, input: &str, n: &Mos, p: &Mos, supply: &str) -> Result<Part> {
    let nmos = stack(&format!("M{name}N"), n, [output, input, "VSS", "VSS"]);
    let pmos = stack(&format!("M{name}P"), p, [output, input, supply, supply]);
    Part::new(name, nmos, pmos)
}

// Devices MnameNA and MnameNB in series through name_mid, MnamePA and
// MnamePB in parallel. Input a is next to the output.
pub fn nand(name: &str, output: &str, [a, b]: [&str; 2], n: &Mos, p: &Mos) -> Result<Part> {
    let middle = format!("{}_mid", name.to_lowercase());
    let mut nmos = stack(&format!("M{name}NA"), n, [output, a, &middle, "VSS"]);
    nmos.extend(stack(&format!("M{name}NB"), n, [&middle, b, "VSS", "VSS"]));
    let mut pmos = stack(&format!("M{name}PA"), p, [output, a, "VDD", "VDD"]);
    pmos.extend(stack(&format!("M{name}PB"), p, [output, b, "VDD", "VDD"]));
    Part::new(name, nmos, pmos)
}

// Devices MnameNA and MnameNB in parallel, MnamePA and MnamePB in series
// through name_mid. Input b is next to the output.
pub fn nor(name: &str, output: &str, [a, b]: [&str; 2], n: &Mos, p: &Mos) -> Result<Part> {
    let middle = format!("{}_mid", name.to_lowercase());
    let mut nmos = stack(&format!("M{name}NA"), n, [output, a, "VSS", "VSS"]);
    nmos.extend(stack(&format!("M{name}NB"), n, [output, b, "VSS", "VSS"]));
    let mut pmos = stack(&format!("M{name}PA"), p, [&middle, a, "VDD", "VDD"]);
    pmos.extend(stack(&format!("M{name}PB"), p, [output, b, &middle, "VDD"]));
    Part::new(name, nmos, pmos)
}
