// ============================================================================
// cells/mod.rs -- the bit cell, its strap and tile, and their abstracts
// ============================================================================

pub mod array;
pub mod cell6t;
pub mod decoder;
pub mod logic;
pub mod row_driver;
pub mod tile;

/// The strap row above the tile's cell
pub const STRAP: &str = "cell6t_strap";

use crate::cell::{Abstract, Cell, Library, Pin, PinDirection, PinUse, Shape};
use crate::tech::{self, Layer};

/// Every cell that sign-off or a bench names, with the cells below it.
pub fn signed_off() -> (Library, Vec<&'static str>) {
    let mut lib = Library::default();
    let bit = cell6t::Cell6t::default().build();
    let strap = array::strap_row(&cell6t::Cell6t::default(), 1).build(STRAP).expect("the tile's strap row draws");
    let tile = tile::tile(&bit, &strap);
    lib.add(bit);
    lib.add(strap);
    lib.add(tile);
    let array = array::Array::bank16().build().expect("the 16x16 array draws");
    for cell in array.cells.into_values() {
        lib.add(cell);
    }
    let mut tops = vec![tile::NAME, cell6t::NAME, array::NAME];
    for gate in logic::cells() {
        let cell = gate.build().unwrap_or_else(|e| panic!("{e}"));
        tops.push(logic::NAMES.iter().find(|n| **n == cell.name).expect("every gate is named"));
        lib.add(cell);
    }
    lib.add(row_driver::RowDriver::default().build());
    tops.push(row_driver::NAME);
    let decoder = decoder::build(&lib).unwrap_or_else(|e| panic!("{e}"));
    lib.add(decoder);
    tops.push(decoder::NAME);
    (lib, tops)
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

/// Bounding box of every drawn shape but the outline.
pub fn extent(lib: &Library, name: &str) -> crate::geom::Rect {
    lib.flatten(name)
        .iter()
        .filter(|s| s.layer != Layer::Boundary)
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .expect("cell has no shapes")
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn array_obstructions_are_one_per_layer() {
        let (lib, _) = signed_off();
        let cell = lib.get(array::NAME).unwrap();
        let abs = abstract_of(cell, &lib.flatten(array::NAME));
        let layers: Vec<Layer> = abs.obstructions.iter().map(|s| s.layer).collect();
        assert_eq!(layers.len(), 3, "{layers:?}");
        let tile = lib.get(tile::NAME).unwrap();
        assert!(abstract_of(tile, &lib.flatten(tile::NAME)).obstructions.len() > 3);
    }

    #[test]
    fn contact_row_is_centred_and_enclosed() {
        assert_eq!(contact_columns(275, 1775, 40), vec![430, 770, 1110, 1450]);
        assert_eq!(contact_columns(2295, 2715, 40), vec![2420]);
    }
}
