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

    /// Rectangle of the given size centred on a point
    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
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

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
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
    fn rect_normalises_corners() {
        let r = Rect::new(10, 20, -5, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (-5, 0, 10, 20));
        assert_eq!(r.grow(5), Rect::new(-10, -5, 15, 25));
    }
}
