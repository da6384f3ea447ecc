// ============================================================================
// cell.rs -- one cell's layout, schematic and abstract, and the library
// ============================================================================

use crate::geom::{Point, Rect, Transform};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;

// ----------------------------------------------------------------------------
// Layout
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A net name placed on a routing layer, optionally as a port.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
    pub port: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub transform: Transform,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Layout {
    /// Abutment box
    pub boundary: Rect,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Layout {
    pub fn new(boundary: Rect) -> Self {
        Layout { boundary, ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.width() > 0 && rect.height() > 0, "empty {:?} shape {:?}", layer, rect);
        assert!(rect.on_grid(), "{:?} shape {:?} is off the grid", layer, rect);
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: Layer, text: &str, rect: Rect, port: bool) {
        self.labels.push(Label { layer, text: text.to_string(), rect, port });
    }

    pub fn place(&mut self, cell: &Cell, name: &str, transform: Transform) {
        self.instances.push(Instance { cell: cell.name.clone(), name: name.to_string(), transform });
    }

    /// Moves everything so that the abutment box starts at the origin, as the LEF abstract
    /// and a placement in another cell expect.
    pub fn move_to_origin(&mut self) {
        let (dx, dy) = (-self.boundary.x0, -self.boundary.y0);
        let shift = |r: &Rect| Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);
        self.boundary = shift(&self.boundary);
        for shape in &mut self.shapes {
            shape.rect = shift(&shape.rect);
        }
        for label in &mut self.labels {
            label.rect = shift(&label.rect);
        }
        for inst in &mut self.instances {
            inst.transform.offset = Point::new(inst.transform.offset.x + dx, inst.transform.offset.y + dy);
        }
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }
}

/// Lower-left x of each licon of a row centred in [x0, x1], at the licon pitch.
pub fn contact_columns(x0: i64, x1: i64, enclosure: i64) -> Vec<i64> {
    let size = tech::LICON_SIZE.nm;
    let pitch = size + tech::LICON_SPACE.nm;
    let room = x1 - x0 - 2 * enclosure;
    let count = ((room + tech::LICON_SPACE.nm) / pitch).max(1);
    let span = count * size + (count - 1) * tech::LICON_SPACE.nm;
    let first = (x0 + (x1 - x0 - span) / 2).div_euclid(tech::GRID) * tech::GRID;
    (0..count).map(|i| first + i * pitch).collect()
}

// ----------------------------------------------------------------------------
// Schematic
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
}

/// One transistor, sizes in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width: i64,
    pub length: i64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SubcktInstance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Schematic {
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
    pub instances: Vec<SubcktInstance>,
}

// ----------------------------------------------------------------------------
// Abstract
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Inout,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: PinDirection,
    pub usage: PinUse,
    pub shapes: Vec<Shape>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Abstract {
    /// Width and height, nm, from the origin
    pub size: (i64, i64),
    pub pins: Vec<Pin>,
    pub obstructions: Vec<Shape>,
}

fn usage_of(net: &str) -> PinUse {
    match net {
        "vdd" => PinUse::Power,
        "vss" => PinUse::Ground,
        _ => PinUse::Signal,
    }
}

fn direction_of(net: &str) -> PinDirection {
    match net {
        net if net.starts_with("wl") || net.starts_with("rwl") => PinDirection::Input,
        _ => PinDirection::Inout,
    }
}

/// Pins from the port labels of the top cell, each the labelled rectangle;
/// every other piece of routing metal, flattened, is an obstruction.
pub fn abstract_of(cell: &Cell, flat: &[Shape]) -> Abstract {
    let bbox = cell.layout.boundary;
    let mut pins: Vec<Pin> = Vec::new();
    for label in cell.layout.labels.iter().filter(|l| l.port) {
        let shape = Shape { layer: label.layer, rect: label.rect };
        match pins.iter_mut().find(|p| p.name == label.text) {
            Some(pin) => pin.shapes.push(shape),
            None => pins.push(Pin {
                name: label.text.clone(),
                direction: direction_of(&label.text),
                usage: usage_of(&label.text),
                shapes: vec![shape],
            }),
        }
    }
    let pin_shapes: Vec<&Shape> = pins.iter().flat_map(|p| p.shapes.iter()).collect();
    // Shapes shared with an abutting neighbour are clipped to the outline.
    let obstructions = flat
        .iter()
        .filter(|s| s.layer.is_routing())
        .filter(|s| !pin_shapes.iter().any(|p| p.layer == s.layer && p.rect.contains(&s.rect)))
        .filter_map(|s| s.rect.clip(&bbox).map(|rect| Shape { layer: s.layer, rect }))
        .collect();
    Abstract { size: (bbox.width(), bbox.height()), pins, obstructions: merged(obstructions) }
}

/// Above this many obstruction shapes, as in an array, each layer's obstruction is
/// one rectangle over all of its shapes.
pub const OBSTRUCTION_LIMIT: usize = 1000;

fn merged(obstructions: Vec<Shape>) -> Vec<Shape> {
    if obstructions.len() <= OBSTRUCTION_LIMIT {
        return obstructions;
    }
    let mut by_layer: Vec<Shape> = Vec::new();
    for shape in obstructions {
        match by_layer.iter_mut().find(|s| s.layer == shape.layer) {
            Some(s) => s.rect = s.rect.union(&shape.rect),
            None => by_layer.push(shape),
        }
    }
    by_layer
}

// ----------------------------------------------------------------------------
// Cell and library
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub layout: Layout,
    pub schematic: Schematic,
}

#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: BTreeMap<String, Cell>,
}

impl Library {
    pub fn add(&mut self, cell: Cell) {
        self.cells.insert(cell.name.clone(), cell);
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.get(name)
    }

    /// Every shape of a cell with its instances flattened, in the cell's frame.
    pub fn flatten(&self, name: &str) -> Vec<Shape> {
        let mut out = Vec::new();
        self.flatten_into(name, &Transform::default(), &mut out);
        out
    }

    fn flatten_into(&self, name: &str, outer: &Transform, out: &mut Vec<Shape>) {
        let cell = self.cells.get(name).unwrap_or_else(|| panic!("cell {name} is not in the library"));
        for shape in &cell.layout.shapes {
            out.push(Shape { layer: shape.layer, rect: shape.rect.transform(outer) });
        }
        for inst in &cell.layout.instances {
            let chained = compose(outer, &inst.transform);
            self.flatten_into(&inst.cell, &chained, out);
        }
    }

    /// Cells that a cell needs, children first, the cell last.
    pub fn closure(&self, name: &str) -> Vec<&Cell> {
        let mut order: Vec<&Cell> = Vec::new();
        self.visit(name, &mut order);
        order
    }

    fn visit<'a>(&'a self, name: &str, order: &mut Vec<&'a Cell>) {
        if order.iter().any(|c| c.name == name) {
            return;
        }
        let cell = self.cells.get(name).unwrap_or_else(|| panic!("cell {name} is not in the library"));
        for inst in &cell.layout.instances {
            self.visit(&inst.cell, order);
        }
        for inst in &cell.schematic.instances {
            self.visit(&inst.cell, order);
        }
        order.push(cell);
    }
}

/// outer after inner
pub fn compose(outer: &Transform, inner: &Transform) -> Transform {
    let origin = outer.apply(inner.offset);
    let mut mirror = inner.mirror_x;
    let mut turns = inner.quarter_turns;
    if outer.mirror_x {
        mirror = !mirror;
        turns = (4 - turns % 4) % 4;
    }
    turns = (turns + outer.quarter_turns) % 4;
    Transform { mirror_x: mirror, quarter_turns: turns, offset: Point::new(origin.x, origin.y) }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn compose_matches_applying_twice() {
        let inner = Transform { mirror_x: true, quarter_turns: 1, offset: Point::new(30, 70) };
        let outer = Transform { mirror_x: true, quarter_turns: 3, offset: Point::new(-5, 400) };
        let both = compose(&outer, &inner);
        for p in [Point::new(0, 0), Point::new(10, -20), Point::new(-7, 3)] {
            assert_eq!(both.apply(p), outer.apply(inner.apply(p)));
        }
    }

    #[test]
    fn contact_row_is_centred_and_enclosed() {
        assert_eq!(contact_columns(275, 1775, 40), vec![430, 770, 1110, 1450]);
        assert_eq!(contact_columns(2295, 2715, 40), vec![2420]);
    }

    // ------------------------------------------------------------------------
    // Abstract
    // ------------------------------------------------------------------------

    fn strips(count: i64) -> Vec<Shape> {
        let mut flat = vec![Shape { layer: Layer::Boundary, rect: Rect::new(0, 0, 10000, 10000) }];
        for i in 0..count {
            flat.push(Shape { layer: Layer::Met1, rect: Rect::new(0, 10 * i, 500, 10 * i + 5) });
            flat.push(Shape { layer: Layer::Met2, rect: Rect::new(10 * i, 0, 10 * i + 5, 12000) });
        }
        flat
    }

    fn labelled() -> Cell {
        let mut layout = Layout::new(Rect::new(0, 0, 10000, 10000));
        layout.label(Layer::Met1, "vdd", Rect::new(0, 0, 500, 5), true);
        layout.label(Layer::Met1, "wl", Rect::new(0, 10, 500, 15), true);
        layout.label(Layer::Met1, "x", Rect::new(0, 20, 500, 25), false);
        Cell { name: "strips".to_string(), layout, schematic: Schematic::default() }
    }

    #[test]
    fn pins_come_from_port_labels() {
        let abs = abstract_of(&labelled(), &strips(3));
        let pins: Vec<_> = abs.pins.iter().map(|p| (p.name.as_str(), p.direction, p.usage)).collect();
        assert_eq!(pins, [("vdd", PinDirection::Inout, PinUse::Power), ("wl", PinDirection::Input, PinUse::Signal)]);
        assert_eq!(abs.size, (10000, 10000));

        // labelled met1 strips are pins, the unlabelled one and met2 (clipped) are obstructions
        let met1: Vec<Rect> = abs.obstructions.iter().filter(|s| s.layer == Layer::Met1).map(|s| s.rect).collect();
        assert_eq!(met1, [Rect::new(0, 20, 500, 25)]);
        let met2: Vec<Rect> = abs.obstructions.iter().filter(|s| s.layer == Layer::Met2).map(|s| s.rect).collect();
        assert_eq!(met2, [Rect::new(0, 0, 5, 10000), Rect::new(10, 0, 15, 10000), Rect::new(20, 0, 25, 10000)]);
        assert_eq!(abs.obstructions.len(), 4);
    }

    #[test]
    fn obstructions_merge_above_the_limit() {
        let count = OBSTRUCTION_LIMIT as i64 / 2 + 1;
        let at_limit = abstract_of(&labelled(), &strips(count));
        assert_eq!(at_limit.obstructions.len(), OBSTRUCTION_LIMIT);

        let above = abstract_of(&labelled(), &strips(count + 1));
        let layers: Vec<_> = above.obstructions.iter().map(|s| (s.layer, s.rect)).collect();
        assert_eq!(layers, [(Layer::Met2, Rect::new(0, 0, 5015, 10000)), (Layer::Met1, Rect::new(0, 20, 500, 5015))]);
    }
}
