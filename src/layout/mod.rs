pub mod cell;
pub mod compose;
pub mod gds;

/// A rectangle in nanometres on a named layer of the kit.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Rect {
    pub layer: &'static str,
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(layer: &'static str, x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { layer, x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(layer: &'static str, x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(layer, x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
}

#[derive(Debug, Clone)]
pub struct Label {
    pub layer: &'static str,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
    pub supply: Option<Supply>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Supply {
    Power,
    Ground,
}

#[derive(Debug, Clone, Default)]
pub struct Layout {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub rects: Vec<Rect>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    /// every Metal2 trunk of the channel with its net, shields included
    pub trunks: Vec<(String, Rect)>,
    /// lowest and highest legal bottom edge of the n-well
    pub well_range: (i64, i64),
}

impl Layout {
    pub fn add(&mut self, rect: Rect) {
        self.rects.push(rect);
    }

    pub fn area_um2(&self) -> f64 {
        self.width as f64 * self.height as f64 * 1e-6
    }
}
