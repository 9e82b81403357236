//! Integer nanometre geometry on the kit's 5 nm manufacturing grid.
//!
//! Every coordinate is an `i64` count of nanometres. A value off the grid is refused by
//! [`on_grid`], never rounded; the drawing code only ever adds on-grid values.

use crate::error::ParamError;

/// Nanometres.
pub type Nm = i64;

/// The kit's manufacturing grid (x.1b in the kit's rule tables: every vertex on 0.005 um).
pub const GRID_NM: Nm = 5;

/// Checks that `value_nm` lies on the 5 nm grid; the error names `param`.
pub fn on_grid(param: &str, value_nm: Nm) -> Result<Nm, ParamError> {
    if value_nm % GRID_NM != 0 {
        return Err(ParamError::new(
            param,
            format!("{} um", um_text(value_nm)),
            "x.1b: every coordinate lies on the 0.005 um grid",
        ));
    }
    Ok(value_nm)
}

/// Micrometres from a parameter file or the command line, as grid-checked nanometres: a value
/// that is no whole number of 5 nm steps (0.4225 um) is refused, never rounded.
pub fn um(param: &str, value_um: f64) -> Result<Nm, ParamError> {
    let nm = value_um * 1000.0;
    let whole = nm.round();
    if !nm.is_finite() || (nm - whole).abs() > 1e-6 {
        return Err(ParamError::new(param, format!("{value_um} um"), "x.1b: every coordinate lies on the 0.005 um grid"));
    }
    on_grid(param, whole as Nm)
}

/// Rounds down to the grid; used only for centring, where both halves stay inside a checked span.
pub fn floor_grid(value_nm: Nm) -> Nm {
    value_nm.div_euclid(GRID_NM) * GRID_NM
}

/// Micrometres as text with no trailing zeros: 420 -> "0.42", 2000 -> "2".
pub fn um_text(value_nm: Nm) -> String {
    let sign = if value_nm < 0 { "-" } else { "" };
    let v = value_nm.abs();
    let whole = v / 1000;
    let frac = v % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let f = format!("{frac:03}");
        format!("{sign}{whole}.{}", f.trim_end_matches('0'))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, `x0 < x1` and `y0 < y1`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// A rectangle from two corners in any order. Panics on zero width or height: the drawing
    /// code computes every rectangle from checked parameters, so an empty one is a bug here.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        let r = Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) };
        assert!(r.x0 < r.x1 && r.y0 < r.y1, "empty rectangle {r:?}");
        for v in [r.x0, r.y0, r.x1, r.y1] {
            assert!(v % GRID_NM == 0, "off-grid rectangle {r:?}");
        }
        r
    }
    /// A rectangle of the given size centred on (cx, cy); the size must be even in grid steps.
    pub fn centred(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn area_nm2(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }
    pub fn centre(&self) -> Point {
        Point::new(floor_grid((self.x0 + self.x1) / 2), floor_grid((self.y0 + self.y1) / 2))
    }
    /// Grown by `d` on every side (shrunk for a negative `d`).
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }
    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    /// Swaps x and y: a horizontal drawing turned into a vertical one (mirror about y = x).
    pub fn transpose(&self) -> Rect {
        Rect { x0: self.y0, y0: self.x0, x1: self.y1, y1: self.x1 }
    }
    /// Grows the rectangle about its centre until each side is at least `min_nm`.
    pub fn at_least(&self, min_w: Nm, min_h: Nm) -> Rect {
        let mut r = *self;
        if r.width() < min_w {
            let add = min_w - r.width();
            let left = floor_grid(add / 2);
            r.x0 -= left;
            r.x1 += add - left;
        }
        if r.height() < min_h {
            let add = min_h - r.height();
            let below = floor_grid(add / 2);
            r.y0 -= below;
            r.y1 += add - below;
        }
        r
    }
}

/// The bounding box of a set of rectangles, or None for an empty set.
pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(match acc {
        None => *r,
        Some(a) => a.union(r),
    }))
}

/// A placement: mirror first (about the x axis for `mirror_y`), then translate.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Place {
    /// Mirror about the x axis (y -> -y): a row flipped onto its neighbour's shared rail.
    pub mirror_y: bool,
    /// Mirror about the y axis (x -> -x).
    pub mirror_x: bool,
    pub dx: Nm,
    pub dy: Nm,
}

impl Place {
    pub fn at(dx: Nm, dy: Nm) -> Self {
        Place { dx, dy, ..Default::default() }
    }
    pub fn rect(&self, r: &Rect) -> Rect {
        let (mut x0, mut x1, mut y0, mut y1) = (r.x0, r.x1, r.y0, r.y1);
        if self.mirror_x {
            (x0, x1) = (-x1, -x0);
        }
        if self.mirror_y {
            (y0, y1) = (-y1, -y0);
        }
        Rect { x0: x0 + self.dx, y0: y0 + self.dy, x1: x1 + self.dx, y1: y1 + self.dy }
    }
    pub fn point(&self, p: &Point) -> Point {
        let x = if self.mirror_x { -p.x } else { p.x };
        let y = if self.mirror_y { -p.y } else { p.y };
        Point::new(x + self.dx, y + self.dy)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_refuses_off_grid_and_accepts_on_grid() {
        assert!(on_grid("w", 422).is_err());
        assert!(on_grid("w", 425).is_ok());
        assert!(on_grid("w", -5).is_ok());
        assert!(on_grid("w", -3).is_err());
    }

    #[test]
    fn micrometres_off_grid_are_refused() {
        assert!(um("w", 0.4225).is_err());
        assert!(um("w", 0.422).is_err());
        assert_eq!(um("w", 0.42).unwrap(), 420);
        assert_eq!(um("w", 2.0).unwrap(), 2000);
    }

    #[test]
    fn um_text_has_no_trailing_zeros() {
        assert_eq!(um_text(420), "0.42");
        assert_eq!(um_text(2000), "2");
        assert_eq!(um_text(150), "0.15");
        assert_eq!(um_text(5), "0.005");
        assert_eq!(um_text(-1250), "-1.25");
    }

    #[test]
    fn place_mirrors_then_translates() {
        let r = Rect::new(0, 10, 20, 40);
        let p = Place { mirror_y: true, mirror_x: false, dx: 5, dy: 100 };
        assert_eq!(p.rect(&r), Rect::new(5, 60, 25, 90));
    }

    #[test]
    fn at_least_grows_symmetrically_on_grid() {
        let r = Rect::new(0, 0, 420, 100).at_least(840, 100);
        assert_eq!(r.width(), 840);
        assert_eq!(r.x0 % GRID_NM, 0);
    }
}
