use crate::error::ParamError;

pub type Nm = i64;

/// x.1b, every vertex on 0.005 um
pub const GRID_NM: Nm = 5;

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

/// Refuses a value off the 5 nm grid (0.4225 um) rather than rounding it.
pub fn um(param: &str, value_um: f64) -> Result<Nm, ParamError> {
    let nm = value_um * 1000.0;
    let whole = nm.round();
    if !nm.is_finite() || (nm - whole).abs() > 1e-6 {
        return Err(ParamError::new(param, format!("{value_um} um"), "x.1b: every coordinate lies on the 0.005 um grid"));
    }
    on_grid(param, whole as Nm)
}

/// only for centring, where both halves stay inside a checked span
pub fn floor_grid(value_nm: Nm) -> Nm {
    value_nm.div_euclid(GRID_NM) * GRID_NM
}

/// 420 -> "0.42", 2000 -> "2"
pub fn um_text(value_nm: Nm) -> String {
    let sign = if value_nm < 0 { "-" } else { "" };
    let magnitude = value_nm.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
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

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Takes two corners in any order. Panics on an empty or off-grid rectangle, which can only
    /// come from a bug in the drawing code, since every parameter is checked first.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        let rect = Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) };
        assert!(rect.x0 < rect.x1 && rect.y0 < rect.y1, "empty rectangle {rect:?}");
        for v in [rect.x0, rect.y0, rect.x1, rect.y1] {
            assert!(v % GRID_NM == 0, "off-grid rectangle {rect:?}");
        }
        rect
    }
    /// `width` and `height` must be even numbers of grid steps
    pub fn centred(centre_x: Nm, centre_y: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(centre_x - width / 2, centre_y - height / 2, centre_x - width / 2 + width, centre_y - height / 2 + height)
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
    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }
    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
    /// mirror about y = x
    pub fn transpose(&self) -> Rect {
        Rect { x0: self.y0, y0: self.x0, x1: self.y1, y1: self.x1 }
    }
    pub fn at_least(&self, min_width: Nm, min_height: Nm) -> Rect {
        let mut rect = *self;
        if rect.width() < min_width {
            let add = min_width - rect.width();
            let left = floor_grid(add / 2);
            rect.x0 -= left;
            rect.x1 += add - left;
        }
        if rect.height() < min_height {
            let add = min_height - rect.height();
            let below = floor_grid(add / 2);
            rect.y0 -= below;
            rect.y1 += add - below;
        }
        rect
    }
}

pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(match acc {
        None => *r,
        Some(a) => a.union(r),
    }))
}

/// mirror first, then translate
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Place {
    /// y -> -y
    pub mirror_y: bool,
    /// x -> -x
    pub mirror_x: bool,
    pub dx: Nm,
    pub dy: Nm,
}

impl Place {
    pub fn at(dx: Nm, dy: Nm) -> Self {
        Place { dx, dy, ..Default::default() }
    }
    pub fn rect(&self, rect: &Rect) -> Rect {
        let (mut x0, mut x1, mut y0, mut y1) = (rect.x0, rect.x1, rect.y0, rect.y1);
        if self.mirror_x {
            (x0, x1) = (-x1, -x0);
        }
        if self.mirror_y {
            (y0, y1) = (-y1, -y0);
        }
        Rect { x0: x0 + self.dx, y0: y0 + self.dy, x1: x1 + self.dx, y1: y1 + self.dy }
    }
    /// `inner` first, then this one
    pub fn after(&self, inner: &Place) -> Place {
        let turned = self.point(&Point::new(inner.dx, inner.dy));
        Place { mirror_y: self.mirror_y != inner.mirror_y, mirror_x: self.mirror_x != inner.mirror_x, dx: turned.x, dy: turned.y }
    }
    pub fn point(&self, point: &Point) -> Point {
        let x = if self.mirror_x { -point.x } else { point.x };
        let y = if self.mirror_y { -point.y } else { point.y };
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
        let rect = Rect::new(0, 10, 20, 40);
        let place = Place { mirror_y: true, mirror_x: false, dx: 5, dy: 100 };
        assert_eq!(place.rect(&rect), Rect::new(5, 60, 25, 90));
    }

    #[test]
    fn after_applies_the_inner_place_first() {
        let rect = Rect::new(0, 10, 20, 40);
        let inner = Place { mirror_y: true, mirror_x: false, dx: 5, dy: 100 };
        for outer in [Place::at(-30, 7), Place { mirror_y: true, mirror_x: false, dx: 3, dy: 50 }, Place { mirror_y: false, mirror_x: true, dx: 0, dy: -5 }] {
            assert_eq!(outer.after(&inner).rect(&rect), outer.rect(&inner.rect(&rect)), "{outer:?}");
        }
    }

    #[test]
    fn at_least_grows_symmetrically_on_grid() {
        let rect = Rect::new(0, 0, 420, 100).at_least(840, 100);
        assert_eq!(rect.width(), 840);
        assert_eq!(rect.x0 % GRID_NM, 0);
    }
}
