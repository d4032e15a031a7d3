// ----------------------------------------------------------------------------
// geom.rs  Rectangles, layers and placement transforms
// ----------------------------------------------------------------------------

/// GDS layer and datatype.
pub type Layer = (i16, i16);

// ---- Kit layers -------------------------------------------------------------
pub const ACTIV: Layer     = (1, 0);
pub const CONT: Layer      = (6, 0);
pub const PSD: Layer       = (14, 0);
pub const METAL1: Layer    = (8, 0);
pub const VIA1: Layer      = (19, 0);
pub const METAL2: Layer    = (10, 0);
pub const VIA2: Layer      = (29, 0);
pub const METAL3: Layer    = (30, 0);
pub const METAL3_PIN: Layer = (30, 2);
pub const METAL3_TEXT: Layer = (30, 25);
pub const VIA3: Layer      = (49, 0);
pub const METAL4: Layer    = (50, 0);
pub const VIA4: Layer      = (66, 0);
pub const METAL5: Layer    = (67, 0);
pub const TOPVIA1: Layer   = (125, 0);
pub const TOPMETAL1: Layer = (126, 0);
pub const TOPVIA2: Layer   = (133, 0);
pub const TOPMETAL2: Layer = (134, 0);

/// Metal stack from Metal1 (level 1) to TopMetal2 (level 7).
pub const METALS: [Layer; 7] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2];
/// Cut between level k and k + 1 is VIAS[k - 1].
pub const VIAS: [Layer; 6] = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2];

pub fn level(layer: Layer) -> Option<usize> {
    METALS.iter().position(|m| *m == layer).map(|k| k + 1)
}

pub fn metal(level: usize) -> Layer {
    METALS[level - 1]
}

/// Axis-aligned box in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn from_list(values: &[i64]) -> Option<Rect> {
        match values {
            [xa, ya, xb, yb] => Some(Rect::new(*xa, *ya, *xb, *yb)),
            _ => None,
        }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect { x0: self.x0 - by, y0: self.y0 - by, x1: self.x1 + by, y1: self.y1 + by }
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// Distance between edges; zero when the boxes touch or overlap.
    pub fn gap(&self, other: &Rect) -> i64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        dx.max(dy)
    }

    /// True when the boxes share area or an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn mirrored(&self) -> Rect {
        Rect::new(-self.x1, self.y0, -self.x0, self.y1)
    }
}

/// GDS placement: reflection about the x axis, then rotation by quarter turns, then shift.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Trans {
    pub reflect: bool,
    pub quarter: u8,
    pub dx: i64,
    pub dy: i64,
}

impl Trans {
    pub const R0: Trans = Trans { reflect: false, quarter: 0, dx: 0, dy: 0 };
    pub const R270: Trans = Trans { reflect: false, quarter: 3, dx: 0, dy: 0 };
    pub const MX: Trans = Trans { reflect: true, quarter: 0, dx: 0, dy: 0 };
    /// Mirror about the vertical axis (x to -x).
    pub const MY: Trans = Trans { reflect: true, quarter: 2, dx: 0, dy: 0 };

    pub fn point(&self, x: i64, y: i64) -> (i64, i64) {
        let y = if self.reflect { -y } else { y };
        let (x, y) = match self.quarter % 4 {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let (xa, ya) = self.point(r.x0, r.y0);
        let (xb, yb) = self.point(r.x1, r.y1);
        Rect::new(xa, ya, xb, yb)
    }

    /// `self` applied after `first`.
    pub fn after(&self, first: &Trans) -> Trans {
        let turn = if self.reflect { (4 - first.quarter % 4) % 4 } else { first.quarter % 4 };
        let (dx, dy) = self.point(first.dx, first.dy);
        Trans { reflect: self.reflect ^ first.reflect, quarter: (self.quarter + turn) % 4, dx, dy }
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Trans {
        Trans { dx: self.dx + dx, dy: self.dy + dy, ..*self }
    }

    /// Orientation as the mirror image about x = 0 sees it.
    pub fn mirrored(&self) -> Trans {
        Trans::MY.after(self)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_of_a_shifted_box() {
        let t = Trans::R0.shifted(1000, 50);
        let r = Rect::new(0, 0, 200, 100);
        assert_eq!(t.mirrored().rect(&r), t.rect(&r).mirrored());
        let turned = Trans::R270.shifted(-300, 20);
        assert_eq!(turned.mirrored().rect(&r), turned.rect(&r).mirrored());
    }

    #[test]
    fn gap_in_both_orders() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(150, 0, 200, 100);
        assert_eq!(a.gap(&b), 50);
        assert_eq!(b.gap(&a), 50);
        assert_eq!(a.gap(&a), 0);
    }
}
