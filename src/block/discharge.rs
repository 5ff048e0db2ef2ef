// ============================================================================
// block/discharge.rs       discharge sensor on one row in a guard ring
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::Rules;
use crate::error::Result;
use crate::kit::Kit;
use crate::prim::guardring::wrap;
use crate::row::{self, Part};
use crate::sizing::FallingSizing;

use super::gates::{inverter, nand, nor, stack};
use super::{check_entries, threshold};

pub const PORTS: [(&str, Direction); 6] = [
    ("DsChSL", Direction::InOut),
    ("DsChSLSet", Direction::Input),
    ("DsChSen", Direction::Input),
    ("DsChFin", Direction::Output),
    ("VDD", Direction::Power),
    ("VSS", Direction::Ground),
];

// The falling-edge sensor of the sizing study: the threshold core on DsChSL
// with a follower onto DsChFin, and the control gates of the set PMOS and
// of the idle pull-down of DsChSL.
#[derive(Clone, Debug)]
pub struct DischargeSensor {
    rules: Rules,
    pub sizing: FallingSizing,
}

impl DischargeSensor {
    pub fn new(kit: &Kit, sizing: FallingSizing) -> Result<DischargeSensor> {
        let rules = Rules::from_kit(kit)?;
        let mut entries = sizing.core.entries().to_vec();
        entries.extend([("control.set", &sizing.set), ("control.idle", &sizing.idle)]);
        check_entries(&rules, &entries)?;
        Ok(DischargeSensor { rules, sizing })
    }

    pub fn name(&self) -> String {
        "sensor_fall".to_string()
    }

    // Parts from left to right, each beside the parts it drives.
    pub fn parts(&self) -> Result<Vec<Part>> {
        let s = &self.sizing;
        let core = &s.core;
        let [reference, first] = threshold(core, "DsChSL")?;
        let follower = inverter("I2", "DsChFin", "y1", &core.follower_n, &core.follower_p)?;

        // Idle pull-down and set PMOS. control.idle is always two devices
        // on different gates, whatever its series entry says, as in the
        // study's netlist.
        let idle = &s.idle;
        let pull = vec![
            Device::mos("MIDLEA", MosKind::Nmos, ["DsChSL", "idle", "idle_mid", "VSS"], idle.w.0, idle.l.0, idle.fingers),
            Device::mos("MIDLEB", MosKind::Nmos, ["idle_mid", "DsChFin", "VSS", "VSS"], idle.w.0, idle.l.0, idle.fingers),
        ];
        let control = Part::new("control", pull, stack("MSET", &s.set, ["DsChSL", "setb", "VDD", "VDD"]))?;

        // setb = NAND2(DsChSLSet, senb), idle = NOR2(DsChSen, DsChSLSet)
        let set_enable = nand("LSET", "setb", ["DsChSLSet", "senb"], &core.logic_n, &core.logic_p)?;
        let sense = inverter("LSEN", "senb", "DsChSen", &core.logic_n, &core.logic_p)?;
        let idle_enable = nor("LIDLE", "idle", ["DsChSen", "DsChSLSet"], &core.logic_n, &core.logic_p)?;
        Ok(vec![reference, first, follower, control, set_enable, sense, idle_enable])
    }

    pub fn build(&self) -> Result<Cell> {
        let (cell, _) = row::cell(&self.rules, &self.name(), &PORTS, &self.parts()?)?;
        wrap(&self.rules, &cell.finish()?)
    }
}
