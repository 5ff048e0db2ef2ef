// ============================================================================
// prim/tgate.rs            transmission gate, NMOS and PMOS in parallel
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::Rules;
use crate::error::Result;
use crate::geom::{um_tag, Length, Nm};
use crate::kit::Kit;
use crate::prim::{check_fingers, check_length, check_width, FINGERS_MAX};
use crate::row::{self, Part};

pub const PORTS: [(&str, Direction); 6] = [
    ("A", Direction::InOut),
    ("B", Direction::InOut),
    ("EN", Direction::Input),
    ("ENB", Direction::Input),
    ("VDD", Direction::Power),
    ("VSS", Direction::Ground),
];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TgateSize {
    pub w: Length,
    pub l: Length,
    pub fingers: u32,
}

impl Default for TgateSize {
    fn default() -> Self {
        TgateSize { w: Length(2000), l: Length(130), fingers: 4 }
    }
}

#[derive(Clone, Debug)]
pub struct Tgate {
    rules: Rules,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub finger: Nm,
}

impl Tgate {
    pub fn new(kit: &Kit, size: TgateSize) -> Result<Tgate> {
        let rules = Rules::from_kit(kit)?;
        let fingers = check_fingers("tgate fingers", size.fingers, FINGERS_MAX)?;
        let l = check_length(&rules, "tgate l", size.l)?;
        let finger = check_width(&rules, "tgate w", size.w, fingers)?;
        Ok(Tgate { rules, w: size.w.0, l, fingers, finger })
    }

    pub fn name(&self) -> String {
        format!("tgate_w{}_l{}_f{}", um_tag(self.w), um_tag(self.l), self.fingers)
    }

    pub fn rules(&self) -> &Rules {
        &self.rules
    }

    pub fn part(&self) -> Result<Part> {
        let nmos = Device::mos("MN", MosKind::Nmos, ["B", "EN", "A", "VSS"], self.w, self.l, self.fingers);
        let pmos = Device::mos("MP", MosKind::Pmos, ["B", "ENB", "A", "VDD"], self.w, self.l, self.fingers);
        Part::new("tgate", vec![nmos], vec![pmos])
    }

    pub fn build(&self) -> Result<Cell> {
        let (cell, _) = row::cell(&self.rules, &self.name(), &PORTS, &[self.part()?])?;
        cell.finish()
    }
}
