// ============================================================================
// prim/divider.rs          ratioed pRef and nRef divider of the core
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{um_tag, Length, Nm};
use crate::kit::Kit;
use crate::prim::{check_fingers, check_length, check_nref_length, check_series, check_width};
use crate::row::{self, Part};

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
        let fingers = check_fingers("divider fingers", size.fingers)?;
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

    // pRef devices, nRef devices and the inner nodes of the pRef stack.
    pub fn devices(&self, input: &str, output: &str) -> (Vec<Device>, Vec<Device>, Vec<String>) {
        let (pref, inner) =
            Device::stack("MPREF", MosKind::Pmos, [output, input, "VDD", "VDD"], self.wp, self.lp, 1, self.series);
        let nref = Device::mos("MNREF", MosKind::Nmos, [output, input, "VSS", "VSS"], self.wn, self.ln, self.fingers);
        (pref, vec![nref], inner)
    }

    pub fn build(&self) -> Result<Cell> {
        let mut cell = Cell::new(&self.name());
        let ports = [("IN", Direction::Input), ("X", Direction::Output), ("VDD", Direction::Power), ("VSS", Direction::Ground)];
        for (port, direction) in ports {
            cell.port(port, direction);
        }
        let (pref, nref, inner) = self.devices("IN", "X");
        for net in &inner {
            cell.net(net);
        }
        for device in nref.iter().chain(&pref) {
            cell.device(device.clone());
        }

        let part = Part::new("divider", nref, pref)?;
        let drawn = row::draw(&self.rules, &mut cell, &[part], &["IN", "X"])?;
        for port in ["IN", "X"] {
            let track = drawn.tracks.get(port).copied().ok_or_else(|| Error::BadValue {
                what: format!("cell {}", cell.name),
                reason: format!("port {port} has no track"),
            })?;
            cell.pin(port, "Metal3", track);
        }
        cell.pin("VDD", "Metal1", drawn.vdd);
        cell.pin("VSS", "Metal1", drawn.vss);
        cell.finish()
    }
}
