// ============================================================================
// route.rs                 Metal2 columns and Metal3 tracks between pins
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use crate::cell::Cell;
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::geom::{snap_down, Nm, Rect};

// A Via1 cut on Metal1 that the caller has drawn, in a routing column, with
// its lower edge at via_bottom. span is the height of that Metal1 under the
// column, which takes more cuts on a wide net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub column: i64,
    pub via_bottom: Nm,
    pub span: (Nm, Nm),
}

pub fn column_x(r: &Rules, column: i64) -> Nm {
    column * r.column_pitch()
}

// One row of tracks: where its last track ends, its height, and whether it
// holds wide tracks, which are packed apart from the others.
struct TrackRow {
    end: Nm,
    height: Nm,
    wide: bool,
}

// Every net gets one Metal3 track. Each pin column carries one Metal2 wire
// from its Via1 cuts to Via2 cuts on the track of its net. A column belongs
// to one net, so the wires never meet. Tracks are packed by their left edges
// and centred on middle, the wide ones above the others. The nets of wide
// get tracks of the width given, a line of Via1 cuts along each strip and a
// line of Via2 cuts up the track, because they carry the bank current.
// Returns the track of every net.
pub fn route(r: &Rules, cell: &mut Cell, pins: &[Pin], middle: Nm, wide: &BTreeMap<String, Nm>) -> Result<BTreeMap<String, Rect>> {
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
    let mut cuts: Vec<Vec<Nm>> = Vec::new();
    for pin in pins {
        let mut bottoms = vec![pin.via_bottom];
        if wide.contains_key(&pin.net) {
            let line = r.cuts(pin.span.0 + r.v1_c1, pin.span.1 - r.v1_c1, r.v1_a, r.v1_b);
            if !line.is_empty() {
                bottoms = line;
            }
        }
        let x = column_x(r, pin.column) - r.v1_a / 2;
        for bottom in &bottoms {
            cell.draw("Via1", Rect::new(x, *bottom, x + r.v1_a, bottom + r.v1_a), None);
        }
        cuts.push(bottoms);
    }

    // track spans, packed from the left
    let metal3 = r.metal3_width();
    let width_of = |net: &str| wide.get(net).copied().unwrap_or(metal3);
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
            let (left, right) = r.stretch(first - reach, last + reach, r.min_length(width_of(net), r.m3_d));
            (left, right, *net)
        })
        .collect();
    spans.sort();
    let mut rows: Vec<TrackRow> = Vec::new();
    let mut row_of: BTreeMap<&str, usize> = BTreeMap::new();
    for (left, right, net) in &spans {
        let is_wide = wide.contains_key(*net);
        let space = if is_wide { r.m3_e } else { r.m3_b };
        let row = match rows.iter().position(|row| row.wide == is_wide && row.end + space <= *left) {
            Some(row) => {
                rows[row].end = *right;
                rows[row].height = rows[row].height.max(width_of(net));
                row
            }
            None => {
                rows.push(TrackRow { end: *right, height: width_of(net), wide: is_wide });
                rows.len() - 1
            }
        };
        row_of.insert(net, row);
    }

    // rows stacked from the bottom, those of the least width a pitch apart
    let pitch = r.column_pitch();
    let mut order: Vec<usize> = (0..rows.len()).filter(|row| !rows[*row].wide).collect();
    order.extend((0..rows.len()).filter(|row| rows[*row].wide));
    let mut offsets = vec![0; rows.len()];
    let mut height = 0;
    for (index, row) in order.iter().enumerate() {
        if index > 0 {
            let both_narrow = !rows[order[index - 1]].wide && !rows[*row].wide;
            height += if both_narrow { pitch - metal3 } else { (pitch - metal3).max(r.m3_e) };
        }
        offsets[*row] = height;
        height += rows[*row].height;
    }
    let first_bottom = snap_down(middle - height / 2, r.grid);

    // tracks, Via2 cuts and the Metal2 wires
    let mut tracks = BTreeMap::new();
    for (left, right, net) in &spans {
        let row = row_of[net];
        let width = width_of(net);
        let bottom = first_bottom + offsets[row] + snap_down((rows[row].height - width) / 2, r.grid);
        let track = Rect::new(*left, bottom, *right, bottom + width);
        cell.draw("Metal3", track, Some(net));
        tracks.insert(net.to_string(), track);
        let mut via_bottoms = vec![bottom + (width - r.v2_a) / 2];
        if wide.contains_key(*net) {
            let line = r.cuts(track.y0 + r.m3_c1, track.y1 - r.m3_c1, r.v2_a, r.v2_b);
            if !line.is_empty() {
                via_bottoms = line;
            }
        }
        for column in &columns[net] {
            let x = column_x(r, *column);
            let mut low = Nm::MAX;
            let mut high = Nm::MIN;
            for via_bottom in &via_bottoms {
                let via = Rect::new(x - r.v2_a / 2, *via_bottom, x + r.v2_a / 2, via_bottom + r.v2_a);
                cell.draw("Via2", via, None);
                low = low.min(via.y0 - r.v2_c1);
                high = high.max(via.y1 + r.v2_c1);
            }
            for (index, _) in pins.iter().enumerate().filter(|(_, pin)| pin.column == *column) {
                for bottom in &cuts[index] {
                    low = low.min(bottom - r.m2_c1);
                    high = high.max(bottom + r.v1_a + r.m2_c1);
                }
            }
            let metal2 = r.metal2_width();
            let (low, high) = r.stretch(low, high, r.min_length(metal2, r.m2_d));
            cell.draw("Metal2", Rect::new(x - metal2 / 2, low, x + metal2 / 2, high), Some(net));
        }
    }
    Ok(tracks)
}
