//! Rectangles in nm on the layers the kit names; every shape the project draws is one of these.

/// nm per um; the kit's database unit is 1 nm.
pub const NM: i64 = 1000;

pub fn um(v: f64) -> i64 {
    (v * NM as f64).round() as i64
}

/// Rounds up to the kit's grid (in nm).
pub fn up(v: i64, grid: i64) -> i64 {
    (v + grid - 1).div_euclid(grid) * grid
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A box of size w x h centred on (x, y).
    pub fn centred(x: i64, y: i64, w: i64, h: i64) -> Rect {
        Rect::new(x - w / 2, y - h / 2, x - w / 2 + w, y - h / 2 + h)
    }
    /// A box of size w x h about (x, y), its lower left corner on the grid.
    pub fn centred_on_grid(x: i64, y: i64, w: i64, h: i64, grid: i64) -> Rect {
        let (x0, y0) = ((x - w / 2).div_euclid(grid) * grid, (y - h / 2).div_euclid(grid) * grid);
        Rect::new(x0, y0, x0 + w, y0 + h)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    /// Overlap or touch.
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    /// Euclidean distance between the two boxes (0 when they touch).
    pub fn distance(&self, o: &Rect) -> f64 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0) as f64;
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    pub fn mirror_y(&self, height: i64) -> Rect {
        Rect::new(self.x0, height - self.y1, self.x1, height - self.y0)
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

/// A box on a layer named as the kit's layer properties name it ("Metal1.drawing"), with the net
/// it belongs to where that is known (for the router's keep-outs and the LEF's pins).
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: String,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// One drawn cell: its outline is (0, 0) to (width, height).
#[derive(Debug, Clone, Default)]
pub struct Drawing {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Pins for the LEF: (net, layer base name such as "Metal2", box), with use SIGNAL/POWER/GROUND.
    pub pins: Vec<(String, String, Rect)>,
}

impl Drawing {
    pub fn add(&mut self, layer: &str, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer: layer.to_string(), rect, net: net.map(str::to_string) });
    }
    pub fn on<'a>(&'a self, layer: &'a str) -> impl Iterator<Item = &'a Shape> + 'a {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
}
