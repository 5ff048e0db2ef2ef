// ============================================================================
// prim/divider.rs          ratioed pRef and nRef divider of the core
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::Rules;
use crate::error::Result;
use crate::geom::{um_tag, Length, Nm};
use crate::kit::Kit;
use crate::prim::{check_fingers, check_length, check_nref_length, check_series, check_width, FINGERS_MAX};
use crate::row::{self, Part};

pub const PORTS: [(&str, Direction); 4] =
    [("IN", Direction::Input), ("X", Direction::Output), ("VDD", Direction::Power), ("VSS", Direction::Ground)];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DividerSize {
    pub wp: Length,
    pub lp: Length,
    pub series: u32,
    pub wn: Length,
    pub ln: Length,
    pub fingers: u32,
}

impl Default for DividerSize {
    fn default() -> Self {
        DividerSize { wp: Length(300), lp: Length(400), series: 2, wn: Length(1000), ln: Length(4000), fingers: 1 }
    }
}

// pRef is a stack of single-finger PMOS from VDD to X, nRef one NMOS of
// several fingers from X to VSS, every gate on IN.
#[derive(Clone, Debug)]
pub struct Divider {
    rules: Rules,
    pub wp: Nm,
    pub lp: Nm,
    pub series: u32,
    pub wn: Nm,
    pub ln: Nm,
    pub fingers: u32,
}

impl Divider {
    pub fn new(kit: &Kit, size: DividerSize) -> Result<Divider> {
        let rules = Rules::from_kit(kit)?;
        let series = check_series("divider series", size.series)?;
        let wp = check_width(&rules, "divider wp", size.wp, 1)?;
        let lp = check_length(&rules, "divider lp", size.lp)?;
        let fingers = check_fingers("divider fingers", size.fingers, FINGERS_MAX)?;
        check_width(&rules, "divider wn", size.wn, fingers)?;
        let ln = check_nref_length(&rules, "divider ln", size.ln)?;
        Ok(Divider { rules, wp, lp, series, wn: size.wn.0, ln, fingers })
    }

    pub fn name(&self) -> String {
        format!(
            "divider_wp{}_lp{}_s{}_wn{}_ln{}_f{}",
            um_tag(self.wp),
            um_tag(self.lp),
            self.series,
            um_tag(self.wn),
            um_tag(self.ln),
            self.fingers
        )
    }

    pub fn rules(&self) -> &Rules {
        &self.rules
    }

    // nRef from X to VSS and the pRef stack from VDD to X, gates on IN.
    pub fn part(&self) -> Result<Part> {
        let nref = Device::mos("MNREF", MosKind::Nmos, ["X", "IN", "VSS", "VSS"], self.wn, self.ln, self.fingers);
        let (pref, _) = Device::stack("MPREF", MosKind::Pmos, ["X", "IN", "VDD", "VDD"], self.wp, self.lp, 1, self.series);
        Part::new("divider", vec![nref], pref)
    }

    pub fn build(&self) -> Result<Cell> {
        let (cell, _) = row::cell(&self.rules, &self.name(), &PORTS, &[self.part()?])?;
        cell.finish()
    }
}
