// ============================================================================
// draw.rs                  rules, fingers, taps and via stacks
// ============================================================================

use crate::cell::{Cell, MosKind};
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, Nm, Rect};
use crate::kit::Kit;

// Every value the drawing uses, read once from the kit. Lengths are in nm,
// areas in nm2.
#[derive(Clone, Debug)]
pub struct Rules {
    pub grid: Nm,
    pub nw_a: Nm,
    pub nw_b: Nm,
    pub nw_b1: Nm,
    pub nw_c: Nm,
    pub nw_d: Nm,
    pub nw_e: Nm,
    pub nw_f: Nm,
    pub act_a: Nm,
    pub act_b: Nm,
    pub act_c: Nm,
    pub gat_a: Nm,
    pub gat_b: Nm,
    pub gat_c: Nm,
    pub gat_d: Nm,
    pub psd_a: Nm,
    pub psd_b: Nm,
    pub psd_c: Nm,
    pub psd_c1: Nm,
    pub psd_d: Nm,
    pub psd_d1: Nm,
    pub psd_i: Nm,
    pub psd_j: Nm,
    pub psd_l: i128,
    pub cnt_a: Nm,
    pub cnt_b: Nm,
    pub cnt_c: Nm,
    pub cnt_d: Nm,
    pub cnt_e: Nm,
    pub cnt_f: Nm,
    pub cnt_g1: Nm,
    pub cnt_g2: Nm,
    pub m1_a: Nm,
    pub m1_b: Nm,
    pub m1_c1: Nm,
    pub m1_d: i128,
    pub m1_e: Nm,
    pub m1_e_w: Nm,
    pub v1_a: Nm,
    pub v1_b: Nm,
    pub v1_b1: Nm,
    pub v1_c: Nm,
    pub v1_c1: Nm,
    pub m2_a: Nm,
    pub m2_b: Nm,
    pub m2_c: Nm,
    pub m2_c1: Nm,
    pub m2_d: i128,
    pub v2_a: Nm,
    pub v2_b: Nm,
    pub v2_b1: Nm,
    pub v2_c: Nm,
    pub v2_c1: Nm,
    pub m3_a: Nm,
    pub m3_b: Nm,
    pub m3_c: Nm,
    pub m3_c1: Nm,
    pub m3_d: i128,
    pub m3_e: Nm,
    pub m3_e_w: Nm,
    pub lu_a: Nm,
    pub lu_b: Nm,
    pub m5_b: Nm,
    pub m5_e: Nm,
    pub m5_f: Nm,
    pub m5_f_w: Nm,
    pub mim_a: Nm,
    pub mim_b: Nm,
    pub mim_c: Nm,
    pub mim_d: Nm,
    pub mim_e: Nm,
    pub mim_f: i128,
    pub mim_g: i128,
    pub tv1_a: Nm,
    pub tv1_b: Nm,
    pub tv1_c: Nm,
    pub tv1_d: Nm,
    pub tm1_a: Nm,
    pub tm1_b: Nm,
    pub tv2_a: Nm,
    pub tv2_b: Nm,
    pub tv2_c: Nm,
    pub tv2_d: Nm,
    pub tm2_a: Nm,
    pub tm2_b: Nm,
}

impl Rules {
    pub fn from_kit(kit: &Kit) -> Result<Rules> {
        Ok(Rules {
            grid: kit.grid(),
            nw_a: kit.rule("NW_a")?,
            nw_b: kit.rule("NW_b")?,
            nw_b1: kit.rule("NW_b1")?,
            nw_c: kit.rule("NW_c")?,
            nw_d: kit.rule("NW_d")?,
            nw_e: kit.rule("NW_e")?,
            nw_f: kit.rule("NW_f")?,
            act_a: kit.rule("Act_a")?,
            act_b: kit.rule("Act_b")?,
            act_c: kit.rule("Act_c")?,
            gat_a: kit.rule("Gat_a")?,
            gat_b: kit.rule("Gat_b")?,
            gat_c: kit.rule("Gat_c")?,
            gat_d: kit.rule("Gat_d")?,
            psd_a: kit.rule("pSD_a")?,
            psd_b: kit.rule("pSD_b")?,
            psd_c: kit.rule("pSD_c")?,
            psd_c1: kit.rule("pSD_c1")?,
            psd_d: kit.rule("pSD_d")?,
            psd_d1: kit.rule("pSD_d1")?,
            psd_i: kit.rule("pSD_i")?,
            psd_j: kit.rule("pSD_j")?,
            psd_l: kit.area_rule("pSD_l")?,
            cnt_a: kit.rule("Cnt_a")?,
            cnt_b: kit.rule("Cnt_b")?,
            cnt_c: kit.rule("Cnt_c")?,
            cnt_d: kit.rule("Cnt_d")?,
            cnt_e: kit.rule("Cnt_e")?,
            cnt_f: kit.rule("Cnt_f")?,
            cnt_g1: kit.rule("Cnt_g1")?,
            cnt_g2: kit.rule("Cnt_g2")?,
            m1_a: kit.rule("M1_a")?,
            m1_b: kit.rule("M1_b")?,
            m1_c1: kit.rule("M1_c1")?,
            m1_d: kit.area_rule("M1_d")?,
            m1_e: kit.rule("M1_e")?,
            m1_e_w: kit.rule("M1_e_w")?,
            v1_a: kit.rule("V1_a")?,
            v1_b: kit.rule("V1_b")?,
            v1_b1: kit.rule("V1_b1")?,
            v1_c: kit.rule("V1_c")?,
            v1_c1: kit.rule("V1_c1")?,
            m2_a: kit.rule("Mn_a")?,
            m2_b: kit.rule("Mn_b")?,
            m2_c: kit.rule("Mn_c")?,
            m2_c1: kit.rule("Mn_c1")?,
            m2_d: kit.area_rule("Mn_d")?,
            v2_a: kit.rule("Vn_a")?,
            v2_b: kit.rule("Vn_b")?,
            v2_b1: kit.rule("Vn_b1")?,
            v2_c: kit.rule("Vn_c")?,
            v2_c1: kit.rule("Vn_c1")?,
            m3_a: kit.rule("Mn_a")?,
            m3_b: kit.rule("Mn_b")?,
            m3_c: kit.rule("Mn_c")?,
            m3_c1: kit.rule("Mn_c1")?,
            m3_d: kit.area_rule("Mn_d")?,
            m3_e: kit.rule("Mn_e")?,
            m3_e_w: kit.rule("Mn_e_w")?,
            lu_a: kit.rule("LU_a")?,
            lu_b: kit.rule("LU_b")?,
            m5_b: kit.rule("Mn_b")?,
            m5_e: kit.rule("Mn_e")?,
            m5_f: kit.rule("Mn_f")?,
            m5_f_w: kit.rule("Mn_f_w")?,
            mim_a: kit.rule("Mim_a")?,
            mim_b: kit.rule("Mim_b")?,
            mim_c: kit.rule("Mim_c")?,
            mim_d: kit.rule("Mim_d")?,
            mim_e: kit.rule("Mim_e")?,
            mim_f: kit.area_rule("Mim_f")?,
            mim_g: kit.area_rule("Mim_g")?,
            tv1_a: kit.rule("TV1_a")?,
            tv1_b: kit.rule("TV1_b")?,
            tv1_c: kit.rule("TV1_c")?,
            tv1_d: kit.rule("TV1_d")?,
            tm1_a: kit.rule("TM1_a")?,
            tm1_b: kit.rule("TM1_b")?,
            tv2_a: kit.rule("TV2_a")?,
            tv2_b: kit.rule("TV2_b")?,
            tv2_c: kit.rule("TV2_c")?,
            tv2_d: kit.rule("TV2_d")?,
            tm2_a: kit.rule("TM2_a")?,
            tm2_b: kit.rule("TM2_b")?,
        })
    }

    // ------------------------------------------------------------ derived --
    pub fn up(&self, value: Nm) -> Nm {
        snap_up(value, self.grid)
    }

    // Height of a tap row: one contact with its Activ enclosure.
    pub fn tap_height(&self) -> Nm {
        self.cnt_a + 2 * self.cnt_c
    }

    // Narrowest finger that holds a contact.
    pub fn min_finger_width(&self) -> Nm {
        self.act_a.max(self.cnt_a + 2 * self.cnt_c)
    }

    pub fn finger_pitch(&self, l: Nm) -> Nm {
        l + 2 * self.cnt_f + self.cnt_a
    }

    // Activ beyond the outer contacts of a row.
    pub fn end_extension(&self) -> Nm {
        self.cnt_c.max(self.act_c - self.cnt_f - self.cnt_a)
    }

    pub fn active_width(&self, l: Nm, fingers: u32) -> Nm {
        2 * self.end_extension() + fingers as Nm * self.finger_pitch(l) + self.cnt_a
    }

    // Metal1 over a source or drain: wide enough to land a Via1.
    pub fn strip_width(&self) -> Nm {
        self.cnt_a.max(self.m1_a).max(self.v1_a + 2 * self.v1_c)
    }

    pub fn metal2_width(&self) -> Nm {
        self.m2_a.max(self.v1_a + 2 * self.m2_c).max(self.v2_a + 2 * self.v2_c)
    }

    pub fn metal3_width(&self) -> Nm {
        self.m3_a.max(self.v2_a + 2 * self.m3_c)
    }

    // Metal1 under a Via1 that is not on a strip: a gate pad.
    pub fn landing_width(&self) -> Nm {
        self.m1_a.max(self.cnt_a).max(self.v1_a + 2 * self.v1_c)
    }

    // Pitch of the routing columns: one Metal2 wire, Metal3 wire, landing,
    // Via1 or Via2, with its space.
    pub fn column_pitch(&self) -> Nm {
        let metal2 = self.metal2_width() + self.m2_b;
        let metal3 = self.metal3_width() + self.m3_b;
        let landing = self.landing_width() + self.m1_b;
        let vias = (self.v1_a + self.v1_b).max(self.v2_a + self.v2_b);
        self.up(metal2.max(metal3).max(landing).max(vias))
    }

    // Shortest piece of a wire of this width that meets the area rule.
    pub fn min_length(&self, width: Nm, area: i128) -> Nm {
        let length = ((area + width as i128 - 1) / width as i128) as Nm;
        self.up(length)
    }

    // Grows [left, right] evenly until it is at least length long.
    pub fn stretch(&self, left: Nm, right: Nm, length: Nm) -> (Nm, Nm) {
        if right - left >= length {
            return (left, right);
        }
        let grow = self.up((length - (right - left) + 1) / 2);
        (left - grow, right + grow)
    }

    // Enclosure of a substrate tie by pSD.
    pub fn tie_implant(&self) -> Nm {
        let short = (self.psd_a - self.tap_height()).max(0);
        self.psd_c1.max(self.cnt_g2 - self.cnt_c).max(self.up((short + 1) / 2))
    }

    // Cuts of one size in a line, centred in [start, end].
    pub fn cuts(&self, start: Nm, end: Nm, cut: Nm, space: Nm) -> Vec<Nm> {
        if end - start < cut {
            return Vec::new();
        }
        let count = (end - start - cut) / (cut + space) + 1;
        let span = count * cut + (count - 1) * space;
        let offset = snap_down((end - start - span) / 2, self.grid);
        (0..count).map(|index| start + offset + index * (cut + space)).collect()
    }

    pub fn contact_count(&self, span: Nm) -> usize {
        self.cuts(0, span - 2 * self.cnt_c, self.cnt_a, self.cnt_b).len()
    }
}

// ---------------------------------------------------------------- fingers --
#[derive(Clone, Debug)]
pub struct Strip {
    pub contacts: Vec<Rect>,
    pub metal: Rect,
}

// One row of fingers, drawn with its active's lower left corner at (x, y).
// Strip i lies left of gate i; even strips are sources.
#[derive(Clone, Debug)]
pub struct MosRow {
    pub kind: MosKind,
    pub active: Rect,
    pub gates: Vec<Rect>,
    pub strips: Vec<Strip>,
}

impl MosRow {
    pub fn new(r: &Rules, kind: MosKind, finger_width: Nm, l: Nm, fingers: u32, x: Nm, y: Nm) -> MosRow {
        MosRow::spaced(r, kind, finger_width, l, fingers, x, y, r.finger_pitch(l))
    }

    // As new, with the strips pitch apart and each gate centred between its
    // two strips. pitch is at least finger_pitch(l).
    #[allow(clippy::too_many_arguments)]
    pub fn spaced(r: &Rules, kind: MosKind, finger_width: Nm, l: Nm, fingers: u32, x: Nm, y: Nm, pitch: Nm) -> MosRow {
        let end = r.end_extension();
        let span = 2 * end + fingers as Nm * pitch + r.cnt_a;
        let active = Rect::new(x, y, x + span, y + finger_width);
        let offset = snap_down((pitch - r.cnt_a - l) / 2, r.grid);
        let gates = (0..fingers as Nm)
            .map(|index| {
                let left = x + end + r.cnt_a + offset + index * pitch;
                Rect::new(left, y, left + l, y + finger_width)
            })
            .collect();
        let width = r.strip_width();
        let length = r.min_length(width, r.m1_d);
        let strips = (0..=fingers as Nm)
            .map(|index| {
                let left = x + end + index * pitch;
                let contacts: Vec<Rect> = r
                    .cuts(y + r.cnt_c, y + finger_width - r.cnt_c, r.cnt_a, r.cnt_b)
                    .into_iter()
                    .map(|bottom| Rect::new(left, bottom, left + r.cnt_a, bottom + r.cnt_a))
                    .collect();
                let middle = left + r.cnt_a / 2;
                let metal_left = snap_down(middle - width / 2, r.grid);
                let mut bottom = contacts[0].y0 - r.m1_c1;
                let mut top = contacts[contacts.len() - 1].y1 + r.m1_c1;
                if top - bottom < length {
                    let centre = (bottom + top) / 2;
                    bottom = snap_down(centre - length / 2, r.grid);
                    top = bottom + length;
                }
                Strip { contacts, metal: Rect::new(metal_left, bottom, metal_left + width, top) }
            })
            .collect();
        MosRow { kind, active, gates, strips }
    }

    // Metal1 of the strips beyond the active edges (negative when inside).
    pub fn metal_below(&self) -> Nm {
        self.active.y0 - self.strips.iter().map(|strip| strip.metal.y0).min().unwrap_or(self.active.y0)
    }

    pub fn metal_above(&self) -> Nm {
        self.strips.iter().map(|strip| strip.metal.y1).max().unwrap_or(self.active.y1) - self.active.y1
    }
}

// ------------------------------------------------------------------- taps --
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tie {
    Substrate,
    Well,
}

// A tie row from left to right with its lower edge at bottom, a contact at
// every pitch and a Metal1 rail over it. Returns the rail.
pub fn tie_row(r: &Rules, cell: &mut Cell, tie: Tie, left: Nm, right: Nm, bottom: Nm, net: &str) -> Rect {
    let active = Rect::new(left, bottom, right, bottom + r.tap_height());
    cell.draw("Activ", active, None);
    if tie == Tie::Substrate {
        cell.draw("pSD", active.grow(r.tie_implant()), None);
    }
    for x in r.cuts(left + r.cnt_c, right - r.cnt_c, r.cnt_a, r.cnt_b) {
        cell.draw("Cont", Rect::new(x, bottom + r.cnt_c, x + r.cnt_a, bottom + r.cnt_c + r.cnt_a), None);
    }
    cell.draw("Metal1", active, Some(net));
    active
}

// ------------------------------------------------------------- via stacks --
// The metals from Metal1 up, and the cut above each of them.
pub const METAL_STACK: [&str; 7] = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"];
const CUT_STACK: [&str; 6] = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"];

pub fn stack_level(metal: &str) -> Result<usize> {
    METAL_STACK.iter().position(|name| *name == metal).ok_or_else(|| Error::BadValue {
        what: "via stack".to_string(),
        reason: format!("{metal} is not a metal of the stack"),
    })
}

impl Rules {
    fn stack_cut(&self, level: usize) -> Nm {
        match level {
            0 => self.v1_a,
            1..=3 => self.v2_a,
            4 => self.tv1_a,
            _ => self.tv2_a,
        }
    }

    // Square pad of one metal of the stack, holding the cut below and the
    // cut above with their endcap enclosures, wide and large enough on its
    // own. The side is an even number of grid steps, so a pad and its cuts
    // share a centre on the grid.
    pub fn stack_pad(&self, level: usize) -> Nm {
        let below = match level {
            0 => 0,
            1 => self.v1_a + 2 * self.m2_c1,
            2..=4 => self.v2_a + 2 * self.m2_c1,
            5 => self.tv1_a + 2 * self.tv1_d,
            _ => self.tv2_a + 2 * self.tv2_d,
        };
        let above = match level {
            0 => self.v1_a + 2 * self.v1_c1,
            1..=3 => self.v2_a + 2 * self.v2_c1,
            4 => self.tv1_a + 2 * self.tv1_c,
            5 => self.tv2_a + 2 * self.tv2_c,
            _ => 0,
        };
        let (width, area) = match level {
            0 => (self.m1_a, self.m1_d),
            1..=4 => (self.m2_a, self.m2_d),
            5 => (self.tm1_a, 0),
            _ => (self.tm2_a, 0),
        };
        let step = 2 * self.grid;
        let mut side = snap_up(below.max(above).max(width), step);
        while (side as i128) * (side as i128) < area {
            side += step;
        }
        side
    }
}

// Cuts from metal bottom up to metal top, centred on (x, y), with a pad on
// every metal above bottom. The bottom metal is the caller's. Returns the
// pad of the top metal.
pub fn via_stack(r: &Rules, cell: &mut Cell, x: Nm, y: Nm, bottom: &str, top: &str, net: &str) -> Result<Rect> {
    let (low, high) = (stack_level(bottom)?, stack_level(top)?);
    if low >= high {
        return Err(Error::BadValue { what: "via stack".to_string(), reason: format!("{top} is not above {bottom}") });
    }
    let square = |side: Nm| Rect::new(x - side / 2, y - side / 2, x + side / 2, y + side / 2);
    let mut pad = square(0);
    for level in low..high {
        cell.draw(CUT_STACK[level], square(r.stack_cut(level)), None);
        pad = square(r.stack_pad(level + 1));
        cell.draw(METAL_STACK[level + 1], pad, Some(net));
    }
    Ok(pad)
}
