// ============================================================================
// prim/mod.rs              primitives and the size checks they share
// ============================================================================

pub mod capgrid;
pub mod divider;
pub mod guardring;
pub mod inverter;
pub mod tgate;

pub use capgrid::{CapGrid, CapGridSize};
pub use divider::{Divider, DividerSize};
pub use guardring::{GuardRing, GuardRingSize};
pub use inverter::{Inverter, InverterSize};
pub use tgate::{Tgate, TgateSize};

use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{um, Length, Nm};

// The generator's own ranges. They are not kit rules: they bound the cells
// that are signed off at the ends of each range.
pub const FINGERS_MAX: u32 = 16;
pub const FINGER_WIDTH_MAX: Nm = 10_000;
pub const LENGTH_MAX: Nm = 10_000;
pub const SERIES_MAX: u32 = 8;
pub const RING_SIDE_MAX: Nm = 500_000;

// nRef of the divider may be 40 um long, past LENGTH_MAX, because the
// nref_long fault lengthens it past 10 um and that cell must still be drawn.
pub const NREF_LENGTH_MAX: Nm = 40_000;

pub(crate) fn below(rule: &str, what: &str, value: Nm, limit: Nm) -> Error {
    Error::Rule { rule: rule.to_string(), what: what.to_string(), value: um(value), relation: "below", limit: um(limit) }
}

pub(crate) fn above(rule: &str, what: &str, value: Nm, limit: Nm) -> Error {
    Error::Rule { rule: rule.to_string(), what: what.to_string(), value: um(value), relation: "above", limit: um(limit) }
}

pub(crate) fn on_grid(r: &Rules, what: &str, value: Nm) -> Result<()> {
    if value % r.grid != 0 {
        return Err(Error::OffGrid { what: what.to_string(), value: um(value), grid: r.grid });
    }
    Ok(())
}

pub fn check_length(r: &Rules, what: &str, l: Length) -> Result<Nm> {
    on_grid(r, what, l.0)?;
    if l.0 < r.gat_a {
        return Err(below("Gat.a", what, l.0, r.gat_a));
    }
    if l.0 > LENGTH_MAX {
        return Err(above("pitchbank length range", what, l.0, LENGTH_MAX));
    }
    Ok(l.0)
}

// nRef's own range: Gat.a up to NREF_LENGTH_MAX instead of LENGTH_MAX.
pub fn check_nref_length(r: &Rules, what: &str, l: Length) -> Result<Nm> {
    on_grid(r, what, l.0)?;
    if l.0 < r.gat_a {
        return Err(below("Gat.a", what, l.0, r.gat_a));
    }
    if l.0 > NREF_LENGTH_MAX {
        return Err(above("pitchbank nRef length range", what, l.0, NREF_LENGTH_MAX));
    }
    Ok(l.0)
}

pub fn check_series(what: &str, series: u32) -> Result<u32> {
    check_count("pitchbank series range", what, series, SERIES_MAX)
}

pub fn check_fingers(what: &str, fingers: u32, limit: u32) -> Result<u32> {
    check_count("pitchbank finger range", what, fingers, limit)
}

fn check_count(rule: &str, what: &str, value: u32, limit: u32) -> Result<u32> {
    if value == 0 || value > limit {
        return Err(Error::CountRule {
            rule: rule.to_string(),
            what: what.to_string(),
            value: value.to_string(),
            relation: "outside",
            limit: format!("1 to {limit}"),
        });
    }
    Ok(value)
}

// Total width over the fingers; returns the width of one finger.
pub fn check_width(r: &Rules, what: &str, w: Length, fingers: u32) -> Result<Nm> {
    on_grid(r, what, w.0)?;
    let finger = w.0 / fingers as Nm;
    if finger * fingers as Nm != w.0 || finger % r.grid != 0 {
        return Err(Error::BadValue {
            what: what.to_string(),
            reason: format!("{} um over {fingers} fingers is off the {} nm grid", um(w.0), r.grid),
        });
    }
    let finger_what = format!("{what} per finger");
    if finger < r.act_a {
        return Err(below("Act.a", &finger_what, finger, r.act_a));
    }
    if finger < r.min_finger_width() {
        return Err(below("Cnt.c", &finger_what, finger, r.min_finger_width()));
    }
    if finger > FINGER_WIDTH_MAX {
        return Err(above("pitchbank width range", &finger_what, finger, FINGER_WIDTH_MAX));
    }
    Ok(finger)
}
