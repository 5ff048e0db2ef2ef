// ============================================================================
// prim/tgate.rs            transmission gate, NMOS and PMOS in parallel
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::{gate_bar, pmos_well, tie_row, via_column, MosRow, Rules, Tie};
use crate::error::Result;
use crate::geom::{snap_down, um_tag, Length, Nm, Rect};
use crate::kit::Kit;
use crate::prim::{check_fingers, check_length, check_width};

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

// Vertical placement, from the substrate tie at y = 0 upwards.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TgateFloor {
    pub enable_contact_bottom: Nm,
    pub nmos_bottom: Nm,
    pub pmos_bottom: Nm,
    pub enable_bar_contact_bottom: Nm,
    pub well_tie_bottom: Nm,
}

impl Tgate {
    pub fn new(kit: &Kit, size: TgateSize) -> Result<Tgate> {
        let rules = Rules::from_kit(kit)?;
        let fingers = check_fingers("tgate fingers", size.fingers)?;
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

    fn rows(&self, nmos_bottom: Nm, pmos_bottom: Nm) -> (MosRow, MosRow) {
        let r = &self.rules;
        (
            MosRow::new(r, MosKind::Nmos, self.finger, self.l, self.fingers, 0, nmos_bottom),
            MosRow::new(r, MosKind::Pmos, self.finger, self.l, self.fingers, 0, pmos_bottom),
        )
    }

    pub fn floor(&self) -> TgateFloor {
        let r = &self.rules;
        let (probe_n, probe_p) = self.rows(0, 0);
        let tap = r.tap_height();
        let implant = r.tie_implant();
        let bar_clear = r.cnt_e.max(r.gat_d + r.cnt_d);
        let bar_to_row = bar_clear.max(r.cnt_f + r.cnt_d - r.cnt_c);

        // substrate tie, EN bar, nmos
        let enable_contact_bottom = r.up(tap + r.m1_b.max(bar_clear));
        let over_bar = enable_contact_bottom + r.cnt_a + bar_to_row.max(r.m1_b + probe_n.metal_below());
        let over_tie = tap + [r.act_b, implant + r.psd_j, implant + r.psd_d].into_iter().max().unwrap_or(0);
        let nmos_bottom = r.up(over_bar.max(over_tie));

        // gap, crossed by the source and drain columns
        let gap = [r.nw_d + r.nw_c, r.psd_j + r.psd_i, r.psd_d + r.psd_i, r.act_b, 2 * r.gat_c + r.gat_b]
            .into_iter()
            .max()
            .unwrap_or(0);
        let pmos_bottom = nmos_bottom + self.finger + r.up(gap);
        let pmos_top = pmos_bottom + self.finger;

        // ENB bar, well tie
        let enable_bar_contact_bottom = r.up(pmos_top + bar_to_row.max(r.m1_b + probe_p.metal_above()));
        let over_bar = enable_bar_contact_bottom + r.cnt_a + r.m1_b.max(bar_clear);
        let over_pmos = pmos_top + [r.act_b, r.psd_i + r.psd_d1, r.psd_i + r.cnt_g1 - r.cnt_c].into_iter().max().unwrap_or(0);
        let well_tie_bottom = r.up(over_bar.max(over_pmos));
        TgateFloor { enable_contact_bottom, nmos_bottom, pmos_bottom, enable_bar_contact_bottom, well_tie_bottom }
    }

    pub fn build(&self) -> Result<Cell> {
        let r = &self.rules;
        let mut cell = Cell::new(&self.name());
        for (port, direction) in [
            ("A", Direction::InOut),
            ("B", Direction::InOut),
            ("EN", Direction::Input),
            ("ENB", Direction::Input),
            ("VDD", Direction::Power),
            ("VSS", Direction::Ground),
        ] {
            cell.port(port, direction);
        }
        cell.device(Device::mos("MN", MosKind::Nmos, ["B", "EN", "A", "VSS"], self.w, self.l, self.fingers));
        cell.device(Device::mos("MP", MosKind::Pmos, ["B", "ENB", "A", "VDD"], self.w, self.l, self.fingers));

        let floor = self.floor();
        let (nmos, pmos) = self.rows(floor.nmos_bottom, floor.pmos_bottom);
        let width = nmos.active.width();

        // ties
        let vss = tie_row(r, &mut cell, Tie::Substrate, 0, width, 0, "VSS");
        let vdd = tie_row(r, &mut cell, Tie::Well, 0, width, floor.well_tie_bottom, "VDD");

        // fingers, each source and drain column shared by both rows
        let net = |index: usize| if index.is_multiple_of(2) { "A".to_string() } else { "B".to_string() };
        nmos.draw(&mut cell, &net);
        pmos.draw(&mut cell, &net);
        let columns: Vec<Rect> = nmos
            .strips
            .iter()
            .zip(&pmos.strips)
            .map(|(low, high)| Rect::new(low.metal.x0, low.metal.y0, low.metal.x1, high.metal.y1))
            .collect();
        for (index, column) in columns.iter().enumerate() {
            cell.draw("Metal1", *column, Some(&net(index)));
        }

        // gates and their bars
        for gate in &nmos.gates {
            cell.draw("GatPoly", Rect::new(gate.x0, floor.enable_contact_bottom - r.cnt_d, gate.x1, nmos.active.y1 + r.gat_c), None);
        }
        for gate in &pmos.gates {
            let top = floor.enable_bar_contact_bottom + r.cnt_a + r.cnt_d;
            cell.draw("GatPoly", Rect::new(gate.x0, pmos.active.y0 - r.gat_c, gate.x1, top), None);
        }
        let enable = gate_bar(r, &mut cell, &nmos.gates, floor.enable_contact_bottom, 0, width, "EN");
        let enable_bar = gate_bar(r, &mut cell, &pmos.gates, floor.enable_bar_contact_bottom, 0, width, "ENB");

        // A over the nmos row, B over the pmos row, on Metal2
        let metal2 = r.metal2_width();
        let mut join = |first: usize, row: &MosRow, port: &str| -> Result<Rect> {
            let middle = (row.active.y0 + row.active.y1) / 2;
            let bottom = snap_down(middle - metal2 / 2, r.grid);
            let mut left = Nm::MAX;
            let mut right = Nm::MIN;
            for column in columns.iter().skip(first).step_by(2) {
                let vias = via_column(r, &mut cell, column, bottom + r.m2_c, bottom + metal2 - r.m2_c)?;
                left = left.min(vias[0].x0 - r.m2_c1);
                right = right.max(vias[0].x1 + r.m2_c1);
            }
            let (left, right) = r.stretch(left, right, r.min_length(metal2, r.m2_d));
            let bar = Rect::new(left, bottom, right, bottom + metal2);
            cell.draw("Metal2", bar, Some(port));
            Ok(bar)
        };
        let side_a = join(0, &nmos, "A")?;
        let side_b = join(1, &pmos, "B")?;

        pmos_well(r, &mut cell, &pmos, vdd.y1);

        // pins
        cell.pin("A", "Metal2", side_a);
        cell.pin("B", "Metal2", side_b);
        cell.pin("EN", "Metal1", enable);
        cell.pin("ENB", "Metal1", enable_bar);
        cell.pin("VDD", "Metal1", vdd);
        cell.pin("VSS", "Metal1", vss);
        cell.finish()
    }
}
