// ============================================================================
// prim/inverter.rs         inverter with shared gate fingers
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::Rules;
use crate::error::Result;
use crate::geom::{um_tag, Length, Nm};
use crate::kit::Kit;
use crate::prim::{check_fingers, check_length, check_width, FINGERS_MAX};
use crate::row::{self, Part};

pub const PORTS: [(&str, Direction); 4] =
    [("A", Direction::Input), ("Y", Direction::Output), ("VDD", Direction::Power), ("VSS", Direction::Ground)];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct InverterSize {
    pub wn: Length,
    pub wp: Length,
    pub l: Length,
    pub fingers: u32,
}

impl Default for InverterSize {
    fn default() -> Self {
        InverterSize { wn: Length(1000), wp: Length(2000), l: Length(130), fingers: 2 }
    }
}

#[derive(Clone, Debug)]
pub struct Inverter {
    rules: Rules,
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub finger_n: Nm,
    pub finger_p: Nm,
}

impl Inverter {
    pub fn new(kit: &Kit, size: InverterSize) -> Result<Inverter> {
        let rules = Rules::from_kit(kit)?;
        let fingers = check_fingers("inverter fingers", size.fingers, FINGERS_MAX)?;
        let l = check_length(&rules, "inverter l", size.l)?;
        let finger_n = check_width(&rules, "inverter wn", size.wn, fingers)?;
        let finger_p = check_width(&rules, "inverter wp", size.wp, fingers)?;
        Ok(Inverter { rules, wn: size.wn.0, wp: size.wp.0, l, fingers, finger_n, finger_p })
    }

    pub fn name(&self) -> String {
        format!("inverter_wn{}_wp{}_l{}_f{}", um_tag(self.wn), um_tag(self.wp), um_tag(self.l), self.fingers)
    }

    pub fn rules(&self) -> &Rules {
        &self.rules
    }

    pub fn part(&self) -> Result<Part> {
        let nmos = Device::mos("MN", MosKind::Nmos, ["Y", "A", "VSS", "VSS"], self.wn, self.l, self.fingers);
        let pmos = Device::mos("MP", MosKind::Pmos, ["Y", "A", "VDD", "VDD"], self.wp, self.l, self.fingers);
        Part::new("inverter", vec![nmos], vec![pmos])
    }

    pub fn build(&self) -> Result<Cell> {
        let (cell, _) = row::cell(&self.rules, &self.name(), &PORTS, &[self.part()?])?;
        cell.finish()
    }
}
