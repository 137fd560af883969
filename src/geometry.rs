//! Integer geometry

/// Database units are nanometres, so every coordinate on the 5 nm grid is exact.
pub type Nm = i64;

/// Manufacturing grid of the kit
pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Rectangle of the given size centred on a point. Its lower left corner is snapped down to
    /// the grid, so a rectangle whose sides lie on the grid stays on it even when a side is an odd
    /// multiple of the grid and the point cannot be its exact centre.
    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        let x0 = snap_down(cx - width.div_euclid(2));
        let y0 = snap_down(cy - height.div_euclid(2));
        Rect::new(x0, y0, x0 + width, y0 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Nm {
        self.width() * self.height()
    }

    /// The grid point at or just below and left of the centre; where a side is an odd multiple
    /// of the grid, the true centre lies half a grid step above it
    pub fn centre(&self) -> (Nm, Nm) {
        (midpoint(self.x0, self.x1), midpoint(self.y0, self.y1))
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

/// The grid point at or below the middle of two coordinates
pub fn midpoint(a: Nm, b: Nm) -> Nm {
    snap_down((a + b).div_euclid(2))
}

/// Rounds down to the manufacturing grid
pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Places `count` cuts of size `cut` at pitch `cut + space`, centred in the span [lo, hi].
/// The first cut starts on the grid, so an odd leftover goes to the upper side.
pub fn centred_cuts(lo: Nm, hi: Nm, cut: Nm, space: Nm) -> Vec<Nm> {
    let room = hi - lo;
    if room < cut {
        return Vec::new();
    }
    let count = (room - cut) / (cut + space) + 1;
    let used = count * cut + (count - 1) * space;
    let start = lo + snap_down((room - used) / 2);
    (0..count).map(|i| start + i * (cut + space)).collect()
}

/// The parts of `base` outside `cut`, as up to four rectangles that do not overlap
pub fn subtract(base: &Rect, cut: &Rect) -> Vec<Rect> {
    if !base.overlaps(cut) {
        return vec![*base];
    }
    let mut parts = Vec::new();
    if cut.y0 > base.y0 {
        parts.push(Rect::new(base.x0, base.y0, base.x1, cut.y0));
    }
    if cut.y1 < base.y1 {
        parts.push(Rect::new(base.x0, cut.y1, base.x1, base.y1));
    }
    let (y0, y1) = (cut.y0.max(base.y0), cut.y1.min(base.y1));
    if cut.x0 > base.x0 {
        parts.push(Rect::new(base.x0, y0, cut.x0, y1));
    }
    if cut.x1 < base.x1 {
        parts.push(Rect::new(cut.x1, y0, base.x1, y1));
    }
    parts
}

/// Rectangles covering `base` less every cut
pub fn subtract_all(base: &Rect, cuts: &[Rect]) -> Vec<Rect> {
    let mut parts = vec![*base];
    for cut in cuts {
        parts = parts.iter().flat_map(|part| subtract(part, cut)).collect();
    }
    parts
}

/// Bounding box of a set of rectangles
pub fn bounding_box<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| match acc {
        None => Some(*r),
        Some(b) => Some(b.union(r)),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn centres_stay_on_the_grid_at_odd_sides() {
        // 10 um x 10.005 um: the true centre is (5000, 5002.5)
        assert_eq!(Rect::new(0, 0, 10000, 10005).centre(), (5000, 5000));
        // the same below zero, where integer division would round towards zero
        assert_eq!(Rect::new(-10005, -10000, 0, 0).centre(), (-5005, -5000));
        assert_eq!(midpoint(5, 0), 0);
        assert_eq!(midpoint(-5, 0), -5);
        // a 195 nm side about a grid point: the odd 5 nm goes above, and the size is kept
        let r = Rect::centred(1000, -1000, 195, 190);
        assert_eq!(r, Rect::new(900, -1095, 1095, -905));
        assert!(r.on_grid());
        assert_eq!((r.width(), r.height()), (195, 190));
        // an even side stays exactly centred
        assert_eq!(Rect::centred(0, 0, 190, 420), Rect::new(-95, -210, 95, 210));
    }

    #[test]
    fn cuts_fit_and_stay_centred() {
        // one cut in a 160 nm span, then three in 840 nm
        assert_eq!(centred_cuts(70, 230, 160, 180), vec![70]);
        assert_eq!(centred_cuts(0, 840, 160, 180), vec![0, 340, 680]);
        // leftover of 25 nm: the start snaps down to the grid
        let cuts = centred_cuts(0, 185, 160, 180);
        assert_eq!(cuts, vec![10]);
        assert!(centred_cuts(0, 150, 160, 180).is_empty());
    }

    #[test]
    fn subtraction_leaves_the_area_outside_the_cut() {
        let base = Rect::new(0, 0, 100, 100);
        let parts = subtract(&base, &Rect::new(40, 40, 60, 60));
        assert_eq!(parts.len(), 4);
        assert_eq!(parts.iter().map(|p| p.area()).sum::<Nm>(), 100 * 100 - 20 * 20);
        assert_eq!(subtract(&base, &Rect::new(200, 0, 300, 10)), vec![base]);
        assert!(subtract(&base, &Rect::new(-10, -10, 110, 110)).is_empty());

        // two cuts, one reaching over the edge
        let parts = subtract_all(&base, &[Rect::new(-5, 40, 30, 60), Rect::new(70, 70, 100, 100)]);
        let area: Nm = parts.iter().map(|p| p.area()).sum();
        assert_eq!(area, 100 * 100 - 30 * 20 - 30 * 30);
        for (i, a) in parts.iter().enumerate() {
            for b in &parts[i + 1..] {
                assert!(!a.overlaps(b), "{a:?} {b:?}");
            }
        }
    }

    #[test]
    fn rect_normalises_corners() {
        let r = Rect::new(10, 20, -5, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (-5, 0, 10, 20));
        assert_eq!(r.grow(5), Rect::new(-10, -5, 15, 25));
    }
}
