//! Geometry core: rectangles and polygons on named layers, labels/ports, cells and instances.
//! Coordinates are integers in database units (1 nm).

pub type Coord = i64;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    /// A rectangle from two corners (any order).
    pub fn new(xa: Coord, ya: Coord, xb: Coord, yb: Coord) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A rectangle of size w x h centred on (cx, cy).
    pub fn centred(cx: Coord, cy: Coord, w: Coord, h: Coord) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> Coord { self.x1 - self.x0 }
    pub fn height(&self) -> Coord { self.y1 - self.y0 }
    pub fn cx(&self) -> Coord { (self.x0 + self.x1) / 2 }
    pub fn cy(&self) -> Coord { (self.y0 + self.y1) / 2 }
    pub fn grow(&self, d: Coord) -> Rect { Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d) }
    pub fn is_empty(&self) -> bool { self.x1 <= self.x0 || self.y1 <= self.y0 }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn contains_pt2(&self, x2: Coord, y2: Coord) -> bool {
        // point given in doubled coordinates (grid-box centres)
        2 * self.x0 < x2 && x2 < 2 * self.x1 && 2 * self.y0 < y2 && y2 < 2 * self.y1
    }
    pub fn transformed(&self, t: &Transform) -> Rect {
        let (ax, ay) = t.apply(self.x0, self.y0);
        let (bx, by) = t.apply(self.x1, self.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// Placement transform: (x, y) -> (sx * x + dx, sy * y + dy), sx, sy in {1, -1}.
/// sx = -1 mirrors left-right (about the y axis), sy = -1 flips the row (about the x axis).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub sx: i64,
    pub sy: i64,
    pub dx: Coord,
    pub dy: Coord,
}

impl Transform {
    pub fn identity() -> Transform { Transform { sx: 1, sy: 1, dx: 0, dy: 0 } }
    pub fn apply(&self, x: Coord, y: Coord) -> (Coord, Coord) { (self.sx * x + self.dx, self.sy * y + self.dy) }
    pub fn then(&self, outer: &Transform) -> Transform {
        // outer(self(p))
        Transform { sx: outer.sx * self.sx, sy: outer.sy * self.sy, dx: outer.sx * self.dx + outer.dx, dy: outer.sy * self.dy + outer.dy }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Geometry {
    Rect(Rect),
    /// A Manhattan or general polygon, open (the writers close it).
    Polygon(Vec<(Coord, Coord)>),
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: String,
    pub geom: Geometry,
}

impl Shape {
    pub fn bbox(&self) -> Rect {
        match &self.geom {
            Geometry::Rect(r) => *r,
            Geometry::Polygon(p) => {
                let (mut a, mut b) = ((i64::MAX, i64::MAX), (i64::MIN, i64::MIN));
                for &(x, y) in p {
                    a = (a.0.min(x), a.1.min(y));
                    b = (b.0.max(x), b.1.max(y));
                }
                Rect::new(a.0, a.1, b.0, b.1)
            }
        }
    }
    /// Is the point (given in doubled coordinates) inside the shape?
    pub fn contains_pt2(&self, x2: Coord, y2: Coord) -> bool {
        match &self.geom {
            Geometry::Rect(r) => r.contains_pt2(x2, y2),
            Geometry::Polygon(p) => {
                // even-odd ray casting on doubled coordinates
                let n = p.len();
                let mut inside = false;
                for i in 0..n {
                    let (xa, ya) = (2 * p[i].0, 2 * p[i].1);
                    let (xb, yb) = (2 * p[(i + 1) % n].0, 2 * p[(i + 1) % n].1);
                    if (ya > y2) != (yb > y2) {
                        let xi = xa as f64 + (y2 - ya) as f64 * (xb - xa) as f64 / (yb - ya) as f64;
                        if (x2 as f64) < xi {
                            inside = !inside;
                        }
                    }
                }
                inside
            }
        }
    }
    /// Polygon points (closed: last point equals the first).
    pub fn closed_points(&self) -> Vec<(Coord, Coord)> {
        let mut pts = match &self.geom {
            Geometry::Rect(r) => vec![(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1)],
            Geometry::Polygon(p) => p.clone(),
        };
        if pts.first() != pts.last() {
            pts.push(pts[0]);
        }
        pts
    }
    pub fn edge_coords(&self) -> (Vec<Coord>, Vec<Coord>) {
        match &self.geom {
            Geometry::Rect(r) => (vec![r.x0, r.x1], vec![r.y0, r.y1]),
            Geometry::Polygon(p) => (p.iter().map(|q| q.0).collect(), p.iter().map(|q| q.1).collect()),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinDir {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub index: u32,
    pub dir: PinDir,
    pub use_: PinUse,
}

/// A text label on a layer; with `port` set it is a pin: the rect is written as a pin shape
/// (layer's pin datatype) and the text on the label datatype.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: String,
    pub rect: Rect,
    pub port: Option<Port>,
}

impl Label {
    /// Where the text goes: the rect's centre, rounded down onto the manufacturing grid (a
    /// centre between grid points makes Magic rescale the whole layout on `gds read`).
    pub fn text_point(&self, grid: Coord) -> (Coord, Coord) {
        let snap = |v: Coord| v - v.rem_euclid(grid);
        (snap(self.rect.cx()), snap(self.rect.cy()))
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub t: Transform,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// Placement boundary (FIXED_BBOX, prBoundary), if the cell has one.
    pub boundary: Option<Rect>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    /// Magic string properties written in order (LEFclass, LEFsite, LEFsymmetry, ...).
    pub props: Vec<(String, String)>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), boundary: None, shapes: vec![], labels: vec![], instances: vec![], props: vec![] }
    }
    pub fn rect(&mut self, layer: &str, r: Rect) {
        assert!(!r.is_empty(), "cell {}: empty rect on {}: {:?}", self.name, layer, r);
        self.shapes.push(Shape { layer: layer.to_string(), geom: Geometry::Rect(r) });
    }
    pub fn polygon(&mut self, layer: &str, pts: Vec<(Coord, Coord)>) {
        self.shapes.push(Shape { layer: layer.to_string(), geom: Geometry::Polygon(pts) });
    }
    pub fn pin(&mut self, text: &str, layer: &str, rect: Rect, index: u32, dir: PinDir, use_: PinUse) {
        self.labels.push(Label { text: text.into(), layer: layer.into(), rect, port: Some(Port { index, dir, use_ }) });
    }
    pub fn place(&mut self, cell: &str, name: &str, t: Transform) {
        self.instances.push(Instance { cell: cell.into(), name: name.into(), t });
    }
    pub fn prop(&mut self, k: &str, v: &str) {
        self.props.push((k.into(), v.into()));
    }
    /// Shapes on one layer.
    pub fn on(&self, layer: &str) -> impl Iterator<Item = &Shape> {
        let l = layer.to_string();
        self.shapes.iter().filter(move |s| s.layer == l)
    }
}

/// A set of cells; `top` names the cell written as the top of a GDS file.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: impl Into<String>) -> Library { Library { name: name.into(), cells: vec![] } }
    pub fn add(&mut self, c: Cell) {
        if !self.cells.iter().any(|x| x.name == c.name) {
            self.cells.push(c);
        }
    }
    pub fn get(&self, name: &str) -> Option<&Cell> { self.cells.iter().find(|c| c.name == name) }
    /// Cells in an order where every cell comes after the cells it instantiates.
    pub fn ordered(&self) -> Vec<&Cell> {
        let mut out: Vec<&Cell> = vec![];
        fn visit<'a>(lib: &'a Library, c: &'a Cell, out: &mut Vec<&'a Cell>) {
            if out.iter().any(|x| x.name == c.name) {
                return;
            }
            for i in &c.instances {
                let child = lib.get(&i.cell).unwrap_or_else(|| panic!("library {}: cell {} instantiates missing cell {}", lib.name, c.name, i.cell));
                visit(lib, child, out);
            }
            out.push(c);
        }
        for c in &self.cells {
            visit(self, c, &mut out);
        }
        out
    }
    /// All shapes of a cell, flattened to its coordinates.
    pub fn flat_shapes(&self, cell: &str) -> Vec<Shape> {
        let mut out = vec![];
        self.flatten_into(cell, &Transform::identity(), &mut out);
        out
    }
    fn flatten_into(&self, cell: &str, t: &Transform, out: &mut Vec<Shape>) {
        let c = self.get(cell).expect("cell in library");
        for s in &c.shapes {
            let geom = match &s.geom {
                Geometry::Rect(r) => Geometry::Rect(r.transformed(t)),
                Geometry::Polygon(p) => Geometry::Polygon(p.iter().map(|&(x, y)| t.apply(x, y)).collect()),
            };
            out.push(Shape { layer: s.layer.clone(), geom });
        }
        for i in &c.instances {
            self.flatten_into(&i.cell, &i.t.then(t), out);
        }
    }
}
