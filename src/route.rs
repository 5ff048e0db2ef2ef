// ============================================================================
// route.rs                 Metal2 columns and Metal3 tracks between pins
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use crate::cell::Cell;
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{snap_down, Nm, Rect};

// A Via1 cut on Metal1 that the caller has drawn, in a routing column, with
// its lower edge at via_bottom.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub column: i64,
    pub via_bottom: Nm,
}

pub fn column_x(r: &Rules, column: i64) -> Nm {
    column * r.column_pitch()
}

// Every net gets one Metal3 track. Each pin column carries one Metal2 wire
// from its Via1 cuts to a Via2 on the track of its net. A column belongs to
// one net, so the wires never meet. Tracks are packed by their left edges
// and centred on middle. Returns the track of every net.
pub fn route(r: &Rules, cell: &mut Cell, pins: &[Pin], middle: Nm) -> Result<BTreeMap<String, Rect>> {
    let mut owner: BTreeMap<i64, &str> = BTreeMap::new();
    for pin in pins {
        if let Some(other) = owner.insert(pin.column, &pin.net) {
            if other != pin.net {
                return Err(Error::BadValue {
                    what: format!("cell {}", cell.name),
                    reason: format!("nets {other} and {} share routing column {}", pin.net, pin.column),
                });
            }
        }
    }

    // Via1 cuts
    for pin in pins {
        let x = column_x(r, pin.column) - r.v1_a / 2;
        cell.draw("Via1", Rect::new(x, pin.via_bottom, x + r.v1_a, pin.via_bottom + r.v1_a), None);
    }

    // track spans, packed from the left
    let metal3 = r.metal3_width();
    let mut columns: BTreeMap<&str, BTreeSet<i64>> = BTreeMap::new();
    for pin in pins {
        columns.entry(pin.net.as_str()).or_default().insert(pin.column);
    }
    let mut spans: Vec<(Nm, Nm, &str)> = columns
        .iter()
        .map(|(net, set)| {
            let first = column_x(r, *set.iter().next().unwrap_or(&0));
            let last = column_x(r, *set.iter().next_back().unwrap_or(&0));
            let reach = r.v2_a / 2 + r.m3_c1;
            let (left, right) = r.stretch(first - reach, last + reach, r.min_length(metal3, r.m3_d));
            (left, right, *net)
        })
        .collect();
    spans.sort();
    let mut ends: Vec<Nm> = Vec::new();
    let mut row_of: BTreeMap<&str, usize> = BTreeMap::new();
    for (left, right, net) in &spans {
        let row = match ends.iter().position(|end| end + r.m3_b <= *left) {
            Some(row) => {
                ends[row] = *right;
                row
            }
            None => {
                ends.push(*right);
                ends.len() - 1
            }
        };
        row_of.insert(net, row);
    }

    // tracks, Via2 cuts and the Metal2 wires
    let pitch = r.column_pitch();
    let first_bottom = snap_down(middle - (ends.len() as Nm - 1) * pitch / 2 - metal3 / 2, r.grid);
    let mut tracks = BTreeMap::new();
    for (left, right, net) in &spans {
        let bottom = first_bottom + row_of[net] as Nm * pitch;
        let track = Rect::new(*left, bottom, *right, bottom + metal3);
        cell.draw("Metal3", track, Some(net));
        tracks.insert(net.to_string(), track);
        let via_bottom = bottom + (metal3 - r.v2_a) / 2;
        for column in &columns[net] {
            let x = column_x(r, *column);
            let via = Rect::new(x - r.v2_a / 2, via_bottom, x + r.v2_a / 2, via_bottom + r.v2_a);
            cell.draw("Via2", via, None);
            let mut low = via.y0 - r.v2_c1;
            let mut high = via.y1 + r.v2_c1;
            for pin in pins.iter().filter(|pin| pin.column == *column) {
                low = low.min(pin.via_bottom - r.m2_c1);
                high = high.max(pin.via_bottom + r.v1_a + r.m2_c1);
            }
            let metal2 = r.metal2_width();
            let (low, high) = r.stretch(low, high, r.min_length(metal2, r.m2_d));
            cell.draw("Metal2", Rect::new(x - metal2 / 2, low, x + metal2 / 2, high), Some(net));
        }
    }
    Ok(tracks)
}
