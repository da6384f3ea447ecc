// ============================================================================
// cell.rs -- one cell's layout, schematic and abstract, and the library
// ============================================================================

use crate::geom::{Point, Rect, Transform};
use crate::tech::Layer;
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
}
