// ============================================================================
// geom.rs                  nanometre coordinates, rectangles and the grid
// ============================================================================

use crate::error::{Error, Result};

pub type Nm = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    // At least space apart along x or along y.
    pub fn clear_of(&self, other: &Rect, space: Nm) -> bool {
        self.x1 + space <= other.x0 || other.x1 + space <= self.x0 || self.y1 + space <= other.y0 || other.y1 + space <= self.y0
    }

    pub fn on_grid(&self, grid: Nm) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|value| value.rem_euclid(grid) == 0)
    }
}

pub fn snap_down(value: Nm, grid: Nm) -> Nm {
    value.div_euclid(grid) * grid
}

pub fn snap_up(value: Nm, grid: Nm) -> Nm {
    -snap_down(-value, grid)
}

// Micrometres as the kit writes them: 130 -> "0.13", 2000 -> "2".
pub fn um(nm: Nm) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let whole = nm.abs() / 1000;
    let part = nm.abs() % 1000;
    if part == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{part:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

// Micrometres for a cell name: 130 -> "0p13", 2000 -> "2p0".
pub fn um_tag(nm: Nm) -> String {
    let text = um(nm);
    if text.contains('.') {
        text.replace('.', "p")
    } else {
        format!("{text}p0")
    }
}

// Square micrometres from square nanometres: 250000 -> "0.25".
pub fn um2(nm2: i128) -> String {
    let whole = nm2 / 1_000_000;
    let part = nm2 % 1_000_000;
    if part == 0 {
        format!("{whole}")
    } else {
        format!("{whole}.{}", format!("{part:06}").trim_end_matches('0'))
    }
}

// ------------------------------------------------------------------ sizes --
// A length typed in micrometres, kept in whole nanometres. Text is parsed as
// a decimal so that 0.13 is exactly 130 nm and never 129.99999.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Length(pub Nm);

impl Length {
    pub fn nm(value: Nm) -> Length {
        Length(value)
    }

    pub fn parse(text: &str, what: &str) -> Result<Length> {
        let bad = |reason: &str| Error::BadValue { what: what.to_string(), reason: format!("'{text}' {reason}") };
        let trimmed = text.trim().trim_end_matches('u');
        let (whole, part) = trimmed.split_once('.').unwrap_or((trimmed, ""));
        if whole.is_empty() && part.is_empty() {
            return Err(bad("is not a length in micrometres"));
        }
        if !whole.chars().all(|c| c.is_ascii_digit()) || !part.chars().all(|c| c.is_ascii_digit()) {
            return Err(bad("is not a length in micrometres"));
        }
        let significant = part.trim_end_matches('0');
        if significant.len() > 3 {
            return Err(Error::OffGrid { what: what.to_string(), value: text.to_string(), grid: 1 });
        }
        let whole: Nm = if whole.is_empty() { 0 } else { whole.parse().map_err(|_| bad("is too large"))? };
        let mut fraction = significant.to_string();
        while fraction.len() < 3 {
            fraction.push('0');
        }
        let fraction: Nm = fraction.parse().unwrap_or(0);
        whole
            .checked_mul(1000)
            .and_then(|value| value.checked_add(fraction))
            .map(Length)
            .ok_or_else(|| bad("is too large"))
    }
}

impl std::fmt::Display for Length {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}", um(self.0))
    }
}

impl std::str::FromStr for Length {
    type Err = Error;
    fn from_str(text: &str) -> Result<Length> {
        Length::parse(text, "length")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_decimal_micrometres() {
        assert_eq!(Length::parse("0.13", "l").unwrap(), Length(130));
        assert_eq!(Length::parse("2", "w").unwrap(), Length(2000));
        assert_eq!(Length::parse("2.0", "w").unwrap(), Length(2000));
        assert_eq!(Length::parse(".5", "w").unwrap(), Length(500));
        assert_eq!(Length::parse("0.1350", "w").unwrap(), Length(135));
    }

    #[test]
    fn refuses_garbled_and_sub_nanometre_lengths() {
        assert!(Length::parse("abc", "w").is_err());
        assert!(Length::parse("-0.13", "w").is_err());
        assert!(Length::parse("", "w").is_err());
        assert!(Length::parse("0.1305", "w").is_err());
        assert!(Length::parse("1e3", "w").is_err());
    }

    #[test]
    fn formats_micrometres() {
        assert_eq!(um(130), "0.13");
        assert_eq!(um(2000), "2");
        assert_eq!(um_tag(2000), "2p0");
        assert_eq!(um_tag(305), "0p305");
        assert_eq!(um(-45), "-0.045");
    }

    #[test]
    fn snaps_both_ways() {
        assert_eq!(snap_down(7, 5), 5);
        assert_eq!(snap_up(7, 5), 10);
        assert_eq!(snap_down(-7, 5), -10);
        assert_eq!(snap_up(-7, 5), -5);
    }
}
