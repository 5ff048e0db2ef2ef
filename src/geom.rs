// ============================================================================
// geom.rs                  nanometre coordinates, rectangles, transforms, the grid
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

// ------------------------------------------------------------- transforms --
// Orientations of a placed cell by their OpenAccess names: R90 turns it a
// quarter counter-clockwise, MX mirrors it about the x axis and MY about
// the y axis, and MXR90 and MYR90 turn the mirrored cell a quarter.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub enum Orientation {
    #[default]
    R0,
    R90,
    R180,
    R270,
    MX,
    MY,
    MXR90,
    MYR90,
}

impl Orientation {
    pub const ALL: [Orientation; 8] = [
        Orientation::R0,
        Orientation::R90,
        Orientation::R180,
        Orientation::R270,
        Orientation::MX,
        Orientation::MY,
        Orientation::MXR90,
        Orientation::MYR90,
    ];

    // Columns of the matrix: where (1, 0) and (0, 1) go
    fn matrix(&self) -> [[Nm; 2]; 2] {
        match self {
            Orientation::R0 => [[1, 0], [0, 1]],
            Orientation::R90 => [[0, 1], [-1, 0]],
            Orientation::R180 => [[-1, 0], [0, -1]],
            Orientation::R270 => [[0, -1], [1, 0]],
            Orientation::MX => [[1, 0], [0, -1]],
            Orientation::MY => [[-1, 0], [0, 1]],
            Orientation::MXR90 => [[0, 1], [1, 0]],
            Orientation::MYR90 => [[0, -1], [-1, 0]],
        }
    }

    pub fn apply(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let [across, up] = self.matrix();
        (across[0] * x + up[0] * y, across[1] * x + up[1] * y)
    }

    // This orientation applied after `inner`
    pub fn after(&self, inner: Orientation) -> Orientation {
        let [across, up] = inner.matrix();
        let (across, up) = (self.apply(across[0], across[1]), self.apply(up[0], up[1]));
        let wanted = [[across.0, across.1], [up.0, up.1]];
        Orientation::ALL.into_iter().find(|one| one.matrix() == wanted).unwrap_or_default()
    }

    // As GDS STRANS has it: a reflection about the x axis, then a turn
    // counter-clockwise in degrees.
    pub fn reflection_and_angle(&self) -> (bool, u16) {
        match self {
            Orientation::R0 => (false, 0),
            Orientation::R90 => (false, 90),
            Orientation::R180 => (false, 180),
            Orientation::R270 => (false, 270),
            Orientation::MX => (true, 0),
            Orientation::MY => (true, 180),
            Orientation::MXR90 => (true, 90),
            Orientation::MYR90 => (true, 270),
        }
    }
}

// A child's point (x, y) lands at orientation.apply(x, y) + (dx, dy).
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub struct Transform {
    pub dx: Nm,
    pub dy: Nm,
    pub orientation: Orientation,
}

impl Transform {
    pub fn new(dx: Nm, dy: Nm, orientation: Orientation) -> Transform {
        Transform { dx, dy, orientation }
    }

    pub fn at(dx: Nm, dy: Nm) -> Transform {
        Transform::new(dx, dy, Orientation::R0)
    }

    pub fn point(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let (x, y) = self.orientation.apply(x, y);
        (x + self.dx, y + self.dy)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (x0, y0) = self.point(rect.x0, rect.y0);
        let (x1, y1) = self.point(rect.x1, rect.y1);
        Rect::new(x0, y0, x1, y1)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Transform {
        Transform::new(self.dx + dx, self.dy + dy, self.orientation)
    }

    // This transform applied after `inner`, as one
    pub fn after(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.point(inner.dx, inner.dy);
        Transform::new(dx, dy, self.orientation.after(inner.orientation))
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

    #[test]
    fn orientations_turn_and_mirror_about_the_origin() {
        assert_eq!(Orientation::R90.apply(2, 1), (-1, 2));
        assert_eq!(Orientation::R180.apply(2, 1), (-2, -1));
        assert_eq!(Orientation::R270.apply(2, 1), (1, -2));
        assert_eq!(Orientation::MX.apply(2, 1), (2, -1));
        assert_eq!(Orientation::MY.apply(2, 1), (-2, 1));
        assert_eq!(Orientation::MXR90.apply(2, 1), (1, 2));
        assert_eq!(Orientation::MYR90.apply(2, 1), (-1, -2));
    }

    #[test]
    fn gds_strans_gives_the_same_point() {
        for orientation in Orientation::ALL {
            let (reflected, angle) = orientation.reflection_and_angle();
            let (x, y) = if reflected { (2, -1) } else { (2, 1) };
            let turned = match angle {
                0 => (x, y),
                90 => (-y, x),
                180 => (-x, -y),
                _ => (y, -x),
            };
            assert_eq!(turned, orientation.apply(2, 1), "{orientation:?}");
        }
    }

    #[test]
    fn transforms_compose_in_order() {
        let inner = Transform::new(10, 0, Orientation::MX);
        let outer = Transform::new(0, 100, Orientation::R90);
        let both = outer.after(&inner);
        let (x, y) = inner.point(3, 4);
        assert_eq!(both.point(3, 4), outer.point(x, y));
        assert_eq!(both.orientation, Orientation::MXR90);
        assert_eq!(Transform::at(5, 7).rect(&Rect::new(0, 0, 2, 3)), Rect::new(5, 7, 7, 10));
        assert_eq!(Transform::new(0, 0, Orientation::R90).rect(&Rect::new(0, 0, 2, 3)), Rect::new(-3, 0, 0, 2));
    }
}
