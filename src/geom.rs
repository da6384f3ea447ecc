// ============================================================================
// geom.rs -- points, rectangles and transforms on the grid
// ============================================================================

use crate::tech::GRID;

/// A point in integer nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, lower left to upper right, in nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Normalises the corners, so either order of x and y is accepted.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx + width - width / 2, cy + height - height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, dx: i64, dy: i64) -> Self {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Self {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// The part inside `other`, if any area is left.
    pub fn clip(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }

    pub fn transform(&self, t: &Transform) -> Self {
        let a = t.apply(Point::new(self.x0, self.y0));
        let b = t.apply(Point::new(self.x1, self.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// Mirror, then rotate by a multiple of 90 degrees, then translate.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Transform {
    pub mirror_x: bool,
    pub quarter_turns: u8,
    pub offset: Point,
}

impl Transform {
    pub fn translate(x: i64, y: i64) -> Self {
        Transform { offset: Point::new(x, y), ..Default::default() }
    }

    /// Half a turn about the point (cx, cy); cx and cy may sit on half nanometres,
    /// so they are given doubled.
    pub fn half_turn_about_doubled(cx2: i64, cy2: i64) -> Self {
        Transform { mirror_x: false, quarter_turns: 2, offset: Point::new(cx2, cy2) }
    }

    pub fn apply(&self, p: Point) -> Point {
        let (mut x, mut y) = (p.x, p.y);
        if self.mirror_x {
            y = -y;
        }
        for _ in 0..(self.quarter_turns % 4) {
            let nx = -y;
            y = x;
            x = nx;
        }
        Point::new(x + self.offset.x, y + self.offset.y)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn half_turn_maps_a_rectangle_into_place() {
        let t = Transform::half_turn_about_doubled(1000, 600);
        let r = Rect::new(100, 50, 300, 150).transform(&t);
        assert_eq!(r, Rect::new(700, 450, 900, 550));
    }

    #[test]
    fn mirror_about_x_axis() {
        let t = Transform { mirror_x: true, quarter_turns: 0, offset: Point::new(0, 1000) };
        assert_eq!(Rect::new(0, 100, 10, 200).transform(&t), Rect::new(0, 800, 10, 900));
    }

    #[test]
    fn centred_keeps_odd_sizes_whole() {
        let r = Rect::centred(0, 0, 170, 170);
        assert_eq!(r.width(), 170);
        assert_eq!(r.height(), 170);
    }
}
