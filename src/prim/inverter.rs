// ============================================================================
// prim/inverter.rs         inverter with shared gate fingers
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::{gate_bar, pmos_well, tie_row, via_column, MosRow, Rules, Tie};
use crate::error::Result;
use crate::geom::{snap_down, um_tag, Length, Nm, Rect};
use crate::kit::Kit;
use crate::prim::{check_fingers, check_length, check_width};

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

// Vertical placement, from the substrate tie at y = 0 upwards.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct InverterFloor {
    pub nmos_bottom: Nm,
    pub gate_contact_bottom: Nm,
    pub pmos_bottom: Nm,
    pub well_tie_bottom: Nm,
}

impl Inverter {
    pub fn new(kit: &Kit, size: InverterSize) -> Result<Inverter> {
        let rules = Rules::from_kit(kit)?;
        let fingers = check_fingers("inverter fingers", size.fingers)?;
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

    fn rows(&self, floor: &InverterFloor) -> (MosRow, MosRow) {
        let r = &self.rules;
        let nmos = MosRow::new(r, MosKind::Nmos, self.finger_n, self.l, self.fingers, 0, floor.nmos_bottom);
        let pmos = MosRow::new(r, MosKind::Pmos, self.finger_p, self.l, self.fingers, 0, floor.pmos_bottom);
        (nmos, pmos)
    }

    pub fn floor(&self) -> InverterFloor {
        let r = &self.rules;
        let (probe_n, probe_p) = self.rows(&InverterFloor { nmos_bottom: 0, gate_contact_bottom: 0, pmos_bottom: 0, well_tie_bottom: 0 });
        let tap = r.tap_height();
        let implant = r.tie_implant();

        // substrate tie to nmos
        let below_n = [r.act_b, implant + r.psd_j, implant + r.psd_d, r.gat_c + r.gat_d, r.m1_b + probe_n.metal_below()];
        let nmos_bottom = r.up(tap + below_n.into_iter().max().unwrap_or(0));
        let nmos_top = nmos_bottom + self.finger_n;

        // gap with the gate bar
        let bar_clear = r.cnt_e.max(r.gat_d + r.cnt_d).max(r.cnt_f + r.cnt_d - r.cnt_c);
        let low = bar_clear.max(probe_n.metal_above() + r.m1_b);
        let high = bar_clear.max(probe_p.metal_below() + r.m1_b);
        let gap = [r.nw_d + r.nw_c, r.psd_j + r.psd_i, r.psd_d + r.psd_i, r.act_b, low + r.cnt_a + high]
            .into_iter()
            .max()
            .unwrap_or(0);
        let gap = r.up(gap);
        let gate_contact_bottom = nmos_top + low + snap_down((gap - low - r.cnt_a - high) / 2, r.grid);
        let pmos_bottom = nmos_top + gap;
        let pmos_top = pmos_bottom + self.finger_p;

        // pmos to well tie
        let above_p = [r.act_b, r.psd_i + r.psd_d1, r.psd_i + r.cnt_g1 - r.cnt_c, r.gat_c + r.gat_d, probe_p.metal_above() + r.m1_b];
        let well_tie_bottom = r.up(pmos_top + above_p.into_iter().max().unwrap_or(0));
        InverterFloor { nmos_bottom, gate_contact_bottom, pmos_bottom, well_tie_bottom }
    }

    pub fn build(&self) -> Result<Cell> {
        let r = &self.rules;
        let mut cell = Cell::new(&self.name());
        for (port, direction) in [("A", Direction::Input), ("Y", Direction::Output), ("VDD", Direction::Power), ("VSS", Direction::Ground)] {
            cell.port(port, direction);
        }
        cell.device(Device::mos("MN", MosKind::Nmos, ["Y", "A", "VSS", "VSS"], self.wn, self.l, self.fingers));
        cell.device(Device::mos("MP", MosKind::Pmos, ["Y", "A", "VDD", "VDD"], self.wp, self.l, self.fingers));

        let floor = self.floor();
        let (nmos, pmos) = self.rows(&floor);
        let width = nmos.active.width();

        // ties
        let vss = tie_row(r, &mut cell, Tie::Substrate, 0, width, 0, "VSS");
        let vdd = tie_row(r, &mut cell, Tie::Well, 0, width, floor.well_tie_bottom, "VDD");

        // fingers, sources to the rails
        let net = |rail: &'static str| move |index: usize| if index.is_multiple_of(2) { rail.to_string() } else { "Y".to_string() };
        nmos.draw(&mut cell, &net("VSS"));
        pmos.draw(&mut cell, &net("VDD"));
        for strip in nmos.strips.iter().step_by(2) {
            cell.draw("Metal1", Rect::new(strip.metal.x0, vss.y0, strip.metal.x1, strip.metal.y1), Some("VSS"));
        }
        for strip in pmos.strips.iter().step_by(2) {
            cell.draw("Metal1", Rect::new(strip.metal.x0, strip.metal.y0, strip.metal.x1, vdd.y1), Some("VDD"));
        }

        // gate poly and the input bar
        for gate in &nmos.gates {
            cell.draw("GatPoly", Rect::new(gate.x0, nmos.active.y0 - r.gat_c, gate.x1, pmos.active.y1 + r.gat_c), None);
        }
        let input = gate_bar(r, &mut cell, &nmos.gates, floor.gate_contact_bottom, 0, width, "A");

        // drains joined on Metal2
        let metal2 = r.metal2_width();
        let gap_middle = (nmos.active.y1 + pmos.active.y0) / 2;
        let bar_bottom = snap_down(gap_middle - metal2 / 2, r.grid);
        let mut output = Rect::new(0, bar_bottom, 0, bar_bottom + metal2);
        let mut first = true;
        for index in (1..nmos.strips.len()).step_by(2) {
            let low_vias = via_column(r, &mut cell, &nmos.strips[index].metal, nmos.active.y0, nmos.active.y1)?;
            let high_vias = via_column(r, &mut cell, &pmos.strips[index].metal, pmos.active.y0, pmos.active.y1)?;
            let left = snap_down(low_vias[0].x0 - (metal2 - r.v1_a) / 2, r.grid);
            let column = Rect::new(left, low_vias[0].y0 - r.m2_c1, left + metal2, high_vias[high_vias.len() - 1].y1 + r.m2_c1);
            cell.draw("Metal2", column, Some("Y"));
            if first {
                output = Rect::new(column.x0, bar_bottom, column.x1, bar_bottom + metal2);
                first = false;
            } else {
                output = output.union(&Rect::new(column.x0, bar_bottom, column.x1, bar_bottom + metal2));
            }
        }
        cell.draw("Metal2", output, Some("Y"));

        pmos_well(r, &mut cell, &pmos, vdd.y1);

        // pins
        cell.pin("A", "Metal1", input);
        cell.pin("Y", "Metal2", output);
        cell.pin("VDD", "Metal1", vdd);
        cell.pin("VSS", "Metal1", vss);
        cell.finish()
    }
}
