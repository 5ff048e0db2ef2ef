// ============================================================================
// block/mod.rs             blocks built from rows of gate parts
// ============================================================================

pub mod bank;
pub mod charge;
pub mod discharge;
pub mod gates;
pub mod switches;

pub use bank::{Bank, BankSize, BankSizing};
pub use charge::ChargeSensor;
pub use discharge::DischargeSensor;
pub use switches::Switches;

use crate::draw::Rules;
use crate::error::Result;
use crate::prim::{check_fingers, check_length, check_nref_length, check_series, check_width, FINGERS_MAX};
use crate::row::Part;
use crate::sizing::{Mos, ThresholdCore};

// Every entry of a sensor's sizing file against the generator's ranges.
// nRef keeps its own length range.
pub(crate) fn check_entries(rules: &Rules, entries: &[(&str, &Mos)]) -> Result<()> {
    for (key, mos) in entries {
        let what = format!("sensor {key}");
        if *key == "core.nref" {
            check_fingers(&format!("{what} fingers"), mos.fingers, FINGERS_MAX)?;
            check_width(rules, &format!("{what} w"), mos.w, mos.fingers)?;
            check_nref_length(rules, &format!("{what} l"), mos.l)?;
            check_series(&format!("{what} series"), mos.series)?;
        } else {
            check_entry(rules, &what, mos, FINGERS_MAX)?;
        }
    }
    Ok(())
}

// One entry against the generator's ranges, with a finger limit of its own.
pub(crate) fn check_entry(rules: &Rules, what: &str, mos: &Mos, finger_limit: u32) -> Result<()> {
    check_fingers(&format!("{what} fingers"), mos.fingers, finger_limit)?;
    check_width(rules, &format!("{what} w"), mos.w, mos.fingers)?;
    check_length(rules, &format!("{what} l"), mos.l)?;
    check_series(&format!("{what} series"), mos.series)?;
    Ok(())
}

// nRef and pRef from the core input onto x, and the first inverter onto y1.
pub(crate) fn threshold(core: &ThresholdCore, input: &str) -> Result<[Part; 2]> {
    let nref = gates::stack("MNREF", &core.nref, ["x", input, "VSS", "VSS"]);
    let pref = gates::stack("MPREF", &core.pref, ["x", input, "VDD", "VDD"]);
    Ok([Part::new("core", nref, pref)?, gates::inverter("I1", "y1", "x", &core.n1, &core.p1)?])
}
