// ============================================================================
// geometry.rs : rectangles, labels and the cell drawing
// ============================================================================

use crate::tiler::rules::{snap_down, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A square or rectangle of the given size centred on (x, y).
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, amount: i64) -> Rect {
        Rect::new(self.x0 - amount, self.y0 - amount, self.x1 + amount, self.y1 + amount)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn center_x(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

/// Positions of cuts of `size` at `pitch`, centred in the span [start, end].
pub fn cuts(start: i64, end: i64, size: i64, pitch: i64) -> Vec<i64> {
    let span = end - start;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let used = (count - 1) * pitch + size;
    let first = snap_down(start + (span - used) / 2);
    (0..count).map(|index| first + index * pitch).collect()
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port label and the pin shape it sits on.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Drawing {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Drawing {
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn pin(&mut self, net: &str, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), rect });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    /// Bounding box of every shape.
    pub fn bounds(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Bounding box of the shapes on one layer.
    pub fn bounds_on(&self, layer: Layer) -> Option<Rect> {
        self.on(layer).copied().reduce(|a, b| a.union(&b))
    }
}
