//! Rectangles and flat cell layouts in 1 nm database units.

use crate::tech::{Layer, Purpose, GRID};
use crate::units::Nm;

#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A square or rectangle of the given size centred on (x, y).
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x - width / 2 + width,
            y - height / 2 + height,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn shifted(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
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

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn is_on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.is_on(GRID))
    }

    pub fn area_um2(&self) -> f64 {
        self.width().um() * self.height().um()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

/// A pin: its net name, the metal it sits on and its shape.
#[derive(Clone, Debug, PartialEq)]
pub struct PinShape {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One flat cell: shapes, labels and pins in 1 nm database units.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<PinShape>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Drawing,
            rect,
        });
    }

    /// Marks `rect` on `layer` as the pin of `name`: a drawn shape, a pin shape and a text label.
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.rect(layer, rect);
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Pin,
            rect,
        });
        let (x, y) = rect.centre();
        self.labels.push(Label {
            layer,
            text: name.to_string(),
            x: x.floor_to(GRID),
            y: y.floor_to(GRID),
        });
        self.pins.push(PinShape {
            name: name.to_string(),
            layer,
            rect,
        });
    }

    /// The layout shifted by (dx, dy), its labels and pins too.
    pub fn shifted(mut self, dx: Nm, dy: Nm) -> Layout {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shifted(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.shifted(dx, dy);
        }
        for label in &mut self.labels {
            label.x = label.x + dx;
            label.y = label.y + dy;
        }
        self
    }

    /// The one pin shape of `name`; none or more than one fails.
    pub fn pin_shape(&self, name: &str) -> Result<&PinShape, String> {
        let mut shapes = self.pins.iter().filter(|p| p.name == name);
        match (shapes.next(), shapes.next()) {
            (Some(shape), None) => Ok(shape),
            (None, _) => Err(format!("{}: no pin {name}", self.name)),
            (Some(_), Some(_)) => Err(format!("{}: more than one pin {name}", self.name)),
        }
    }

    /// Bounding box of the drawn shapes, or None for an empty layout.
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn drawn(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |shape| shape.layer == layer && shape.purpose == Purpose::Drawing)
            .map(|shape| &shape.rect)
    }

    /// Draws the PrBoundary around every shape, and fails when nothing is drawn or a shape is off
    /// the grid or has no area.
    pub fn bound(&mut self) -> Result<(), String> {
        let boundary = self.bbox().ok_or("nothing drawn")?;
        self.rect(Layer::PrBoundary, boundary);
        let faults = self.faults();
        if faults.is_empty() {
            Ok(())
        } else {
            Err(faults.join("; "))
        }
    }

    /// Every shape that is off the manufacturing grid or has no area.
    pub fn faults(&self) -> Vec<String> {
        let mut faults = Vec::new();
        for shape in &self.shapes {
            if !shape.rect.is_on_grid() {
                faults.push(format!(
                    "{:?} {:?} is off the grid",
                    shape.layer, shape.rect
                ));
            }
            if shape.rect.width() <= Nm::ZERO || shape.rect.height() <= Nm::ZERO {
                faults.push(format!("{:?} {:?} has no area", shape.layer, shape.rect));
            }
        }
        faults
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangles_normalise_their_corners() {
        let r = Rect::new(Nm(10), Nm(20), Nm(0), Nm(5));
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (Nm(0), Nm(5), Nm(10), Nm(20)));
        assert_eq!(
            Rect::centred(Nm(0), Nm(0), Nm(160), Nm(160)).width(),
            Nm(160)
        );
    }

    #[test]
    fn overlap_needs_shared_area() {
        let a = Rect::new(Nm(0), Nm(0), Nm(10), Nm(10));
        let touching = Rect::new(Nm(10), Nm(0), Nm(20), Nm(10));
        let crossing = Rect::new(Nm(5), Nm(5), Nm(20), Nm(20));
        assert!(!a.overlaps(&touching));
        assert!(a.overlaps(&crossing));
        assert!(crossing.overlaps(&a));
    }

    #[test]
    fn a_pin_is_found_once_and_a_missing_or_doubled_one_fails() {
        let mut layout = Layout::new("probe");
        let rect = Rect::new(Nm(0), Nm(0), Nm(500), Nm(290));
        layout.pin("A", Layer::Metal2, rect);
        assert_eq!(layout.pin_shape("A").unwrap().rect, rect);
        assert!(layout.pin_shape("B").is_err());
        layout.pin("A", Layer::Metal1, rect);
        assert!(layout.pin_shape("A").is_err());
    }

    #[test]
    fn off_grid_and_empty_shapes_are_reported() {
        let mut layout = Layout::new("probe");
        layout.rect(Layer::Metal1, Rect::new(Nm(0), Nm(0), Nm(12), Nm(100)));
        layout.rect(Layer::Metal1, Rect::new(Nm(0), Nm(0), Nm(0), Nm(100)));
        layout.rect(Layer::Metal1, Rect::new(Nm(0), Nm(0), Nm(100), Nm(100)));
        assert_eq!(layout.faults().len(), 2);
    }
}
